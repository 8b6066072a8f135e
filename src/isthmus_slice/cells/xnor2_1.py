from . import exclusive

SITES = exclusive.SITES
PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

# The pfets are rail-row devices of the unit width. The nfets are wider than the unit, because Y
# falls through two nfets in series after the NAND2 has risen, which is the slowest path.
NFET_WIDTH = 0.6


def draw(canvas):
    return exclusive.draw(canvas, "Y", "p", canvas.template.devices.pfet_unit_width, NFET_WIDTH)
