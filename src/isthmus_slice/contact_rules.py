"""Contact rules that neither kit deck checks on our cells."""

import argparse
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import cells, layers, template as template_module
from .gds import LayoutError, read


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: str
    x: float
    y: float
    value: float
    limit: float
    note: str = ""

    def line(self):
        text = (f"{self.cell}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) is {self.value:.3f} um, "
                f"under {self.limit:g} um")
        return f"{text} ({self.note})" if self.note else text


# Reading a cell

class Cell:
    """One cell of a GDS file, flattened, with a Region for each drawing layer."""

    def __init__(self, path, name):
        self.path = Path(path)
        self.name = name
        self.layout, self.top = _read(self.path, name)
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(kdb.LayerInfo(*layers.DRAWING[layer]))
            if index is None:
                self.regions[layer] = kdb.Region()
            else:
                self.regions[layer] = kdb.Region(self.top.begin_shapes_rec(index))
        return self.regions[layer]

    def units(self, length_um):
        return round(length_um / self.dbu)

    def poly_licons(self):
        diffusion = self.region("diff") + self.region("tap")
        return self.region("licon").overlapping(self.region("poly")).not_overlapping(diffusion)

    def diffusion_licons(self):
        diffusion = self.region("diff") + self.region("tap")
        return self.region("licon").overlapping(diffusion)

    def violation(self, rule, box, distance, limit, note=""):
        centre = box.center()
        return Violation(self.name, rule, centre.x * self.dbu, centre.y * self.dbu,
                         distance * self.dbu, limit, note)


def _read(path, name):
    layout = read(path)
    top = layout.cell(name)
    if top is None or not top.is_top():
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: no top cell {name} (top cells: {found})")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {name} holds no shapes")
    return layout, top


# npc rules

def _each_licon(cell, licons, rule, limit, misplaced, note, measure):
    """One violation for each licon that is misplaced, or else measured closer than the limit."""
    found = []
    for polygon in licons.each():
        licon = kdb.Region(polygon)
        if misplaced(licon):
            found.append(cell.violation(rule, polygon.bbox(), 0, limit, note))
            continue
        pairs = list(measure(licon).each())
        if pairs:
            distance = min(pair.distance() for pair in pairs)
            found.append(cell.violation(rule, polygon.bbox(), distance, limit))
    return found


def npc_enclosure(cell, spec):
    npc = cell.region("npc")
    limit = spec.enclosure
    return _each_licon(cell, cell.poly_licons(), "npc enclosure of poly licon", limit,
                       lambda licon: not licon.not_inside(npc).is_empty(), "not inside npc",
                       lambda licon: npc.enclosing_check(licon, cell.units(limit)))


def npc_width(cell, spec):
    pairs = cell.region("npc").width_check(cell.units(spec.min_width)).each()
    return [cell.violation("npc width", pair.bbox(), pair.distance(), spec.min_width)
            for pair in pairs]


def npc_space(cell, spec):
    pairs = cell.region("npc").space_check(cell.units(spec.min_space)).each()
    return [cell.violation("npc space", pair.bbox(), pair.distance(), spec.min_space)
            for pair in pairs]


def npc_diffusion_space(cell, spec):
    npc = cell.region("npc")
    limit = spec.diffusion_contact_space
    # A separation check passes npc that overlaps the licon, so overlap is looked for first.
    return _each_licon(cell, cell.diffusion_licons(), "npc space to diffusion licon", limit,
                       lambda licon: not licon.overlapping(npc).is_empty(), "npc overlaps the licon",
                       lambda licon: npc.separation_check(licon, cell.units(limit)))


def check_npc(cell, template):
    if not cell.region("poly").is_empty() and cell.poly_licons().is_empty():
        raise LayoutError(f"{cell.path}: cell {cell.name} has poly but no poly licon")
    found = []
    for rule in (npc_enclosure, npc_width, npc_space, npc_diffusion_space):
        found += sorted(rule(cell, template.npc), key=lambda item: (item.value, item.x, item.y))
    return found


# Running the checks

CHECKS = (check_npc,)


def check_cell(path, name, template):
    cell = Cell(path, name)
    found = []
    for check in CHECKS:
        found += check(cell, template)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.contact_rules",
                                     description="Check the contact rules that the kit decks leave out.")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    parser.add_argument("cells", nargs="*", help="short cell names (default: every cell of the library)")
    arguments = parser.parse_args(argv)
    try:
        template = template_module.load(arguments.template)
    except template_module.TemplateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    names = [template.cell_name(short) for short in arguments.cells or cells.NAMES]
    if not names:
        print("error: no cells to check", file=sys.stderr)
        return 2

    failed = []
    unread = []
    for name in names:
        try:
            found = check_cell(Path(arguments.gds) / f"{name}.gds", name, template)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            unread.append(name)
            continue
        for violation in found:
            print(violation.line())
        failed += found

    # Summary
    dirty = len({violation.cell for violation in failed})
    if unread:
        print(f"contact rules not checked in {len(unread)} of {_count(len(names), 'cell')} "
              f"({', '.join(unread)}), {_count(len(failed), 'violation')} in the others")
        return 2
    if failed:
        print(f"contact rules failed in {dirty} of {_count(len(names), 'cell')}, "
              f"{_count(len(failed), 'violation')}")
        return 1
    print(f"contact rules clean in {_count(len(names), 'cell')}")
    return 0


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


if __name__ == "__main__":
    # A crash keeps the check from running, and Python's own exit status of 1 would read as a violation.
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
