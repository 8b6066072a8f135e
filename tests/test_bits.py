import re
import tomllib
from pathlib import Path

import pytest

from isthmus_slice.datapath import bits, bits_check

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """* stand-in for signoff's cells.spice
.subckt isthmus__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt isthmus_datapath A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] X[0] X[1] X[2] X[3] X[4] X[5] X[6] X[7] PAR EQ GT VGND VPWR
.ends
"""


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "isthmus.limits.toml").read_text())["spec"]
    return {row["figure"]: row["max"] for row in rows if row["figure"].startswith("bits.") and not row.get("stretch")}


def even(base=100e-12):
    """Every delay of every bit the same: 100 ps rising and 110 ps falling."""
    found = {}
    for bit in range(bits.WIDTH):
        for edge in bits.SEQUENCE:
            for output, output_edge in edge.outputs:
                found[edge.port, bit, output, output_edge] = base + (10e-12 if output_edge == "fall" else 0)
    return found


# Deck

def test_every_bit_has_its_fourteen_delays_once():
    found = bits.names()
    assert len(found) == len(set(found)) == 8 * 14
    # B has no path to PAR
    assert not [name for name in found if name.startswith("b") and "_par_" in name]


def test_each_measure_starts_on_its_input_edge_and_ends_on_its_output_edge():
    deck = bits.deck(3, "header.spice", "cells.spice", NETLIST)
    measures = re.findall(r"(?m)^\.meas tran (\w+) trig v\(in_(\w)3\) val=half td=(\S+) (rise|fall)=1 "
                          r"targ v\((\w+)\) val=half td=\S+ (rise|fall)=1$", deck)
    assert len(measures) == 14
    for name, port, _, trigger, node, target in measures:
        edge = next(edge for edge in bits.SEQUENCE if edge.port.lower() == port and any(
            bits.name(edge.port, 3, output, output_edge) == name for output, output_edge in edge.outputs))
        assert trigger == ("rise" if edge.rising else "fall")
        assert name.endswith(f"_{target}") and name.startswith(f"{port}3_")
        assert node == ("x3" if "_x_" in name else name.split("_")[1])


def test_only_the_bit_under_test_moves_and_every_input_has_the_driver():
    deck = bits.deck(5, "header.spice", "cells.spice", NETLIST)
    assert re.findall(r"(?m)^vin_(\w+) \S+ 0 pwl", deck) == ["a5", "b5"]
    assert len(re.findall(r"(?m)^xdrive_\w+ in_\w+ 0 0 vpwr vpwr \w+ isthmus__buf_2$", deck)) == 16
    assert "xdut a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 x0 x1 x2 x3 x4 x5 x6 x7 par eq gt 0 vpwr " \
           "isthmus_datapath" in deck
    assert len(re.findall(r"(?m)^cload_\w+ \w+ 0 1e-14$", deck)) == 11


def test_a_netlist_without_the_driver_or_the_macro_is_an_error():
    with pytest.raises(bits.BitsError, match="no .subckt isthmus__buf_2"):
        bits.deck(0, "header.spice", "cells.spice", NETLIST.replace("isthmus__buf_2", "isthmus__inv_1"))
    with pytest.raises(bits.BitsError, match="no .subckt isthmus_datapath"):
        bits.deck(0, "header.spice", "cells.spice", NETLIST.replace("isthmus_datapath", "other"))


# Delays and figures

def test_a_missing_or_garbled_delay_fails():
    values = {name: 1e-10 for name in bits.names()}
    del values["a3_x_rise"]
    values["b7_gt_fall"] = -1e-12
    values["a0_par_fall"] = float("nan")
    with pytest.raises(bits.BitsError) as error:
        bits.delays(values)
    assert "a3_x_rise is missing" in str(error.value)
    assert "b7_gt_fall" in str(error.value) and "a0_par_fall" in str(error.value)


def test_the_log_reader_takes_measures_and_skips_other_lines():
    text = "a0_x_rise           =  1.2345e-10 targ=  2.1e-09 trig=  2.0e-09\nReference value : 1e-9\nnoise = abc\n"
    assert bits.read(text) == {"a0_x_rise": 1.2345e-10}


@pytest.mark.parametrize("slow", [0, 7])
def test_the_slowest_bit_is_found_whichever_end_it_is(slow):
    found = even()
    found["A", slow, "X", "fall"] += 3e-12
    found["A", 7 - slow, "X", "fall"] -= 1e-12
    result = bits.figures(found)
    assert result["x_worst_bit"] == slow and result["x_best_bit"] == 7 - slow
    assert result["x_skew_ps"] == pytest.approx(4.0)
    assert result["par_skew_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("slow", [1, 6])
def test_the_worst_imbalance_is_that_of_the_worst_bit(slow):
    found = even()
    found["B", slow, "X", "rise"] += 40e-12
    result = bits.figures(found)
    # 140 ps rising against 110 ps falling, where every other bit has 100 ps against 110 ps
    assert result["x_imbalance_bit"] == slow
    assert result["x_imbalance_pct"] == pytest.approx(30 / 125 * 100)


def test_a_skew_just_past_each_limit_reads_past_it():
    bars = limits()
    assert set(bars) == {"bits.x_skew_ps", "bits.x_imbalance_pct", "bits.par_skew_ps", "bits.eq_skew_ps"}
    for figure, output, port in (("x_skew_ps", "X", "B"), ("par_skew_ps", "PAR", "A"), ("eq_skew_ps", "EQ", "B")):
        found = even()
        found[port, 4, output, "rise"] += (bars[f"bits.{figure}"] + 0.01) * 1e-12
        value = bits.figures(found)[figure]
        assert value > bars[f"bits.{figure}"] and value == pytest.approx(bars[f"bits.{figure}"] + 0.01)


def test_a_swapped_rise_and_fall_shows_in_the_bits_worst_rise_and_fall():
    found = even()
    found["A", 2, "X", "rise"] += 30e-12
    swapped = dict(found)
    swapped["A", 2, "X", "rise"], swapped["A", 2, "X", "fall"] = found["A", 2, "X", "fall"], found["A", 2, "X", "rise"]
    assert bits.bit_imbalance(found, "X", 2)[1:] == pytest.approx((130e-12, 110e-12))
    assert bits.bit_imbalance(swapped, "X", 2)[1:] == pytest.approx((110e-12, 130e-12))


def test_gt_ripples_and_is_printed_but_has_no_limit():
    found = even()
    for bit in range(bits.WIDTH):
        for port in "AB":
            for edge in ("rise", "fall"):
                found[port, bit, "GT", edge] += (7 - bit) * 60e-12
    result = bits.figures(found)
    assert result["gt_ripple_ps"] == pytest.approx(420.0) and result["gt_worst_bit"] == 0
    assert "bits.gt_ripple_ps" not in limits()


# The second simulation

def bench(skew_ps=4.0):
    delays = {}
    for bit in range(bits.WIDTH):
        for port, _, edge in bits_check.EDGES:
            delays[port, bit, edge] = 100.0 + (10.0 if edge == "fall" else 0.0)
    delays["A", 5, "fall"] += skew_ps
    return bits_check.Bench({"x_skew_ps": skew_ps, "x_worst_bit": 5, "x_best_bit": 0}, delays)


def second(found):
    return {bit: {(port, edge): found.delays[port, bit, edge] for port, _, edge in bits_check.EDGES} for bit in (0, 5)}


def test_a_second_simulation_that_matches_the_bench_agrees():
    measured = bench()
    problems, skew = bits_check.compare(measured, second(measured))
    assert problems == [] and skew == pytest.approx(4.0)


def test_a_skew_twice_the_benchs_disagrees():
    measured = bench()
    doubled = second(measured)
    doubled[5]["A", "fall"] += 4.0
    problems, _ = bits_check.compare(measured, doubled)
    assert any("X skew between bits 5 and 0" in problem for problem in problems)


def test_a_delay_just_past_the_tolerance_disagrees_and_one_inside_agrees():
    measured = bench()
    allowed = bits_check.DELAY_TOLERANCE_PS + bits_check.DELAY_TOLERANCE_PCT / 100 * 110.0
    for step, fails in ((allowed - 0.01, False), (allowed + 0.01, True)):
        moved = second(measured)
        moved[0]["B", "fall"] += step
        problems, _ = bits_check.compare(measured, moved)
        assert any(problem.startswith("B[0] to X[0] fall") for problem in problems) == fails


@pytest.mark.parametrize("bit", [0, 5])
def test_a_second_simulation_with_rise_and_fall_swapped_disagrees(bit):
    measured = bench()
    swapped = second(measured)
    swapped[bit]["A", "rise"], swapped[bit]["A", "fall"] = swapped[bit]["A", "fall"], swapped[bit]["A", "rise"]
    problems, _ = bits_check.compare(measured, swapped)
    assert any(problem.startswith(f"A[{bit}] to X[{bit}]") for problem in problems)


def test_a_bench_run_without_its_figures_or_table_is_an_error(tmp_path):
    with pytest.raises(bits_check.CheckError, match="no such file"):
        bits_check.read_bench(tmp_path)
    (tmp_path / "command.log").write_text("x_skew_ps = 3.2\nx_worst_bit = 5\n")
    (tmp_path / "bits.csv").write_text("input,bit,output,edge,delay_ps\nA,5,X,fall,114.0\n")
    with pytest.raises(bits_check.CheckError, match="no x_best_bit"):
        bits_check.read_bench(tmp_path)
    (tmp_path / "command.log").write_text("x_skew_ps = 3.2\nx_worst_bit = 5\nx_best_bit = 0\n")
    (tmp_path / "bits.csv").write_text("input,bit,output,edge,delay_ps\nA,five,X,fall,114.0\n")
    with pytest.raises(bits_check.CheckError, match="unreadable row"):
        bits_check.read_bench(tmp_path)


def test_garbled_or_short_waveforms_are_errors(tmp_path):
    path = tmp_path / "x0.txt"
    path.write_text("0 0 0 0 0 0\n1e-9 1.8 1e-9 0 1e-9 nonsense\n")
    with pytest.raises(bits_check.CheckError, match="unreadable line"):
        bits_check.read_waveforms(path)
    path.write_text("0 0 0 0 0 0\n")
    with pytest.raises(bits_check.CheckError, match="no waveform"):
        bits_check.read_waveforms(path)


def test_a_crossing_is_interpolated_and_a_missing_one_is_an_error():
    rows = [(0.0, 0.0, 0.0, 0.0), (1e-9, 1.8, 0.0, 0.0), (2e-9, 1.8, 0.0, 1.8)]
    assert bits_check.crossing(rows, 0, 0.9, True, 0.0) == pytest.approx(0.5e-9)
    assert bits_check.crossing(rows, 2, 0.9, True, 0.0) == pytest.approx(1.5e-9)
    with pytest.raises(bits_check.CheckError, match="no falling crossing"):
        bits_check.crossing(rows, 2, 0.9, False, 0.0)


def test_the_window_is_longer_at_ss_and_longest_at_an_unknown_process():
    assert bits.window("ss") > bits.window("tt")
    assert bits.window("ff") == max(bits.WINDOWS.values())
    deck = bits.deck(0, "header.spice", "cells.spice", NETLIST, apart=bits.window("ss"))
    assert ".tran 1p 1.65e-08 0 1e-11" in deck


def test_the_second_simulation_repeats_the_benchs_conditions():
    assert bits_check.APART_S == bits.WINDOWS["tt"] and bits_check.FIRST_S == bits.START
    assert bits_check.LOAD_F == bits.LOAD and bits_check.RAMP_S == pytest.approx(bits.RAMP)
    assert bits_check.STEP_S == bits.MAX_STEP and bits_check.DRIVER == bits.DRIVER
    assert [(port, rises) for port, rises, _ in bits_check.EDGES] == [(edge.port, edge.rising) for edge in bits.SEQUENCE]


def test_the_report_holds_every_bit_at_both_corners_and_names_its_run(tmp_path):
    found = even()
    found["A", 6, "X", "rise"] += 2e-12
    text = bits.report({"tt_025C_1v80": found, "ss_100C_1v60": found}, "the run of a test")
    assert "the run of a test" in text and "B has no path to PAR" in text
    assert text.count("| 6 | 102.0 |") == 1
    assert "bit 6 is slowest at 102.0 ps" in text


def test_a_table_round_trips_and_a_garbled_one_is_an_error(tmp_path):
    found = even()
    bits.write_table(found, tmp_path / "bits.csv")
    assert bits.read_table(tmp_path / "bits.csv") == pytest.approx(found)
    (tmp_path / "bad.csv").write_text("input,bit,output,edge,delay_ps\nA,0,X,rise,fast\n")
    with pytest.raises(bits.BitsError, match="unreadable row"):
        bits.read_table(tmp_path / "bad.csv")
    with pytest.raises(bits.BitsError, match="cannot read"):
        bits.read_table(tmp_path / "missing.csv")
