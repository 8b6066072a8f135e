"""Device templates about their own origin, in integer nanometres, shared by both backends."""

from dataclasses import dataclass, field


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Box(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Shapes:
    boxes: list = field(default_factory=list)
    # terminal name -> (x, y) of its contact strip or pad centre, relative to the origin
    terminals: dict = field(default_factory=dict)
    # terminal name -> Box of the li1 strip or pad, relative to the origin
    strips: dict = field(default_factory=dict)

    def moved(self, dx, dy):
        return Shapes([box.moved(dx, dy) for box in self.boxes],
                      {name: (x + dx, y + dy) for name, (x, y) in self.terminals.items()},
                      {name: box.moved(dx, dy) for name, box in self.strips.items()})


def contact_column(template, x, y0, y1, enclosure_end):
    """licons stacked in y at the licon pitch, centred between y0 and y1 (enclosure already taken)."""
    rules = template.rules
    size = nm(rules.licon_size)
    pitch = size + nm(rules.licon_space)
    room = (y1 - y0) - 2 * enclosure_end
    count = max(1, (room + nm(rules.licon_space)) // pitch)
    stack = count * size + (count - 1) * nm(rules.licon_space)
    bottom = y0 + ((y1 - y0) - stack) // 2
    bottom -= bottom % 5
    half = size // 2
    return [Box("licon", x - half, bottom + k * pitch, x + half, bottom + k * pitch + size)
            for k in range(count)]


def li1_strip(template, licons, x):
    """The contact strip: 0.17 um wide on x, long in y, with the end enclosure in y."""
    rules = template.rules
    half = nm(template.tracks.li1_width) // 2
    end = nm(rules.li1_licon_enclosure_end)
    y0 = licons[0].y0 - end
    y1 = licons[-1].y1 + end
    shortest = nm(template.pins.pad_length)
    if y1 - y0 < shortest:
        grow = (shortest - (y1 - y0)) // 2
        y0 -= grow
        y1 += grow
    return Box("li1", x - half, y0, x + half, y1)


def mos(template, fingers, width, open_columns=()):
    """A transistor of `fingers` gates at the finger pitch, origin at the left contact and the diffusion bottom.

    Terminals are named c0, c1, ... for the contact columns and g0, g1, ... for the gates. A column
    in open_columns keeps its diffusion but gets no licon or li1, as between two gates in series.
    """
    rules = template.rules
    pitch = nm(template.devices.finger_pitch)
    half_licon = nm(rules.licon_size) // 2
    enclosure = nm(rules.licon_diff_enclosure)
    for column in open_columns:
        if not 0 < column < fingers:
            raise ValueError(f"only an inner contact column can be left open, not c{column}")
    shapes = Shapes()

    right = fingers * pitch
    shapes.boxes.append(Box("diff", -half_licon - enclosure, 0, right + half_licon + enclosure, width))

    half_gate = nm(rules.poly_width) // 2
    endcap = nm(rules.poly_endcap)
    for finger in range(fingers):
        x = finger * pitch + pitch // 2
        shapes.boxes.append(Box("poly", x - half_gate, -endcap, x + half_gate, width + endcap))
        shapes.terminals[f"g{finger}"] = (x, width // 2)

    for column in range(fingers + 1):
        if column in open_columns:
            continue
        x = column * pitch
        licons = contact_column(template, x, 0, width, enclosure)
        strip = li1_strip(template, licons, x)
        shapes.boxes.extend(licons)
        shapes.boxes.append(strip)
        shapes.terminals[f"c{column}"] = (x, width // 2)
        shapes.strips[f"c{column}"] = strip
    return shapes


def gate_contact(template):
    """Poly licon with its landing pad, nitride poly cut and the li1 input pad, origin at the licon centre."""
    rules = template.rules
    half = nm(rules.licon_size) // 2
    pad_x = half + nm(rules.licon_poly_enclosure_end)
    pad_y = half + nm(rules.licon_poly_enclosure)
    npc = half + nm(template.npc.enclosure)
    li_x = nm(template.pins.pad_length) // 2
    shapes = Shapes()
    shapes.boxes.append(Box("licon", -half, -half, half, half))
    shapes.boxes.append(Box("poly", -pad_x, -pad_y, pad_x, pad_y))
    shapes.boxes.append(Box("npc", -npc, -npc, npc, npc))
    pad = Box("li1", -li_x, -half, li_x, half)
    shapes.boxes.append(pad)
    shapes.terminals["pad"] = (0, 0)
    shapes.strips["pad"] = pad
    return shapes


def tap(template, kind):
    """A well tap, origin at its centre line and the bottom of the tap diffusion."""
    taps = template.taps
    half = nm(taps.tap_width) // 2
    if kind == "p":
        y0, y1 = nm(taps.ptap_bottom), nm(taps.ptap_top)
    else:
        y0, y1 = nm(taps.ntap_bottom), nm(taps.ntap_top)
    height = y1 - y0
    shapes = Shapes()
    shapes.boxes.append(Box("tap", -half, 0, half, height))
    licons = contact_column(template, 0, 0, height, nm(template.rules.licon_tap_enclosure_end))
    strip = li1_strip(template, licons, 0)
    shapes.boxes.extend(licons)
    shapes.boxes.append(strip)
    shapes.terminals["c0"] = (0, height // 2)
    shapes.strips["c0"] = strip
    return shapes


def _pad_height(half_width, half_height, min_area_um2, grid):
    """Grow a pad in y until it meets the layer's minimum area, on the drawing grid."""
    while (2 * half_width) * (2 * half_height) < min_area_um2 * 1e6:
        half_height += grid
    return half_height


def via_stack(template, top):
    """li1 up to met1 or met2 through one mcon and one via, long in y, origin at the cut centre."""
    if top not in ("met1", "met2"):
        raise ValueError(f"a via stack ends on met1 or met2, not {top}")
    rules = template.rules
    grid = nm(template.library.grid)
    mcon = nm(rules.mcon_size) // 2
    met1_x = mcon + nm(rules.met1_mcon_enclosure)
    met1_y = mcon + nm(rules.met1_mcon_enclosure_end)
    shapes = Shapes()
    shapes.boxes.append(Box("mcon", -mcon, -mcon, mcon, mcon))
    if top == "met2":
        via = nm(rules.via_size) // 2
        met1_x = max(met1_x, via + nm(rules.met1_via_enclosure))
        met1_y = max(met1_y, via + nm(rules.met1_via_enclosure_end))
        met2_x = via + nm(rules.met2_via_enclosure)
        met2_y = _pad_height(met2_x, via + nm(rules.met2_via_enclosure_end), rules.met2_min_area, grid)
        shapes.boxes.append(Box("via", -via, -via, via, via))
        shapes.boxes.append(Box("met2", -met2_x, -met2_y, met2_x, met2_y))
        shapes.strips["met2"] = shapes.boxes[-1]
    met1_y = _pad_height(met1_x, met1_y, rules.met1_min_area, grid)
    shapes.boxes.append(Box("met1", -met1_x, -met1_y, met1_x, met1_y))
    shapes.strips["met1"] = shapes.boxes[-1]
    shapes.terminals["cut"] = (0, 0)
    return shapes
