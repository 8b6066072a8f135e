from . import exclusive

SITES = exclusive.SITES
PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}

# The nfets are rail-row devices of the unit width. The pfets are wider than the unit, because X
# rises through a two-high pfet stack after the NOR2 has fallen, which is the slowest path.
PFET_WIDTH = 1.5


def draw(canvas):
    return exclusive.draw(canvas, "X", "n", canvas.template.devices.nfet_unit_width, PFET_WIDTH)
