SITES = 1
LEF_CLASS = "CORE SPACER"


def draw(canvas):
    canvas.frame()
    return canvas
