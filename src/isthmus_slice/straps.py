"""The datapath's met2 bit straps over a cell, and the cell's tracks that a strap can't cross."""

import klayout.db as kdb

from . import kit_rules
from .canvas.shapes import nm


def track_xs(template, width):
    """The x of every vertical met2 track that lies inside a cell of the given width, in nm."""
    tracks = template.tracks
    pitch, x = nm(tracks.vertical_pitch), nm(tracks.vertical_offset)
    found = []
    while x < width:
        found.append(x)
        x += pitch
    return found


def strap(template, x, y0, y1):
    half = nm(template.tracks.met2_width) // 2
    return kdb.Box(x - half, y0, x + half, y1)


def blocked_tracks(template, met2, width, height):
    """The tracks, by index from the left, where a strap over the whole cell would come closer than
    the kit's met2 space to the cell's own met2 or touch it. met2 is a Region in the cell's nm."""
    space = nm(kit_rules.MET2_SPACE.value)
    blocked = []
    for index, x in enumerate(track_xs(template, width)):
        keepout = kdb.Region(strap(template, x, 0, height).enlarged(space, space))
        # Overlap of positive area means less than the space, or met2 under the strap itself
        if (met2 & keepout).area() > 0:
            blocked.append(index)
    return blocked
