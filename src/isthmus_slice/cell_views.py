"""A cell's GDS, its boundary and the ports of its CDL schematic, as the tiler and the sampler read them."""

import re
from pathlib import Path

import klayout.db as kdb

from . import layers
from .gds import LayoutError, read_top

# The wells are tapped inside every cell, so the body ports of an instance join the rails
BODIES = {"VPB": "VPWR", "VNB": "VGND"}
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


class CellViewError(ValueError):
    pass


def read_cells(names, gds_folder):
    """{cell: (layout, top)} from each cell's GDS."""
    found = {}
    for name in names:
        try:
            found[name] = read_top(Path(gds_folder) / f"{name}.gds", name)
        except LayoutError as error:
            raise CellViewError(str(error)) from None
    return found


def outline(layout, top):
    """The cell's boundary (235/4) in nm."""
    index = layout.find_layer(*layers.DRAWING["boundary"])
    box = kdb.Region(top.begin_shapes_rec(index)).bbox() if index is not None else kdb.Box()
    if box.empty():
        raise CellViewError(f"{top.name} has no boundary on {layers.DRAWING['boundary']}")
    if box.left != 0 or box.bottom != 0:
        raise CellViewError(f"{top.name}'s boundary does not start at the origin")
    return box


def ports_of(name, folder):
    """The ports of the cell's .SUBCKT in folder/CELL.cdl, and its count of transistors."""
    path = Path(folder) / f"{name}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise CellViewError(f"{path}: cannot read ({error.strerror})") from None
    match = SUBCKT.search(text)
    if match is None or match.group(1) != name:
        raise CellViewError(f"{path}: no .SUBCKT {name}")
    devices = sum(1 for line in text.splitlines() if line[:1].upper() == "M")
    return match.group(2).split(), devices
