"""X = A from an inverter of unit width and a second inverter of two unit fingers.

Both rows run N, A, rail, N, X, N, rail, where N is the first stage's output. The first stage
shares its rail contact with the second stage's left finger.
"""

from ..canvas.shapes import Box, nm
from .wiring import horizontal, poly_run, vertical, via_pads

SITES = 5
PINS = {"A": "INPUT", "X": "OUTPUT"}

A_COLUMN = 3
N_COLUMNS = (5, 7)
# N is contacted past the end of the diffusion, at the end of a poly run along the gate-contact
# row that joins both second-stage gates, since the output's li1 crosses that row between them.
# The contact sits back from the cell's edge, so that its npc keeps 0.27 from a mirrored
# neighbour's.
N_CONTACT = 9
N_SHIFT = -0.09
# N's li1 climbs past the A pad in the column left of the first contact, and reaches its own
# gate contact in met1 along a horizontal track that crosses the pfets
N_COLUMN = 1
N_TRACK = 6


def draw(canvas):
    template = canvas.template
    devices = template.devices
    bands = template.bands
    endcap = nm(template.rules.poly_endcap)
    li1 = nm(template.tracks.li1_width)
    wire = nm(template.tracks.horizontal_width)
    canvas.frame()

    # Devices
    nfet = canvas.mos("n", column=2, fingers=3, width_um=devices.nfet_unit_width)
    pfet = canvas.mos("p", column=2, fingers=3, width_um=devices.pfet_unit_width)

    # Gates and their contacts
    for column in (A_COLUMN, *N_COLUMNS):
        canvas.poly(column, nm(bands.nfet_top) + endcap - 5, nm(bands.pfet_bottom) - endcap + 5)
    a = canvas.gate_contact(A_COLUMN)
    n = canvas.gate_contact(N_CONTACT, shift_um=N_SHIFT)
    poly_run(canvas, N_COLUMNS[0], n)
    canvas.pin("A", "li1", a.strip("pad"))

    # Rails
    for column in (1, 3):
        canvas.strap_to_rail(nfet.strip(f"c{column}"), "VGND")
        canvas.strap_to_rail(pfet.strip(f"c{column}"), "VPWR")

    # Output straight across the gate-contact row
    lower, upper = nfet.strip("c2"), pfet.strip("c2")
    crossing = canvas.rect(Box("li1", lower.x0, lower.y1, lower.x1, upper.y0))
    for box in (lower, crossing, upper):
        canvas.pin("X", "li1", box)

    # First stage's output, round the A pad and over to its gate contact
    track_y = nm(template.tracks.horizontal_offset) + N_TRACK * nm(template.tracks.horizontal_pitch)
    lower, upper = nfet.strip("c0"), pfet.strip("c0")
    rise = canvas.vertical("li1", N_COLUMN // 2, lower.y1 - li1, upper.y0 + li1)
    canvas.rect(Box("li1", rise.x0, lower.y1 - li1, lower.x1, lower.y1))
    canvas.rect(Box("li1", rise.x0, upper.y0, upper.x1, upper.y0 + li1))
    gate_y = (n.strip("pad").y0 + n.strip("pad").y1) // 2
    via_pads(canvas, [(2, track_y), (N_CONTACT, gate_y)])
    horizontal(canvas, 2, N_CONTACT, track_y, wire)
    vertical(canvas, N_CONTACT, gate_y, track_y, wire)
    return canvas
