import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from isthmus_slice import build, cells, gds, layers, template as template_module
from isthmus_slice.studies import xor
from isthmus_slice.canvas import BACKENDS, canvas_class
from isthmus_slice.canvas.shapes import Box, Shapes, nm

ROOT = Path(__file__).resolve().parents[1]
OFFSET_PATCH = ROOT / "tests" / "faults" / "backend_offset.patch"


@pytest.fixture(scope="module")
def template():
    return template_module.load()


def gds_name(template, short_name):
    return f"{template.cell_name(short_name)}.gds"


def write_gds(path, rectangles=(), labels=(), cells_named=("top",)):
    """A small GDS in nanometres.

    Rectangles are given as (layer, x0, y0, x1, y1) and labels as (layer, text, x, y).
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in cells_named:
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in rectangles:
            number, datatype = layers.DRAWING[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for layer, text, x, y in labels:
            number, texttype = layers.LABEL[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library.write_gds(str(path))
    return path


# Backends against each other

@pytest.mark.parametrize("short_name", cells.NAMES)
def test_backends_draw_the_same_boxes(template, short_name):
    gdstk_canvas = build.draw(template, short_name, "gdstk")
    laygo2_canvas = build.draw(template, short_name, "laygo2")
    assert laygo2_canvas.boxes() == gdstk_canvas.boxes()
    assert laygo2_canvas.pins == gdstk_canvas.pins
    assert laygo2_canvas.labels == gdstk_canvas.labels


def test_backends_agree_off_the_cells(template):
    # The cells draw no met2 and nothing on the met1 tracks, so these are drawn here.
    devices = template.devices
    tracks = template.tracks
    results = {}
    for backend in BACKENDS:
        canvas = canvas_class(backend)(template, "probe", 8)
        placed = [canvas.mos("n", column, fingers, devices.nfet_unit_width)
                  for column, fingers in ((2, 1), (5, 2), (10, 2))]
        placed.append(canvas.mos("p", 2, 2, devices.pfet_unit_width))
        placed.append(canvas.gate_contact(5))
        placed.append(canvas.tap("p", 9))
        placed.append(canvas.tap("n", 15))
        placed.append(canvas.via_stack(3, 1870, "met1"))
        placed.append(canvas.via_stack(13, 2210, "met2"))
        for layer in tracks.vertical_layers:
            for track in range(8):
                canvas.vertical(layer, track, 0, canvas.height)
        for track in range(12):
            canvas.horizontal(tracks.horizontal_layer, track, 0, canvas.width)
        results[backend] = (placed, canvas.boxes())
    assert results["laygo2"] == results["gdstk"]


def test_laygo2_rejects_a_device_off_the_grid(template):
    canvas = canvas_class("laygo2")(template, "probe", 2)
    shapes = Shapes(boxes=[Box("li1", 0, 0, 170, 170)])
    with pytest.raises(ValueError, match="off the"):
        canvas.place(shapes, 0, nm(template.library.grid) + 1)


@pytest.mark.parametrize("short_name", cells.NAMES)
def test_backends_write_the_same_gds(template, tmp_path, short_name):
    for backend in BACKENDS:
        build.write_gds(template, [short_name], backend, tmp_path / backend)
    name = gds_name(template, short_name)
    assert xor.xor_files(tmp_path / "gdstk" / name, tmp_path / "laygo2" / name) == {}


def test_planted_offset_is_caught(template, tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(OFFSET_PATCH)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # The copy has no template folder beside it, so the template is named.
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "src"))
    for backend in BACKENDS:
        built = subprocess.run([sys.executable, "-m", "isthmus_slice.build", "gds",
                                "--backend", backend, "--out", str(tmp_path / backend),
                                "--template", str(template.path)],
                               cwd=tmp_path, env=environment, capture_output=True, text=True)
        assert built.returncode == 0, built.stderr

    # fill_1 places no device or tap, so the offset leaves it as it was
    for short_name in cells.NAMES:
        name = gds_name(template, short_name)
        differences = xor.xor_files(tmp_path / "gdstk" / name, tmp_path / "laygo2" / name)
        assert bool(differences) == (short_name != "fill_1"), short_name


# XOR check

METAL = ("met1", 0, 0, 480, 480)
DIFFUSION = ("diff", 100, 100, 520, 620)
LABEL = ("met1", "VGND", 240, 240)


def test_xor_passes_identical_files(tmp_path):
    first = write_gds(tmp_path / "first.gds", [METAL, DIFFUSION], [LABEL])
    second = write_gds(tmp_path / "second.gds", [METAL, DIFFUSION], [LABEL])
    assert xor.xor_files(first, second) == {}
    assert xor.main([str(first), str(second)]) == 0


def test_xor_fails_a_rectangle_moved_by_one_grid_step(template, tmp_path):
    step = nm(template.library.grid)
    layer, x0, y0, x1, y1 = METAL
    first = write_gds(tmp_path / "first.gds", [METAL, DIFFUSION])
    second = write_gds(tmp_path / "second.gds", [(layer, x0 + step, y0, x1 + step, y1), DIFFUSION])
    assert xor.xor_files(first, second) == {layers.DRAWING["met1"]: 2}
    assert xor.main([str(first), str(second)]) == 1


def test_xor_fails_a_layer_in_one_file_only(tmp_path):
    first = write_gds(tmp_path / "first.gds", [METAL])
    second = write_gds(tmp_path / "second.gds", [METAL, DIFFUSION])
    assert xor.xor_files(first, second) == {layers.DRAWING["diff"]: 1}
    assert xor.xor_files(second, first) == {layers.DRAWING["diff"]: 1}


def test_xor_fails_a_moved_label(template, tmp_path):
    step = nm(template.library.grid)
    layer, text, x, y = LABEL
    first = write_gds(tmp_path / "first.gds", [METAL], [LABEL])
    second = write_gds(tmp_path / "second.gds", [METAL], [(layer, text, x, y + step)])
    assert xor.xor_files(first, second) == {layers.LABEL["met1"]: 2}


def test_xor_fails_a_missing_file(tmp_path):
    present = write_gds(tmp_path / "present.gds", [METAL])
    missing = tmp_path / "missing.gds"
    for pair in ((present, missing), (missing, present)):
        with pytest.raises(xor.LayoutError, match="cannot read"):
            xor.xor_files(*pair)
        assert xor.main([str(path) for path in pair]) == 2


def _random_bytes(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def _truncated(path):
    whole = write_gds(path.with_name("whole.gds"), [METAL, DIFFUSION], [LABEL]).read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    return path


def _header_only(path):
    whole = write_gds(path.with_name("whole.gds"), [METAL]).read_bytes()
    path.write_bytes(whole[:len(gds.GDS_HEADER) + 2])
    return path


def _empty(path):
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("garble", [_random_bytes, _truncated, _header_only, _empty])
def test_xor_fails_a_garbled_file(tmp_path, garble):
    good = write_gds(tmp_path / "good.gds", [METAL])
    bad = garble(tmp_path / "bad.gds")
    for pair in ((good, bad), (bad, good)):
        with pytest.raises(xor.LayoutError):
            xor.xor_files(*pair)
        assert xor.main([str(path) for path in pair]) == 2


def test_xor_fails_two_top_cells(tmp_path):
    good = write_gds(tmp_path / "good.gds", [METAL])
    double = write_gds(tmp_path / "double.gds", [METAL], cells_named=("top", "other"))
    with pytest.raises(xor.LayoutError, match="one top cell"):
        xor.xor_files(good, double)


def test_xor_runs_as_a_module(tmp_path):
    first = write_gds(tmp_path / "first.gds", [METAL])
    second = write_gds(tmp_path / "second.gds", [DIFFUSION])
    missing = tmp_path / "missing.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "isthmus_slice.studies.xor", *map(str, paths)],
                              env=environment, capture_output=True, text=True)

    assert run(first, first).returncode == 0
    different = run(first, second)
    assert different.returncode == 1
    assert different.stdout.splitlines() == ["65/20: 1", "68/20: 1"]
    assert run(first, missing).returncode == 2
