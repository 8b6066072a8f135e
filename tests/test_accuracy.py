import re
import shutil
from pathlib import Path

import pytest

from isthmus_slice import spice
from isthmus_slice.characterise import accuracy, library, liberty, runner

INV = "isthmus__inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def library_text(values, cell=INV, slews=(0.01, 1.5), loads=(0.0005, 0.08), when=""):
    """A Liberty library with one negative timing group from A to Y, each table filled from values."""
    lines = ["library (test) {", f"  cell ({cell}) {{", "    pin (Y) {", "      timing () {",
             '        related_pin : "A";', "        timing_sense : negative_unate;"]
    if when:
        lines.append(f'        when : "{when}";')
    for name in TABLES:
        rows = ", ".join(f'"{", ".join(f"{value:g}" for value in row)}"' for row in values[name])
        lines += [f"        {name} (delay) {{", f'          index_1 ("{", ".join(f"{s:g}" for s in slews)}");',
                  f'          index_2 ("{", ".join(f"{l:g}" for l in loads)}");', f"          values ({rows});",
                  "        }"]
    lines += ["      }", "    }", "  }", "}", ""]
    return "\n".join(lines)


def uniform(value, changes=None):
    tables = {name: [[value, value], [value, value]] for name in TABLES}
    for (name, row, column), changed in (changes or {}).items():
        tables[name][row][column] = changed
    return tables


def compare(fine_values, own_values, **options):
    fine = liberty.read(library_text(fine_values, **options))
    own = liberty.read(library_text(own_values, **options))
    return accuracy.deviations("tt_025C_1v80", fine, own, cells=[INV])


def test_the_deviation_is_the_difference_over_the_fine_value():
    # 0.1003 ns against 0.1 ns is 0.3 ps in 100 ps
    found = compare(uniform(0.1), uniform(0.1, {("cell_rise", 0, 0): 0.1003}))
    assert len(found) == 16
    assert accuracy.worst(found).percent == pytest.approx(0.3)
    assert accuracy.worst(found).table == "cell_rise" and accuracy.worst(found).slew == 0.01


@pytest.mark.parametrize("value, missed", [(0.10031, True), (0.09969, True), (0.10029, False), (0.09971, False)])
def test_a_deviation_just_past_the_tolerance_misses(value, missed):
    found = compare(uniform(0.1), uniform(0.1, {("fall_transition", 1, 1): value}))
    assert bool(accuracy.misses(found)) == missed


@pytest.mark.parametrize("first, second", [(0.1002, 0.1001), (0.1001, 0.1002)])
def test_the_worst_is_the_larger_deviation_in_either_order(first, second):
    found = compare(uniform(0.1), uniform(0.1, {("cell_rise", 0, 0): first, ("cell_fall", 1, 0): second}))
    worst = accuracy.worst(found)
    assert worst.percent == pytest.approx(0.2)
    assert (worst.table, worst.slew) == (("cell_rise", 0.01) if first > second else ("cell_fall", 1.5))


def test_a_rise_and_fall_swapped_in_one_file_misses():
    fine = uniform(0.1)
    fine["cell_fall"] = [[0.09, 0.09], [0.09, 0.09]]
    own = uniform(0.1)
    own["cell_rise"] = [[0.09, 0.09], [0.09, 0.09]]
    assert len(accuracy.misses(compare(fine, own))) == 8


def test_nothing_compared_fails():
    with pytest.raises(accuracy.AccuracyError, match="nothing was compared"):
        accuracy.worst([])


def test_a_group_that_only_one_file_has_fails():
    fine = liberty.read(library_text(uniform(0.1)))
    own = liberty.read(library_text(uniform(0.1), when="B"))
    with pytest.raises(accuracy.AccuracyError, match="timing groups of the two Liberty files differ"):
        accuracy.deviations("tt_025C_1v80", fine, own, cells=[INV])


def test_a_cell_missing_from_either_file_fails():
    fine = liberty.read(library_text(uniform(0.1)))
    other = liberty.read(library_text(uniform(0.1), cell="isthmus__buf_2"))
    for first, second in ((fine, other), (other, fine)):
        with pytest.raises(accuracy.AccuracyError, match=f"has no cell {INV}"):
            accuracy.deviations("tt_025C_1v80", first, second, cells=[INV])


def test_a_fine_value_of_zero_fails():
    with pytest.raises(accuracy.AccuracyError, match="the fine cell_fall"):
        compare(uniform(0.1, {("cell_fall", 0, 1): 0.0}), uniform(0.1))


def test_a_fine_grid_point_outside_the_characterised_tables_fails(tmp_path):
    corner = spice.corners(spice.read_limits())[0]
    name = f"{liberty.library_name(corner)}.lib"
    (tmp_path / "fine").mkdir()
    (tmp_path / "lib").mkdir()
    (tmp_path / "fine" / name).write_text(library_text(uniform(0.1), slews=(0.01, 2.0)))
    (tmp_path / "lib" / name).write_text(library_text(uniform(0.1)))
    with pytest.raises(accuracy.AccuracyError, match="slew 2 lies outside"):
        accuracy.compare([corner], tmp_path / "fine", tmp_path / "lib")


def test_a_missing_liberty_file_fails(tmp_path):
    corner = spice.corners(spice.read_limits())[0]
    with pytest.raises(accuracy.AccuracyError, match="cannot read"):
        accuracy.compare([corner], tmp_path, tmp_path)


def test_a_garbled_liberty_file_fails(tmp_path):
    corner = spice.corners(spice.read_limits())[0]
    name = f"{liberty.library_name(corner)}.lib"
    (tmp_path / name).write_text(library_text(uniform(0.1)).rsplit("}", 3)[0])
    with pytest.raises(accuracy.AccuracyError, match="ends inside"):
        accuracy.compare([corner], tmp_path, tmp_path)


def test_the_command_exits_2_when_the_files_are_missing(tmp_path, capsys):
    assert accuracy.main(["compare", "--fine", str(tmp_path), "--lib", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


# Fine sessions in ngspice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")
CASES = Path(__file__).parent / "cases" / "characterise"


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(accuracy, "SLEWS", (0.01, library.REFERENCE_SLEW))
    monkeypatch.setattr(accuracy, "LOADS", (0.004, library.REFERENCE_LOAD))


@needs_ngspice
def test_the_fine_run_of_a_good_netlist_agrees_with_the_characteriser(tmp_path, small_grid):
    corner = spice.corners(spice.read_limits())[0]
    cell = library.CELLS[INV]
    models, ngspice = spice.model_library(), shutil.which("ngspice")
    [fine_path] = accuracy.fine_runs([corner], [cell], CASES, tmp_path / "fine", models, 0.42, ngspice, 1)
    run = runner.characterise_corner(corner, [cell], runner.netlist_paths([cell], CASES), tmp_path / "own", models,
                                     accuracy.SLEWS, accuracy.LOADS, 0.42, ngspice)
    own = liberty.text(corner, run.results, accuracy.SLEWS, accuracy.LOADS, library.LEF_FOLDER)
    found = accuracy.deviations(corner.name, liberty.read(fine_path.read_text()), liberty.read(own), cells=[INV])
    assert len(found) == 16
    assert not accuracy.misses(found)
    assert accuracy.worst(found).percent > 0


@needs_ngspice
def test_a_fine_session_that_fails_names_its_cell(tmp_path, small_grid):
    corner = spice.corners(spice.read_limits())[0]
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(CASES / "stuck_inv_1.spice", netlists / f"{INV}.spice")
    with pytest.raises(accuracy.AccuracyError, match=f"the fine run failed at {corner.name}: {INV}"):
        accuracy.fine_runs([corner], [library.CELLS[INV]], netlists, tmp_path / "fine", spice.model_library(), 0.42,
                           shutil.which("ngspice"), 1)


def test_only_xor3_1_is_left_out_and_the_pending_list_holds_it():
    assert accuracy.LEFT_OUT == ("isthmus__xor3_1",)
    assert accuracy.COMPARED == [name for name in library.TIMED if name != "isthmus__xor3_1"]
    pending = (Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text()
    assert re.search(r"^accuracy:isthmus__xor3_1 ", pending, re.MULTILINE)
