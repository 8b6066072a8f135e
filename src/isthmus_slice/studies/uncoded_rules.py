"""Kit rules that neither the kit's KLayout deck nor Magic's sky130A rules judge on our layouts."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import cells, layers, template as template_module
from ..gds import LayoutError, exit_with, read_top
from ..kit_rules import (Rule, DIFF_ENCLOSURE, LICON_LANDING, LICON_SIZE, NPC_AROUND, NPC_ENCLOSURE,
                         NPC_GATE_SPACE, NSDM_AREA, OPPOSITE_SPACE, PIN_IN_DRAWING, PSDM_AREA,
                         PSDM_SPACE, TAP_ENCLOSURE, UNDER_IMPLANT)


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: Rule
    x: float
    y: float
    value: float | None = None
    note: str = ""

    def line(self):
        rule = self.rule
        text = f"{self.cell}: {rule.name} {rule.about} at ({self.x:.3f}, {self.y:.3f})"
        if self.value is not None:
            places = 4 if rule.unit == "um2" else 3
            text += f" is {self.value:.{places}f} {rule.unit}, under {rule.value:g} {rule.unit}"
        return f"{text} ({self.note})" if self.note else text


# Reading a layout

class Layout:
    """One top cell of a GDS file, flattened, with a merged Region for each layer."""

    def __init__(self, path, name=None):
        self.path = Path(path)
        self.layout, self.top = read_top(self.path, name)
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, layer):
        return self._merged(layers.DRAWING[layer])

    def pin_region(self, layer):
        return self._merged(layers.PIN[layer])

    def _merged(self, number):
        if number not in self.regions:
            index = self.layout.find_layer(kdb.LayerInfo(*number))
            if index is None:
                self.regions[number] = kdb.Region()
            else:
                self.regions[number] = kdb.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[number]

    def units(self, length_um):
        return round(length_um / self.dbu)

    def diffusion(self):
        return (self.region("diff") + self.region("tap")).merged()

    def poly_licons(self):
        return self.region("licon").overlapping(self.region("poly")).not_overlapping(self.diffusion())

    def violation(self, rule, box, value=None, note=""):
        centre = box.center()
        return Violation(self.name, rule, centre.x * self.dbu, centre.y * self.dbu, value, note)

    def nearest(self, rule, box, pairs):
        """A violation at box for the closest of the edge pairs, or None when there are none."""
        distances = [pair.distance() for pair in pairs.each()]
        return self.violation(rule, box, min(distances) * self.dbu) if distances else None


def _each(region, judge):
    found = []
    for polygon in region.each():
        violation = judge(polygon, kdb.Region(polygon))
        if violation is not None:
            found.append(violation)
    return found


# Licons

def licon_size(layout):
    size = layout.units(LICON_SIZE.value)

    def judge(polygon, _):
        box = polygon.bbox()
        if polygon.is_box() and box.width() == size and box.height() == size:
            return None
        return layout.violation(LICON_SIZE, box, note=f"{box.width() * layout.dbu:.3f} by "
                                f"{box.height() * layout.dbu:.3f} um, not a {LICON_SIZE.value:g} um square")
    return _each(layout.region("licon"), judge)


def licon_landing(layout):
    li1 = layout.region("li1")
    below = (layout.region("poly") + layout.diffusion()).merged()

    def judge(polygon, licon):
        if licon.overlapping(li1).is_empty():
            return layout.violation(LICON_LANDING, polygon.bbox(), note="no li1 over it")
        if licon.overlapping(below).is_empty():
            return layout.violation(LICON_LANDING, polygon.bbox(), note="no poly, diff or tap under it")
        return None
    return _each(layout.region("licon"), judge)


def npc_enclosure(layout):
    npc = layout.region("npc")
    limit = layout.units(NPC_ENCLOSURE.value)

    def judge(polygon, licon):
        if not licon.not_inside(npc).is_empty():
            return layout.violation(NPC_AROUND, polygon.bbox(), note="not inside npc")
        return layout.nearest(NPC_ENCLOSURE, polygon.bbox(), npc.enclosing_check(licon, limit))
    return _each(layout.poly_licons(), judge)


def psdm_space(layout):
    psdm = layout.region("psdm")
    limit = layout.units(PSDM_SPACE.value)

    # A separation check passes psdm that touches or overlaps the licon, so that is looked for first.
    def judge(polygon, licon):
        if not licon.interacting(psdm).is_empty():
            return layout.violation(PSDM_SPACE, polygon.bbox(), 0.0, "psdm touches the licon")
        return layout.nearest(PSDM_SPACE, polygon.bbox(), psdm.separation_check(licon, limit))
    return _each(layout.poly_licons(), judge)


# npc

def npc_gate_space(layout):
    npc = layout.region("npc")
    limit = layout.units(NPC_GATE_SPACE.value)
    gates = layout.region("poly") & layout.region("diff")

    def judge(polygon, gate):
        if not gate.interacting(npc).is_empty():
            return layout.violation(NPC_GATE_SPACE, polygon.bbox(), 0.0, "npc touches the gate")
        return layout.nearest(NPC_GATE_SPACE, polygon.bbox(), npc.separation_check(gate, limit))
    return _each(gates, judge)


# Implants

def implant_enclosure(layout):
    nsdm, psdm = layout.region("nsdm"), layout.region("psdm")
    implants = (nsdm + psdm).merged()
    found = []
    for layer, rule in (("diff", DIFF_ENCLOSURE), ("tap", TAP_ENCLOSURE)):
        limit = layout.units(rule.value)

        def judge(polygon, shape, rule=rule, limit=limit):
            for implant in (nsdm, psdm):
                if shape.not_inside(implant).is_empty():
                    return layout.nearest(rule, polygon.bbox(), implant.enclosing_check(shape, limit))
            if shape.not_inside(implants).is_empty():
                # The kit excepts a butting edge between the implants, which our cells never draw
                return layout.violation(rule, polygon.bbox(), note="lies across nsdm and psdm")
            return layout.violation(UNDER_IMPLANT, polygon.bbox(), note=f"{layer} outside nsdm and psdm")
        found += _each(layout.region(layer), judge)
    return found


def opposite_space(layout):
    nsdm, psdm = layout.region("nsdm"), layout.region("psdm")
    limit = layout.units(OPPOSITE_SPACE.value)
    found = []
    # Diffusion under both implants is the KLayout deck's nsdm_psdm_overlap, so only diffusion
    # inside one implant is measured against the other
    for implant, other in ((nsdm, psdm), (psdm, nsdm)):
        def judge(polygon, shape, implant=implant):
            return layout.nearest(OPPOSITE_SPACE, polygon.bbox(), implant.separation_check(shape, limit))
        found += _each(layout.diffusion().inside(other), judge)
    return found


def implant_area(layout):
    found = []
    for layer, rule in (("nsdm", NSDM_AREA), ("psdm", PSDM_AREA)):
        for polygon in layout.region(layer).each():
            area = polygon.area() * layout.dbu ** 2
            if area < rule.value - 1e-9:
                found.append(layout.violation(rule, polygon.bbox(), area))
    return found


# Pins

def pins_in_drawing(layout):
    found = []
    for layer in layers.PIN:
        if layer not in layers.DRAWING:
            continue
        drawing = layout.region(layer)
        for polygon in layout.pin_region(layer).each():
            if not kdb.Region(polygon).not_inside(drawing).is_empty():
                note = f"{layer} pin outside {layer}"
                found.append(layout.violation(PIN_IN_DRAWING, polygon.bbox(), note=note))
    return found


# Running the checks

# Implant area is judged only in a block. tap_1's implant strips at the rails are 0.175 um2 alone and
# merge with a neighbour's implant in every row, so a lone tap_1 would always fail it.
CELL_CHECKS = (licon_size, licon_landing, npc_enclosure, psdm_space, npc_gate_space,
               implant_enclosure, opposite_space, pins_in_drawing)
BLOCK_CHECKS = CELL_CHECKS + (implant_area,)


def check(path, name=None, checks=CELL_CHECKS):
    layout = Layout(path, name)
    if not layout.region("poly").is_empty():
        if layout.poly_licons().is_empty():
            raise LayoutError(f"{path}: cell {layout.name} has poly but no poly licon")
        if layout.region("psdm").is_empty():
            raise LayoutError(f"{path}: cell {layout.name} has poly licons but no psdm")
    found = []
    for rule_check in checks:
        found += sorted(rule_check(layout), key=_worst_first)
    return found


def _worst_first(violation):
    measured = -1.0 if violation.value is None else violation.value
    return violation.rule.name, measured, violation.x, violation.y


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.uncoded_rules",
                                     description="Check the kit rules that neither sign-off deck judges.")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--block", action="append", default=[],
                        help="GDS of a block with one top cell, checked with implant area too")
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
    targets = [(Path(arguments.gds) / f"{name}.gds", name, CELL_CHECKS) for name in names]
    targets += [(Path(block), None, BLOCK_CHECKS) for block in arguments.block]

    failed = []
    unread = []
    for path, name, checks in targets:
        try:
            found = check(path, name, checks)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            unread.append(name or str(path))
            continue
        for violation in found:
            print(violation.line())
        failed += found

    # Summary
    dirty = len({violation.cell for violation in failed})
    total = _count(len(targets), "layout")
    if unread:
        print(f"uncoded rules not checked in {len(unread)} of {total} ({', '.join(unread)}), "
              f"{_count(len(failed), 'violation')} in the others")
        return 2
    if failed:
        print(f"uncoded rules failed in {dirty} of {total}, {_count(len(failed), 'violation')}")
        return 1
    print(f"uncoded rules clean in {total}")
    return 0


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


if __name__ == "__main__":
    exit_with(main)
