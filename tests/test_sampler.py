import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from isthmus_slice import build, cells, layers, lef, straps, template as template_module
from isthmus_slice.canvas.shapes import Box, nm
from isthmus_slice.studies import sampler

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return template_module.load()


@pytest.fixture(scope="module")
def gds(template, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    build.write_gds(template, cells.NAMES, "gdstk", folder)
    return folder


@pytest.fixture(scope="module")
def built(template, gds, tmp_path_factory):
    return sampler.build(gds, tmp_path_factory.mktemp("sampler"), template)


# Pairs and placement

def test_the_row_cells_are_those_of_the_signoff_configuration():
    names, tap = sampler.library()
    assert names == [f"isthmus__{name}" for name in cells.NAMES] and tap == "isthmus__tap_1"


def test_every_ordered_pair_abuts_and_faces_across_the_rail():
    names = ["a", "b", "c"]
    widths = {"a": 460, "b": 920, "c": 1380, "t": 460}
    instances = sampler.place(sampler.pairs(names), widths, "t")
    assert sampler.pairs(names) == [("a", "a"), ("a", "b"), ("a", "c"), ("b", "b"), ("b", "c"), ("c", "c")]
    beside, facing = set(), set()
    rows = {row: sorted((i for i in instances if i.row == row), key=lambda i: i.x) for row in (0, 1)}
    for row in rows.values():
        for left, right in zip(row, row[1:]):
            assert left.x + left.width == right.x
            beside.add((left.cell, right.cell))
    for low in rows[0]:
        for high in rows[1]:
            if low.x < high.x + high.width and high.x < low.x + low.width:
                facing.add((low.cell, high.cell))
    every = {(first, second) for first in names for second in names}
    assert every <= beside and every <= facing
    # Both rows end at the same x, each with a tap
    assert rows[0][-1].x == rows[1][-1].x and rows[0][-1].cell == rows[1][-1].cell == "t"


def test_the_library_gives_66_pairs_and_398_instances(built):
    assert (built["pairs"], built["instances"]) == (66, 398)
    # Each cell lies twelve times in each row: once beside each other cell and twice beside itself
    assert built["width_um"] == pytest.approx((12 * 83 + 67) * 0.46)
    assert built["blocked"] == {}


# Layout

def sampler_layout(built):
    layout = kdb.Layout()
    layout.read(str(built["layout"]))
    return layout, layout.cell(sampler.NAME)


def test_only_the_rails_are_labelled_in_the_top_cell(built):
    layout, top = sampler_layout(built)
    texts = Counter()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                info = layout.get_info(index)
                texts[(shape.text_string, (info.layer, info.datatype))] += 1
    assert texts == {("VGND", layers.LABEL["met1"]): 2, ("VPWR", layers.LABEL["met1"]): 1}


def test_a_strap_runs_over_both_rows_on_every_track(template, built):
    layout, top = sampler_layout(built)
    met2 = kdb.Region(top.shapes(layout.find_layer(*layers.DRAWING["met2"]))).merged()
    width = nm(built["width_um"])
    tracks = straps.track_xs(template, width)
    assert met2.count() == len(tracks) == width // nm(template.site.width)
    height = 2 * nm(template.site.height)
    assert {(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in met2.each())} == \
           {(x - 70, 0, x + 70, height) for x in tracks}


# Schematic

def test_the_schematic_joins_every_body_to_a_rail(built):
    text = built["schematic"].read_text()
    assert re.search(r"(?m)^\.SUBCKT isthmus__strap_sampler VGND VPWR$", text)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == built["instances"]
    nets = {net for line in lines for net in line[1:-1]}
    assert "VPB" not in nets and "VNB" not in nets
    inv = next(line for line in lines if line[-1] == "isthmus__inv_1")
    # .SUBCKT isthmus__inv_1 A VGND VNB VPB VPWR Y
    name = inv[0][1:]
    assert inv[1:-1] == [f"{name}_A", "VGND", "VGND", "VPWR", "VPWR", f"{name}_Y"]
    assert built["transistors"] == 12 * 2 * sum(
        sum(1 for line in (ROOT / "cells" / f"isthmus__{cell}.cdl").read_text().splitlines() if line[:1] == "M")
        for cell in cells.NAMES)


def test_a_missing_schematic_fails(template, gds, tmp_path):
    with pytest.raises(sampler.SamplerError, match="isthmus__a21oi_1.cdl: cannot read"):
        sampler.build(gds, tmp_path, template, schematics=tmp_path)


def test_a_missing_cell_layout_fails(template, tmp_path):
    with pytest.raises(sampler.SamplerError, match="isthmus__a21oi_1.gds: cannot read"):
        sampler.build(tmp_path, tmp_path / "out", template)


def test_a_garbled_configuration_fails(template, gds, tmp_path):
    (tmp_path / "bad.toml").write_text("[library\ncells = 1")
    with pytest.raises(sampler.SamplerError, match="not valid TOML"):
        sampler.build(gds, tmp_path / "out", template, config=tmp_path / "bad.toml")


# Blocked tracks

@pytest.mark.parametrize("gap, blocked", [(140, []), (135, [1]), (-70, [1])])
def test_met2_nearer_than_the_kit_space_blocks_the_track(template, gap, blocked):
    # Track 1's strap spans 0.62 to 0.76 um, and track 2's starts at 1.08 um. A met2 piece 0.04 um wide
    # starts gap nm right of track 1's strap, and so keeps at least 0.14 um from track 2's.
    left = 760 + gap
    met2 = kdb.Region(kdb.Box(left, 1000, left + 40, 1500))
    assert straps.blocked_tracks(template, met2, 1380, 4080) == blocked


def test_met2_on_the_left_blocks_the_track_too(template):
    met2 = kdb.Region(kdb.Box(620 - 135 - 40, 1000, 620 - 135, 1500))
    assert straps.blocked_tracks(template, met2, 1380, 4080) == [1]


def test_a_blocked_track_is_an_obstruction_over_the_whole_cell_in_the_lef(template, tmp_path):
    canvas = build.draw(template, "inv_1", "gdstk")
    canvas.rect(Box("met2", 620, 1000, 760, 1500))
    text = lef.write_cell(canvas, cells.generator("inv_1"), tmp_path / "inv_1.lef").read_text()
    obstruction = text[text.index("  OBS"):]
    assert "    LAYER met2 ;\n      RECT 0.620 0.000 0.760 4.080 ;" in obstruction


def test_the_sampler_leaves_a_blocked_track_without_a_strap(template, gds, tmp_path):
    # inv_1 redrawn with met2 on its middle track, alone in a library with the tap
    canvas = build.draw(template, "inv_1", "gdstk")
    canvas.rect(Box("met2", 620, 1000, 760, 1500))
    folder = tmp_path / "gds"
    folder.mkdir()
    canvas.write_gds(folder / "isthmus__inv_1.gds")
    (folder / "isthmus__tap_1.gds").write_bytes((gds / "isthmus__tap_1.gds").read_bytes())
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["isthmus__inv_1"]\ntap = "isthmus__tap_1"\n')
    found = sampler.build(folder, tmp_path / "out", template, config=config)
    assert found["blocked"] == {"isthmus__inv_1": [1]}
    layout = kdb.Layout()
    layout.read(str(found["layout"]))
    top = layout.cell(sampler.NAME)
    straps_drawn = kdb.Region(top.shapes(layout.find_layer(*layers.DRAWING["met2"])))
    # Rows: tap, inv, inv, tap. Track 1 of the inv at x = 0.46 um is left out in both rows, and so is
    # that of the inv at 1.84 um.
    for x in (460 + 690, 1840 + 690):
        assert (straps_drawn & kdb.Region(kdb.Box(x - 1, 0, x + 1, 8160))).is_empty()
    assert not (straps_drawn & kdb.Region(kdb.Box(460 + 229, 0, 460 + 231, 8160))).is_empty()
