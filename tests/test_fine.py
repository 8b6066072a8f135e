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
            for edge in fine.EDGES:
                raw.points[(*point_key(slew, load), edge)] = dict(values[edge])
    return raw


GOOD = {"first": {"k0_delay_first": 70e-12, "k0_slew_first": 60e-12},
        "second": {"k0_delay_second": 79e-12, "k0_slew_second": 81e-12}}


def test_a_negative_arc_takes_its_rise_from_the_second_edge():
    plan, _ = _plan()
    [outcome] = fine.collect(plan, _raw(GOOD), (0.05,), (0.01,)).values()
    tables = outcome.arcs[0].tables
    assert tables["cell_rise"] == [[pytest.approx(0.079)]]
    assert tables["cell_fall"] == [[pytest.approx(0.070)]]
    assert tables["rise_transition"] == [[pytest.approx(0.081)]]
    assert tables["fall_transition"] == [[pytest.approx(0.060)]]


@pytest.mark.parametrize("edge, name", [("first", "k0_slew_first"), ("second", "k0_delay_second")])
def test_a_measurement_missing_from_its_window_fails_the_cell(edge, name):
    plan, _ = _plan()
    values = {key: dict(figures) for key, figures in GOOD.items()}
    del values[edge][name]
    [outcome] = fine.collect(plan, _raw(values), (0.05,), (0.01,)).values()
    assert isinstance(outcome, Failure)
    quantity = name.split("_")[1]
    assert f"no {quantity} of the {edge} edge inside its window" in outcome.message


def test_a_point_with_no_block_fails_the_cell():
    plan, _ = _plan()
    [outcome] = fine.collect(plan, _raw(GOOD), (0.05, 0.01), (0.01,)).values()
    assert isinstance(outcome, Failure) and "at slew 0.01 ns" in outcome.message


def test_a_negative_figure_fails_the_cell():
    plan, _ = _plan()
    values = {key: dict(figures) for key, figures in GOOD.items()}
    values["first"]["k0_delay_first"] = -1e-12
    [outcome] = fine.collect(plan, _raw(values), (0.05,), (0.01,)).values()
    assert isinstance(outcome, Failure) and "is -1e-12 s" in outcome.message


def test_a_window_that_the_coarse_run_did_not_print_fails():
    raw = Raw()
    raw.points[(*point_key(0.05, 0.01), "window")] = {"first_stop": 3e-10}
    with pytest.raises(fine.CellFailure, match="no window at slew 0.05 ns"):
        fine.windows(raw, (0.05,), (0.01,))


def test_the_deck_runs_each_edge_from_its_operating_point_at_the_fine_step():
    plan, netlists = _plan()
    text = fine.text(plan, netlists, spice.model_library(), (0.05,), (0.01,))
    assert text.count("tran 2.5e-13 $first_stop") == 1
    assert text.count("tran 2.5e-13 $second_stop") == 1
    assert "alterparam flip = 1" in text
    # Only the arc benches, not the static ones that the characteriser keeps for leakage
    sources = [line for line in text.splitlines() if line.startswith("vpwr_k")]
    assert len(sources) == len(plan.arc_instances(INV))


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
    return runner.characterise_corner(corner, [cell], paths, tmp_path / "window", spice.model_library(), slews,
                                      loads, 0.42, shutil.which("ngspice"), deck.STEP, fine.text, fine.collect)


@needs_ngspice
def test_the_windows_give_the_delays_and_slews_of_the_whole_fixed_step_run(tmp_path):
    corner = spice.corners(spice.read_limits())[0]
    cell = library.CELLS[INV]
    slews, loads = (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,)
    windowed = _fine(tmp_path, cell, slews, loads)
    whole = runner.characterise_corner(corner, [cell], runner.netlist_paths([cell], CASES), tmp_path / "whole",
                                       spice.model_library(), slews, loads, 0.42, shutil.which("ngspice"),
                                       deck.FINE_STEP)
    [window_arc] = windowed.outcomes[INV].arcs
    [whole_arc] = whole.outcomes[INV].arcs
    for name in fine.TIMING_TABLES:
        assert window_arc.tables[name][0][0] == pytest.approx(whole_arc.tables[name][0][0], rel=5e-4), name
    # The holds are left out, so the windows take fewer steps than the whole run
    assert windowed.counter.time_steps < whole.counter.time_steps / 2


@needs_ngspice
def test_a_crossing_past_the_window_fails_rather_than_reads_as_a_pass(tmp_path, monkeypatch):
    # The window closes at 30% of the swing with no margin, so the 50% crossings lie outside it
    monkeypatch.setattr(fine, "WINDOW_LEVEL", 0.3)
    monkeypatch.setattr(fine, "WINDOW_MARGIN", 0.0)
    run = _fine(tmp_path, library.CELLS[INV], (library.REFERENCE_SLEW,), (0.08,))
    outcome = run.outcomes[INV]
    assert isinstance(outcome, Failure)
    assert "no delay of the first edge inside its window" in outcome.message
