"""Layout shared by xor2_2 and xnor2_2, the drive-2 forms of the cells in exclusive.py.

The two-input gate N stays single and the complex gate has two fingers of each device, sixteen
transistors in one row of eight gates on each side, in the column order B A N B A A B N. The rail
row holds the two-input gate's parallel pair and then the complex gate's two series pairs, mirrored
about a shared rail contact. The stack row holds the two-input gate's series pair and then the
complex gate's parallel pairs between its three contacts of P, the node above or below them.
"""

from ..canvas.shapes import Box, nm
from .wiring import horizontal, middle, poly_run, vertical, via_pads

SITES = 10

# Gate columns
B_COLUMNS = (3, 9, 15)
A_COLUMNS = (5, 11, 13)
N_COLUMNS = (7, 17)

FIRST_CONTACT = 2
FINGERS = 8

# Contact columns of each row, counted from the left contact
RAIL_ROW_RAILS = (0, 2, 5, 8)
RAIL_ROW_OPEN = (4, 6)
RAIL_ROW_INNER = 1
RAIL_ROW_OUTPUTS = (3, 7)
STACK_ROW_RAILS = (2, 8)
STACK_ROW_OPEN = (1,)
STACK_ROW_INNER = 0
STACK_ROW_OUTPUTS = (4, 6)
STACK_ROW_SHARED = (3, 5, 7)

# The inner node crosses the gate-contact row in li1 on column 4 and the outputs on columns 10 and
# 14, so no contact can sit on the gates beside them. B is led along the row in poly to a contact
# left of its first gate, 0.09 in from column 1 so that its npc keeps 0.135 from the cell's side.
# A's contact sits on column 12, on a poly run across the gates of columns 11 and 13.
B_CONTACT = 1
B_SHIFT = 0.09
A_CONTACT = 12

# The second N gate is reached in met1 two tracks off the gate-contact row, into the stack row
INNER_TRACKS_OFF = 2


def draw(canvas, output, rail_row, rail_width_um, stack_width_um):
    template = canvas.template
    rules = template.rules
    bands = template.bands
    tracks = template.tracks
    endcap = nm(rules.poly_endcap)
    poly_space = nm(rules.poly_space)
    poly_width = nm(rules.poly_width)
    li1 = nm(tracks.li1_width)
    li1_space = nm(rules.li1_space)
    wire = nm(tracks.horizontal_width)
    canvas.frame()

    # Devices
    stack_row = "p" if rail_row == "n" else "n"
    rail_devices = canvas.mos(rail_row, FIRST_CONTACT, FINGERS, rail_width_um, open_columns=RAIL_ROW_OPEN)
    stack_devices = canvas.mos(stack_row, FIRST_CONTACT, FINGERS, stack_width_um,
                               open_columns=STACK_ROW_OPEN)
    width = {rail_row: nm(rail_width_um), stack_row: nm(stack_width_um)}

    # Gates, each joined across the gate-contact row
    nfet_end = nm(bands.nfet_top) - width["n"] - endcap
    pfet_end = nm(bands.pfet_bottom) + width["p"] + endcap
    for column in (*A_COLUMNS, *B_COLUMNS, *N_COLUMNS):
        canvas.poly(column, nm(bands.nfet_top) + endcap - 5, nm(bands.pfet_bottom) - endcap + 5)

    # A joined under the nfets and B over the pfets, in poly clear of the gate ends between
    a_bridge = nfet_end - poly_space - poly_width
    for column in A_COLUMNS:
        canvas.poly(column, a_bridge, nfet_end + 5)
    canvas.poly_bridge(A_COLUMNS[0], A_COLUMNS[-1], a_bridge)
    b_bridge = pfet_end + poly_space
    for column in B_COLUMNS:
        canvas.poly(column, pfet_end - 5, b_bridge + poly_width)
    canvas.poly_bridge(B_COLUMNS[0], B_COLUMNS[-1], b_bridge)

    # Gate contacts
    b = canvas.gate_contact(B_CONTACT, shift_um=B_SHIFT)
    poly_run(canvas, B_COLUMNS[0], b)
    a = canvas.gate_contact(A_CONTACT)
    for column in A_COLUMNS[1:]:
        poly_run(canvas, column, a)
    inner_pads = [canvas.gate_contact(column).strip("pad") for column in N_COLUMNS]

    # Rails
    rail_net = {"n": "VGND", "p": "VPWR"}
    for column in RAIL_ROW_RAILS:
        canvas.strap_to_rail(rail_devices.strip(f"c{column}"), rail_net[rail_row])
    for column in STACK_ROW_RAILS:
        canvas.strap_to_rail(stack_devices.strip(f"c{column}"), rail_net[stack_row])

    # P, joined around the ends of the stack row's output strips
    shared = [stack_devices.strip(f"c{column}") for column in STACK_ROW_SHARED]
    left, right = shared[0], shared[-1]
    if stack_row == "p":
        link = Box("li1", left.x0, left.y1 + li1_space, right.x1, left.y1 + li1_space + li1)
        extensions = [Box("li1", strip.x0, strip.y1, strip.x1, link.y1) for strip in shared]
    else:
        link = Box("li1", left.x0, left.y0 - li1_space - li1, right.x1, left.y0 - li1_space)
        extensions = [Box("li1", strip.x0, link.y0, strip.x1, strip.y0) for strip in shared]
    for box in (link, *extensions):
        canvas.rect(box)

    # Inner node N, across the gate-contact row on its rail-row column to the stack row's contact
    rail_inner = rail_devices.strip(f"c{RAIL_ROW_INNER}")
    stack_inner = stack_devices.strip(f"c{STACK_ROW_INNER}")
    for box in _crossing(canvas, rail_inner, stack_inner):
        canvas.rect(box)
    first_pad = inner_pads[0]
    canvas.rect(Box("li1", rail_inner.x0, first_pad.y0, first_pad.x1, first_pad.y1))

    # Second N gate, in met1 along a track of the stack row
    row_y = (first_pad.y0 + first_pad.y1) // 2
    step = INNER_TRACKS_OFF * nm(tracks.horizontal_pitch)
    track_y = row_y + step if stack_row == "p" else row_y - step
    stack_inner_column = _column(STACK_ROW_INNER)
    via_pads(canvas, [(stack_inner_column, track_y), (N_COLUMNS[1], row_y)])
    horizontal(canvas, stack_inner_column, N_COLUMNS[1], track_y, wire)
    vertical(canvas, N_COLUMNS[1], row_y, track_y, wire)

    # Output: each stack-row strip crosses the gate-contact row on its own column to its
    # neighbouring rail-row strip, and the two halves are joined in met1 across the rail row
    output_boxes = []
    for stack_column, rail_column in zip(STACK_ROW_OUTPUTS, RAIL_ROW_OUTPUTS):
        strip = stack_devices.strip(f"c{stack_column}")
        target = rail_devices.strip(f"c{rail_column}")
        output_boxes += [strip, target, *_crossing(canvas, strip, target)]
    left, right = (rail_devices.strip(f"c{column}") for column in RAIL_ROW_OUTPUTS)
    output_y = middle(left)
    columns = [_column(column) for column in RAIL_ROW_OUTPUTS]
    output_boxes += via_pads(canvas, [(column, output_y) for column in columns])
    output_boxes.append(horizontal(canvas, *columns, output_y, wire))
    for box in output_boxes:
        canvas.pin(output, box.layer, box)

    # Input pins
    canvas.pin("A", "li1", a.strip("pad"))
    canvas.pin("B", "li1", b.strip("pad"))
    return canvas


def _crossing(canvas, strip, target):
    """li1 from a contact strip straight across the gate-contact row on the strip's own column,
    and along the inner end of a contact strip of the other row to join it."""
    li1 = nm(canvas.template.tracks.li1_width)
    x0, x1 = min(strip.x0, target.x0), max(strip.x1, target.x1)
    if target.y0 > strip.y1:
        bar = Box("li1", x0, target.y0, x1, target.y0 + li1)
        rise = Box("li1", strip.x0, strip.y1, strip.x1, bar.y1)
    else:
        bar = Box("li1", x0, target.y1 - li1, x1, target.y1)
        rise = Box("li1", strip.x0, bar.y0, strip.x1, strip.y0)
    return [canvas.rect(rise), canvas.rect(bar)]


def _column(contact):
    return FIRST_CONTACT + 2 * contact
