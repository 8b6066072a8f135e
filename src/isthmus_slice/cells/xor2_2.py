from . import exclusive_double

SITES = exclusive_double.SITES
PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}

# Both rows are wider than in xor2_1, because the single NOR2 drives the doubled output stage.
# Widths from the schematic study in the isthmus12t template notes, section "xor2_2 and xnor2_2".
NFET_WIDTH = 0.65
PFET_WIDTH = 1.4


def draw(canvas):
    return exclusive_double.draw(canvas, "X", "n", NFET_WIDTH, PFET_WIDTH)
