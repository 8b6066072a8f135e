import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from isthmus_slice.studies import round_trip

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "round_trip" / "draw.py"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("round_trip_cases")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    subprocess.run([sys.executable, str(DRAW), str(folder)], check=True, env=environment)
    return folder


@pytest.fixture(scope="session")
def results(cases, tmp_path_factory):
    names = sorted(path.stem for path in cases.glob("*.gds"))
    targets = [round_trip.Target(cases / f"{name}.gds") for name in names]
    outcomes = round_trip.check(targets, tmp_path_factory.mktemp("round_trip_runs"), workers=2)
    return dict(zip(names, outcomes))


def result(results, name):
    outcome = results[name]
    assert isinstance(outcome, round_trip.Result), str(outcome)
    return outcome


def run(capsys, *arguments):
    status = round_trip.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


# Layouts that Magic changes, and those it keeps

def test_one_rectangle_off_grid_matches_a_hand_calculation(results):
    # Magic snaps the 1 by 0.5 um rectangle 1 nm to the left, onto its 5 nm grid. The XOR is a strip
    # 0.001 um wide and 0.5 um tall at each end, 2 x 0.001 x 0.5 = 0.001 um2.
    outcome = result(results, "one_rectangle_off_grid")
    changed, = outcome.changes()
    assert changed.name == "met1"
    assert changed.changed == pytest.approx(0.001, abs=1e-9)
    assert changed.original == pytest.approx(0.5, abs=1e-9) and changed.returned == pytest.approx(0.5, abs=1e-9)
    assert changed.places == ["(0.000, 0.000)-(0.001, 0.500)", "(1.000, 0.000)-(1.001, 0.500)"]


def test_one_rectangle_on_the_grid_comes_back(results):
    assert not result(results, "one_rectangle_on_grid").changes()


@pytest.mark.parametrize("name, line", [
    ("one_rectangle_off_grid", "one_rectangle_off_grid: met1 changed by 0.001000 um2 in 2 places: "
                               "(0.000, 0.000)-(0.001, 0.500), (1.000, 0.000)-(1.001, 0.500)"),
    ("placed_off_grid", "placed_off_grid: poly changed by 0.004000 um2 in 2 places: "
                        "(0.000, 0.000)-(0.002, 1.000), (0.150, 0.000)-(0.152, 1.000)"),
    ("diff_over_tap", "diff_over_tap: diff changed by 0.500000 um2 in 1 place: (0.500, 0.000)-(1.000, 1.000)")])
def test_a_changed_layout_fails_naming_the_layer_and_the_place(cases, tmp_path, capsys, name, line):
    status, lines, _ = run(capsys, "--layout", cases / f"{name}.gds", "--out", tmp_path)
    assert status == 1
    assert lines == [line, f"round trip: changed in 1 of 1 layout ({name})"]
    assert "| XOR um2 |" in (tmp_path / "report.md").read_text()


def test_shapes_past_the_cell_boundary_come_back(results):
    # Magic keeps drawing outside the boundary and the standard-cell marker as it is, and gives back
    # the marker itself otherwise, which is not compared.
    outcome = result(results, "crossing_boundary")
    assert not outcome.changes()
    assert outcome.left_out == ["boundary", "standardc (changed)"]


def test_the_report_names_the_layers_compared_and_left_out(cases, tmp_path, capsys):
    status, lines, _ = run(capsys, "--layout", cases / "crossing_boundary.gds", "--out", tmp_path)
    assert status == 0
    assert lines == ["crossing_boundary: unchanged on diff, tap, poly, li1, met1 in "
                     + lines[0].split(" in ")[1].split(";")[0] + "; not compared: boundary, standardc (changed)",
                     "round trip: unchanged in 1 layout"]
    text = (tmp_path / "report.md").read_text()
    assert "XORed with the original, flattened and merged, on diff, tap, poly, li1, met1." in text
    assert "Not compared: boundary, standardc (changed)." in text


# The comparison alone

def layout_with(boxes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, box in boxes:
        top.shapes(layout.layer(*round_trip.layers.DRAWING[layer])).insert(kdb.Box(*box))
    return layout, top


@pytest.mark.parametrize("first, second", [
    ([("li1", (0, 0, 1000, 1000))], [("li1", (0, 0, 1000, 500))]),
    ([("li1", (0, 0, 1000, 500))], [("li1", (0, 0, 1000, 1000))])])
def test_a_shape_lost_or_gained_is_a_change(first, second):
    found = round_trip.compare(layout_with(first), layout_with(second), "probe", Path("probe.gds"))
    changed, = found.changes()
    assert (changed.name, changed.changed, changed.places) == ("li1", pytest.approx(0.5), ["(0.000, 0.500)-(1.000, 1.000)"])


def test_pieces_that_merge_are_no_change():
    # Magic writes a layer as tiles of its own, so both sides are merged before the XOR
    first = layout_with([("met1", (0, 0, 1000, 500))])
    second = layout_with([("met1", (0, 0, 400, 500)), ("met1", (400, 0, 1000, 500))])
    assert not round_trip.compare(first, second, "probe", Path("probe.gds")).changes()


def test_another_database_unit_is_scaled():
    first = layout_with([("poly", (0, 0, 1000, 500))])
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("probe")
    top.shapes(layout.layer(66, 20)).insert(kdb.Box(0, 0, 200, 100))
    assert not round_trip.compare(first, (layout, top), "probe", Path("probe.gds")).changes()


# Inputs and runs that fail

def test_missing_gds_fails(tmp_path, capsys):
    status, lines, error = run(capsys, "--layout", tmp_path / "none.gds", "--out", tmp_path / "out")
    assert status == 2
    assert f"{tmp_path / 'none.gds'}: cannot read" in error
    assert lines == [f"round trip not run on 1 of 1 layout ({tmp_path / 'none.gds'}), changed in 0 of the others"]


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(random.Random(7).randbytes(4096))
    status, _, error = run(capsys, "--layout", tmp_path / "garbled.gds", "--out", tmp_path / "out")
    assert status == 2 and "not a GDS stream" in error


def test_missing_cell_gds_fails(tmp_path, capsys):
    status, _, error = run(capsys, "--gds", tmp_path, "--out", tmp_path / "out", "inv_1")
    assert status == 2 and f"{tmp_path / 'isthmus__inv_1.gds'}: cannot read" in error


def test_two_layouts_of_one_top_cell_fail(cases, tmp_path, capsys):
    copy = tmp_path / "copy.gds"
    copy.write_bytes((cases / "crossing_boundary.gds").read_bytes())
    status, lines, error = run(capsys, "--layout", cases / "crossing_boundary.gds", "--layout", copy,
                               "--out", tmp_path / "out")
    assert status == 2 and "a second layout with top cell crossing_boundary" in error
    assert lines[-1].startswith("round trip not run on 2 of 2 layouts")


def test_nothing_to_compare_fails(tmp_path, capsys):
    status, _, error = run(capsys, "--out", tmp_path)
    assert status == 2 and "no layouts to compare" in error


def fake_magic(folder, body):
    folder.mkdir(exist_ok=True)
    path = folder / "magic"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return folder


# The stand-in reads the stage from the script's first line, as the driver writes it
STAGE = 'stage=$(sed -n "s/^set stage //p" "$5")'


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "save: Magic was killed by signal 11"),
    ("exit 3", "save: Magic exited with status 3"),
    ("echo '@@saved crossing_boundary'", "save: Magic ended without the script's closing line"),
    ("echo '@@error no cell crossing_boundary'; echo '@@finished'", "save: Magic stopped: no cell crossing_boundary"),
    ("echo '@@finished'", "save: Magic saved no crossing_boundary.mag"),
    (f"{STAGE}; echo '@@saved crossing_boundary'; [ $stage = save ] && echo '@@finished'; true",
     "write: Magic ended without the script's closing line"),
    (f"{STAGE}; echo '@@saved crossing_boundary'; echo '@@ostyle drc'; echo '@@finished'",
     "write: the GDS output style is drc, not gdsii"),
    (f"{STAGE}; echo '@@saved crossing_boundary'; echo '@@ostyle gdsii'; echo '@@finished'",
     "Magic's GDS can't be read")])
def test_a_magic_that_fails_is_no_comparison(cases, tmp_path, capsys, monkeypatch, body, message):
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path / 'bin', body)}{os.pathsep}{os.environ['PATH']}")
    status, lines, error = run(capsys, "--layout", cases / "crossing_boundary.gds", "--out", tmp_path / "out")
    assert status == 2
    assert message in error
    assert lines[-1].startswith("round trip not run on 1 of 1 layout")


def test_missing_magic_fails(cases, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, error = run(capsys, "--layout", cases / "crossing_boundary.gds", "--out", tmp_path / "out")
    assert status == 2 and "magic is not on PATH" in error


def test_missing_kit_fails(cases, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, _, error = run(capsys, "--layout", cases / "crossing_boundary.gds", "--out", tmp_path / "out")
    assert status == 2 and "PDK_ROOT is not set" in error
