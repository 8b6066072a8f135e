import re
from pathlib import Path

import pytest

from isthmus_slice import spice
from isthmus_slice.characterise.library import CELLS, arcs
from isthmus_slice.studies import history

CASES = Path(__file__).parent / "cases" / "characterise"
INV = CELLS["isthmus__inv_1"]
XOR3 = CELLS["isthmus__xor3_1"]
TT = spice.named(spice.corners(spice.read_limits()), ["tt_025C_1v80"])[0]


def _edge(name_pin, early, late):
    arc = history.parse_arc(XOR3, name_pin)
    return history.Edge(arc, "rise", late, early, late, history.EARLY, history.LATE)


def _times(line):
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(time) for time in points[::2]]


# Placing the edges

def test_each_edge_passes_50_percent_at_its_time_and_each_gap_is_measured():
    arc = arcs(INV)[0]
    text = history.deck(INV, [arc], ["inv.spice"], [], TT,
                        {(arc, "low"): [0.2e-9, 1.0e-9], (arc, "high"): [0.2e-9, 0.8e-9, 5.6e-9]})
    ramp = history.SLEW / 0.6
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    low, high = (_times(sources[name]) for name in ("vinv_1_a_low", "vinv_1_a_high"))
    assert low[-2:] == pytest.approx([1.0e-9 - ramp / 2, 1.0e-9 + ramp / 2], abs=1e-15)
    assert high[-2:] == pytest.approx([5.6e-9 - ramp / 2, 5.6e-9 + ramp / 2], abs=1e-15)
    measures = dict(re.findall(r"^\.meas tran (\w+) (.*)$", text, re.MULTILINE))
    assert measures["inv_1_a_high_3"] == ("trig v(inv_1_a_high) val={vdd/2} fall=2 "
                                          "targ v(inv_1_a_high_y) val={vdd/2} rise=2")
    assert measures["inv_1_a_high_gap3"] == ("trig v(inv_1_a_high_y) val={vdd/2} fall=1 "
                                             "targ v(inv_1_a_high) val={vdd/2} fall=2")
    assert "inv_1_a_low_3" not in measures


def test_a_netlist_named_from_the_project_root_is_included_by_its_full_path():
    arc = arcs(INV)[0]
    text = history.deck(INV, [arc], [Path("build/extracted/isthmus__inv_1.spice")], [], TT,
                        {(arc, start): [history.FIRST] for start in history.STARTS})
    assert f'.include "{Path.cwd() / "build/extracted/isthmus__inv_1.spice"}"' in text


def test_a_negative_arc_falls_on_the_rising_input_and_rises_on_the_next():
    arc = arcs(INV)[0]
    assert not arc.positive
    assert [history.output_edge(arc, "low", number) for number in (1, 2)] == ["fall", "rise"]
    assert [history.output_edge(arc, "high", number) for number in (1, 2)] == ["rise", "fall"]


def test_a_cell_with_two_outputs_is_refused():
    with pytest.raises(history.HistoryError, match="outputs"):
        history.deck(CELLS["isthmus__conb_1"], [], [], [], TT, {})


# The figure

def test_the_worst_edge_is_the_largest_change_in_either_order():
    small, large = _edge("A:B=0,C=0", 99e-12, 100e-12), _edge("B:A=0,C=0", 106e-12, 100e-12)
    assert history.worst([small, large]) is large
    assert history.worst([large, small]) is large


def test_a_slower_early_edge_counts_as_much_as_a_faster_one():
    assert _edge("A:B=0,C=0", 95e-12, 100e-12).change_pct == pytest.approx(5.0)
    assert _edge("A:B=0,C=0", 105e-12, 100e-12).change_pct == pytest.approx(5.0)


def test_no_edges_or_a_non_positive_delay_fail():
    with pytest.raises(history.HistoryError):
        history.worst([])
    with pytest.raises(history.HistoryError, match="positive"):
        history.worst([_edge("A:B=0,C=0", 0.0, 100e-12)])


@pytest.mark.parametrize("early_gap, late_gap", [(0.5e-9 + 0.11e-12, 5e-9), (0.5e-9, 5e-9 - 0.11e-12)])
def test_a_gap_more_than_a_tenth_of_a_picosecond_off_fails(early_gap, late_gap):
    placed = history.Edge(arcs(INV)[0], "rise", 1e-10, 1e-10, 1e-10, 0.5e-9 + 0.09e-12, 5e-9 - 0.09e-12)
    history.check_gaps([placed])
    off = history.Edge(arcs(INV)[0], "rise", 1e-10, 1e-10, 1e-10, early_gap, late_gap)
    with pytest.raises(history.HistoryError, match="gap"):
        history.check_gaps([off])


def test_the_bench_change_takes_early_and_late_of_the_same_edge():
    values = {"inv_1_a_rise_early": 95e-12, "inv_1_a_rise_late": 100e-12,
              "inv_1_a_fall_early": 100e-12, "inv_1_a_fall_late": 100e-12}
    assert history.bench_change(values, "inv_1_a_rise") == pytest.approx(5.0)
    assert history.bench_change(values, "inv_1_a_fall") == pytest.approx(0.0)
    del values["inv_1_a_rise_late"]
    with pytest.raises(history.HistoryError, match="inv_1_a_rise_late"):
        history.bench_change(values, "inv_1_a_rise")


def test_figures_just_over_one_point_apart_fail_and_just_under_pass():
    assert history.compare(6.0, 5.01) == []
    assert history.compare(5.01, 6.0) == []
    assert history.compare(6.0, 4.99)
    assert history.compare(4.99, 6.0)
    with pytest.raises(history.HistoryError):
        history.compare(float("nan"), 5.0)


def test_an_arc_that_the_cell_lacks_or_a_garbled_one_fails():
    assert history.parse_arc(XOR3, "C:A=0,B=1").side == (("A", 0), ("B", 1))
    with pytest.raises(history.HistoryError, match="no arc"):
        history.parse_arc(XOR3, "C:A=0")
    with pytest.raises(history.HistoryError, match="cannot read"):
        history.parse_arc(XOR3, "C:A=x,B=1")


def test_a_missing_or_garbled_bench_log_fails_before_any_run(tmp_path):
    arguments = ["compare", "--netlist", str(CASES / "isthmus__inv_1.spice"), "--cell", "isthmus__inv_1",
                 "--work", str(tmp_path / "work"), "--arc", "A:", "--edge", "rise"]
    assert history.main(arguments + ["--log", str(tmp_path / "none.log")]) == 2
    garbled = tmp_path / "run.log"
    garbled.write_text("inv_1_a_rise_early = 9.5e-11\ninv_1_a_rise_late = garbled\n")
    assert history.main(arguments + ["--log", str(garbled)]) == 2
    assert not (tmp_path / "work").exists()


# A run

def test_inv_1_forgets_its_last_edge_and_each_gap_is_as_placed(tmp_path):
    models = spice.model_lines(spice.model_library(), TT.process)
    edges = history.measure(INV, arcs(INV), [CASES / "isthmus__inv_1.spice"], models, TT, tmp_path)
    assert {edge.output_edge for edge in edges} == {"rise", "fall"}
    history.check_gaps(edges)
    for edge in edges:
        assert edge.early_gap == pytest.approx(history.EARLY, abs=0.01e-12)
        assert edge.late_gap == pytest.approx(history.LATE, abs=0.01e-12)
        assert edge.late == pytest.approx(edge.first, rel=0.01)
    assert history.worst(edges).change_pct < 1.0
