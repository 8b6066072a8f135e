import itertools
import re
from pathlib import Path

import pytest

from isthmus_slice import balance
from isthmus_slice.characterise import liberty, library
from isthmus_slice.studies import balance_check

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "balance.sp"
TT_LIBERTY = ROOT / "lib" / "isthmus__tt_025C_1v80.lib"

XOR_DELAYS = {"xor2_1_a_b0_rise": 180e-12, "xor2_1_a_b0_fall": 170e-12, "xor2_1_a_b1_rise": 120e-12,
              "xor2_1_a_b1_fall": 119e-12, "xor2_1_b_a0_rise": 175e-12, "xor2_1_b_a0_fall": 160e-12,
              "xor2_1_b_a1_rise": 115e-12, "xor2_1_b_a1_fall": 116e-12}

# B1 switches Y in three side states, the all-low one much the fastest
A21OI_DELAYS = {"a21oi_1_a1_a21b10_rise": 138e-12, "a21oi_1_a1_a21b10_fall": 123e-12,
                "a21oi_1_a2_a11b10_rise": 140e-12, "a21oi_1_a2_a11b10_fall": 127e-12,
                "a21oi_1_b1_a10a20_rise": 92e-12, "a21oi_1_b1_a10a20_fall": 71e-12,
                "a21oi_1_b1_a10a21_rise": 117e-12, "a21oi_1_b1_a10a21_fall": 71e-12,
                "a21oi_1_b1_a11a20_rise": 150e-12, "a21oi_1_b1_a11a20_fall": 71e-12}

# Each pin's worst delay in each group of xor3_1's side states, keyed by how many of the other two
# inputs are high. The spreads are 3, 4 and 2 ps, so the figure is 4 ps, C against B.
XOR3_WORST = {0: {"A": 250e-12, "B": 253e-12, "C": 251e-12},
              1: {"A": 262e-12, "B": 259e-12, "C": 263e-12},
              2: {"A": 248e-12, "B": 249e-12, "C": 247e-12}}


def xor3_delays(worst=XOR3_WORST):
    """Bench delays in which each pin reaches its worst rising, in the first state of its group."""
    values = {}
    for count, pins in balance.side_groups().items():
        for pin, members in pins.items():
            for index, arc in enumerate(members):
                values[balance.measurement(arc, "rise")] = worst[count][pin] - index * 4e-12
                values[balance.measurement(arc, "fall")] = worst[count][pin] - 6e-12
    return values


# The bench and its figure

def test_the_deck_measures_every_arc_and_side_state_that_the_figure_reads():
    names = set(re.findall(r"^\.meas tran (\w+)", DECK.read_text(), re.MULTILINE))
    expected = {name for cell in balance.BALANCED for name in balance.measurements(cell)}
    assert names == expected


def test_a_negative_arc_measures_its_fall_on_the_rising_input():
    text = DECK.read_text()
    assert re.search(r"^\.meas tran inv_1_a_fall trig v\(inv_a\) val=half rise=1 targ v\(inv_a_y\) val=half fall=1",
                     text, re.MULTILINE)
    assert re.search(r"^\.meas tran xor2_1_a_b1_fall trig v\(xor_a_b1\) val=half rise=1 ", text, re.MULTILINE)
    assert re.search(r"^\.meas tran xor3_1_a_b0c1_fall trig v\(xor3_a_b0c1\) val=half rise=1 ", text, re.MULTILINE)


def test_each_cell_drives_the_load_of_its_drive_strength():
    text = DECK.read_text()
    for short, load in (("xor2_2", "load2"), ("xnor2_2", "load2"), ("xor3", "load")):
        loads = re.findall(rf"^c{short}_\w+ \w+ 0 \{{(\w+)\}}$", text, re.MULTILINE)
        assert loads and set(loads) == {load}


def test_imbalance_by_the_limits_definition():
    # |100 - 86| / 93 = 15.05%, just past the 15% target
    assert balance.imbalance(100e-12, 86e-12) == pytest.approx(15.054, abs=1e-3)
    assert balance.imbalance(86e-12, 100e-12) == pytest.approx(15.054, abs=1e-3)


def test_worst_takes_the_slowest_in_either_order():
    assert balance.worst({"a": 1.0, "b": 2.0}, ["a", "b"]) == ("b", 2.0)
    assert balance.worst({"a": 2.0, "b": 1.0}, ["a", "b"]) == ("a", 2.0)


def test_the_figure_is_the_slowest_rise_against_the_slowest_fall():
    figure, rise, fall = balance.cell_figure(XOR_DELAYS, "isthmus__xor2_1")
    assert rise == ("xor2_1_a_b0_rise", 180e-12)
    assert fall == ("xor2_1_a_b0_fall", 170e-12)
    assert figure == pytest.approx(10 / 175 * 100)


def test_the_slowest_of_three_side_states_counts_in_either_order():
    figure, rise, _ = balance.cell_figure(A21OI_DELAYS, "isthmus__a21oi_1")
    assert rise == ("a21oi_1_b1_a11a20_rise", 150e-12)
    assert figure == pytest.approx(23 / 138.5 * 100)
    swapped = dict(A21OI_DELAYS, a21oi_1_b1_a10a20_rise=150e-12, a21oi_1_b1_a11a20_rise=92e-12)
    _, rise, _ = balance.cell_figure(swapped, "isthmus__a21oi_1")
    assert rise == ("a21oi_1_b1_a10a20_rise", 150e-12)


def test_a_missing_delay_fails():
    values = dict(XOR_DELAYS)
    del values["xor2_1_b_a1_fall"]
    with pytest.raises(balance.BalanceError, match="xor2_1_b_a1_fall"):
        balance.cell_figure(values, "isthmus__xor2_1")


def test_a_garbled_log_gives_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("inv_1_a_rise = banana\ninv_1_a_fall = 7e-11\n")
    assert balance.main([str(tmp_path)]) == 1


def test_a_missing_log_fails(tmp_path):
    assert balance.main([str(tmp_path)]) == 1


def complete_log(folder, xor3_worst=XOR3_WORST):
    lines = [f"{name} = {value:g} targ= 1e-10 trig= 1e-10" for name, value in XOR_DELAYS.items()]
    lines += ["inv_1_a_rise = 8.1e-11", "inv_1_a_fall = 7.1e-11"]
    for short in ("xnor2_1", "xor2_2", "xnor2_2"):
        lines += [f"{name.replace('xor2_1', short)} = {value:g}" for name, value in XOR_DELAYS.items()]
    lines += [f"{name} = {value:g}" for name, value in A21OI_DELAYS.items()]
    lines += ["buf_2_a_rise = 1.07e-10", "buf_2_a_fall = 1.15e-10"]
    lines += [f"{name} = {value:.6g}" for name, value in xor3_delays(xor3_worst).items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_a_complete_log_prints_every_figure(tmp_path, capsys):
    complete_log(tmp_path)
    assert balance.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^inv_1_imbalance_pct = 13\.\d+$", printed, re.MULTILINE)
    assert re.search(r"^a21oi_1_imbalance_pct = 16\.\d+$", printed, re.MULTILINE)
    assert re.search(r"^buf_2_imbalance_pct = 7\.\d+$", printed, re.MULTILINE)
    assert re.search(r"^xor2_2_imbalance_pct = 5\.\d+$", printed, re.MULTILINE)
    assert re.search(r"^xor3_1_imbalance_pct = \d", printed, re.MULTILINE)
    assert ("xor3_1: widest spread with one other input high, slowest pin C (xor3_1_c_a0b1_rise), "
            "fastest pin B (xor3_1_b_a0c1_rise)") in printed
    assert re.search(r"^xor3_1_pin_spread_ps = 4\.000$", printed, re.MULTILINE)


# Spread of xor3_1's delays over its inputs

def test_each_pin_has_one_two_and_one_side_states_by_how_many_others_are_high():
    groups = balance.side_groups()
    assert list(groups) == [0, 1, 2]
    for count, size in ((0, 1), (1, 2), (2, 1)):
        assert sorted(groups[count]) == ["A", "B", "C"]
        assert all(len(members) == size for members in groups[count].values())
    assert [arc.side for arc in groups[1]["A"]] == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]


def test_the_slowest_and_fastest_pins_are_found_wherever_they_sit():
    for delays in itertools.permutations((250e-12, 253e-12, 256e-12)):
        pins = dict(zip("ABC", delays))
        spread = balance.widest_spread({0: pins})
        assert spread.seconds == pytest.approx(6e-12)
        assert pins[spread.slowest] == 256e-12 and pins[spread.fastest] == 250e-12


def test_the_widest_group_wins_in_either_order():
    narrow = {"A": 250e-12, "B": 253e-12, "C": 251e-12}
    wide = {"A": 262e-12, "B": 258e-12, "C": 260e-12}
    for delays, group in (({0: narrow, 1: wide}, 1), ({0: wide, 1: narrow}, 0)):
        spread = balance.widest_spread(delays)
        assert (spread.group, spread.slowest, spread.fastest) == (group, "A", "B")
        assert spread.seconds == pytest.approx(4e-12)


def test_a_pin_takes_its_worst_state_and_edge_in_a_group_in_either_order():
    values = xor3_delays()
    assert balance.pin_delays(values)[1]["A"] == ("xor3_1_a_b0c1_rise", pytest.approx(262e-12))
    slower = dict(values, xor3_1_a_b1c0_fall=270e-12)
    assert balance.pin_delays(slower)[1]["A"] == ("xor3_1_a_b1c0_fall", 270e-12)
    spread, slowest, fastest = balance.pin_spread(slower)
    assert spread.seconds == pytest.approx(11e-12)
    assert (slowest, fastest) == ("xor3_1_a_b1c0_fall", "xor3_1_b_a0c1_rise")


def test_a_spread_just_past_the_limit_prints_past_it(tmp_path, capsys):
    # signoff judges the row against 5 ps, so 5.001 ps must not print as 5
    complete_log(tmp_path, {**XOR3_WORST, 1: {"A": 262e-12, "B": 259e-12, "C": 264.001e-12}})
    assert balance.main([str(tmp_path)]) == 0
    assert re.search(r"^xor3_1_pin_spread_ps = 5\.001$", capsys.readouterr().out, re.MULTILINE)


def test_a_missing_spread_measurement_fails():
    values = xor3_delays()
    del values["xor3_1_c_a1b1_fall"]
    with pytest.raises(balance.BalanceError, match="xor3_1_c_a1b1_fall"):
        balance.pin_spread(values)


def test_a_pin_that_the_bench_lacks_is_named():
    values = {name: value for name, value in xor3_delays().items() if "_b_" not in name}
    with pytest.raises(balance.BalanceError, match="no delay of pin B"):
        balance.pin_spread(values)


@pytest.mark.parametrize("garbled", ["banana", "nan", "-2.5e-10", "0"])
def test_a_garbled_spread_measurement_prints_no_figure(tmp_path, capsys, garbled):
    complete_log(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"^xor3_1_b_a1c0_rise = \S+$", f"xor3_1_b_a1c0_rise = {garbled}", log.read_text(),
                          flags=re.MULTILINE))
    assert balance.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pin_spread_ps" not in captured.out
    assert "xor3_1_b_a1c0_rise" in captured.err


# The second method, from the Liberty tables

def test_delays_agree_just_inside_the_tolerance():
    assert balance_check.compare(80e-12, 71e-12, 80e-12 * 1.049, 71e-12 * 1.049) == []


def test_a_delay_just_past_the_tolerance_fails():
    problems = balance_check.compare(80e-12, 71e-12, 80e-12 * 1.051, 71e-12 * 1.051)
    assert any("rise delay" in problem for problem in problems)


def test_swapped_rise_and_fall_fail():
    assert balance_check.compare(80.8e-12, 71.1e-12, 71.1e-12, 80.8e-12)


def test_a_factor_of_two_in_the_imbalance_fails():
    # 80 and 72 ps give 10.5%, and 80 and 75.5 ps give 5.8%, with each delay within 5%
    problems = balance_check.compare(80e-12, 72e-12, 80e-12, 75.5e-12)
    assert problems and all("imbalance" in problem for problem in problems)


def test_table_delays_take_the_slowest_group_in_either_order():
    def library_text(first, second):
        return f'''library (test) {{ cell (isthmus__xor2_1) {{ pin (X) {{
            timing () {{ cell_rise (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.02"); values ("{first}", "{first}"); }}
                         cell_fall (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.02"); values ("1, 1", "1, 1"); }} }}
            timing () {{ cell_rise (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.02"); values ("{second}", "{second}"); }}
                         cell_fall (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.02"); values ("2, 2", "2, 2"); }} }}
        }} }} }}'''
    for first, second in (("3, 3", "4, 4"), ("4, 4", "3, 3")):
        rise, fall = balance_check.liberty_delays(liberty.read(library_text(first, second)), "isthmus__xor2_1")
        assert rise == pytest.approx(4e-9) and fall == pytest.approx(2e-9)


def test_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="no cell"):
        balance_check.liberty_delays(liberty.read("library (test) { }"), "isthmus__inv_1")


def test_a_missing_bench_log_fails(tmp_path):
    assert balance_check.main(["--log", str(tmp_path / "run.log"), "--lib", str(TT_LIBERTY)]) == 2


def test_a_garbled_liberty_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("inv_1_a_rise = 8.1e-11\ninv_1_a_fall = 7.1e-11\n")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (test) { cell (isthmus__inv_1) {")
    assert balance_check.main(["--log", str(log), "--lib", str(garbled)]) == 2


# xor3_1 by pin and group of side states, against the Liberty tables

CASES = ROOT / "tests" / "cases" / "balance"


def case_values():
    return balance.read((CASES / "run.log").read_text())


def case_library():
    return liberty.read((CASES / "tt.lib").read_text())


def xor3_timings(library_group):
    return library_group.child("cell", "isthmus__xor3_1").child("pin", "X").children("timing")


def per_state_library(values, scale=None):
    """xor3_1 with a timing group for each side state, its delays those of the bench unless scaled."""
    scale = scale or {}
    timings = []
    for arc in library.arcs(library.CELLS["isthmus__xor3_1"]):
        tables = []
        for edge in balance.EDGES:
            name = balance.measurement(arc, edge)
            delay = (values[name] * scale.get(name, 1.0) + scale.get(f"{name}+", 0.0)) * 1e9
            tables.append(f'cell_{edge} (t) {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.02"); '
                          f'values ("{delay:.9f}, {delay:.9f}", "{delay:.9f}, {delay:.9f}"); }}')
        timings.append(f'timing () {{ related_pin : "{arc.pin}"; when : "{library.condition(arc.side)}"; '
                       f'{" ".join(tables)} }}')
    return liberty.read(f'library (test) {{ cell (isthmus__xor3_1) {{ pin (X) {{ {" ".join(timings)} }} }} }}')


def test_the_case_tables_and_bench_agree(capsys):
    assert balance_check.main(["--log", str(CASES / "run.log"), "--lib", str(CASES / "tt.lib")]) == 0
    printed = capsys.readouterr().out
    assert "  pin spread  bench   4.00 ps  tables   4.00 ps" in printed
    assert ("note: xor3_1: the tables give pins A, B and C one timing group for no other input high and both "
            "other inputs high") in printed
    assert "inv_1: the bench and the tables agree" in printed
    assert "xor3_1: the bench and the tables agree" in printed


def test_a_timing_group_for_each_side_state_compares_each_group_alone():
    values = case_values()
    found = balance_check.pin_groups(values, balance_check.table_groups(per_state_library(values)))
    assert len(found) == 9 and not any(entry.merged for entry in found)
    by_place = {(entry.pin, entry.count): entry for entry in found}
    assert by_place["A", 0].table == pytest.approx((250e-12, 230e-12))
    assert by_place["A", 2].table == pytest.approx((244e-12, 225e-12))
    bench_spread, table_spread = balance_check.spreads(found)
    assert bench_spread.seconds == pytest.approx(balance.pin_spread(values)[0].seconds)
    assert table_spread.seconds == pytest.approx(4e-12)
    assert balance_check.compare_pins(found) == []


def test_a_merged_timing_group_gives_both_groups_the_slower_states():
    found = balance_check.pin_groups(case_values(), balance_check.table_groups(case_library()))
    by_place = {(entry.pin, entry.count): entry for entry in found}
    for count in (0, 2):
        assert by_place["A", count].merged == [2 - count]
        assert by_place["A", count].bench == pytest.approx((250e-12, 230e-12))
    assert by_place["A", 1].merged == []


@pytest.mark.parametrize("first, second", [((258, 262), (255, 247)), ((255, 247), (258, 262))])
def test_the_slowest_timing_group_of_a_group_counts_in_either_order(first, second):
    values = dict(case_values())
    for name, delay in zip(("xor3_1_a_b0c1_rise", "xor3_1_a_b0c1_fall", "xor3_1_a_b1c0_rise", "xor3_1_a_b1c0_fall"),
                           first + second):
        values[name] = delay * 1e-12
    found = balance_check.pin_groups(values, balance_check.table_groups(per_state_library(values)))
    entry = next(entry for entry in found if (entry.pin, entry.count) == ("A", 1))
    assert entry.table == pytest.approx((258e-12, 262e-12))
    assert entry.bench == pytest.approx((258e-12, 262e-12))


def test_xor3_delays_agree_just_inside_five_percent():
    values = case_values()
    scaled = {name: 1.049 for name in values}
    found = balance_check.pin_groups(values, balance_check.table_groups(per_state_library(values, scaled)))
    assert balance_check.compare_pins(found) == []


def test_an_xor3_delay_just_past_five_percent_fails():
    values = case_values()
    scaled = {name: 1.051 for name in values}
    found = balance_check.pin_groups(values, balance_check.table_groups(per_state_library(values, scaled)))
    problems = balance_check.compare_pins(found)
    assert "xor3_1: pin A with no other input high: the rise delay is 250.00 ps in the bench and 262.75 ps" \
           in "\n".join(problems)


@pytest.mark.parametrize("name", ["xor3_1_c_a0b1_fall", "xor3_1_b_a0c1_fall"])
@pytest.mark.parametrize("shift, misses", [(0.99e-12, 0), (1.01e-12, 1)])
def test_a_pin_spread_just_past_its_tolerance_fails(name, shift, misses):
    # C is the slowest pin and B the fastest with one other input high, so the first widens the spread
    # and the second narrows it, each delay moving well inside 5%
    values = case_values()
    found = balance_check.pin_groups(values, balance_check.table_groups(per_state_library(values, {f"{name}+": shift})))
    problems = balance_check.compare_pins(found)
    assert len(problems) == misses
    assert all(problem.startswith("xor3_1: the pin spread is 4.00 ps in the bench") for problem in problems)


def test_a_pin_that_the_liberty_lacks_is_named():
    library_group = case_library()
    pin_group = library_group.child("cell", "isthmus__xor3_1").child("pin", "X")
    pin_group.groups = [group for group in pin_group.groups if group.attribute("related_pin") != "C"]
    with pytest.raises(balance_check.CheckError, match="no timing group of pin C$"):
        balance_check.check_spread(case_values(), library_group)


def test_a_pin_that_the_bench_lacks_is_named(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in (CASES / "run.log").read_text().splitlines(keepends=True)
                           if not line.startswith("xor3_1_b_")))
    assert balance_check.main(["--log", str(log), "--lib", str(CASES / "tt.lib")]) == 2
    captured = capsys.readouterr()
    assert "error: xor3_1: the bench has no delay of pin B" in captured.err
    assert "inv_1: the bench and the tables agree" in captured.out


def test_a_swapped_edge_fails():
    library_group = case_library()
    timing = next(group for group in xor3_timings(library_group)
                  if group.attribute("related_pin") == "A" and group.attribute("timing_sense") == "positive_unate")
    for table in timing.groups:
        table.kind = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}[table.kind]
    _, _, problems = balance_check.check_spread(case_values(), library_group)
    assert ("xor3_1: pin A with no other input high: the rise delay is 250.00 ps in the bench and 230.05 ps in "
            "the tables") in "\n".join(problems)


@pytest.mark.parametrize("when, message", [("A&B", "names A, which is not an input"),
                                           ("B&!B", "allows no state")])
def test_a_when_that_gives_no_side_state_fails(when, message):
    library_group = case_library()
    xor3_timings(library_group)[0].attributes["when"] = [when]
    with pytest.raises(balance_check.CheckError, match=message):
        balance_check.check_spread(case_values(), library_group)


def test_a_timing_group_of_another_pin_fails():
    library_group = case_library()
    xor3_timings(library_group)[0].attributes["related_pin"] = ["D"]
    with pytest.raises(balance_check.CheckError, match="related pin 'D', not an input"):
        balance_check.check_spread(case_values(), library_group)


def test_a_garbled_xor3_delay_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"^xor3_1_c_a1b0_rise +=  \S+", "xor3_1_c_a1b0_rise = -", (CASES / "run.log").read_text(),
                          flags=re.MULTILINE))
    assert balance_check.main(["--log", str(log), "--lib", str(CASES / "tt.lib")]) == 2
    assert "xor3_1_c_a1b0_rise" in capsys.readouterr().err


def test_xor3_missing_from_the_liberty_fails_after_comparing_inv_1(tmp_path, capsys):
    text = (CASES / "tt.lib").read_text()
    without = tmp_path / "tt.lib"
    without.write_text(text[:text.index("    cell (isthmus__xor3_1) {")] + "}\n")
    assert balance_check.main(["--log", str(CASES / "run.log"), "--lib", str(without)]) == 2
    captured = capsys.readouterr()
    assert "inv_1: the bench and the tables agree" in captured.out
    assert "no cell isthmus__xor3_1" in captured.err


def test_a_side_state_that_no_timing_group_allows_is_named():
    library_group = case_library()
    timing = next(group for group in xor3_timings(library_group)
                  if group.attribute("related_pin") == "A" and group.attribute("timing_sense") == "negative_unate")
    timing.attributes["when"] = ["!B&C"]
    with pytest.raises(balance_check.CheckError, match="no timing group of pin A allows B&!C"):
        balance_check.check_spread(case_values(), library_group)
