from .base import Canvas, Placed
from .shapes import Box, nm


class GdstkCanvas(Canvas):
    """Grid arithmetic done directly on integer nanometres."""

    backend = "gdstk"

    def __init__(self, template, short_name, sites):
        super().__init__(template, short_name, sites)
        self._boxes = []

    def place(self, shapes, column, y):
        placed = shapes.moved(self.column_x(column), y)
        self._boxes.extend(placed.boxes)
        return Placed(placed.terminals, placed.strips)

    def vertical(self, layer, track, y0, y1):
        tracks = self.template.tracks
        x = nm(tracks.vertical_offset) + track * nm(tracks.vertical_pitch)
        half = nm(getattr(tracks, f"{layer}_width")) // 2
        box = Box(layer, x - half, y0, x + half, y1)
        self._boxes.append(box)
        return box

    def horizontal(self, layer, track, x0, x1):
        tracks = self.template.tracks
        y = nm(tracks.horizontal_offset) + track * nm(tracks.horizontal_pitch)
        half = nm(tracks.horizontal_width) // 2
        box = Box(layer, x0, y - half, x1, y + half)
        self._boxes.append(box)
        return box

    def rect(self, box):
        self._boxes.append(box)
        return box

    def boxes(self):
        return list(self._boxes)
