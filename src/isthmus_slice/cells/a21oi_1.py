"""Y = !((A1 & A2) | B1) in one row of three gates on each side, in the column order B1 A2 A1.

The nfet row runs Y, B1, VGND, A2, open, A1, Y, so that A1 and A2 are in series with A1 next to
the output. The pfet row runs Y, B1, P, A2, VPWR, A1, P, where P is the node between B1 and the
parallel A1 and A2. Y and P are joined in met1, because the rail straps between their contacts
leave li1 no way round.
"""

from ..canvas.shapes import Box, nm
from .wiring import horizontal, middle, poly_run, vertical, via_pads

SITES = 5
PINS = {"A1": "INPUT", "A2": "INPUT", "B1": "INPUT", "Y": "OUTPUT"}

# Widths from the schematic sweep in doc/template.md. Every device of a row has the row's width.
NFET_WIDTH = 0.65
PFET_WIDTH = 1.72

B1_COLUMN, A2_COLUMN, A1_COLUMN = 3, 5, 7
# Three neighbouring gates can't all be contacted on their own columns, since their poly pads
# would be 0.13 apart. B1 and A2 are moved apart as far as the A1 gate allows, and A1 is led
# along the gate-contact row in poly to a contact past the end of the diffusion. That contact sits
# back from the cell's edge, so that its npc keeps 0.27 from a mirrored neighbour's.
B1_SHIFT = -0.07
A2_SHIFT = 0.01
A1_CONTACT = 9
A1_SHIFT = -0.09
# Met1 column of the output's vertical, outside the B1 pad
OUTPUT_COLUMN = 1


def draw(canvas):
    template = canvas.template
    bands = template.bands
    endcap = nm(template.rules.poly_endcap)
    wire = nm(template.tracks.horizontal_width)
    canvas.frame()

    # Devices
    nfet = canvas.mos("n", column=2, fingers=3, width_um=NFET_WIDTH, open_columns=(2,))
    pfet = canvas.mos("p", column=2, fingers=3, width_um=PFET_WIDTH)

    # Gates and their contacts
    for column in (B1_COLUMN, A2_COLUMN, A1_COLUMN):
        canvas.poly(column, nm(bands.nfet_top) + endcap - 5, nm(bands.pfet_bottom) - endcap + 5)
    b1 = canvas.gate_contact(B1_COLUMN, shift_um=B1_SHIFT)
    a2 = canvas.gate_contact(A2_COLUMN, shift_um=A2_SHIFT)
    a1 = canvas.gate_contact(A1_CONTACT, shift_um=A1_SHIFT)
    poly_run(canvas, A1_COLUMN, a1)
    for net, gate in (("B1", b1), ("A2", a2), ("A1", a1)):
        canvas.pin(net, "li1", gate.strip("pad"))

    # Rails
    canvas.strap_to_rail(nfet.strip("c1"), "VGND")
    canvas.strap_to_rail(pfet.strip("c2"), "VPWR")

    # Output, from both nfet ends and the pfet's left end
    low = middle(nfet.strip("c0"))
    high = middle(pfet.strip("c0"))
    output = [nfet.strip("c0"), nfet.strip("c3"), pfet.strip("c0")]
    left_pads = via_pads(canvas, [(2, low), (2, high)])
    output += left_pads + via_pads(canvas, [(8, low)])
    output.append(horizontal(canvas, OUTPUT_COLUMN, 8, low, wire))
    riser = vertical(canvas, OUTPUT_COLUMN, low, high, wire)
    output.append(riser)
    # Each left pad joins the riser over its full height, which leaves no notch between them
    for pad in left_pads:
        output.append(canvas.rect(Box("met1", riser.x0, pad.y0, pad.x1, pad.y1)))
    for box in output:
        canvas.pin("Y", box.layer, box)

    # Node between B1 and the parallel pfets
    via_pads(canvas, [(4, high), (8, high)])
    horizontal(canvas, 4, 8, high, wire)
    return canvas
