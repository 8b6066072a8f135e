from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# A GDS stream opens with its HEADER record: length 6, record type 0x0002.
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])


class LayoutError(ValueError):
    pass


def read(path):
    """A GDS file as a KLayout layout, refusing a file that is missing or not a GDS stream."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from None
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"{path}: unreadable GDS ({message})") from None
    return layout


def read_top(path, name=None):
    """A GDS file and one of its top cells, by name, or its only top cell when no name is given."""
    layout = read(path)
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            found = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {found}")
        top = tops[0]
    else:
        top = layout.cell(name)
        if top is None or not top.is_top():
            found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
            raise LayoutError(f"{path}: no top cell {name} (top cells: {found})")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


@dataclass(frozen=True)
class Target:
    """A layout to check, with its top cell when the caller knows it and a name for the report."""
    path: Path
    top: str | None = None
    label: str | None = None


def targets(gds_folder, cell_names, layouts):
    """Each cell's GDS in gds_folder, by full cell name, then each other layout with its only top cell."""
    found = [Target(Path(gds_folder) / f"{name}.gds", name) for name in cell_names] if gds_folder else []
    return found + [Target(Path(layout)) for layout in layouts]
