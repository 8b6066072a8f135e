"""X = A ^ B ^ C from input inverters, a complex XNOR3 gate and an output inverter.

The complex gate's twelve stacks and the input inverters lie in one chain of 24 gates, which is
three copies of one group, one for each input, with the inputs renamed A to B to C between them.
The group of input x, with y the next input and z the one after, runs

    xnor | !z !y x | rail | inverter !x inverter | rail | x y z | xnor

where the left stack is the lone stack of x read from the xnor end and the right one its equal
stack. The inverter of x shares the rail contacts of both stacks, and the contact between its two
fingers is !x. Each stack's middle gate is contacted on the gate-contact row. The gate next to
xnor is contacted below the nfets when it is an inverted input and above the pfets when it is a
true one, since two neighbours can't both be contacted on the row. The output inverter has two
fingers on a diffusion of its own at the right.
"""

from ..canvas.shapes import Box, nm

SITES = 30
PINS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}

# Widths from the schematic study in doc/template.md. A row of the chain is one diffusion, so every
# device of the chain has its row's width, the input inverters included. The output inverter has a
# diffusion of its own, with wider nfets for a balanced output.
NFET_WIDTH = 0.64
PFET_WIDTH = 1.52
OUTPUT_NFET_WIDTH = 0.8

CHAIN_COLUMN, CHAIN_FINGERS = 2, 24
OUTPUT_COLUMN, OUTPUT_FINGERS = 54, 2
GROUP = 8
# Contacts of a group, counted from its left xnor contact. The rest are open series nodes.
OPEN = (1, 2, 6, 7)
RAIL = (3, 5)
INVERTED = 4

# Contacts off the gate-contact row. A poly licon keeps 0.19 from diffusion (licon.14). Above the
# pfets it also keeps 0.11 from psdm (licon.9), so psdm is cut back over each such contact, to
# 0.13 above the pfets, and the licon ends 0.11 short of a mirrored neighbour's psdm, which reaches
# 0.19 past the rail.
LICON_DIFF_SPACE = 0.19
PSDM_SPACE = 0.11
PSDM_DIFF_ENCLOSURE = 0.13

# Met1 of a landing: 0.06 past the mcon in x and 0.03 in y, so that it fits between tracks
LANDING_X = 0.145
LANDING_Y = 0.115

# Met1 runs as (net, track, first column, last column), from the routing plan in doc/template.md.
# xnor runs on the top track, between the VPWR rail and a track that holds a run of A, B and C of
# nearly the same length, so that each input couples to it alike. The inverted inputs' runs have
# the same length, and so have the true inputs'.
RUNS = [
    ("xnor", 10, 3, 54),
    ("B", 9, 1, 14), ("C", 9, 16, 30), ("VPWR", 9, 32, 40), ("A", 9, 42, 52),
    ("inverted_a", 8, 10, 38), ("inverted_b", 7, 6, 34), ("A", 6, 8, 46), ("B", 5, 10, 48),
    ("inverted_c", 2, 4, 42), ("inverted_a", 1, 10, 20), ("inverted_b", 1, 26, 36),
]


def draw(canvas):
    template = canvas.template
    bands = template.bands
    rules = template.rules
    endcap = nm(rules.poly_endcap)
    row = nm(bands.gate_contact_y)
    nfet_bottom = nm(bands.nfet_top) - nm(NFET_WIDTH)
    pfet_top = nm(bands.pfet_bottom) + nm(PFET_WIDTH)
    below = nfet_bottom - nm(LICON_DIFF_SPACE)
    notch = pfet_top + nm(PSDM_DIFF_ENCLOSURE)
    above = notch + nm(PSDM_SPACE)
    licon = nm(rules.licon_size)

    chain_gates = [CHAIN_COLUMN + 1 + 2 * gate for gate in range(CHAIN_FINGERS)]
    top_columns = [chain_gates[GROUP * group + 7] for group in range(3)]
    bottom_columns = [chain_gates[GROUP * group] for group in range(3)]
    notches = [(canvas.column_x(column), notch) for column in top_columns]
    canvas.frame(psdm_notches=notches, notch_half_width=licon // 2 + nm(PSDM_SPACE))

    # Devices
    open_columns = [GROUP * group + contact for group in range(3) for contact in OPEN]
    chain = {kind: canvas.mos(kind, CHAIN_COLUMN, CHAIN_FINGERS, width, open_columns=open_columns)
             for kind, width in (("n", NFET_WIDTH), ("p", PFET_WIDTH))}
    output = {kind: canvas.mos(kind, OUTPUT_COLUMN, OUTPUT_FINGERS, width)
              for kind, width in (("n", OUTPUT_NFET_WIDTH), ("p", PFET_WIDTH))}
    output_gates = [OUTPUT_COLUMN + 1, OUTPUT_COLUMN + 3]
    for column in chain_gates + output_gates:
        canvas.poly(column, nm(bands.nfet_top) + endcap - 5, nm(bands.pfet_bottom) - endcap + 5)

    # Rails
    for devices, contacts in ((chain, [GROUP * group + rail for group in range(3) for rail in RAIL]),
                              (output, [0, 2])):
        for contact in contacts:
            canvas.strap_to_rail(devices["n"].strip(f"c{contact}"), "VGND")
            canvas.strap_to_rail(devices["p"].strip(f"c{contact}"), "VPWR")

    # xnor, the inverted inputs and X cross the gate-contact row in li1
    crossing = [GROUP * group for group in range(4)] + [GROUP * group + INVERTED for group in range(3)]
    strips = {}
    for devices, contacts in ((chain, crossing), (output, [1])):
        for contact in contacts:
            lower, upper = devices["n"].strip(f"c{contact}"), devices["p"].strip(f"c{contact}")
            middle = canvas.rect(Box("li1", lower.x0, lower.y1, lower.x1, upper.y0))
            strips[(devices is output, contact)] = (lower, middle, upper)
    for box in strips[(True, 1)]:
        canvas.pin("X", "li1", box)

    # Gate contacts on the row: the middle gate of each stack, and one contact between each
    # inverter finger and the rail-end gate beside it, which share the input
    half_pad = nm(rules.licon_size) // 2 + nm(rules.licon_poly_enclosure)
    pads = {}
    for group in range(3):
        base = GROUP * group
        for gate in (1, 6):
            pads[(group, gate)] = canvas.gate_contact(chain_gates[base + gate]).strip("pad")
        for gate, contact in ((2, 3), (4, 5)):
            column = CHAIN_COLUMN + 2 * (base + contact)
            pads[(group, contact)] = canvas.gate_contact(column).strip("pad")
            left, right = chain_gates[base + gate], chain_gates[base + gate + 1]
            _poly_run(canvas, left, right, row, half_pad)
    canvas.gate_contact(OUTPUT_COLUMN)
    canvas.rect(Box("poly", canvas.column_x(OUTPUT_COLUMN), row - half_pad,
                    canvas.column_x(output_gates[-1]) + nm(rules.poly_width) // 2, row + half_pad))

    # Contacts below the nfets and above the pfets
    bottom = {group: _outer_contact(canvas, column, below - licon, nfet_bottom)
              for group, column in enumerate(bottom_columns)}
    top = {group: _outer_contact(canvas, column, above, pfet_top)
           for group, column in enumerate(top_columns)}

    _route(canvas, strips, pads, bottom, top)
    return canvas


def _poly_run(canvas, left, right, row, half_pad):
    half_gate = nm(canvas.template.rules.poly_width) // 2
    canvas.rect(Box("poly", canvas.column_x(left) - half_gate, row - half_pad,
                    canvas.column_x(right) + half_gate, row + half_pad))


def _outer_contact(canvas, column, licon_bottom, diffusion_edge):
    """A poly licon beyond the end of a gate, with its poly, npc and li1 pad."""
    rules = canvas.template.rules
    x = canvas.column_x(column)
    half = nm(rules.licon_size) // 2
    top = licon_bottom + 2 * half
    side = half + nm(rules.licon_poly_enclosure)
    end = nm(rules.licon_poly_enclosure_end)
    npc = nm(canvas.template.npc.enclosure)
    li1_side = half + nm(rules.li1_licon_enclosure_end)
    half_gate = nm(rules.poly_width) // 2
    canvas.rect(Box("licon", x - half, licon_bottom, x + half, top))
    canvas.rect(Box("poly", x - side, licon_bottom - end, x + side, top + end))
    low, high = sorted((diffusion_edge, licon_bottom if diffusion_edge > top else top))
    canvas.rect(Box("poly", x - half_gate, low, x + half_gate, high))
    canvas.rect(Box("npc", x - half - npc, licon_bottom - npc, x + half + npc, top + npc))
    return canvas.rect(Box("li1", x - li1_side, licon_bottom, x + li1_side, top))


def _track_y(canvas, track):
    tracks = canvas.template.tracks
    return nm(tracks.horizontal_offset) + track * nm(tracks.horizontal_pitch)


def _landing(canvas, column, y):
    """An mcon at (column, y) with met1 long in x, so that it stays clear of the tracks beside."""
    x = canvas.column_x(column)
    half = nm(canvas.template.rules.mcon_size) // 2
    canvas.rect(Box("mcon", x - half, y - half, x + half, y + half))
    return canvas.rect(Box("met1", x - nm(LANDING_X), y - nm(LANDING_Y), x + nm(LANDING_X), y + nm(LANDING_Y)))


def _run(canvas, track, first, last):
    wire = nm(canvas.template.tracks.horizontal_width)
    y = _track_y(canvas, track)
    return canvas.rect(Box("met1", canvas.column_x(first) - wire // 2, y - wire // 2,
                           canvas.column_x(last) + wire // 2, y + wire // 2))


def _drop(canvas, column, y0, y1):
    wire = nm(canvas.template.tracks.horizontal_width)
    x = canvas.column_x(column)
    low, high = sorted((y0, y1))
    return canvas.rect(Box("met1", x - wire // 2, low, x + wire // 2, high))


def _riser(canvas, column, y0, y1):
    """li1 up or down an open column from a contact to a track's landing."""
    li1 = nm(canvas.template.tracks.li1_width)
    half = nm(canvas.template.rules.mcon_size) // 2
    x = canvas.column_x(column)
    low, high = sorted((y0, y1))
    return canvas.rect(Box("li1", x - li1 // 2, low - half, x + li1 // 2, high + half))


def _route(canvas, strips, pads, bottom, top):
    row = nm(canvas.template.bands.gate_contact_y)
    track = {number: _track_y(canvas, number) for number in range(1, 11)}
    column = {group: CHAIN_COLUMN + 2 * GROUP * group for group in range(4)}
    li1 = nm(canvas.template.tracks.li1_width)

    # Runs on their tracks
    for _, number, first, last in RUNS:
        _run(canvas, number, first, last)

    # xnor: each crossing strip steps over to the gate column beside it and climbs to the top
    # track there, away from the contact above the pfets on its other side
    for group in range(4):
        lower, middle, upper = strips[(False, GROUP * group)]
        step = column[group] + 1
        x = canvas.column_x(step)
        canvas.rect(Box("li1", upper.x0, upper.y1 - li1, x + li1 // 2, upper.y1))
        canvas.rect(Box("li1", x - li1 // 2, upper.y1 - li1, x + li1 // 2, track[10] + 85))
        _landing(canvas, step, track[10])
    _landing(canvas, OUTPUT_COLUMN, row)
    _drop(canvas, OUTPUT_COLUMN, row, track[10])

    # Inputs: both contacts of an input's group joined on the row, then to its track
    # C's run on the row reaches back to the middle gate of its equal stack at column 31
    for group, net in enumerate(("A", "B", "C")):
        first = 31 if net == "C" else column[group] + 2 * RAIL[0]
        last = column[group] + 2 * RAIL[1]
        for contact in RAIL:
            landing = _landing(canvas, column[group] + 2 * contact, row)
            canvas.pin(net, "met1", landing)
            canvas.pin(net, "li1", pads[(group, contact)])
        canvas.pin(net, "met1", _run(canvas, 4, first, last))
    _drop(canvas, 8, row, track[6])
    _drop(canvas, 24, row, track[5])

    # Middle gates: li1 up an open column to their tracks, or met1 down from the row
    for riser, numbers in ((6, (7,)), (14, (5, 9)), (30, (9,)), (38, (8,)), (46, (6, 9))):
        _riser(canvas, riser, row, track[max(numbers)])
        for number in numbers:
            _landing(canvas, riser, track[number])
    _landing(canvas, 31, row)
    _landing(canvas, 21, row)
    _drop(canvas, 21, row, track[2])

    # Every middle gate of a lone stack and every contact above the pfets keeps an li1 riser of
    # the same length beside the xnor strips of its group, whether or not it lands on the way,
    # so that each input's wiring couples to xnor alike
    for riser in (6, 22):
        _riser(canvas, riser, row, track[8])
    for riser in (16, 32):
        _riser(canvas, riser, track[5], track[9])

    # The VPWR run on track 9 lands on the rail contact's strap below it
    _landing(canvas, 40, track[9])

    # Inverted inputs: each strip to its tracks
    for group, numbers in ((0, (8, 1)), (1, (7, 1)), (2, (2,))):
        lower, middle, upper = strips[(False, GROUP * group + INVERTED)]
        x = column[group] + 2 * INVERTED
        for number in numbers:
            if number == 1:
                canvas.rect(Box("li1", lower.x0, track[1] - 85, lower.x1, lower.y0 + 5))
            _landing(canvas, x, track[number])

    # Contacts below the nfets: li1 over to the open column beside, then met1 on track 1
    for group, pad in bottom.items():
        riser = column[group] + 2
        _riser(canvas, riser, pad.y0 + 85, track[1])
        _landing(canvas, riser, track[1])
    _drop(canvas, 4, track[1], track[2])

    # Contacts above the pfets: li1 over to the open column beside, then down to the input's tracks
    for group, numbers in ((0, (9,)), (1, (6,)), (2, (5,))):
        pad = top[group]
        riser = column[group] + 2 * GROUP - 2
        canvas.rect(Box("li1", canvas.column_x(riser) - li1 // 2, pad.y0, pad.x1, pad.y1))
        _riser(canvas, riser, track[min(numbers)], pad.y0 + 85)
        for number in numbers:
            _landing(canvas, riser, track[number])
