from ..canvas.shapes import Box, nm


def middle(strip):
    return (strip.y0 + strip.y1) // 2 // 5 * 5


def via_pads(canvas, points):
    """li1 to met1 at each (column, y), returning the met1 pads."""
    return [canvas.via_stack(column, y, "met1").strip("met1") for column, y in points]


def vertical(canvas, column, y0, y1, wire):
    x = canvas.column_x(column)
    low, high = sorted((y0, y1))
    return canvas.rect(Box("met1", x - wire // 2, low - wire // 2, x + wire // 2, high + wire // 2))


def horizontal(canvas, first, last, y, wire):
    low, high = sorted((canvas.column_x(first), canvas.column_x(last)))
    return canvas.rect(Box("met1", low - wire // 2, y - wire // 2, high + wire // 2, y + wire // 2))


def poly_run(canvas, column, contact):
    """Poly along the gate-contact row from the gate in column to a gate contact placed beyond it,
    as tall as the contact's poly pad, so that no notch is left between gate and pad."""
    rules = canvas.template.rules
    half_gate = nm(rules.poly_width) // 2
    half_pad = nm(rules.licon_size) // 2 + nm(rules.licon_poly_enclosure)
    row = nm(canvas.template.bands.gate_contact_y)
    gate, pad = canvas.column_x(column), contact.x("pad")
    x0, x1 = (gate - half_gate, pad) if pad > gate else (pad, gate + half_gate)
    return canvas.rect(Box("poly", x0, row - half_pad, x1, row + half_pad))
