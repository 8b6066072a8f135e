"""Draws the test layouts of the GDS round trip into a folder, one GDS per case. No GDS is committed."""

import sys
from pathlib import Path

import gdstk

from isthmus_slice import layers


def rectangle(cell, layer, x0, y0, x1, y1):
    number, datatype = layers.DRAWING[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def one_rectangle(name, x0):
    """One met1 rectangle 1 by 0.5 um, its left edge at x0 nm."""
    gds = library()
    rectangle(gds.new_cell(name), "met1", x0, 0, x0 + 1000, 500)
    return gds


def placed_off_grid(name):
    """Poly in a subcell placed 2 nm off the 5 nm grid, beside li1 on the grid in the top cell."""
    gds = library()
    sub = gds.new_cell(f"{name}_poly")
    rectangle(sub, "poly", 0, 0, 150, 1000)
    top = gds.new_cell(name)
    top.add(gdstk.Reference(sub, (0.002, 0)))
    rectangle(top, "li1", 500, 0, 670, 1000)
    return gds


def diff_over_tap(name):
    """Diffusion half under a tap, in nsdm, which Magic can hold as one type only."""
    gds = library()
    cell = gds.new_cell(name)
    rectangle(cell, "diff", 0, 0, 1000, 1000)
    rectangle(cell, "tap", 500, 0, 1500, 1000)
    rectangle(cell, "nsdm", -200, -200, 1700, 1200)
    return gds


def crossing_boundary(name):
    """li1 and met1 that run 0.3 and 0.5 um past the cell's boundary and standard-cell marker."""
    gds = library()
    cell = gds.new_cell(name)
    rectangle(cell, "boundary", 0, 0, 1000, 1000)
    rectangle(cell, "standardc", 0, 0, 1000, 1000)
    rectangle(cell, "li1", -300, 200, 500, 500)
    rectangle(cell, "met1", 500, 200, 1500, 500)
    return gds


CASES = {
    # The least step of Magic's grid for sky130A is 5 nm, so a rectangle 5 nm off the origin is on it
    # and one 1 nm off is not.
    "one_rectangle_on_grid": lambda name: one_rectangle(name, 5),
    "one_rectangle_off_grid": lambda name: one_rectangle(name, 1),
    "placed_off_grid": placed_off_grid,
    "diff_over_tap": diff_over_tap,
    "crossing_boundary": crossing_boundary,
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw(name).write_gds(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
