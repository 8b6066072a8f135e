from . import exclusive_double

SITES = exclusive_double.SITES
PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

# Both rows are wider than in xnor2_1, because the single NAND2 drives the doubled output stage.
# Widths from the schematic study in the isthmus12t template notes, section "xor2_2 and xnor2_2".
NFET_WIDTH = 0.65
PFET_WIDTH = 1.3


def draw(canvas):
    return exclusive_double.draw(canvas, "Y", "p", PFET_WIDTH, NFET_WIDTH)
