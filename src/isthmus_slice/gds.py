import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import cells, template as template_module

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


def add_layout_arguments(parser):
    parser.add_argument("--gds", help="folder of CELL.gds files")
    parser.add_argument("--layout", action="append", default=[], help="GDS with one top cell")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    parser.add_argument("cells", nargs="*", help="short cell names with --gds (default: every cell of the library)")


def chosen_targets(arguments):
    """The layouts that add_layout_arguments's options name."""
    names = []
    if arguments.gds:
        try:
            template = template_module.load(arguments.template)
        except template_module.TemplateError as error:
            raise LayoutError(str(error)) from None
        names = [template.cell_name(short) for short in arguments.cells or cells.NAMES]
    elif arguments.cells:
        raise LayoutError("cell names need --gds")
    return targets(arguments.gds, names, arguments.layout)


def exit_with(main):
    """Exit with main's status, or with 2 after a crash. A crash keeps a check from running, and
    Python's own exit status of 1 would read as the check's finding."""
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
