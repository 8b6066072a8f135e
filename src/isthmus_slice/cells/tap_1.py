SITES = 1
LEF_CLASS = "CORE WELLTAP"


def draw(canvas):
    canvas.frame(tap_cell=True)

    # Well taps, each strapped to its rail
    ptap = canvas.tap("p", column=1)
    ntap = canvas.tap("n", column=1)
    canvas.strap_to_rail(ptap.strip("c0"), "VGND")
    canvas.strap_to_rail(ntap.strip("c0"), "VPWR")
    return canvas
