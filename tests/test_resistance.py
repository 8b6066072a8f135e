from pathlib import Path
from types import SimpleNamespace

import pytest

from isthmus_slice.characterise import liberty
from isthmus_slice.characterise.library import CELLS
from isthmus_slice.studies import resistance
from isthmus_slice.studies.balance_check import liberty_delays

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "resistance" / "two_gates.spice"
TT_LIBERTY = ROOT / "lib" / "isthmus__tt_025C_1v80.lib"


# Path resistance

def test_path_resistance_matches_the_hand_sum():
    text = CASE.read_text()
    gates = resistance.gate_nodes(text, "A")
    assert gates == ["A__label4xt1", "A__label4xt2"]
    found = resistance.path_resistance(text, "A", gates)
    assert found["A__label4xt1"] == pytest.approx(152 + 148)
    assert found["A__label4xt2"] == pytest.approx(152 + 148 + 829 + 515)


def test_the_least_path_is_taken_whichever_is_shorter():
    text = CASE.read_text().replace("A__label4xn0 A__label4xt2 2000", "A__label4xn0 A__label4xt2 1000")
    assert resistance.path_resistance(text, "A", ["A__label4xt2"])["A__label4xt2"] == pytest.approx(152 + 1000)


def test_a_gate_with_no_resistive_path_fails():
    text = CASE.read_text().replace("Rw3 A__label4xt0 A__label4xt2 515\n", "").replace(
        "Rw4 A__label4xn0 A__label4xt2 2000\n", "")
    with pytest.raises(resistance.StudyError, match="no resistive path from A to A__label4xt2"):
        resistance.path_resistance(text, "A", ["A__label4xt2"])


def test_a_net_with_no_gate_fails():
    with pytest.raises(resistance.StudyError, match="no transistor gate is on net B"):
        resistance.gate_nodes(CASE.read_text(), "B")


def test_a_garbled_resistor_fails():
    text = CASE.read_text().replace("Rw5 Y Y__label5xt0 220", "Rw5 Y Y__label5xt0 2k2x")
    with pytest.raises(resistance.StudyError, match="cannot read 'Rw5 Y Y__label5xt0 2k2x'"):
        resistance.resistors(text)


# Input nets without resistance

def test_input_resistors_go_and_the_net_becomes_one_node():
    text = resistance.without_input_resistance(CASE.read_text(), {"A"})
    assert [line.split()[0] for line in text.splitlines() if line.startswith("R")] == ["Rw5"]
    assert "X0 Y A VGND VNB" in text and "X1 Y A VPWR VPB" in text
    assert "Cw0 A VNB 2e-17" in text and "Cw1 A Y__label5xt0 1e-17" in text
    assert ".subckt isthmus__inv_1 A VGND VNB VPB VPWR Y" in text


def test_a_garbled_resistor_fails_when_inputs_are_made_ideal():
    text = CASE.read_text().replace("Rw1 A__label4xn0 A__label4xt1 148", "Rw1 A__label4xn0 A__label4xt1")
    with pytest.raises(resistance.StudyError, match="line 7: cannot read 'Rw1"):
        resistance.without_input_resistance(text, {"A"})


def test_a_resistor_between_two_inputs_fails():
    text = CASE.read_text().replace("Rw5 Y Y__label5xt0 220", "Rw5 A B__label2xt0 220")
    with pytest.raises(resistance.StudyError, match="joins two inputs"):
        resistance.without_input_resistance(text, {"A", "B"})


# Worst delays

def arc_result(rise_ns, fall_ns):
    return SimpleNamespace(tables={"cell_rise": [[rise_ns]], "cell_fall": [[fall_ns]]})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_slowest_of_each_edge_in_either_order(order):
    results = [arc_result(0.08, 0.05), arc_result(0.06, 0.07)][::order]
    found = resistance.worst(SimpleNamespace(cell=CELLS["isthmus__xor2_1"], arcs=results))
    assert found.rise == pytest.approx(80e-12) and found.fall == pytest.approx(70e-12)


def test_a_cell_without_arcs_fails():
    with pytest.raises(resistance.StudyError, match="isthmus__conb_1 has no arcs"):
        resistance.worst(SimpleNamespace(cell=CELLS["isthmus__conb_1"], arcs=[]))


# Against the characteriser's tables

def tables():
    group = liberty.read(TT_LIBERTY.read_text())
    return group, {name: liberty_delays(group, name) for name in resistance.TIMED}


@pytest.mark.parametrize("scale, misses", [(1.0, 0), (1 / 1.049, 0), (1 / 1.051, 2), (1 / 0.951, 0),
                                           (1 / 0.949, 2)])
def test_study_figures_must_equal_the_tables_within_five_percent(scale, misses):
    group, found = tables()
    figures = {}
    for name, (rise, fall) in found.items():
        figures[("rc", name)] = resistance.Worst(rise * (scale if name == "isthmus__inv_1" else 1), fall * (
            scale if name == "isthmus__inv_1" else 1))
    problems = resistance.against_tables(figures, group)
    assert len(problems) == misses
    assert all(problem.startswith("isthmus__inv_1: the worst") for problem in problems)


def test_swapped_edges_are_caught():
    # inv_1 rises about 13% slower than it falls, so its edges swapped miss the tables both ways
    group, found = tables()
    figures = {("rc", name): resistance.Worst(fall, rise) for name, (rise, fall) in found.items()}
    problems = resistance.against_tables(figures, group)
    assert any(problem.startswith("isthmus__inv_1: the worst rise") for problem in problems)
    assert any(problem.startswith("isthmus__inv_1: the worst fall") for problem in problems)


# Extraction

def test_a_configuration_without_the_rc_setting_fails(tmp_path):
    config = tmp_path / "isthmus.toml"
    config.write_text('[library]\nparasitics = "c"\n')
    with pytest.raises(resistance.StudyError, match='must set parasitics = "rc" exactly once'):
        resistance.extract_capacitance_only(config, tmp_path / "c")


def test_only_the_library_turns_to_capacitance():
    text = ('[library]\ncells = ["a"]\nparasitics = "rc"\n\n[[cell]]\nname = "block"\nparasitics = "rc"\n')
    assert resistance.capacitance_only(text, "isthmus.toml") == text.replace('parasitics = "rc"', 'parasitics = "c"', 1)


def test_a_configuration_with_two_library_settings_or_no_library_fails():
    with pytest.raises(resistance.StudyError, match="exactly once"):
        resistance.capacitance_only('[library]\nparasitics = "rc"\nparasitics = "rc"\n', "isthmus.toml")
    with pytest.raises(resistance.StudyError, match="no \\[library\\]"):
        resistance.capacitance_only('[[cell]]\nparasitics = "rc"\n', "isthmus.toml")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(resistance.StudyError, match="cannot read .*nokit.toml"):
        resistance.extract_capacitance_only(tmp_path / "nokit.toml", tmp_path / "c")


def test_a_project_without_its_layouts_fails_before_extracting(tmp_path):
    config = tmp_path / "isthmus.toml"
    config.write_text('[library]\nparasitics = "rc"\n')
    for entry in ("cells", "lef", "verilog"):
        (tmp_path / entry).mkdir()
    with pytest.raises(resistance.StudyError, match="build/gds does not exist"):
        resistance.extract_capacitance_only(config, tmp_path / "work" / "c", root=tmp_path)
    assert not (tmp_path / "build" / "extracted").exists()
