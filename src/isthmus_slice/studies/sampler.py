"""The strap sampler: every row cell beside every other in two mirrored rows that share the VPWR rail,
under the datapath's met2 bit straps, with its schematic written from the same pair list."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import layers, straps, template as template_module
from ..canvas.shapes import nm
from ..cell_views import BODIES, CellViewError, outline, ports_of, read_cells

NAME = "isthmus__strap_sampler"
ROOT = Path(__file__).resolve().parents[3]
CONFIG = ROOT / "signoff" / "isthmus.toml"
SCHEMATICS = ROOT / "cells"
# The schematic's ports
PORTS = ("VGND", "VPWR")


class SamplerError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    row: int
    x: int
    width: int


def library(config=CONFIG):
    """The row cells and the tap cell of the signoff configuration's [library]."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise SamplerError(f"{config}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SamplerError(f"{config}: not valid TOML ({error})") from None
    section = data.get("library", {})
    names, tap = section.get("cells"), section.get("tap")
    if not names or not tap:
        raise SamplerError(f"{config}: [library] needs cells and tap")
    return list(names), tap


def pairs(names):
    """Every pair of cells, a cell with itself included, once each."""
    return [(first, second) for index, first in enumerate(names) for second in names[index:]]


def place(pair_list, widths, tap):
    """The instances of both rows. A pair lies as first|second in row 0 and second|first in row 1 above
    it, between taps, so each order abuts on both sides and each cell faces the other across the rail."""
    instances, x = [], 0
    for group, (first, second) in enumerate(pair_list):
        for row, order in ((0, (tap, first, second)), (1, (tap, second, first))):
            left = x
            for position, cell in enumerate(order):
                instances.append(Instance(f"g{group:02d}r{row}p{position}", cell, row, left, widths[cell]))
                left += widths[cell]
        x = left
    for row in (0, 1):
        instances.append(Instance(f"g{len(pair_list):02d}r{row}p0", tap, row, x, widths[tap]))
    return instances


# Layout

def met2(layout, top):
    region = kdb.Region()
    for layer in (layers.DRAWING["met2"], layers.PIN["met2"]):
        index = layout.find_layer(*layer)
        if index is not None:
            region += kdb.Region(top.begin_shapes_rec(index))
    return region


def write_layout(instances, read, template, path):
    height = nm(template.site.height)
    sampler = kdb.Layout()
    sampler.dbu = 0.001
    copies, blocked = {}, {}
    for name, (layout, top) in read.items():
        copy = sampler.create_cell(name)
        copy.copy_tree(top)
        copies[name] = copy.cell_index()
        box = outline(layout, top)
        blocked[name] = straps.blocked_tracks(template, met2(layout, top), box.width(), box.height())
    top = sampler.create_cell(NAME)

    # Instances, row 1 mirrored about the shared VPWR rail
    for instance in instances:
        if instance.row == 0:
            trans = kdb.Trans(instance.x, 0)
        else:
            trans = kdb.Trans(kdb.Trans.M0, instance.x, 2 * height)
        top.insert(kdb.CellInstArray(copies[instance.cell], trans))

    # Bit straps over every instance on every track that the cell leaves free
    met2_layer = sampler.layer(*layers.DRAWING["met2"])
    painted = kdb.Region()
    for instance in instances:
        y0 = instance.row * height
        for index, x in enumerate(straps.track_xs(template, instance.width)):
            if index not in blocked[instance.cell]:
                painted.insert(straps.strap(template, instance.x + x, y0, y0 + height))
    top.shapes(met2_layer).insert(painted.merged())

    # Ports on the rails, in the top cell
    width = max(instance.x + instance.width for instance in instances)
    half = nm(template.rails.met1_width) // 2
    pin, label = sampler.layer(*layers.PIN["met1"]), sampler.layer(*layers.LABEL["met1"])
    for net, y in (("VGND", 0), ("VPWR", height), ("VGND", 2 * height)):
        top.shapes(pin).insert(kdb.Box(0, y - half, width, y + half))
        top.shapes(label).insert(kdb.Text(net, kdb.Trans(width // 2, y)))

    path.parent.mkdir(parents=True, exist_ok=True)
    sampler.write(str(path))
    return {name: tracks for name, tracks in blocked.items() if tracks}


# Schematic

def schematic(instances, ports):
    """CDL of the sampler from its instances. Every net but the rails is the instance's own."""
    lines = [f"* {NAME}: written by python -m isthmus_slice.studies.sampler from its pair list, not from the layout",
             f".SUBCKT {NAME} {' '.join(PORTS)}"]
    for instance in instances:
        nets = []
        for port in ports[instance.cell]:
            nets.append(port if port in PORTS else BODIES.get(port, f"{instance.name}_{port}"))
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def build(gds_folder, out, template, config=CONFIG, schematics=SCHEMATICS):
    names, tap = library(config)
    pair_list = pairs(names)
    try:
        read = read_cells(sorted(set(names) | {tap}), gds_folder)
        widths = {name: outline(*read[name]).width() for name in read}
        ports = {name: ports_of(name, schematics) for name in read}
    except CellViewError as error:
        raise SamplerError(str(error)) from None
    instances = place(pair_list, widths, tap)

    out = Path(out)
    layout = out / f"{NAME}.gds"
    blocked = write_layout(instances, read, template, layout)
    netlist = out / f"{NAME}.cdl"
    netlist.write_text(schematic(instances, {name: found[0] for name, found in ports.items()}))
    transistors = sum(ports[instance.cell][1] for instance in instances)
    width = max(instance.x + instance.width for instance in instances)
    return {"layout": layout, "schematic": netlist, "pairs": len(pair_list), "instances": len(instances),
            "transistors": transistors, "width_um": width / 1000, "height_um": 2 * template.site.height,
            "blocked": blocked}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.sampler")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that lists the row cells")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    arguments = parser.parse_args(argv)
    try:
        template = template_module.load(arguments.template)
        built = build(arguments.gds, arguments.out, template, arguments.config)
    except (template_module.TemplateError, SamplerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(built["layout"])
    print(built["schematic"])
    print(f"strap sampler: {built['pairs']} pairs, {built['instances']} instances, {built['transistors']} "
          f"transistors, {built['width_um']:.2f} by {built['height_um']:.2f} um")
    for name, tracks in built["blocked"].items():
        print(f"{name}: met2 tracks {', '.join(map(str, tracks))} blocked, left without a strap")
    return 0


if __name__ == "__main__":
    sys.exit(main())
