import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from isthmus_slice import cells, contact_rules, layers

ROOT = Path(__file__).resolve().parents[1]
CELL = "isthmus__probe"


def write_cell(folder, rectangles, name=CELL):
    """A GDS of one cell, rectangles given as (layer, x0, y0, x1, y1) in nanometres."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in rectangles:
        number, datatype = layers.DRAWING[layer]
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=number, datatype=datatype))
    path = Path(folder) / f"{CELL}.gds"
    library.write_gds(str(path))
    return path


def poly_contact(x, y, left=100, right=100, bottom=100, top=100):
    """A 0.17 um poly licon centred on (x, y), its poly pad, and npc at the given enclosures."""
    return [("licon", x - 85, y - 85, x + 85, y + 85),
            ("poly", x - 165, y - 135, x + 165, y + 135),
            ("npc", x - 85 - left, y - 85 - bottom, x + 85 + right, y + 85 + top)]


def diffusion_contact(x, y):
    return [("licon", x - 85, y - 85, x + 85, y + 85),
            ("diff", x - 145, y - 145, x + 145, y + 145)]


def run(folder, capsys, names=("probe",)):
    status = contact_rules.main(["--gds", str(folder), *names])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


# Each limit, just past it and at it

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("enclosure, status", [(95, 1), (100, 0)])
def test_npc_enclosure_of_a_poly_licon(tmp_path, capsys, side, enclosure, status):
    write_cell(tmp_path, poly_contact(690, 1530, **{side: enclosure}))
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == ("isthmus__probe: npc enclosure of poly licon at (0.690, 1.530) "
                            "is 0.095 um, under 0.1 um")


@pytest.mark.parametrize("width, status", [(265, 1), (270, 0)])
def test_npc_width(tmp_path, capsys, width, status):
    write_cell(tmp_path, poly_contact(0, 0) + [("npc", 1000, -500, 1000 + width, 500)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert "npc width at" in lines[0] and lines[0].endswith("is 0.265 um, under 0.27 um")


@pytest.mark.parametrize("space, status", [(265, 1), (270, 0)])
def test_npc_space(tmp_path, capsys, space, status):
    write_cell(tmp_path, poly_contact(0, 0) + poly_contact(370 + space, 0))
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert "npc space at" in lines[0] and lines[0].endswith("is 0.265 um, under 0.27 um")


@pytest.mark.parametrize("space, status", [(85, 1), (90, 0)])
def test_npc_space_to_a_diffusion_licon(tmp_path, capsys, space, status):
    write_cell(tmp_path, poly_contact(0, 0) + diffusion_contact(185 + space + 85, 0))
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == ("isthmus__probe: npc space to diffusion licon at (0.355, 0.000) "
                            "is 0.085 um, under 0.09 um")


def test_npc_over_a_diffusion_licon_fails(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0) + diffusion_contact(1000, 0) + [("npc", 900, -200, 1200, 200)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert "is 0.000 um, under 0.09 um (npc overlaps the licon)" in lines[0]


def test_missing_npc_names_the_contact(tmp_path, capsys):
    contact = [box for box in poly_contact(690, 1530) if box[0] != "npc"]
    write_cell(tmp_path, contact)
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines == ["isthmus__probe: npc enclosure of poly licon at (0.690, 1.530) is 0.000 um, "
                     "under 0.1 um (not inside npc)",
                     "contact rules failed in 1 of 1 cell, 1 violation"]


# Several violations, worst first

@pytest.mark.parametrize("enclosures", [(80, 50), (50, 80)])
def test_worst_enclosure_comes_first(tmp_path, capsys, enclosures):
    first, second = enclosures
    write_cell(tmp_path, poly_contact(0, 0, left=first) + poly_contact(1000, 0, left=second))
    result, lines, _ = run(tmp_path, capsys)
    worst_x = "0.000" if first < second else "1.000"
    assert result == 1
    assert lines[0].endswith(f"at ({worst_x}, 0.000) is 0.050 um, under 0.1 um")
    assert lines[1].endswith("is 0.080 um, under 0.1 um")
    assert lines[2] == "contact rules failed in 1 of 1 cell, 2 violations"


@pytest.mark.parametrize("spaces", [(40, 70), (70, 40)])
def test_worst_diffusion_space_comes_first(tmp_path, capsys, spaces):
    left, right = spaces
    write_cell(tmp_path, poly_contact(0, 0) + diffusion_contact(-185 - left - 85, 0)
               + diffusion_contact(185 + right + 85, 0))
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert "is 0.040 um" in lines[0] and "is 0.070 um" in lines[1]


# Files the check cannot read

def test_missing_gds_cannot_be_checked(tmp_path, capsys):
    result, lines, error = run(tmp_path, capsys)
    assert result == 2
    assert f"{tmp_path / CELL}.gds: cannot read" in error
    assert lines == [f"contact rules not checked in 1 of 1 cell ({CELL}), 0 violations in the others"]


def test_garbled_gds_cannot_be_checked(tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(random.Random(7).randbytes(4096))
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "not a GDS stream" in error


def test_truncated_gds_cannot_be_checked(tmp_path, capsys):
    path = write_cell(tmp_path, poly_contact(0, 0))
    path.write_bytes(path.read_bytes()[:100])
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "unreadable GDS" in error


def test_gds_without_the_cell_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0), name="isthmus__other")
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and f"no top cell {CELL} (top cells: isthmus__other)" in error


def test_empty_cell_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, [])
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "holds no shapes" in error


def test_poly_without_a_poly_licon_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, [("poly", 0, 0, 150, 1000)])
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "has poly but no poly licon" in error


def test_one_unreadable_cell_fails_the_run(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path, poly_contact(0, 0))
    monkeypatch.setattr(cells, "NAMES", ["probe", "nocell"])
    result, lines, error = run(tmp_path, capsys, names=())
    assert result == 2
    assert "isthmus__nocell.gds: cannot read" in error
    assert lines == ["contact rules not checked in 1 of 2 cells (isthmus__nocell), "
                     "0 violations in the others"]


# The library as built

def test_built_cells_are_clean(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    built = subprocess.run([sys.executable, "-m", "isthmus_slice.build", "gds", "--out", str(tmp_path)],
                           env=environment, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    checked = subprocess.run([sys.executable, "-m", "isthmus_slice.contact_rules", "--gds", str(tmp_path)],
                             env=environment, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.splitlines() == [f"contact rules clean in {len(cells.NAMES)} cells"]
