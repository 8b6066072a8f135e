import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from isthmus_slice import cells, layers, template as template_module
from isthmus_slice.studies import uncoded_rules

ROOT = Path(__file__).resolve().parents[1]
CELL = "isthmus__probe"


def write_cell(folder, rectangles, name=CELL, pins=(), file_name=None):
    """A GDS of one cell, rectangles given as (layer, x0, y0, x1, y1) in nanometres."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for purpose, shapes in ((layers.DRAWING, rectangles), (layers.PIN, pins)):
        for layer, x0, y0, x1, y1 in shapes:
            number, datatype = purpose[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
    path = Path(folder) / (file_name or f"{CELL}.gds")
    library.write_gds(str(path))
    return path


def poly_contact(x, y, left=100, right=100, bottom=100, top=100):
    """A 0.17 um poly licon centred on (x, y), its poly pad, li1 pad, and npc at the given enclosures."""
    return [("licon", x - 85, y - 85, x + 85, y + 85),
            ("poly", x - 165, y - 135, x + 165, y + 135),
            ("li1", x - 185, y - 85, x + 185, y + 85),
            ("npc", x - 85 - left, y - 85 - bottom, x + 85 + right, y + 85 + top)]


def psdm_beside(x, y, side, space):
    """psdm a given space from one side of the licon centred on (x, y)."""
    far = 2000
    if side == "left":
        return ("psdm", x - 85 - space - far, y - far, x - 85 - space, y + far)
    if side == "right":
        return ("psdm", x + 85 + space, y - far, x + 85 + space + far, y + far)
    if side == "below":
        return ("psdm", x - far, y - 85 - space - far, x + far, y - 85 - space)
    return ("psdm", x - far, y + 85 + space, x + far, y + 85 + space + far)


def grown(box, left, right=None, bottom=None, top=None):
    """The box (x0, y0, x1, y1) grown by the given margins, which default to left."""
    x0, y0, x1, y1 = box
    right = left if right is None else right
    bottom = left if bottom is None else bottom
    top = left if top is None else top
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


# psdm far from every contact, as a pfet band would be
FAR_PSDM = ("psdm", -5000, 5000, 5000, 6000)

# A diffusion of 1.0 by 0.52 um, with room around it
ACTIVE = (0, 0, 1000, 520)


def run(folder, capsys, names=("probe",), blocks=()):
    options = [option for block in blocks for option in ("--block", str(block))]
    status = uncoded_rules.main(["--gds", str(folder), *options, *names])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


# Poly licons

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("enclosure, status", [(95, 1), (100, 0)])
def test_npc_enclosure_of_a_poly_licon(tmp_path, capsys, side, enclosure, status):
    write_cell(tmp_path, poly_contact(690, 1530, **{side: enclosure}) + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == ("isthmus__probe: licon.15 npc enclosure of poly licon at (0.690, 1.530) "
                            "is 0.095 um, under 0.1 um")


def test_missing_npc_names_the_contact(tmp_path, capsys):
    contact = [box for box in poly_contact(690, 1530) if box[0] != "npc"]
    write_cell(tmp_path, contact + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines == ["isthmus__probe: licon.18 npc around poly licon at (0.690, 1.530) (not inside npc)",
                     "uncoded rules failed in 1 of 1 layout, 1 violation"]


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("space, status", [(105, 1), (110, 0)])
def test_psdm_space_to_a_poly_licon(tmp_path, capsys, side, space, status):
    write_cell(tmp_path, poly_contact(690, 1530) + [psdm_beside(690, 1530, side, space)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines == ["isthmus__probe: licon.9 poly licon space to psdm at (0.690, 1.530) "
                         "is 0.105 um, under 0.11 um",
                         "uncoded rules failed in 1 of 1 layout, 1 violation"]


def test_psdm_space_is_measured_across_a_corner(tmp_path, capsys):
    # 0.075 um in x and in y make 0.106 um on the diagonal, under the limit in Euclidean measure only
    write_cell(tmp_path, poly_contact(0, 0) + [("psdm", 160, 160, 1000, 1000)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0].endswith("is 0.106 um, under 0.11 um")


@pytest.mark.parametrize("psdm", [(-300, 50, 300, 1000), (-300, 85, 300, 1000), (-100, -100, 100, 100)])
def test_psdm_touching_a_poly_licon_fails(tmp_path, capsys, psdm):
    write_cell(tmp_path, poly_contact(0, 0) + [("psdm", *psdm)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0] == ("isthmus__probe: licon.9 poly licon space to psdm at (0.000, 0.000) is 0.000 um, "
                        "under 0.11 um (psdm touches the licon)")


# Licon shape and landing

@pytest.mark.parametrize("height, status", [(180, 1), (170, 0)])
def test_licon_size(tmp_path, capsys, height, status):
    contact = poly_contact(0, 0)
    contact[0] = ("licon", -85, -85, 85, height - 85)
    write_cell(tmp_path, contact + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == ("isthmus__probe: licon.1 licon size at (0.000, 0.005) "
                            "(0.170 by 0.180 um, not a 0.17 um square)")


@pytest.mark.parametrize("width", [165, 175])
def test_licon_one_grid_step_off_fails(tmp_path, capsys, width):
    contact = poly_contact(0, 0)
    contact[0] = ("licon", -85, -85, width - 85, 85)
    write_cell(tmp_path, contact + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0].startswith("isthmus__probe: licon.1 licon size at (")
    assert lines[0].endswith(f"(0.{width} by 0.170 um, not a 0.17 um square)")


def test_licons_joined_into_a_bar_fail(tmp_path, capsys):
    contact = poly_contact(0, 0) + [("licon", -85, 0, 85, 170)]
    write_cell(tmp_path, contact + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert "(0.170 by 0.255 um, not a 0.17 um square)" in lines[0]


@pytest.mark.parametrize("missing, note", [("li1", "no li1 over it"), ("poly", "no poly, diff or tap under it")])
def test_licon_landing(tmp_path, capsys, missing, note):
    stray = [("licon", 2000, 0, 2170, 170), ("li1", 1980, 0, 2190, 170), ("poly", 1950, -80, 2220, 250)]
    stray = [box for box in stray if box[0] != missing]
    write_cell(tmp_path, poly_contact(0, 0) + stray + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0] == f"isthmus__probe: licon.4 licon landing at (2.085, 0.085) ({note})"


# npc to gate

def nfet_with_contact(space, overlap=False):
    """An nfet whose gate runs up to a contact with its npc the given space above the diffusion."""
    y = ACTIVE[3] + space + 100 + 85
    shapes = [("diff", *ACTIVE), ("nsdm", *grown(ACTIVE, 200)),
              ("poly", 425, -130, 575, y), *poly_contact(500, y), FAR_PSDM]
    if overlap:
        shapes.append(("npc", 400, 400, 600, y))
    return shapes


@pytest.mark.parametrize("space, status", [(85, 1), (90, 0)])
def test_npc_space_to_a_gate(tmp_path, capsys, space, status):
    write_cell(tmp_path, nfet_with_contact(space))
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines == ["isthmus__probe: npc.4 npc space to gate at (0.500, 0.260) is 0.085 um, under 0.09 um",
                         "uncoded rules failed in 1 of 1 layout, 1 violation"]


def test_npc_over_a_gate_fails(tmp_path, capsys):
    write_cell(tmp_path, nfet_with_contact(200, overlap=True))
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0].endswith("is 0.000 um, under 0.09 um (npc touches the gate)")


# Implants

@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("layer, rule", [("diff", "n/psd.5a implant enclosure of diff"),
                                         ("tap", "n/psd.5b implant enclosure of tap")])
@pytest.mark.parametrize("margin, status", [(120, 1), (125, 0)])
def test_implant_enclosure(tmp_path, capsys, implant, side, layer, rule, margin, status):
    margins = dict(left=300, right=300, bottom=300, top=300)
    margins[side] = margin
    write_cell(tmp_path, [(layer, *ACTIVE), (implant, *grown(ACTIVE, **margins))])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == f"isthmus__probe: {rule} at (0.500, 0.260) is 0.120 um, under 0.125 um"


def test_diffusion_outside_every_implant_fails(tmp_path, capsys):
    write_cell(tmp_path, [("diff", *ACTIVE), ("nsdm", -300, -300, 600, 820)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0] == ("isthmus__probe: n/psd.9 diff or tap under its implant at (0.500, 0.260) "
                        "(diff outside nsdm and psdm)")


def test_diffusion_across_both_implants_fails(tmp_path, capsys):
    write_cell(tmp_path, [("diff", *ACTIVE), ("nsdm", -300, -300, 500, 820), ("psdm", 500, -300, 1300, 820)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0].endswith("at (0.500, 0.260) (lies across nsdm and psdm)")


@pytest.mark.parametrize("kind, implant, other", [("n", "nsdm", "psdm"), ("p", "psdm", "nsdm")])
@pytest.mark.parametrize("space, status", [(125, 1), (130, 0)])
def test_implant_space_to_opposite_diffusion(tmp_path, capsys, kind, implant, other, space, status):
    # The diffusion's own implant stops short of the other one, as the gap in our rows does
    own = grown(ACTIVE, 300, top=125)
    opposite = (-300, ACTIVE[3] + space, 1300, 2000)
    write_cell(tmp_path, [("diff", *ACTIVE), (implant, *own), (other, *opposite)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines == [f"isthmus__probe: n/psd.7 implant space to opposite diff or tap at (0.500, 0.260) "
                         f"is 0.125 um, under 0.13 um",
                         "uncoded rules failed in 1 of 1 layout, 1 violation"]


@pytest.mark.parametrize("spaces", [(40, 70), (70, 40)])
def test_the_nearest_opposite_implant_is_named(tmp_path, capsys, spaces):
    below, above = spaces
    write_cell(tmp_path, [("diff", *ACTIVE), ("nsdm", -300, -125, 1300, 645),
                          ("psdm", -300, -2000, 1300, -below), ("psdm", -300, 520 + above, 1300, 2000)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines[0].endswith("is 0.040 um, under 0.13 um")


# Implant area, judged in a block only

@pytest.mark.parametrize("implant, width, status, measured", [
    ("nsdm", 697, 1, "0.2649 um2, under 0.265 um2"), ("nsdm", 698, 0, ""),
    ("psdm", 670, 1, "0.2546 um2, under 0.255 um2"), ("psdm", 672, 0, "")])
def test_implant_area_in_a_block(tmp_path, capsys, implant, width, status, measured):
    # 0.38 um tall, the implant width rule's least height
    block = write_cell(tmp_path, [(implant, 0, 0, width, 380)], name="probe_block", file_name="block.gds")
    write_cell(tmp_path, [("diff", *ACTIVE), ("nsdm", *grown(ACTIVE, 300))])
    result, lines, _ = run(tmp_path, capsys, blocks=[block])
    assert result == status
    if status:
        rule = "n/psd.10a nsdm area" if implant == "nsdm" else "n/psd.10b psdm area"
        assert lines[0] == f"probe_block: {rule} at ({width / 2000:.3f}, 0.190) is {measured}"


def test_a_small_implant_is_not_judged_in_a_lone_cell(tmp_path, capsys):
    write_cell(tmp_path, [("nsdm", 0, 0, 460, 380)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 0 and lines == ["uncoded rules clean in 1 layout"]


# Pins

@pytest.mark.parametrize("pin, status", [((0, 0, 170, 600), 1), ((0, 0, 170, 500), 0)])
def test_pin_inside_its_drawing(tmp_path, capsys, pin, status):
    write_cell(tmp_path, [("li1", 0, 0, 170, 500)], pins=[("li1", *pin)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == status
    if status:
        assert lines[0] == ("isthmus__probe: x.5 pin shape inside its drawing at (0.085, 0.300) "
                            "(li1 pin outside li1)")


# Several violations, worst first

@pytest.mark.parametrize("enclosures", [(80, 50), (50, 80)])
def test_worst_enclosure_comes_first(tmp_path, capsys, enclosures):
    first, second = enclosures
    write_cell(tmp_path, poly_contact(0, 0, left=first) + poly_contact(1000, 0, left=second) + [FAR_PSDM])
    result, lines, _ = run(tmp_path, capsys)
    worst_x = "0.000" if first < second else "1.000"
    assert result == 1
    assert lines[0].endswith(f"at ({worst_x}, 0.000) is 0.050 um, under 0.1 um")
    assert lines[1].endswith("is 0.080 um, under 0.1 um")
    assert lines[2] == "uncoded rules failed in 1 of 1 layout, 2 violations"


@pytest.mark.parametrize("spaces", [(40, 70), (70, 40)])
def test_worst_psdm_space_comes_first(tmp_path, capsys, spaces):
    first, second = spaces
    write_cell(tmp_path, poly_contact(0, 0) + poly_contact(5000, 0)
               + [psdm_beside(0, 0, "above", first), psdm_beside(5000, 0, "above", second)])
    result, lines, _ = run(tmp_path, capsys)
    worst_x = "0.000" if first < second else "5.000"
    assert result == 1
    assert lines[0].endswith(f"at ({worst_x}, 0.000) is 0.040 um, under 0.11 um")
    assert lines[1].endswith("is 0.070 um, under 0.11 um")


@pytest.mark.parametrize("spaces", [(40, 70), (70, 40)])
def test_the_nearer_side_of_one_licon_is_named(tmp_path, capsys, spaces):
    left, right = spaces
    write_cell(tmp_path, poly_contact(0, 0) + [psdm_beside(0, 0, "left", left), psdm_beside(0, 0, "right", right)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert lines == ["isthmus__probe: licon.9 poly licon space to psdm at (0.000, 0.000) is 0.040 um, "
                     "under 0.11 um",
                     "uncoded rules failed in 1 of 1 layout, 1 violation"]


def test_one_contact_can_break_both_rules(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0, top=90) + [psdm_beside(0, 0, "above", 100)])
    result, lines, _ = run(tmp_path, capsys)
    assert result == 1
    assert [line.split()[1] for line in lines[:2]] == ["licon.15", "licon.9"]
    assert lines[2] == "uncoded rules failed in 1 of 1 layout, 2 violations"


# Files the check cannot read

def test_missing_gds_cannot_be_checked(tmp_path, capsys):
    result, lines, error = run(tmp_path, capsys)
    assert result == 2
    assert f"{tmp_path / CELL}.gds: cannot read" in error
    assert lines == [f"uncoded rules not checked in 1 of 1 layout ({CELL}), 0 violations in the others"]


def test_garbled_gds_cannot_be_checked(tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(random.Random(7).randbytes(4096))
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "not a GDS stream" in error


def test_truncated_gds_cannot_be_checked(tmp_path, capsys):
    path = write_cell(tmp_path, poly_contact(0, 0) + [FAR_PSDM])
    path.write_bytes(path.read_bytes()[:100])
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "unreadable GDS" in error


def test_gds_without_the_cell_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0) + [FAR_PSDM], name="isthmus__other")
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


def test_poly_licon_without_psdm_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0))
    result, _, error = run(tmp_path, capsys)
    assert result == 2 and "has poly licons but no psdm" in error


def test_missing_block_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0) + [FAR_PSDM])
    result, lines, error = run(tmp_path, capsys, blocks=[tmp_path / "noblock.gds"])
    assert result == 2 and "noblock.gds: cannot read" in error
    assert lines[-1].startswith("uncoded rules not checked in 1 of 2 layouts")


def test_block_with_two_top_cells_cannot_be_checked(tmp_path, capsys):
    write_cell(tmp_path, poly_contact(0, 0) + [FAR_PSDM])
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "block.gds"))
    result, _, error = run(tmp_path, capsys, blocks=[tmp_path / "block.gds"])
    assert result == 2 and "expected one top cell, found first, second" in error


def test_one_unreadable_cell_fails_the_run(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path, poly_contact(0, 0) + [FAR_PSDM])
    monkeypatch.setattr(cells, "NAMES", ["probe", "nocell"])
    result, lines, error = run(tmp_path, capsys, names=())
    assert result == 2
    assert "isthmus__nocell.gds: cannot read" in error
    assert lines == ["uncoded rules not checked in 1 of 2 layouts (isthmus__nocell), "
                     "0 violations in the others"]


# The library as built

def build_and_check(folder, template=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    options = ["--template", str(template)] if template else []
    built = subprocess.run([sys.executable, "-m", "isthmus_slice.build", "gds", "--out", str(folder), *options],
                           env=environment, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run([sys.executable, "-m", "isthmus_slice.studies.uncoded_rules", "--gds", str(folder), *options],
                          env=environment, capture_output=True, text=True)


def test_built_cells_are_clean(tmp_path):
    checked = build_and_check(tmp_path)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.splitlines() == [f"uncoded rules clean in {len(cells.NAMES)} layouts"]


def template_with(folder, section, key, value):
    text = template_module.DEFAULT_PATH.read_text()
    heading = text.index(f"[{section}]")
    start = text.index(f"\n{key} = ", heading) + 1
    end = text.index("\n", start)
    template = folder / "template.toml"
    template.write_text(text[:start] + f"{key} = {value}" + text[end:])
    return template


# The check reads its limits from the kit's values, so a template drawn under them still fails.
# nsdm_top = 1.725 is the single implant boundary that the cells had before n/psd.7 was checked.
@pytest.mark.parametrize("section, key, value, expected", [
    ("npc", "enclosure", "0.085",
     "licon.15 npc enclosure of poly licon at (0.690, 1.530) is 0.085 um, under 0.1 um"),
    ("wells", "psdm_bottom", "1.72",
     "licon.9 poly licon space to psdm at (0.690, 1.530) is 0.105 um, under 0.11 um"),
    ("npc", "enclosure", "0.12",
     "npc.4 npc space to gate at (0.690, 0.995) is 0.070 um, under 0.09 um"),
    ("wells", "nsdm_top", "1.725",
     "n/psd.7 implant space to opposite diff or tap at (0.690, 2.400) is 0.125 um, under 0.13 um"),
])
def test_template_under_the_kit_value_fails(tmp_path, section, key, value, expected):
    template = template_with(tmp_path, section, key, value)
    checked = build_and_check(tmp_path / "gds", template)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert f"isthmus__inv_1: {expected}" in checked.stdout.splitlines()
