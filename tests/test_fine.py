import re
import shutil
from pathlib import Path

import pytest

from isthmus_slice import spice
from isthmus_slice.characterise import deck, fine, liberty, library, netlist, runner
from isthmus_slice.characterise.session import Failure, Raw, point_key

INV = "isthmus__inv_1"
CASES = Path(__file__).parent / "cases" / "characterise"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")


def _plan(name=INV):
    corner = spice.corners(spice.read_limits())[0]
    cell = library.CELLS[name]
    checked = netlist.check(cell, CASES / f"{name}.spice", 0.42)
    return deck.plan(corner, [(cell, checked)]), {name: checked}


def _raw(values, slews=(0.05,), loads=(0.01,)):
    raw = Raw()
    for slew in slews:
        for load in loads:
            raw.points[point_key(slew, load)] = dict(values)
    return raw


GOOD = {"k0_delay_first": 70e-12, "k0_slew_first": 60e-12, "k0_delay_second": 79e-12, "k0_slew_second": 81e-12,
        "window_end": 1e-9}


def test_a_negative_arc_takes_its_rise_from_the_second_edge():
    plan, _ = _plan()
    [outcome] = fine.collect(plan, _raw(GOOD), (0.05,), (0.01,)).values()
    tables = outcome.arcs[0].tables
    assert tables["cell_rise"] == [[pytest.approx(0.079)]]
    assert tables["cell_fall"] == [[pytest.approx(0.070)]]
    assert tables["rise_transition"] == [[pytest.approx(0.081)]]
    assert tables["fall_transition"] == [[pytest.approx(0.060)]]


@pytest.mark.parametrize("edge, name", [("first", "k0_slew_first"), ("second", "k0_delay_second")])
def test_a_measurement_missing_from_the_run_fails_the_cell(edge, name):
    plan, _ = _plan()
    values = dict(GOOD)
    del values[name]
    [outcome] = fine.collect(plan, _raw(values), (0.05,), (0.01,)).values()
    assert isinstance(outcome, Failure)
    quantity = name.split("_")[1]
    assert f"no {quantity} of the {edge} edge before the run stopped" in outcome.message


def test_a_point_with_no_block_fails_the_cell():
    plan, _ = _plan()
    [outcome] = fine.collect(plan, _raw(GOOD), (0.05, 0.01), (0.01,)).values()
    assert isinstance(outcome, Failure) and "at slew 0.01 ns" in outcome.message


def test_a_negative_figure_fails_the_cell():
    plan, _ = _plan()
    values = dict(GOOD, k0_delay_first=-1e-12)
    [outcome] = fine.collect(plan, _raw(values), (0.05,), (0.01,)).values()
    assert isinstance(outcome, Failure) and "is -1e-12 s" in outcome.message


def test_the_deck_stops_once_the_outputs_have_settled_after_the_second_edge():
    plan, netlists = _plan("isthmus__xor2_1")
    text = fine.text(plan, netlists, spice.model_library(), (0.05,), (0.01,))
    assert "    let step = 2.5e-13 + $load * 0" in text and "    tran $&step $&stop" in text
    [stop] = [line.strip() for line in text.splitlines() if line.strip().startswith("stop ")]
    # Positive arcs fall on the second edge and negative ones rise, each past 95% of the swing
    conditions = re.findall(r"when v\(out_(k\d+)_x\) ([<>]) (\S+)", stop)
    assert stop.startswith("stop when time > $edge_time when ")
    arcs = {instance.name: instance.arc for instance in plan.arc_instances("isthmus__xor2_1")}
    assert len(conditions) == len(arcs) == 4
    for name, sense, level in conditions:
        assert (sense, float(level)) == (("<", pytest.approx(0.09)) if arcs[name].positive
                                         else (">", pytest.approx(1.71)))
    # Otherwise the characteriser's deck, with its pulse and hold
    whole = deck.text(plan, netlists, spice.model_library(), (0.05,), (0.01,), deck.FINE_STEP)
    added = [line for line in text.splitlines() if line not in whole.splitlines()]
    assert added == [f"    {stop}", "    let run_end = time[length(time) - 1]", "    print run_end",
                     "    delete all"]


def test_the_timing_library_reads_back_with_the_groups_of_the_characteriser():
    plan, _ = _plan()
    slews, loads = (0.01, 0.05), (0.004, 0.01)
    [outcome] = fine.collect(plan, _raw(GOOD, slews, loads), slews, loads).values()
    corner = spice.corners(spice.read_limits())[0]
    group = liberty.read(liberty.timing_text(corner, [outcome], slews, loads))
    [timing] = group.child("cell", INV).child("pin", "Y").children("timing")
    assert timing.attribute("related_pin") == "A" and timing.attribute("timing_sense") == "negative_unate"
    assert liberty.lookup(timing.child("cell_rise"), 0.05, 0.01) == pytest.approx(0.079)


# Against the run that it replaces

def _fine(tmp_path, cell, slews, loads):
    corner = spice.corners(spice.read_limits())[0]
    paths = runner.netlist_paths([cell], CASES)
    return runner.characterise_corner(corner, [cell], paths, tmp_path / "stopped", spice.model_library(), slews,
                                      loads, 0.42, shutil.which("ngspice"), deck.FINE_STEP, fine.text, fine.collect)


@needs_ngspice
@pytest.mark.parametrize("name", [INV, "isthmus__xor2_1"])
def test_the_stopped_runs_give_the_delays_and_slews_of_the_whole_fixed_step_run(tmp_path, name):
    corner = spice.corners(spice.read_limits())[0]
    cell = library.CELLS[name]
    slews, loads = (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,)
    stopped = _fine(tmp_path, cell, slews, loads)
    whole = runner.characterise_corner(corner, [cell], runner.netlist_paths([cell], CASES), tmp_path / "whole",
                                       spice.model_library(), slews, loads, 0.42, shutil.which("ngspice"),
                                       deck.FINE_STEP)
    for stopped_arc, whole_arc in zip(stopped.outcomes[name].arcs, whole.outcomes[name].arcs):
        for table in fine.TIMING_TABLES:
            assert stopped_arc.tables[table][0][0] == pytest.approx(whole_arc.tables[table][0][0], rel=5e-4), table
    assert stopped.counter.time_steps < whole.counter.time_steps * 0.8


@needs_ngspice
def test_a_crossing_after_the_stop_fails_rather_than_reads_as_a_pass(tmp_path, monkeypatch):
    # The run stops at 30% of the swing after the second edge, before its 50% crossing
    monkeypatch.setattr(fine, "SETTLED", 0.3)
    run = _fine(tmp_path, library.CELLS[INV], (library.REFERENCE_SLEW,), (0.08,))
    outcome = run.outcomes[INV]
    assert isinstance(outcome, Failure)
    assert "no delay of the second edge before the run stopped" in outcome.message
