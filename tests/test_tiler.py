import re
from pathlib import Path

import klayout.db as kdb
import pytest

from isthmus_slice import build, cells, template as template_module
from isthmus_slice.datapath import readback, router, slice as slice_module, tiler
from isthmus_slice.datapath.router import MET1, MET2

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tiler"


@pytest.fixture(scope="module")
def template():
    return template_module.load()


@pytest.fixture(scope="module")
def views(template, tmp_path_factory):
    gds, lef = tmp_path_factory.mktemp("gds"), tmp_path_factory.mktemp("lef")
    build.write_gds(template, cells.NAMES, "gdstk", gds)
    build.write_lef(template, cells.NAMES, lef)
    return gds, lef


@pytest.fixture(scope="module")
def placed(template, views):
    return tiler.Tiler(template, slice_module.rows(), *views)


@pytest.fixture(scope="module")
def built(template, views, tmp_path_factory):
    return tiler.build(template, *views, tmp_path_factory.mktemp("macro"))


# Placement

def test_every_row_runs_from_a_tap_to_a_tap_at_one_length(placed, template):
    tap = template.cell_name("tap_1")
    for bit in range(slice_module.WIDTH):
        row = sorted((instance for instance in placed.placed if instance.row == bit), key=lambda item: item.x)
        assert row[0].master == tap and row[-1].master == tap
        assert row[0].x == 0 and row[-1].x + row[-1].width == placed.width
        for left, right in zip(row, row[1:]):
            assert left.x + left.width == right.x


def test_no_cell_lies_farther_from_a_tap_than_the_tap_distance(placed, template):
    tap, distance = template.cell_name("tap_1"), round(template.taps.distance * 1000)
    for bit in range(slice_module.WIDTH):
        row = sorted((instance for instance in placed.placed if instance.row == bit), key=lambda item: item.x)
        taps = [instance for instance in row if instance.master == tap]
        for left, right in zip(taps, taps[1:]):
            assert right.x - (left.x + left.width) <= distance


def test_each_row_holds_its_bit_in_the_order_of_the_description(placed):
    for row in slice_module.rows():
        names = [instance.name for instance in sorted(placed.placed, key=lambda item: item.x)
                 if instance.row == row.bit and instance.pins]
        assert names == [row.instance(cell) for cell in row.cells]


def test_odd_rows_are_mirrored_onto_the_rail_of_the_row_below(placed):
    height = placed.height
    for instance in placed.placed[:1] + [item for item in placed.placed if item.row == 1][:1]:
        trans = tiler.transform(instance, height)
        assert trans.is_mirror() == (instance.row % 2 == 1)
        box = kdb.Box(0, 0, instance.width, height).transformed(trans)
        assert box.bottom == tiler.MARGIN + instance.row * height


def fake_rows(widths):
    cells_of_row = tuple(slice_module.Cell(f"c{index}", "x", {}) for index in range(len(widths)))
    return [slice_module.Row(0, cells_of_row)]


class Spec:
    """A stand-in for the template with only what place reads."""

    def __init__(self, distance):
        self.taps = type("Taps", (), {"distance": distance})()

    def cell_name(self, short):
        return short


def test_a_tap_goes_in_only_past_the_tap_distance():
    widths = {"tap_1": 460, "fill_1": 460, "isthmus__x": 0}
    # A tap and cells of 14.54 um reach 15 um exactly, and one of 14.545 um reaches past it
    for cell, taps in ((14540, 2), (14545, 3)):
        rows = fake_rows([cell])
        widths["isthmus__x"] = cell
        placed, _ = tiler.place(rows, widths, Spec(15.0))
        assert sum(1 for instance in placed if instance.master == "tap_1") == taps


# Schematic and views

def test_the_schematic_joins_every_body_to_its_rail(built, placed):
    text = built["views"]["schematic"].read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(placed.placed)
    subckt = re.search(r"(?m)^\.SUBCKT (\S+) (.*)$", text)
    assert subckt.group(1) == slice_module.TOP
    assert subckt.group(2).split() == tiler.port_list(slice_module.WIDTH)
    for line in lines:
        words = line.split()
        master = words[-1]
        ports = placed.ports[master][0]
        nets = dict(zip(ports, words[1:-1]))
        for body, rail in tiler.BODIES.items():
            if body in nets:
                assert nets[body] == rail
    assert "VPB" not in subckt.group(2) and "VNB" not in subckt.group(2)


def test_the_schematic_follows_the_description(built):
    text = built["views"]["schematic"].read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xbit4_parity_middle "))
    assert line.split()[1:4] == ["A[3]", "A[4]", "A[5]"]


def test_the_counts_agree_with_a_hand_count(built):
    # Per row xor2_1 and xnor2_1 of 10, conb_1 of 2 and three a21oi_1 of 6, then four xor3_1 of 52,
    # seven tree a21oi_1, inv_1 of 2 and buf_2 of 6
    assert built["transistors"] == 8 * (10 + 10 + 2 + 3 * 6) + 4 * 52 + 7 * 6 + 2 + 6 == 578
    assert built["logic"] == 8 * 6 + 4 + 7 + 2


def test_the_lef_is_a_block_with_its_ports_on_its_edges(built):
    text = built["views"]["lef"].read_text()
    assert "CLASS BLOCK ;" in text
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size.group(1)), float(size.group(2))) == (built["width_um"], built["height_um"])
    pins = re.findall(r"(?m)^  PIN (\S+)$", text)
    assert pins == tiler.port_list(slice_module.WIDTH)
    row_height = 4.08
    for bit in range(slice_module.WIDTH):
        for name, edge in ((f"A[{bit}]", "west"), (f"B[{bit}]", "west"), (f"X[{bit}]", "east")):
            block = text.split(f"  PIN {name}\n")[1].split(f"  END {name}")[0]
            rects = [tuple(map(float, found)) for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
            assert "LAYER met1 ;" in block and len(rects) == 1
            left, bottom, right, top = rects[0]
            assert (left == 0) if edge == "west" else (right == built["width_um"])
            base = tiler.MARGIN / 1000 + bit * row_height
            assert base < bottom < top < base + row_height


def test_the_def_reads_back_into_openroad(built, placed, views, tmp_path):
    lefs = [views[1] / "isthmus12t.lef"] + [views[1] / f"{name}.lef" for name in sorted(placed.cells)]
    read = readback.run(built["views"]["def"], lefs, tmp_path)
    assert readback.problems(read, len(placed.placed), tiler.signal_nets(placed.rows), tiler.SUPPLIES) == []
    assert read.instances == 266


# Readback

GOOD = "readback instances 2\nreadback net a SIGNAL 2 0 1 0\nreadback net VGND GROUND 2 1 0 1\nreadback done\n"


def test_a_complete_read_has_no_problems():
    assert readback.problems(readback.parse(GOOD), 2, {"a"}, ["VGND"]) == []


@pytest.mark.parametrize("text, expected", [
    (GOOD.replace("instances 2", "instances 3"), "3 instances read, 2 placed"),
    (GOOD.replace("SIGNAL 2 0 1 0", "SIGNAL 2 0 0 0"), "net a has no wires"),
    (GOOD.replace("GROUND 2 1 0 1", "GROUND 2 1 0 0"), "supply VGND is GROUND with 0 special wires"),
    (GOOD.replace("readback net a SIGNAL 2 0 1 0\n", ""), "net a is missing"),
    (GOOD + "readback net b SIGNAL 2 0 1 0\n", "net b is not a net of the description"),
])
def test_a_read_that_lacks_something_has_problems(text, expected):
    assert expected in readback.problems(readback.parse(text), 2, {"a"}, ["VGND"])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("readback done\n", ""), "stopped before"),
    (GOOD.replace("readback instances 2\n", ""), "no instance count"),
    (GOOD.replace("SIGNAL 2 0 1 0", "SIGNAL two"), "unreadable line"),
    ("", "no instance count"),
])
def test_a_garbled_or_cut_read_is_an_error(text, message):
    with pytest.raises(readback.ReadbackError, match=message):
        readback.parse(text)


def test_a_missing_openroad_or_def_is_an_error(monkeypatch, tmp_path):
    with pytest.raises(readback.ReadbackError, match="no such file"):
        readback.run(tmp_path / "missing.def", [], tmp_path)
    monkeypatch.setattr(readback.shutil, "which", lambda name: None)
    with pytest.raises(readback.ReadbackError, match="not on PATH"):
        readback.run(tmp_path / "missing.def", [], tmp_path)


# Cell abstracts

def test_a_missing_or_garbled_abstract_is_an_error(tmp_path):
    with pytest.raises(tiler.TilerError, match="cannot read"):
        tiler.lef_pins(tmp_path / "missing.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO x\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.2 zero 0.4 ;\n")
    with pytest.raises(tiler.TilerError, match="unreadable line"):
        tiler.lef_pins(garbled)
    empty = tmp_path / "empty.lef"
    empty.write_text("MACRO x\nEND x\n")
    with pytest.raises(tiler.TilerError, match="no PIN"):
        tiler.lef_pins(empty)


# Router

def open_grid(columns, tracks, straps=()):
    xs = [230 + 460 * index for index in range(columns)]
    ys = [170 + 340 * index for index in range(tracks)]
    return router.Grid(xs, ys, [[] for _ in ys], [[] for _ in ys], set(straps))


def test_two_nets_that_want_one_track_negotiate_it_apart():
    grid = open_grid(6, 5)
    # Both nets start on the middle track and want the node between them
    first = router.Net("first", [[(MET1, 0, 2)], [(MET1, 4, 2)]])
    second = router.Net("second", [[(MET1, 2, 0)], [(MET1, 2, 4)]])
    routing = router.Router(grid)
    for net in (first, second):
        for terminal in net.terminals:
            routing.fix(net, terminal[0])
    passes = routing.negotiate({"first": first, "second": second}, ["first", "second"], 20, 10000)
    assert passes >= 1 and routing.conflicts({}) == set()
    assert not {node for node in first.nodes} & {node for node in second.nodes}


def test_a_net_with_no_way_through_is_an_error():
    # Every vertical track but the outer ones carries a strap, and met1 is cut between columns
    grid = open_grid(3, 3, straps=[1])
    grid.edge_free = {key: False for key in grid.edge_free}
    net = router.Net("walled", [[(MET2, 0, 0)], [(MET2, 2, 2)]])
    routing = router.Router(grid)
    with pytest.raises(router.RouteError, match="no path"):
        routing.route(net, 1000)


def test_via_pads_of_two_nets_one_track_apart_conflict_in_either_order():
    for lower, upper in (("a", "b"), ("b", "a")):
        routing = router.Router(open_grid(3, 4))
        routing.pads[1, 1] = {lower}
        routing.pads[1, 2] = {upper}
        assert {("pad", 1, 1), ("pad", 1, 2)} <= routing.conflicts({})


def test_met2_beside_another_nets_via_pad_conflicts_but_met2_beside_met2_does_not():
    routing = router.Router(open_grid(3, 4))
    routing.usage[MET2, 1, 1] = {"a"}
    routing.usage[MET2, 1, 2] = {"b"}
    assert routing.conflicts({}) == set()
    routing.pads[1, 1] = {"a"}
    assert (MET2, 1, 2) in routing.conflicts({})


def test_a_pin_the_grid_cannot_reach_is_an_error(template, views, monkeypatch):
    # Every vertical track a strap, so no landing is left
    monkeypatch.setattr(tiler, "strap_columns", lambda count: list(range(count)))
    small = tiler.Tiler(template, slice_module.rows(), *views)
    with pytest.raises(tiler.TilerError, match="no free landing|blocked"):
        tiler.route(small)


def test_met2_keeps_clear_of_a_cells_met2():
    grid = open_grid(3, 4)
    grid.met2_blocked = {(1, 1), (1, 2)}
    net = router.Net("around", [[(MET2, 1, 0)], [(MET2, 1, 3)]])
    routing = router.Router(grid)
    routing.route(net, 10000)
    assert not {(i, j) for layer, i, j in net.nodes if layer == MET2} & grid.met2_blocked
