"""Draws the test layouts of the Magic DRC tool into a folder, one GDS per case. No GDS is committed."""

import sys
from pathlib import Path

import gdstk

from isthmus_slice import layers

# The kit's directional enclosures, in nm: li1 around a licon (li.5) and met1 around an mcon (met1.5)
LI5 = 80
MET15 = 60
# met1 around an mcon on every side (met1.4)
MET14 = 30
# Least step of the layout grid
STEP = 5

CONTACT = (0, 0, 170, 170)


def rectangle(cell, layer, x0, y0, x1, y1):
    number, datatype = layers.DRAWING[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def licon(cell, x=0, y=0):
    """A licon on a poly pad that keeps licon.8 and licon.8a, and no li1."""
    rectangle(cell, "licon", x, y, x + 170, y + 170)
    rectangle(cell, "poly", x - 80, y - 50, x + 250, y + 220)


def mcon(cell, x=0, y=0):
    """An mcon on a 0.37 by 0.17 um li1 pad, and no met1."""
    rectangle(cell, "mcon", x, y, x + 170, y + 170)
    rectangle(cell, "li1", x - 100, y, x + 270, y + 170)


def around(cell, layer, left, right, bottom, top, x=0, y=0):
    """The shape around a contact at (x, y), past each of its sides by the given margins."""
    rectangle(cell, layer, x - left, y - bottom, x + 170 + right, y + 170 + top)


# Contacts and the shapes around them, as (contact, layer, left, right, bottom, top). A centred contact
# sits in a shape 0.37 by 0.23 um, wide enough on x alone. The corner cases put the same contact at the
# shape's lower left.
ENCLOSURES = {
    "li5_centred": (licon, "li1", 100, 100, 30, 30),
    "li5_corner": (licon, "li1", 0, 200, 0, 60),
    "met15_centred": (mcon, "met1", 100, 100, MET14, MET14),
    "met15_corner": (mcon, "met1", MET14, 170, MET14, MET14),
}

# At each directional limit and one grid step under it, on x and on y. The other axis fails alone.
LIMITS = {}
for margin in (LI5, LI5 - STEP):
    LIMITS[f"li5_x_{margin:03d}"] = (licon, "li1", margin, margin, 0, 300)
    LIMITS[f"li5_y_{margin:03d}"] = (licon, "li1", 0, 300, margin, margin)
for margin in (MET15, MET15 - STEP):
    LIMITS[f"met15_x_{margin:03d}"] = (mcon, "met1", margin, margin, MET14, 300)
    LIMITS[f"met15_y_{margin:03d}"] = (mcon, "met1", MET14, 300, margin, margin)


# gdstk writes the cells of a library in the order they were made, and Magic reads them in that order.
def library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def flat(name, contact, layer, *margins):
    gds = library()
    cell = gds.new_cell(name)
    contact(cell)
    around(cell, layer, *margins)
    return gds


def placed(name, contact, layer, *margins):
    """The contact in a subcell of its own, and the shape around it in the top cell."""
    gds = library()
    sub = gds.new_cell(f"{name}_contact")
    top = gds.new_cell(name)
    contact(sub)
    top.add(gdstk.Reference(sub))
    around(top, layer, *margins)
    return gds


def split(name, below, parent_first=False):
    """The li.5 corner case with the layers named in below moved into a subcell, and the rest of
    the licon, its poly and the li1 around it in the top cell."""
    gds = library()
    if parent_first:
        top = gds.new_cell(name)
        sub = gds.new_cell(f"{name}_below")
    else:
        sub = gds.new_cell(f"{name}_below")
        top = gds.new_cell(name)
    contact, layer, *margins = ENCLOSURES["li5_corner"]
    shapes = {"licon": lambda cell: rectangle(cell, "licon", *CONTACT),
              "poly": lambda cell: rectangle(cell, "poly", -80, -50, 250, 220),
              "li1": lambda cell: around(cell, layer, *margins)}
    for shape, draw in shapes.items():
        draw(sub if shape in below else top)
    top.add(gdstk.Reference(sub))
    return gds


# Each way of sharing the corner licon, its poly and its li1 between a subcell and the top cell, with
# the subcell first in the GDS as KLayout writes a hierarchy. The licon and its poly together in the
# subcell is the li5_corner_placed case.
SPLITS = {"li5_split_poly": ("poly",), "li5_split_licon": ("licon",), "li5_split_licon_li1": ("licon", "li1"),
          "li5_split_li1_poly": ("li1", "poly")}


def known_bad():
    """A corner licon and a corner mcon, 2 um apart, in one cell."""
    gds = library()
    cell = gds.new_cell("known_bad")
    contact, layer, *margins = ENCLOSURES["li5_corner"]
    contact(cell)
    around(cell, layer, *margins)
    contact, layer, *margins = ENCLOSURES["met15_corner"]
    contact(cell, x=2000)
    around(cell, layer, *margins, x=2000)
    return gds


def nfet(cell, contact_space):
    """An nfet of 0.52 um with a diffusion licon each side, contact_space from its gate, and a
    contacted p tap below it."""
    rectangle(cell, "diff", 0, 0, 1000, 520)
    rectangle(cell, "nsdm", -125, -125, 1125, 645)
    rectangle(cell, "poly", 425, -130, 575, 650)
    for x in (425 - contact_space - 170, 575 + contact_space):
        rectangle(cell, "licon", x, 175, x + 170, 345)
        rectangle(cell, "li1", x, 75, x + 170, 445)
    rectangle(cell, "tap", 0, -900, 1000, -500)
    rectangle(cell, "psdm", -125, -1025, 1125, -375)
    rectangle(cell, "licon", 415, -785, 585, -615)
    rectangle(cell, "li1", 415, -885, 585, -515)


def marker(name, in_parent, child_first=False):
    """An nfet whose diffusion licons are 0.05 um from the gate, which the kit allows only under the
    standard-cell marker (areaid.sc), drawn in the parent or beside the nfet in its own cell."""
    gds = library()
    if child_first:
        sub = gds.new_cell(f"{name}_nfet")
        top = gds.new_cell(name)
    else:
        top = gds.new_cell(name)
        sub = gds.new_cell(f"{name}_nfet")
    nfet(sub, 50)
    rectangle(top if in_parent else sub, "standardc", -200, -1100, 1200, 700)
    top.add(gdstk.Reference(sub))
    return gds


def cases():
    found = {}
    for name, (contact, layer, *margins) in ENCLOSURES.items():
        found[name] = flat(name, contact, layer, *margins)
        found[f"{name}_placed"] = placed(f"{name}_placed", contact, layer, *margins)
    for name, (contact, layer, *margins) in LIMITS.items():
        found[name] = flat(name, contact, layer, *margins)
    for name, below in SPLITS.items():
        found[name] = split(name, below)
    found["li5_split_licon_parent_first"] = split("li5_split_licon_parent_first", ("licon",), parent_first=True)
    found["known_bad"] = known_bad()
    found["marker_in_parent"] = marker("marker_in_parent", True)
    found["marker_in_parent_child_first"] = marker("marker_in_parent_child_first", True, child_first=True)
    found["marker_in_cell"] = marker("marker_in_cell", False)
    return found


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, gds in cases().items():
        gds.write_gds(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
