from ..canvas.shapes import Box, nm

SITES = 3
PINS = {"A": "INPUT", "Y": "OUTPUT"}
OUTPUT_TRACK = 2


def draw(canvas):
    template = canvas.template
    devices = template.devices
    endcap = nm(template.rules.poly_endcap)
    canvas.frame()

    # Devices
    nfet = canvas.mos("n", column=2, fingers=1, width_um=devices.nfet_unit_width)
    pfet = canvas.mos("p", column=2, fingers=1, width_um=devices.pfet_unit_width)
    gate = canvas.gate_contact(column=3)

    # Gate and input pin
    canvas.poly(3, nm(template.bands.nfet_top) + endcap - 5, nm(template.bands.pfet_bottom) - endcap + 5)
    canvas.pin("A", "li1", gate.strip("pad"))

    # Sources to the rails
    canvas.strap_to_rail(nfet.strip("c0"), "VGND")
    canvas.strap_to_rail(pfet.strip("c0"), "VPWR")

    # Output on its track, joined to both drains
    lower, upper = nfet.strip("c1"), pfet.strip("c1")
    strip_width = lower.x1 - lower.x0
    output = canvas.vertical("li1", OUTPUT_TRACK, lower.y1 - strip_width, upper.y0 + strip_width)
    low_link = canvas.rect(Box("li1", lower.x0, lower.y1 - strip_width, output.x1, lower.y1))
    high_link = canvas.rect(Box("li1", upper.x0, upper.y0, output.x1, upper.y0 + strip_width))
    for box in (lower, upper, output, low_link, high_link):
        canvas.pin("Y", "li1", box)
    return canvas
