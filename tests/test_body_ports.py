import re
from pathlib import Path

import pytest

from isthmus_slice import build, cells, layers, spice, template as template_module
from isthmus_slice.characterise import deck, liberty, netlist
from isthmus_slice.characterise.library import CELLS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
BODY_CELLS = [name for name in cells.NAMES if name != "tap_1"]


@pytest.fixture(scope="module")
def template():
    return template_module.load()


@pytest.fixture(scope="module")
def tt():
    return spice.corners(spice.read_limits())[0]


def labels(canvas, net):
    return [label for label in canvas.labels if label.net == net]


def pins(canvas, net):
    return [box for name, box in canvas.pins if name == net]


# Layout

@pytest.mark.parametrize("short_name", BODY_CELLS)
def test_body_labels_sit_on_the_wells_at_the_rails(template, short_name):
    canvas = build.draw(template, short_name, "gdstk")
    nwell = [box for box in canvas.boxes() if box.layer == "nwell"]
    (vpb,), (vnb,) = labels(canvas, "VPB"), labels(canvas, "VNB")
    assert (vpb.layer, vpb.y) == ("nwell", canvas.height)
    assert any(box.x0 <= vpb.x <= box.x1 and box.y0 <= vpb.y <= box.y1 for box in nwell)
    assert (vnb.layer, vnb.y) == ("pwell", 0)
    assert all(not (box.y0 <= vnb.y <= box.y1) for box in nwell)
    # Magic reads the substrate's port from the pwell label layer, and the kit's cells use it
    assert layers.LABEL["pwell"] == (64, 59) and layers.PIN["pwell"] == (122, 16)
    assert [box.layer for box in pins(canvas, "VNB")] == ["pwell"]


def test_the_tap_labels_no_body(template):
    canvas = build.draw(template, "tap_1", "gdstk")
    assert not labels(canvas, "VPB") and not labels(canvas, "VNB")


# Schematics

def subcircuit(short_name):
    text = (ROOT / "cells" / f"isthmus__{short_name}.cdl").read_text()
    header = re.search(r"(?im)^\.subckt\s+\S+\s+(.*)$", text).group(1).split()
    devices = [line.split() for line in text.splitlines() if line[:1].upper() == "M"]
    return header, devices


@pytest.mark.parametrize("short_name", BODY_CELLS)
def test_every_body_terminal_is_a_body_port(short_name):
    ports, devices = subcircuit(short_name)
    assert {"VPB", "VNB"} <= set(ports)
    for name, _, _, _, body, model, *_ in devices:
        assert body == ("VNB" if "nfet" in model else "VPB"), name


def test_the_tap_schematic_has_no_body_ports():
    ports, devices = subcircuit("tap_1")
    assert ports == ["VGND", "VPWR"] and devices == []


# Abstracts and models

def lef_pin(short_name, net):
    text = (ROOT / "lef" / f"isthmus__{short_name}.lef").read_text()
    match = re.search(rf"(?ms)^  PIN {net}\n(.*?)^  END {net}$", text)
    return match.group(1) if match else None


@pytest.mark.parametrize("short_name", BODY_CELLS)
def test_the_abstract_gives_the_bodies_on_the_wells(template, short_name):
    vpb, vnb = lef_pin(short_name, "VPB"), lef_pin(short_name, "VNB")
    assert "USE POWER ;" in vpb and "LAYER nwell ;" in vpb
    assert "USE GROUND ;" in vnb and "LAYER pwell ;" in vnb
    assert "SHAPE ABUTMENT" not in vpb + vnb
    bottom = template.wells.nwell_bottom
    vpb_rects = [[float(value) for value in rect] for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", vpb)]
    vnb_rects = [[float(value) for value in rect] for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", vnb)]
    assert min(rect[1] for rect in vpb_rects) == pytest.approx(bottom)
    assert max(rect[3] for rect in vnb_rects) == pytest.approx(bottom)


def test_the_tap_abstract_has_no_body_pins():
    assert lef_pin("tap_1", "VPB") is None and lef_pin("tap_1", "VNB") is None


@pytest.mark.parametrize("corner, vdd", [("tt_025C_1v80", 1.8), ("ss_100C_1v60", 1.6)])
def test_liberty_gives_the_bodies_as_well_pins(corner, vdd):
    group = liberty.read((ROOT / "lib" / f"isthmus__{corner}.lib").read_text())
    maps = {values[0]: float(values[1]) for values in group.attributes["voltage_map"]}
    assert maps["VPB"] == pytest.approx(vdd) and maps["VNB"] == 0
    for short_name in cells.NAMES:
        cell = group.child("cell", f"isthmus__{short_name}")
        kinds = {pin.arguments[0]: pin.attribute("pg_type") for pin in cell.children("pg_pin")}
        if short_name == "tap_1":
            assert kinds == {"VPWR": "primary_power", "VGND": "primary_ground"}
        else:
            assert kinds == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@pytest.mark.parametrize("short_name", cells.NAMES)
def test_verilog_models_carry_the_body_ports(short_name):
    text = (ROOT / "verilog" / f"isthmus__{short_name}.v").read_text()
    ports = re.search(r"module \S+ \((.*?)\);", text).group(1).split(", ")
    supplies = ["VPWR", "VGND"] + (["VPB", "VNB"] if short_name != "tap_1" else [])
    assert ports[-len(supplies):] == supplies
    for pin in supplies:
        assert f"  inout {pin};" in text


# Characteriser

def test_a_netlist_without_a_body_port_fails(tmp_path):
    path = tmp_path / "isthmus__inv_1.spice"
    text = (CASES / "isthmus__inv_1.spice").read_text()
    path.write_text(text.replace("A VGND VNB VPB VPWR Y", "A VGND VNB VPWR Y").replace("VPB sky130", "VPWR sky130"))
    with pytest.raises(netlist.NetlistError, match="ports A VGND VNB VPWR Y are not A VGND VNB VPB VPWR Y"):
        netlist.check(CELLS["isthmus__inv_1"], path, 0.42)


def test_a_tap_netlist_with_body_ports_fails(tmp_path):
    path = tmp_path / "isthmus__tap_1.spice"
    path.write_text(".subckt isthmus__tap_1 VGND VNB VPB VPWR\n.ends isthmus__tap_1\n")
    with pytest.raises(netlist.NetlistError, match="are not VGND VPWR"):
        netlist.check(CELLS["isthmus__tap_1"], path, 0.42)


def test_the_deck_ties_each_body_to_its_rail(tt):
    cell = CELLS["isthmus__inv_1"]
    checked = netlist.Netlist(cell.name, Path("none"), ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), 2)
    plan = deck.plan(tt, [(cell, checked)])
    instance = next(instance for instance in plan.instances if instance.arc is not None)
    nodes = dict(zip(checked.ports, deck._connections(instance, checked)))
    assert nodes["VPB"] == nodes["VPWR"] == f"vpwr_{instance.name}"
    assert nodes["VNB"] == nodes["VGND"] == "0"
