from ..canvas.shapes import Box, nm

SITES = 4
PINS = {"HI": "OUTPUT", "LO": "OUTPUT"}

# A cross-coupled pair: the pfet drives HI with its gate on LO, and the nfet drives LO with its gate
# on HI. The two gates are on different nets, so they need two columns, and the two gate contacts
# are moved apart by this much each, since one column apart the poly pads would be too close.
CONTACT_SHIFT = 0.04


def draw(canvas):
    template = canvas.template
    devices = template.devices
    bands = template.bands
    endcap = nm(template.rules.poly_endcap)
    li1 = nm(template.tracks.li1_width)
    canvas.frame()

    # Devices
    nfet = canvas.mos("n", column=2, fingers=1, width_um=devices.nfet_unit_width)
    pfet = canvas.mos("p", column=4, fingers=1, width_um=devices.pfet_unit_width)
    high_gate = canvas.gate_contact(column=3, shift_um=-CONTACT_SHIFT)
    low_gate = canvas.gate_contact(column=5, shift_um=CONTACT_SHIFT)

    # Each gate reaches only its own contact
    row = nm(bands.gate_contact_y)
    canvas.poly(3, nm(bands.nfet_top) + endcap - 5, row)
    canvas.poly(5, row, nm(bands.pfet_bottom) - endcap + 5)

    # Sources to the rails
    canvas.strap_to_rail(nfet.strip("c0"), "VGND")
    canvas.strap_to_rail(pfet.strip("c1"), "VPWR")

    # HI climbs from its pad to the pfet drain, LO drops from its pad to the nfet drain
    high_pad, high_drain = high_gate.strip("pad"), pfet.strip("c0")
    high_rise = Box("li1", high_pad.x1 - li1, high_pad.y0, high_pad.x1, high_drain.y0 + li1)
    high_link = Box("li1", high_rise.x0, high_drain.y0, high_drain.x1, high_drain.y0 + li1)
    low_pad, low_drain = low_gate.strip("pad"), nfet.strip("c1")
    low_drop = Box("li1", low_pad.x0, low_drain.y1 - li1, low_pad.x0 + li1, low_pad.y1)
    low_link = Box("li1", low_drain.x0, low_drain.y1 - li1, low_drop.x1, low_drain.y1)
    for box in (high_rise, high_link, low_drop, low_link):
        canvas.rect(box)
    for net, boxes in (("HI", (high_pad, high_rise, high_link, high_drain)),
                       ("LO", (low_pad, low_drop, low_link, low_drain))):
        for box in boxes:
            canvas.pin(net, "li1", box)
    return canvas
