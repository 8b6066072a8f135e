from dataclasses import dataclass

import gdstk

from .. import layers
from . import shapes as templates
from .shapes import Box, nm


@dataclass
class Label:
    net: str
    layer: str
    x: int
    y: int


@dataclass
class Placed:
    """A device template after placement: absolute terminal points and li1 strips."""
    terminals: dict
    strips: dict

    def x(self, terminal):
        return self.terminals[terminal][0]

    def strip(self, terminal):
        return self.strips[terminal]


class Canvas:
    """Drawing on the template's grids.

    Columns are half sites (0.23 um): even columns lie on site edges, where diffusion contacts go,
    and odd columns on the vertical tracks, where gates, pins and met2 go. A backend decides how a
    column, a track or a device template becomes coordinates.
    """

    def __init__(self, template, short_name, sites):
        self.template = template
        self.name = template.cell_name(short_name)
        self.sites = sites
        self.width = sites * nm(template.site.width)
        self.height = nm(template.site.height)
        self.labels = []
        self.pins = []

    # Backend operations
    def place(self, shapes, column, y):
        raise NotImplementedError

    def vertical(self, layer, track, y0, y1):
        raise NotImplementedError

    def horizontal(self, layer, track, x0, x1):
        raise NotImplementedError

    def rect(self, box):
        raise NotImplementedError

    def boxes(self):
        raise NotImplementedError

    # Devices
    def mos(self, kind, column, fingers, width_um, open_columns=()):
        width = nm(width_um)
        bands = self.template.bands
        if kind == "n":
            y = nm(bands.nfet_top) - width
            if y < nm(bands.nfet_bottom):
                raise ValueError(f"{self.name}: nfet of {width_um} um does not fit its band")
        else:
            y = nm(bands.pfet_bottom)
            if y + width > nm(bands.pfet_top):
                raise ValueError(f"{self.name}: pfet of {width_um} um does not fit its band")
        shapes = templates.mos(self.template, fingers, width, open_columns)
        diffusion = next(box for box in shapes.boxes if box.layer == "diff")
        margin = nm(bands.side_margin)
        left = self.column_x(column) + diffusion.x0
        right = self.column_x(column) + diffusion.x1
        if left < margin or right > self.width - margin:
            raise ValueError(f"{self.name}: {kind}fet diffusion at column {column} comes closer "
                             f"than {bands.side_margin} um to a side of the cell")
        return self.place(shapes, column, y)

    def gate_contact(self, column, shift_um=0.0):
        """A gate contact on the gate-contact row, moved off its column by shift_um where two
        neighbouring gates are contacted, so that the poly pads keep their spacing."""
        shapes = templates.gate_contact(self.template).moved(nm(shift_um), 0)
        return self.place(shapes, column, nm(self.template.bands.gate_contact_y))

    def tap(self, kind, column):
        taps = self.template.taps
        y = nm(taps.ptap_bottom if kind == "p" else taps.ntap_bottom)
        return self.place(templates.tap(self.template, kind), column, y)

    def via_stack(self, column, y, top="met1"):
        return self.place(templates.via_stack(self.template, top), column, y)

    def column_x(self, column):
        return column * nm(self.template.site.width) // 2

    # Wiring
    def poly(self, column, y0, y1):
        half = nm(self.template.rules.poly_width) // 2
        x = self.column_x(column)
        self.rect(Box("poly", x - half, y0, x + half, y1))

    def poly_bridge(self, first, last, y0):
        """Horizontal poly from the gate in column first to the one in column last, bottom edge at y0."""
        half = nm(self.template.rules.poly_width) // 2
        self.rect(Box("poly", self.column_x(first) - half, y0, self.column_x(last) + half, y0 + 2 * half))

    def strap_to_rail(self, strip, rail):
        """Extend a contact strip on li1 into the li1 under a rail."""
        if rail == "VGND":
            self.rect(Box("li1", strip.x0, 0, strip.x1, strip.y1))
        else:
            self.rect(Box("li1", strip.x0, strip.y0, strip.x1, self.height))

    def pin(self, net, layer, box):
        """A pin shape on purpose 16 and its label on purpose 5, at the box centre."""
        self.pins.append((net, Box(layer, box.x0, box.y0, box.x1, box.y1)))
        self.labels.append(Label(net, layer, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))

    # Cell frame
    def frame(self, tap_cell=False, psdm_notches=(), notch_half_width=0):
        template = self.template
        width, height = self.width, self.height
        self.rect(Box("boundary", 0, 0, width, height))
        self.rect(Box("standardc", 0, 0, width, height))

        nwell = nm(template.wells.nwell_bottom)
        over = nm(template.wells.nwell_overhang)
        self.rect(Box("nwell", -over, nwell, width + over, height + over))

        nsdm_top = nm(template.wells.nsdm_top)
        psdm_bottom = nm(template.wells.psdm_bottom)
        over = nm(template.wells.implant_overhang)
        if tap_cell:
            # The tap keeps the row's implant at each rail, so that mirrored rows never see nsdm
            # and psdm overlap across a shared rail. Its own implants stop one implant space short
            # of the row's, because they would otherwise meet the neighbours' at a corner.
            space = nm(template.rules.implant_space)
            self.rect(Box("nsdm", 0, -over, width, over))
            self.rect(Box("psdm", 0, over, width, psdm_bottom - space))
            self.rect(Box("nsdm", 0, nsdm_top + space, width, height - over))
            self.rect(Box("psdm", 0, height - over, width, height + over))
        else:
            self.rect(Box("nsdm", 0, -over, width, nsdm_top))
            self._psdm(psdm_bottom, height + over, sorted(psdm_notches), notch_half_width)

        rails = template.rails
        half_met1 = nm(rails.met1_width) // 2
        half_li1 = nm(rails.li1_width) // 2
        half_mcon = nm(template.rules.mcon_size) // 2
        pitch, offset = nm(rails.mcon_pitch), nm(rails.mcon_offset)
        for net, y in (("VGND", 0), ("VPWR", height)):
            met1 = Box("met1", 0, y - half_met1, width, y + half_met1)
            self.rect(met1)
            self.rect(Box("li1", 0, y - half_li1, width, y + half_li1))
            x = offset
            while x + half_mcon <= width:
                self.rect(Box("mcon", x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon))
                x += pitch
            self.pin(net, "met1", met1)

        # Body ports at the first track, on the rails' heights as in the kit's cells. The tap
        # joins the wells to the rails itself, and a VPB label on its nwell would short VPB to VPWR.
        if not tap_cell:
            half = nm(template.tracks.li1_width) // 2
            x = self.column_x(1)
            for net, layer, y in (("VNB", "pwell", 0), ("VPB", "nwell", height)):
                self.pin(net, layer, Box(layer, x - half, y - half, x + half, y + half))

    def _psdm(self, bottom, top, notches, half_width):
        """psdm over the pfets, cut back from the top over each (x, y) of notches, where a poly
        licon above the pfets needs it kept away."""
        if not notches:
            self.rect(Box("psdm", 0, bottom, self.width, top))
            return
        floor = min(y for _, y in notches)
        self.rect(Box("psdm", 0, bottom, self.width, floor))
        left = 0
        for x, y in notches:
            self.rect(Box("psdm", left, floor, x - half_width, top))
            if y > floor:
                self.rect(Box("psdm", x - half_width, floor, x + half_width, y))
            left = x + half_width
        self.rect(Box("psdm", left, floor, self.width, top))

    # Output
    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        drawn = self.boxes()
        drawn += npc_bridges(drawn, nm(self.template.npc.min_space))
        for box in drawn:
            layer, datatype = layers.DRAWING[box.layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for net, box in self.pins:
            layer, datatype = layers.PIN[box.layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for label in self.labels:
            layer, texttype = layers.LABEL[label.layer]
            cell.add(gdstk.Label(label.net, (label.x / 1000, label.y / 1000),
                                 layer=layer, texttype=texttype))
        library.write_gds(str(path))
        return path


def npc_bridges(boxes, min_space):
    """Fill the gaps under npc.2 between npc boxes of one gate-contact row, as the kit's rule asks."""
    rows = {}
    for box in boxes:
        if box.layer == "npc":
            rows.setdefault((box.y0, box.y1), []).append(box)
    bridges = []
    for (y0, y1), row in rows.items():
        row.sort(key=lambda box: box.x0)
        for left, right in zip(row, row[1:]):
            if 0 < right.x0 - left.x1 < min_space:
                bridges.append(Box("npc", left.x1, y0, right.x0, y1))
    return bridges
