import re
import shutil
from pathlib import Path

import pytest

from isthmus_slice import spice
from isthmus_slice.characterise import __main__ as command
from isthmus_slice.characterise import deck, library, liberty, netlist, results, runner, session, verilog
from isthmus_slice.characterise.library import CELLS, Cell

CASES = Path(__file__).parent / "cases" / "characterise"
INV = CELLS["isthmus__inv_1"]
XOR = CELLS["isthmus__xor2_1"]
MIN_WIDTH = 0.42
# A 2 by 2 grid that holds the reference point, so that a test session takes a few seconds
SLEWS = (0.01, library.REFERENCE_SLEW)
LOADS = (0.004, library.REFERENCE_LOAD)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")


@pytest.fixture(scope="module")
def tt():
    return spice.corners(spice.read_limits())[0]


def good_paths(**changes):
    paths = {"isthmus__inv_1": CASES / "isthmus__inv_1.spice", "isthmus__xor2_1": CASES / "isthmus__xor2_1.spice"}
    paths.update({f"isthmus__{name}": CASES / file for name, file in changes.items()})
    return paths


def characterise(tt, tmp_path, paths):
    return runner.characterise_corner(tt, [INV, XOR], paths, tmp_path, spice.model_library(),
                                      SLEWS, LOADS, MIN_WIDTH, shutil.which("ngspice"))


# Functions and arcs

def test_xor_arcs_switch_in_both_side_states_with_opposite_senses():
    found = {(arc.pin, arc.side): arc.positive for arc in library.arcs(XOR)}
    assert found == {("A", (("B", 0),)): True, ("A", (("B", 1),)): False,
                     ("B", (("A", 0),)): True, ("B", (("A", 1),)): False}


def test_a_tie_cell_has_no_arcs_and_one_leakage_state():
    conb = CELLS["isthmus__conb_1"]
    assert library.arcs(conb) == []
    assert library.input_states(conb) == [()]


def test_an_arc_is_found_only_where_the_input_switches_the_output():
    a21oi = Cell("test__a21oi", ("A1", "A2", "B1"), {"Y": "!((A1&A2) | B1)"})
    sides = [arc.side for arc in library.arcs(a21oi) if arc.pin == "B1"]
    assert sides == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert all(not arc.positive for arc in library.arcs(a21oi))


@pytest.mark.parametrize("function", ["A &", "A + B", "(A", "C"])
def test_a_garbled_function_fails(function):
    with pytest.raises(library.CellError):
        library.evaluate(function, {"A": 1, "B": 0})


def test_area_comes_from_the_committed_lef():
    assert library.area("isthmus__inv_1") == pytest.approx(1.38 * 4.08)


def test_a_missing_lef_fails():
    with pytest.raises(library.CellError, match="nokit"):
        library.area("nokit__inv_1")


# Netlist checks before the deck is built

def test_the_case_netlists_pass():
    checked = netlist.check(INV, CASES / "isthmus__inv_1.spice", MIN_WIDTH)
    assert checked.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y") and checked.devices == 2


def test_a_missing_netlist_fails_naming_the_cell(tmp_path):
    with pytest.raises(netlist.NetlistError, match="isthmus__inv_1: no extracted netlist"):
        netlist.check(INV, tmp_path / "isthmus__inv_1.spice", MIN_WIDTH)


def test_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "isthmus__inv_1.spice"
    path.write_text("\n")
    with pytest.raises(netlist.NetlistError, match="empty"):
        netlist.check(INV, path, MIN_WIDTH)


def test_a_garbled_netlist_fails_naming_the_line():
    with pytest.raises(netlist.NetlistError, match=r"isthmus__inv_1: .*garbled_inv_1.spice:4"):
        netlist.check(INV, CASES / "garbled_inv_1.spice", MIN_WIDTH)


def test_a_device_below_the_model_bins_fails_before_the_deck():
    with pytest.raises(netlist.NetlistError, match="isthmus__inv_1: .*W = 0.36 um, below 0.42 um"):
        netlist.check(INV, CASES / "narrow_inv_1.spice", MIN_WIDTH)


def inverter_variant(tmp_path, old, new):
    path = tmp_path / "isthmus__inv_1.spice"
    path.write_text((CASES / "isthmus__inv_1.spice").read_text().replace(old, new))
    return path


def test_a_device_just_at_the_bin_passes(tmp_path):
    assert netlist.check(INV, inverter_variant(tmp_path, "w=0.52", "w=0.42"), MIN_WIDTH).devices == 2


def test_a_netlist_of_another_cell_fails():
    with pytest.raises(netlist.NetlistError, match="isthmus__xor2_1, not isthmus__inv_1"):
        netlist.check(INV, CASES / "isthmus__xor2_1.spice", MIN_WIDTH)


def test_a_netlist_without_a_port_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.check(INV, inverter_variant(tmp_path, "A VGND VNB VPB VPWR Y", "A VGND VNB VPWR Y"), MIN_WIDTH)


# Session output

EFFORT = ["Transient timepoints = 1055", "Transient analysis time = 5.96299"]


def session_text(body):
    return "\n".join(["Circuit: test", "Total elapsed time (seconds) = 8.189 ", *body, deck.DONE, ""])


def test_a_failed_measurement_inside_a_point_is_only_missing():
    raw = session.parse(session_text([
        *EFFORT,
        "point begin 1e-11 4e-15",
        "k0_delay_first = 1.5e-11 targ= 1e-10 trig= 8e-11",
        "Error: measure  k0_delay_second  trig(TARG) : out of interval",
        " meas tran k0_delay_second trig v(in_k0) val=0.9 fall=1 targ v(out_k0_y) val=0.9 rise=1 failed!",
        "point end 1e-11 4e-15",
    ]), "test")
    assert raw.points[("1e-11", "4e-15")] == {"k0_delay_first": 1.5e-11}


@pytest.mark.parametrize("line", ["Error: timestep too small",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
                                  "run simulation(s) aborted"])
def test_any_other_error_fails_the_session(line):
    with pytest.raises(session.SessionError, match=re.escape(line)):
        session.parse(session_text([line]), "test")


def test_output_that_stops_early_fails_the_session():
    with pytest.raises(session.SessionError, match="stopped before the end"):
        session.parse("\n".join([*EFFORT, "point begin 1e-11 4e-15", "point end 1e-11 4e-15", ""]), "test")


def test_a_garbled_line_in_a_point_fails_the_session():
    with pytest.raises(session.SessionError, match="unexpected line"):
        session.parse(session_text([*EFFORT, "point begin 1e-11 4e-15", "k0_delay_first = nan",
                                    "point end 1e-11 4e-15"]), "test")


def test_each_point_keeps_the_time_steps_and_seconds_of_its_transient():
    raw = session.parse(session_text([
        *EFFORT, "point begin 1e-11 4e-15", "point end 1e-11 4e-15",
        "Transient timepoints = 682", "Transient analysis time = 4.79", "point begin 5e-11 4e-15",
        "point end 5e-11 4e-15"]), "test")
    assert raw.effort == {("1e-11", "4e-15"): (1055, 5.96299), ("5e-11", "4e-15"): (682, 4.79)}
    assert raw.elapsed == [8.189]


@pytest.mark.parametrize("missing", EFFORT)
def test_a_point_without_its_transient_counts_fails_the_session(missing):
    lines = [line for line in EFFORT if line != missing]
    with pytest.raises(session.SessionError, match="no time steps or transient time"):
        session.parse(session_text([*lines, "point begin 1e-11 4e-15", "point end 1e-11 4e-15"]), "test")


@pytest.mark.parametrize("line", ["Transient analysis time = nan", "Total elapsed time (seconds) = -1"])
def test_a_garbled_count_fails_the_session(line):
    with pytest.raises(session.SessionError, match="unexpected line"):
        session.parse(session_text([line]), "test")


def test_a_session_without_its_elapsed_time_fails():
    with pytest.raises(session.SessionError, match="no elapsed time"):
        session.parse("\n".join(["Circuit: test", deck.DONE, ""]), "test")


# Tables from measurements

def synthetic(tt, cell, arc_values):
    """A plan and a Raw for one cell on a 1 by 1 grid at the reference point."""
    plan = deck.plan(tt, [(cell, netlist.Netlist(cell.name, Path("none"), cell.pins + cell.supplies, 2))])
    key = session.point_key(library.REFERENCE_SLEW, library.REFERENCE_LOAD)
    raw = session.Raw(points={key: {}}, leakage={("0",): {}, ("1",): {}})
    for instance in plan.instances:
        for flip in ("0", "1"):
            raw.leakage[(flip,)][f"{instance.name}_leakage"] = -1e-12
        if instance.arc is not None:
            for quantity, value in arc_values(instance.arc).items():
                raw.points[key][f"{instance.name}_{quantity}"] = value
    return plan, raw


def inverter_values(tt):
    def values(arc):
        return {"delay_first": 70e-12, "delay_second": 80e-12, "slew_first": 40e-12, "slew_second": 50e-12,
                "level_first": 0.0, "level_second": tt.vdd, "supply_first": 1e-15, "supply_second": -25e-15,
                "input_first": -4e-15, "input_second": 4e-15}
    return values


def test_a_negative_arc_takes_its_fall_from_the_rising_input(tt):
    plan, raw = synthetic(tt, INV, inverter_values(tt))
    result = results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    tables = result.arcs[0].tables
    assert tables["cell_fall"][0][0] == pytest.approx(0.070)
    assert tables["cell_rise"][0][0] == pytest.approx(0.080)
    assert tables["fall_transition"][0][0] == pytest.approx(0.040)
    assert tables["rise_transition"][0][0] == pytest.approx(0.050)


def test_the_load_energy_comes_off_the_rising_edge_only(tt):
    plan, raw = synthetic(tt, INV, inverter_values(tt))
    result = results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    tables = result.arcs[0].tables
    load_energy = library.REFERENCE_LOAD * tt.vdd ** 2
    # 25 fC from the supply while Y rises, less the load's CV2 of 32.4 fJ at 1.8 V
    assert tables["rise_power"][0][0] == pytest.approx(25e-15 * tt.vdd * 1e12 - load_energy, abs=1e-6)
    assert tables["fall_power"][0][0] == pytest.approx(-1e-15 * tt.vdd * 1e12, abs=1e-6)


def test_pin_capacitance_is_charge_over_swing(tt):
    plan, raw = synthetic(tt, INV, inverter_values(tt))
    result = results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    rise, fall = results.pin_capacitance(result.arcs, "A")
    assert rise == pytest.approx(4e-15 / tt.vdd * 1e12)
    assert fall == pytest.approx(4e-15 / tt.vdd * 1e12)


def test_a_missing_measurement_names_the_arc_and_the_grid_point(tt):
    plan, raw = synthetic(tt, XOR, lambda arc: {"delay_first": 1e-10})
    outcome = results.collect(plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    assert isinstance(outcome["isthmus__xor2_1"], session.Failure)
    assert "A to X with B=0, at slew 0.05 ns and load 0.01 pF: no delay second" in outcome["isthmus__xor2_1"].message


@pytest.mark.parametrize("share, settled", [(1.1, False), (0.9, True)])
def test_an_output_must_settle_within_its_band(tt, share, settled):
    def values(arc):
        figures = inverter_values(tt)(arc)
        figures["level_second"] = tt.vdd * (1 - share * results.SETTLED)
        return figures
    plan, raw = synthetic(tt, INV, values)
    if settled:
        assert results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    else:
        with pytest.raises(results.CellFailure, match="not settled"):
            results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))


# Slowest side state

def test_slowest_takes_the_greater_value_in_either_order():
    fast = [[1.0, 5.0]]
    slow = [[2.0, 3.0]]
    assert results.slowest([fast, slow]) == [[2.0, 5.0]]
    assert results.slowest([slow, fast]) == [[2.0, 5.0]]


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        results.slowest([])


def test_side_states_of_one_sense_share_a_group_with_their_when():
    a21oi = Cell("test__a21oi", ("A1", "A2", "B1"), {"Y": "!((A1&A2) | B1)"})
    arc_results = []
    for value, arc in enumerate(arc for arc in library.arcs(a21oi) if arc.pin == "B1"):
        tables = {name: [[float(value)]] for name in results.TABLES}
        arc_results.append(results.ArcResult(arc, tables, 0.0, 0.0))
    for ordered in (arc_results, arc_results[::-1]):
        (group,) = results.timings(a21oi, ordered)
        assert group.tables["cell_rise"] == [[2.0]]
        assert set(group.when.split(" | ")) == {"!A1&!A2", "!A1&A2", "A1&!A2"}


def test_a_single_state_arc_of_a_two_input_cell_carries_its_when(tt):
    plan, raw = synthetic(tt, XOR, lambda arc: inverter_values(tt)(arc) | (
        {"level_first": tt.vdd, "level_second": 0.0} if arc.positive else {}))
    result = results.cell_result(XOR, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    whens = {(group.pin, group.sense): group.when for group in results.timings(XOR, result.arcs)}
    assert whens == {("A", "positive_unate"): "!B", ("A", "negative_unate"): "B",
                     ("B", "positive_unate"): "!A", ("B", "negative_unate"): "A"}


# Liberty and Verilog

def test_liberty_reads_back_what_was_written(tt):
    plan, raw = synthetic(tt, INV, inverter_values(tt))
    result = results.cell_result(INV, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    grid = ((library.REFERENCE_SLEW, 0.2), (library.REFERENCE_LOAD, 0.04))
    for arc in result.arcs:
        for name in results.TABLES:
            value = arc.tables[name][0][0]
            arc.tables[name] = [[value, value], [value, value]]
    group = liberty.read(liberty.text(tt, [result], *grid, library.LEF_FOLDER))
    timing = group.child("cell", "isthmus__inv_1").child("pin", "Y").children("timing")[0]
    assert timing.attribute("timing_sense") == "negative_unate"
    assert liberty.lookup(timing.child("cell_rise"), 0.1, 0.02) == pytest.approx(0.080)


def test_lookup_interpolates_between_points_and_refuses_outside():
    text = '''library (test) { cell (c) { pin (Y) { timing () { cell_rise (t) {
        index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 3", "5, 7"); } } } } }'''
    table = liberty.read(text).child("cell").child("pin").child("timing").child("cell_rise")
    assert liberty.lookup(table, 0.2, 0.02) == pytest.approx(4.0)
    assert liberty.lookup(table, 0.1, 0.03) == pytest.approx(3.0)
    for slew, load in ((0.31, 0.02), (0.099, 0.02), (0.2, 0.0099), (0.2, 0.031)):
        with pytest.raises(liberty.LibertyError, match="outside"):
            liberty.lookup(table, slew, load)


@pytest.mark.parametrize("text", ["library (test) { cell (c) { area : 1; }", "cell (c) { }",
                                  "library (test) { values (\"1, x\"); } }", ""])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        group = liberty.read(text)
        liberty.numbers(group.attribute("values")[0])


def test_verilog_writes_each_side_state_as_a_condition(tt):
    plan, raw = synthetic(tt, XOR, lambda arc: inverter_values(tt)(arc) | (
        {"level_first": tt.vdd, "level_second": 0.0} if arc.positive else {}))
    result = results.cell_result(XOR, plan, raw, (library.REFERENCE_SLEW,), (library.REFERENCE_LOAD,))
    for arc in result.arcs:
        for name in results.TABLES:
            value = arc.tables[name][0][0]
            arc.tables[name] = [[value, value], [value, value]]
    grid = ((library.REFERENCE_SLEW, 0.2), (library.REFERENCE_LOAD, 0.04))
    group = liberty.read(liberty.text(tt, [result], *grid, library.LEF_FOLDER))
    text = verilog.text(XOR, group, tt.name)
    assert "if (!B) (A => X) = (0.0700, 0.0800);" in text
    assert "if (B) (A => X) = (0.0800, 0.0700);" in text


# Whole sessions in ngspice

@needs_ngspice
def test_a_missing_netlist_fails_its_cell_only(tt, tmp_path):
    run = characterise(tt, tmp_path, good_paths(xor2_1="absent.spice"))
    assert [failure.cell for failure in run.failures] == ["isthmus__xor2_1"]
    assert "no extracted netlist" in run.failures[0].message
    assert [result.cell.name for result in run.results] == ["isthmus__inv_1"]


@needs_ngspice
def test_a_device_below_the_bins_is_named_when_the_session_runs_again_cell_by_cell(tt, tmp_path):
    # The netlist check would stop this cell first, so the session runs it unchecked
    narrow = netlist.Netlist("isthmus__inv_1", CASES / "narrow_inv_1.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), 2)
    good = netlist.check(XOR, CASES / "isthmus__xor2_1.spice", MIN_WIDTH)
    counter = runner.Counter()
    outcomes = runner.run_cells(tt, [(INV, narrow), (XOR, good)], spice.model_library(), SLEWS, LOADS,
                                tmp_path, shutil.which("ngspice"), counter)
    assert isinstance(outcomes["isthmus__inv_1"], session.Failure)
    assert "isthmus__inv_1: ngspice fails on this cell alone" in outcomes["isthmus__inv_1"].message
    assert "could not find a valid modelname" in outcomes["isthmus__inv_1"].message
    assert isinstance(outcomes["isthmus__xor2_1"], results.CellResult)
    assert counter.sessions == 3


@needs_ngspice
def test_a_crossing_outside_the_run_fails_its_cell_with_the_arc_and_point(tt, tmp_path):
    run = characterise(tt, tmp_path, good_paths(inv_1="stuck_inv_1.spice"))
    assert [failure.cell for failure in run.failures] == ["isthmus__inv_1"]
    assert "A to Y, at slew 0.01 ns and load 0.004 pF" in run.failures[0].message
    xor = run.outcomes["isthmus__xor2_1"]
    assert isinstance(xor, results.CellResult) and len(xor.arcs) == 4
    assert run.sessions == 1


@pytest.fixture(scope="module")
def good_run(tt, tmp_path_factory):
    return characterise(tt, tmp_path_factory.mktemp("good"), good_paths())


@needs_ngspice
def test_good_netlists_give_tables_whose_delays_grow_with_load(good_run):
    run = good_run
    assert not run.failures
    assert run.transients == len(SLEWS) * len(LOADS) and run.operating_points == 2
    for result in run.results:
        for arc in result.arcs:
            for row in arc.tables["cell_rise"]:
                assert row[0] < row[1]
            assert all(value > 0 for value in result.leakage.values())


@needs_ngspice
def test_each_transient_takes_about_its_window_over_the_largest_step(good_run):
    # By hand at 10 ps and 4 fF: a 16.7 ps ramp and a 0.74 ns hold, twice, after 50 ps and before
    # 20 ps, is 1.583 ns, and the step of 1 ps plus 0.25 ps per fF is 2 ps, so about 792 steps. A few
    # more come from the ramps' corners, where ngspice cuts its step.
    steps, seconds = good_run.counter.effort[session.point_key(0.01, 0.004)]
    assert 792 <= steps <= 792 * 1.05
    assert seconds > 0
    for (slew, load), (steps, _) in good_run.counter.effort.items():
        slew, load = float(slew), float(load)
        step = max(deck.STEP.base + deck.STEP.per_farad * load, deck.STEP.base + deck.STEP.per_slew * slew)
        duration = deck.START + 2 * deck.window(slew, load) + deck.TAIL + deck.TAIL_STEPS * step
        assert duration / step <= steps <= duration / step * 1.05
    assert good_run.counter.time_steps == sum(steps for steps, _ in good_run.counter.effort.values())
    assert 0 < good_run.counter.reading_seconds < good_run.counter.session_seconds


# Leakage states

@pytest.mark.parametrize("name", list(CELLS))
def test_every_input_state_of_every_cell_has_a_leakage_source(tt, name):
    cell = CELLS[name]
    devices = 0 if name == "isthmus__tap_1" else 2
    plan = deck.plan(tt, [(cell, netlist.Netlist(name, Path("none"), cell.pins + cell.supplies, devices))])
    states = [source.state for source in plan.leakage[name]]
    assert states == ([] if devices == 0 else library.input_states(cell))


def test_a_state_that_no_arc_reaches_gets_a_static_bench(tt):
    a21oi = Cell("test__a21oi", ("A1", "A2", "B1"), {"Y": "!((A1&A2) | B1)"})
    plan = deck.plan(tt, [(a21oi, netlist.Netlist(a21oi.name, Path("none"), a21oi.pins + a21oi.supplies, 6))])
    static = [instance for instance in plan.instances if instance.arc is None]
    assert [instance.levels for instance in static] == [(("A1", 1), ("A2", 1), ("B1", 1))]
    for source in plan.leakage[a21oi.name]:
        instance = plan.instances[source.instance]
        levels = dict(instance.arc.side if instance.arc else instance.levels)
        if instance.arc is not None:
            levels[instance.arc.pin] = source.flip
        assert levels == dict(source.state)


def test_a_shared_session_that_fails_while_every_cell_passes_alone_fails_every_cell(tt, tmp_path, monkeypatch):
    def run(plan, *arguments):
        if len(plan.cells) > 1:
            raise session.SessionError("ngspice stopped before the end of the deck")
        return session.Raw(elapsed=[8.0])
    monkeypatch.setattr(session, "run", run)
    monkeypatch.setattr(results, "collect",
                        lambda plan, raw, slews, loads: {cell.name: "result" for cell in plan.cells})
    pairs = [(cell, netlist.Netlist(cell.name, Path("none"), cell.pins + cell.supplies, 2)) for cell in (INV, XOR)]
    outcomes = runner.run_cells(tt, pairs, Path("none"), SLEWS, LOADS, tmp_path)
    assert all(isinstance(outcome, session.Failure) and "each cell passed alone" in outcome.message
               for outcome in outcomes.values())


# Command line

def test_a_corner_that_the_limits_do_not_hold_fails_before_any_session(tmp_path, capsys):
    assert command.main(["--corners", "tt_025C_1v80", "nokit_corner", "--out", str(tmp_path / "lib"),
                 "--work", str(tmp_path / "work")]) == 2
    assert "the limits have no corner nokit_corner" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_corners_by_name_come_in_the_order_given(tt):
    corners = spice.corners(spice.read_limits())
    names = [corner.name for corner in corners]
    assert [corner.name for corner in spice.named(corners, names[::-1])] == names[::-1]
    with pytest.raises(spice.SpiceError, match="no corner nokit_corner"):
        spice.named(corners, ["nokit_corner"])


# Sessions side by side

def test_a_cell_is_split_by_the_weight_of_its_benches():
    inv_netlists = {INV.name: netlist.Netlist("inv", Path("inv"), (), 2)}
    inv_plan = deck.plan(None, [(INV, inv_netlists[INV.name])])
    assert runner._parts(inv_plan, inv_netlists, 7) == 1
    xor3 = CELLS["isthmus__xor3_1"]
    xor3_netlists = {xor3.name: netlist.Netlist("xor3", Path("xor3"), (), 52)}
    xor3_plan = deck.plan(None, [(xor3, xor3_netlists[xor3.name])])
    assert len(xor3_plan.instances) == 12
    # 12 benches of 52 transistors is ten sessions' weight, so every one of seven slews gets one
    assert runner._parts(xor3_plan, xor3_netlists, 7) == 7
    assert runner._parts(xor3_plan, xor3_netlists, 3) == 3


@needs_ngspice
def test_a_cell_split_over_sessions_gives_the_tables_of_one_session(tt, tmp_path, monkeypatch):
    together = runner.characterise([tt], [INV], good_paths(), tmp_path / "together", spice.model_library(),
                                   SLEWS, LOADS, MIN_WIDTH, shutil.which("ngspice"), workers=2)[0]
    monkeypatch.setattr(runner, "SESSION_WEIGHT", 1)
    apart = runner.characterise([tt], [INV], good_paths(), tmp_path / "apart", spice.model_library(),
                                SLEWS, LOADS, MIN_WIDTH, shutil.which("ngspice"), workers=2)[0]
    assert apart.sessions == 2 and together.sessions == 1
    assert not apart.failures and not together.failures
    assert (liberty.text(tt, apart.results, SLEWS, LOADS, library.LEF_FOLDER)
            == liberty.text(tt, together.results, SLEWS, LOADS, library.LEF_FOLDER))


@needs_ngspice
def test_a_failing_cell_is_named_and_the_others_go_on(tt, tmp_path):
    paths = good_paths(xor2_1="missing.spice")
    run = runner.characterise([tt], [INV, XOR], paths, tmp_path, spice.model_library(), SLEWS, LOADS,
                              MIN_WIDTH, shutil.which("ngspice"), workers=2)[0]
    assert [failure.cell for failure in run.failures] == [XOR.name]
    assert [result.cell.name for result in run.results] == [INV.name]


def test_xor3_1_holds_its_settle_time_and_a_session_takes_the_longest():
    xor3 = CELLS["isthmus__xor3_1"]
    assert deck.settle([]) == deck.settle([INV]) == 0
    assert deck.settle([xor3, INV]) == deck.settle([INV, xor3]) == xor3.settle == 2e-9
    assert deck.hold(0.5e-15, xor3.settle) == xor3.settle
    assert deck.hold(0.5e-15) == pytest.approx(deck.HOLD_BASE + 0.5e-15 * deck.HOLD_PER_FARAD)
    # 0.5 ns and 4.8 ns at 80 fF, past the settle time
    assert deck.hold(80e-15, xor3.settle) == deck.hold(80e-15) == pytest.approx(5.3e-9)


def test_a_deck_of_xor3_1_holds_its_settle_time(tt):
    xor3 = CELLS["isthmus__xor3_1"]
    ports = xor3.pins + xor3.supplies
    plan = deck.plan(tt, [(xor3, netlist.Netlist(xor3.name, Path("none"), ports, 52))])
    text = deck.text(plan, {xor3.name: netlist.Netlist(xor3.name, Path("none"), ports, 52)}, spice.model_library(),
                     SLEWS, LOADS)
    assert "    if hold < 2e-09\n      let hold = 2e-09\n" in text
    inverter = deck.plan(tt, [(INV, netlist.Netlist(INV.name, Path("none"), INV.pins + INV.supplies, 2))])
    text = deck.text(inverter, {INV.name: netlist.Netlist(INV.name, Path("none"), INV.pins + INV.supplies, 2)},
                     spice.model_library(), SLEWS, LOADS)
    assert "if hold" not in text


def test_drive_comes_from_the_name_and_a_session_takes_its_strongest():
    assert CELLS["isthmus__buf_2"].drive == CELLS["isthmus__xor2_2"].drive == 2
    assert INV.drive == CELLS["isthmus__xor3_1"].drive == CELLS["isthmus__tap_1"].drive == 1
    assert deck.drive([INV, CELLS["isthmus__xor2_2"]]) == deck.drive([CELLS["isthmus__xor2_2"], INV]) == 2
    assert deck.drive([]) == 1
