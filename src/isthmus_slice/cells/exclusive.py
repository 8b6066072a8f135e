"""Layout shared by xor2_1 and xnor2_1, which are duals of each other.

Both are a two-input gate N (NOR2 for the XOR, NAND2 for the XNOR) followed by a complex gate of A, B
and N. Their ten transistors fit one row of five gates on each side, in the column order A B N A B.
One row holds the two-input gate and the parallel half of the complex gate. We call it the rail row,
since three of its contacts go to its rail. The other, the stack row, holds the series pair of the
two-input gate and the parallel pair of the complex gate.
"""

from ..canvas.shapes import Box, nm
from .wiring import horizontal, middle, vertical, via_pads

SITES = 7

# Gate columns
A_COLUMNS = (3, 9)
B_COLUMNS = (5, 11)
N_COLUMN = 7
CONTACTED = (3, 7, 11)

# Both rows start on the same column
FIRST_CONTACT = 2
FINGERS = 5

# Contact columns of each row, counted from the left contact
RAIL_ROW_RAILS = (0, 3, 5)
RAIL_ROW_OPEN = (1,)
RAIL_ROW_OUTPUT, RAIL_ROW_INNER = 2, 4
STACK_ROW_SHARED = (0, 2)
STACK_ROW_OPEN = (4,)
STACK_ROW_OUTPUT, STACK_ROW_RAIL, STACK_ROW_INNER = 1, 3, 5

# Met1 column of the inner node's crossing
INNER_CROSSING = 8


def draw(canvas, output, rail_row, rail_width_um, stack_width_um):
    template = canvas.template
    rules = template.rules
    bands = template.bands
    endcap = nm(rules.poly_endcap)
    poly_space = nm(rules.poly_space)
    poly_width = nm(rules.poly_width)
    li1 = nm(template.tracks.li1_width)
    li1_space = nm(rules.li1_space)
    wire = nm(template.tracks.horizontal_width)
    canvas.frame()

    # Devices
    stack_row = "p" if rail_row == "n" else "n"
    rail_devices = canvas.mos(rail_row, FIRST_CONTACT, FINGERS, rail_width_um, open_columns=RAIL_ROW_OPEN)
    stack_devices = canvas.mos(stack_row, FIRST_CONTACT, FINGERS, stack_width_um,
                               open_columns=STACK_ROW_OPEN)
    width = {rail_row: nm(rail_width_um), stack_row: nm(stack_width_um)}
    pads = {column: canvas.gate_contact(column).strip("pad") for column in CONTACTED}

    # Gates, each joined across the gate-contact row
    nfet_end = nm(bands.nfet_top) - width["n"] - endcap
    pfet_end = nm(bands.pfet_bottom) + width["p"] + endcap
    for column in (*A_COLUMNS, *B_COLUMNS, N_COLUMN):
        canvas.poly(column, nm(bands.nfet_top) + endcap - 5, nm(bands.pfet_bottom) - endcap + 5)

    # A joined under the nfets and B over the pfets, in poly clear of the gate ends between
    a_bridge = nfet_end - poly_space - poly_width
    for column in A_COLUMNS:
        canvas.poly(column, a_bridge, nfet_end + 5)
    canvas.poly_bridge(*A_COLUMNS, a_bridge)
    b_bridge = pfet_end + poly_space
    for column in B_COLUMNS:
        canvas.poly(column, pfet_end - 5, b_bridge + poly_width)
    canvas.poly_bridge(*B_COLUMNS, b_bridge)

    # Rails
    rail_net = {"n": "VGND", "p": "VPWR"}
    for column in RAIL_ROW_RAILS:
        canvas.strap_to_rail(rail_devices.strip(f"c{column}"), rail_net[rail_row])
    canvas.strap_to_rail(stack_devices.strip(f"c{STACK_ROW_RAIL}"), rail_net[stack_row])

    # Shared node of the stack row, joined around the end of the output strip
    left, right = (stack_devices.strip(f"c{column}") for column in STACK_ROW_SHARED)
    if stack_row == "p":
        link = Box("li1", left.x0, left.y1 + li1_space, right.x1, left.y1 + li1_space + li1)
        extensions = [Box("li1", strip.x0, strip.y1, strip.x1, link.y1) for strip in (left, right)]
    else:
        link = Box("li1", left.x0, left.y0 - li1_space - li1, right.x1, left.y0 - li1_space)
        extensions = [Box("li1", strip.x0, link.y0, strip.x1, strip.y0) for strip in (left, right)]
    for box in (link, *extensions):
        canvas.rect(box)

    # Output, from the rail row up or down to the stack row in met1
    rail_output = rail_devices.strip(f"c{RAIL_ROW_OUTPUT}")
    stack_output = stack_devices.strip(f"c{STACK_ROW_OUTPUT}")
    rail_y = middle(rail_output)
    stack_y = middle(stack_output)
    rail_column, stack_column = _column(RAIL_ROW_OUTPUT), _column(STACK_ROW_OUTPUT)
    output_boxes = [rail_output, stack_output]
    output_boxes += via_pads(canvas, [(rail_column, rail_y), (stack_column, stack_y)])
    output_boxes.append(vertical(canvas, rail_column, rail_y, stack_y, wire))
    output_boxes.append(horizontal(canvas, stack_column, rail_column, stack_y, wire))
    for box in output_boxes:
        canvas.pin(output, box.layer, box)

    # Inner node N: its pad runs over to the crossing column, which meets both rows in met1
    pad = pads[N_COLUMN]
    crossing_x = canvas.column_x(INNER_CROSSING)
    canvas.rect(Box("li1", pad.x0, pad.y0, crossing_x + li1 // 2, pad.y1))
    row_y = (pad.y0 + pad.y1) // 2
    rail_inner_y = middle(rail_devices.strip(f"c{RAIL_ROW_INNER}"))
    stack_inner_y = middle(stack_devices.strip(f"c{STACK_ROW_INNER}"))
    rail_inner_column, stack_inner_column = _column(RAIL_ROW_INNER), _column(STACK_ROW_INNER)
    via_pads(canvas, [(INNER_CROSSING, row_y), (rail_inner_column, rail_inner_y),
                      (stack_inner_column, stack_inner_y)])
    vertical(canvas, INNER_CROSSING, rail_inner_y, stack_inner_y, wire)
    horizontal(canvas, INNER_CROSSING, rail_inner_column, rail_inner_y, wire)
    horizontal(canvas, INNER_CROSSING, stack_inner_column, stack_inner_y, wire)

    # Input pins on the pads of the outer gates
    canvas.pin("A", "li1", pads[A_COLUMNS[0]])
    canvas.pin("B", "li1", pads[B_COLUMNS[1]])
    return canvas


def _column(contact):
    return FIRST_CONTACT + 2 * contact

