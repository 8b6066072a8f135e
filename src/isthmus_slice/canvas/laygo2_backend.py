import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import (CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid,
                                RoutingGrid)
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .base import Canvas, Placed
from .shapes import Box, nm

PURPOSE = "drawing"


def _period(name, pitch, elements):
    # laygo2 repeats a one-dimensional grid every scope[1], not every scope[1] - scope[0], so
    # every scope here starts at zero and the offsets go into the elements.
    return OneDimGrid(name=name, scope=[0, pitch], elements=elements)


def _rect(box):
    return Rect(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[box.layer, PURPOSE])


def _box(layer, corners):
    (x0, y0), (x1, y1) = corners
    return Box(str(layer), int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1)))


def device_template(shapes, cellname):
    """A shapes.py device template as a laygo2 template, its li1 strips as pins."""
    x0 = min(box.x0 for box in shapes.boxes)
    y0 = min(box.y0 for box in shapes.boxes)
    x1 = max(box.x1 for box in shapes.boxes)
    y1 = max(box.y1 for box in shapes.boxes)

    def bbox(params):
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return {name: Pin(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[box.layer, "pin"],
                          netname=name)
                for name, box in shapes.strips.items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"R{index}": _rect(box) for index, box in enumerate(shapes.boxes)}
        return VirtualInstance(xy=np.array([0, 0]), libname="isthmus_devices", cellname=cellname,
                               native_elements=elements, shape=shape, pitch=pitch,
                               transform=transform, unit_size=[x1 - x0, y1 - y0],
                               pins=pins(params), name=name, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=cellname)


class Laygo2Canvas(Canvas):
    """Devices placed and wires drawn on laygo2 grids, in a laygo2 Design.

    One laygo2 database unit is one nanometre, as on the gdstk canvas. laygo2 keeps coordinates
    in integer arrays and casts with truncation, so only integers are handed to it.
    """

    backend = "laygo2"

    def __init__(self, template, short_name, sites):
        super().__init__(template, short_name, sites)
        self.design = Design(name=self.name, libname=template.library.name)
        self._instances = 0

        # A site holds two columns on the placement grid. Two elements per site give column k the
        # same x as Canvas.column_x, even for a site of an odd number of nanometres.
        site = nm(template.site.width)
        self.step = nm(template.library.grid)
        self.placement = PlacementGrid(
            name="placement",
            vgrid=_period("columns", site, [0, site // 2]),
            hgrid=_period("rows", self.step, [0]),
        )

        # Routing grids, one for each vertical layer
        tracks = template.tracks
        self.routing = {}
        for layer in tracks.vertical_layers:
            self.routing[layer] = RoutingGrid(
                name=f"routing_{layer}",
                vgrid=_period("vertical", nm(tracks.vertical_pitch), [nm(tracks.vertical_offset)]),
                hgrid=_period("horizontal", nm(tracks.horizontal_pitch),
                              [nm(tracks.horizontal_offset)]),
                vwidth=CircularMapping([nm(getattr(tracks, f"{layer}_width"))]),
                hwidth=CircularMapping([nm(tracks.horizontal_width)]),
                vextension=CircularMapping([0]),
                hextension=CircularMapping([0]),
                vlayer=CircularMapping([[layer, PURPOSE]], dtype=object),
                hlayer=CircularMapping([[tracks.horizontal_layer, PURPOSE]], dtype=object),
                pin_vlayer=CircularMapping([[layer, "pin"]], dtype=object),
                pin_hlayer=CircularMapping([[tracks.horizontal_layer, "pin"]], dtype=object),
                viamap=CircularMappingArray(np.array([[None]], dtype=object), dtype=object),
            )

    def _grid(self, layer):
        try:
            return self.routing[layer]
        except KeyError:
            raise ValueError(f"{self.name}: {layer} is not a vertical track layer, expected one of "
                             f"{', '.join(self.routing)}") from None

    def place(self, shapes, column, y):
        if y % self.step:
            raise ValueError(f"{self.name}: device at y = {y} nm is off the {self.step} nm grid")
        name = f"I{self._instances}"
        self._instances += 1
        template = device_template(shapes, cellname=f"{self.name}_{name}")
        instance = self.design.place(template.generate(name=name), self.placement,
                                     mn=[column, y // self.step])
        x0, y0 = (int(value) for value in instance.xy)
        terminals = {terminal: (x0 + x, y0 + ty) for terminal, (x, ty) in shapes.terminals.items()}
        strips = {}
        for terminal, box in shapes.strips.items():
            (left, bottom), (right, top) = instance.pins[terminal].xy
            strips[terminal] = Box(box.layer, int(left), int(bottom), int(right), int(top))
        return Placed(terminals, strips)

    def vertical(self, layer, track, y0, y1):
        grid = self._grid(layer)
        x = int(grid.x[track])
        half = int(grid.vwidth[track]) // 2
        name, _ = grid.vlayer[track]
        return self.rect(Box(name, x - half, y0, x + half, y1))

    def horizontal(self, layer, track, x0, x1):
        # The routing grids share one set of horizontal tracks.
        grid = next(iter(self.routing.values()))
        y = int(grid.y[track])
        half = int(grid.hwidth[track]) // 2
        return self.rect(Box(layer, x0, y - half, x1, y + half))

    def rect(self, box):
        self.design.append(_rect(box))
        return box

    def boxes(self):
        result = []
        for element in self.design.elements.values():
            if isinstance(element, VirtualInstance):
                for native in element.native_elements.values():
                    result.append(_box(native.layer[0], element.get_element_position(native)))
            elif isinstance(element, Rect):
                result.append(_box(element.layer[0], element.bbox))
        return result
