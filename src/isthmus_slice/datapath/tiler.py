"""The datapath's tiler: the bit rows of the bit-slice description placed one above the other,
routed on the template's tracks and written as GDS, DEF, a LEF macro and a schematic."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import cell_views, layers
from ..canvas.shapes import nm
from . import slice as slice_module
from .router import MET1, MET2, Grid, Net, RouteError, Router, clear

ROOT = Path(__file__).resolve().parents[3]
SCHEMATICS = ROOT / "cells"
BODIES = cell_views.BODIES
SUPPLIES = ("VGND", "VPWR")

# The whole macro sits this far above the origin, so that the outer rails lie inside its outline
MARGIN = 240
# Nodes that one connection's search may visit
SEARCH_LIMIT = 200000

# Ports by row track, counted from the row's VGND rail. The west ports come in on the tracks that
# the row cells leave free, and X[i] leaves on the first track, which crosses xor3_1 too.
WEST_TRACKS = {"A": 9, "B": 10}
EAST_TRACK = 1
# The outputs of the trees leave on the east edge of the row that drives them
EAST_OUTPUTS = {"PAR": (3, 2), "EQ": (5, 2), "GT": (6, 2)}


# Fill sites after a cell, which give the nets of the row room to pass
SPACERS = {"difference": 2, "equal": 2, "tie": 2, "g": 2, "l": 2, "ripple": 2}


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    row: int
    x: int
    width: int
    pins: dict = field(default_factory=dict)


@dataclass
class Rules:
    """Widths, spaces and enclosures in nm, from the template spec."""
    wire: int
    space: int
    mcon: int
    mcon_space: int
    mcon_pad: tuple
    via: int
    via_pad1: tuple
    via_pad2: tuple
    strap: int


def rules_of(template):
    r = template.rules
    via, mcon = nm(r.via_size), nm(r.mcon_size)
    return Rules(
        wire=nm(template.tracks.horizontal_width),
        space=max(nm(r.met1_space), nm(r.met2_space)),
        mcon=mcon,
        mcon_space=nm(r.mcon_space),
        mcon_pad=(mcon + 2 * nm(r.met1_mcon_enclosure_end), mcon + 2 * nm(r.met1_mcon_enclosure)),
        via=via,
        via_pad1=(via + 2 * nm(r.met1_via_enclosure_end), via + 2 * nm(r.met1_via_enclosure)),
        via_pad2=(via + 2 * nm(r.met2_via_enclosure), via + 2 * nm(r.met2_via_enclosure_end)),
        strap=via + 2 * 75,
    )


def centred(x, y, size):
    width, height = size
    return kdb.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# Cells

def read_cells(masters, gds_folder):
    try:
        return cell_views.read_cells(masters, gds_folder)
    except cell_views.CellViewError as error:
        raise TilerError(str(error)) from None


def width_of(layout, top):
    try:
        return cell_views.outline(layout, top).width()
    except cell_views.CellViewError as error:
        raise TilerError(str(error)) from None


def region_of(layout, top, names):
    region = kdb.Region()
    for layer in names:
        index = layout.find_layer(*layer)
        if index is not None:
            region += kdb.Region(top.begin_shapes_rec(index))
    return region.merged()


def lef_pins(path):
    """{pin: {layer: [Box]}} from a cell's LEF abstract, in nm."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TilerError(f"{path}: cannot read ({error.strerror})") from None
    pins, current, layer = {}, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            current, layer = words[1], None
            pins[current] = {}
        elif words[0] == "END" and current is not None and words[1:] == [current]:
            current = None
        elif current is not None and words[0] == "LAYER":
            layer = words[1]
        elif current is not None and words[0] == "RECT":
            try:
                left, bottom, right, top = (nm(float(value)) for value in words[1:5])
            except ValueError:
                raise TilerError(f"{path}: unreadable line {line.strip()!r}") from None
            pins[current].setdefault(layer, []).append(kdb.Box(left, bottom, right, top))
    if not pins:
        raise TilerError(f"{path}: no PIN")
    return pins


def ports_of(master, folder=SCHEMATICS):
    try:
        return cell_views.ports_of(master, folder)
    except cell_views.CellViewError as error:
        raise TilerError(str(error)) from None


# Placement

def place(slice_rows, widths, template):
    """Every row from a tap to a tap, with a tap wherever the next cell would lie farther than the
    template's tap distance from the last, and fill up to the longest row."""
    tap, fill = template.cell_name("tap_1"), template.cell_name("fill_1")
    distance = nm(template.taps.distance)

    def lay(row_bit, items, slots):
        placed, since, taps = [(f"bit{row_bit}_tap0", tap, {})], widths[tap], 1
        fills = 0
        for item in items + [None] * slots:
            if item is None:
                item = (f"bit{row_bit}_fill{fills}", fill, {})
            name, master, pins = item
            if since + widths[master] > distance:
                placed.append((f"bit{row_bit}_tap{taps}", tap, {}))
                taps += 1
                since = 0
                if master == fill:
                    continue
            fills += master == fill
            placed.append((name, master, pins))
            since += widths[master]
        placed.append((f"bit{row_bit}_tap{taps}", tap, {}))
        return placed

    contents = []
    for row in slice_rows:
        items = []
        for cell in row.cells:
            items.append((row.instance(cell), cell.master, cell.pins))
            for count in range(SPACERS.get(cell.name, 0)):
                items.append((f"{row.instance(cell)}_space{count}", fill, {}))
        contents.append(items)
    laid = [lay(row.bit, items, 0) for row, items in zip(slice_rows, contents)]
    length = max(sum(widths[master] for _, master, _ in items) for items in laid)
    placed = []
    for row, items in zip(slice_rows, contents):
        slots = 0
        while True:
            row_items = lay(row.bit, items, slots)
            if sum(widths[master] for _, master, _ in row_items) >= length:
                break
            slots += 1
        x = 0
        for name, master, pins in row_items:
            placed.append(Placed(name, master, row.bit, x, widths[master], dict(pins)))
            x += widths[master]
        if x != length:
            raise TilerError(f"row {row.bit} is {x} nm long, not {length} nm")
    return placed, length


def transform(instance, height):
    base = MARGIN + instance.row * height
    if instance.row % 2 == 0:
        return kdb.Trans(instance.x, base)
    # Odd rows are mirrored, so that each shares a rail with the row below
    return kdb.Trans(kdb.Trans.M0, instance.x, base + height)


# Grid and pins

@dataclass
class Access:
    """Where a pin meets the grid: a via at the node, an mcon onto the pin's li1 where it has one,
    and the met1 that joins them."""
    node: tuple
    mcon: tuple | None
    met1: list
    nodes: list
    pads: list


class Tiler:
    def __init__(self, template, slice_rows, gds_folder, lef_folder, schematics=SCHEMATICS):
        self.template = template
        self.rules = rules_of(template)
        self.height = nm(template.site.height)
        self.rows = slice_rows
        problems = slice_module.check(slice_rows)
        if problems:
            raise TilerError("the bit-slice description is broken:\n  " + "\n  ".join(problems))
        masters = sorted({cell.master for row in slice_rows for cell in row.cells}
                         | {template.cell_name("tap_1"), template.cell_name("fill_1")})
        self.cells = read_cells(masters, gds_folder)
        self.widths = {name: width_of(*self.cells[name]) for name in masters}
        self.pins = {name: lef_pins(Path(lef_folder) / f"{name}.lef") for name in masters}
        self.ports = {name: ports_of(name, schematics) for name in masters}
        self.placed, self.width = place(slice_rows, self.widths, template)
        self.by_name = {instance.name: instance for instance in self.placed}
        self.top = MARGIN * 2 + len(slice_rows) * self.height

    # Geometry of the placed cells

    def placed_region(self, names):
        region = kdb.Region()
        for instance in self.placed:
            layout, top = self.cells[instance.master]
            region += region_of(layout, top, names).transformed(transform(instance, self.height))
        return region.merged()

    def pin_boxes(self, instance, pin, layer):
        trans = transform(instance, self.height)
        return [box.transformed(trans) for box in self.pins[instance.master].get(pin, {}).get(layer, [])]

    def grid(self):
        tracks = self.template.tracks
        pitch_x, pitch_y = nm(tracks.vertical_pitch), nm(tracks.horizontal_pitch)
        xs = list(range(nm(tracks.vertical_offset), self.width, pitch_x))
        ys = list(range(MARGIN + nm(tracks.horizontal_offset), self.top - MARGIN, pitch_y))
        self.met1 = self.placed_region([layers.DRAWING["met1"], layers.PIN["met1"]])
        self.mcon = self.placed_region([layers.DRAWING["mcon"]])
        rules = self.rules
        grown = self.met1.sized(rules.space)
        wire_blocked, pad_blocked = [], []
        for y in ys:
            wire_blocked.append(intervals(grown, y, rules.wire // 2, rules.wire // 2))
            pad_blocked.append(intervals(grown, y, rules.via_pad1[1] // 2, rules.via_pad1[0] // 2))
        straps = strap_columns(len(xs))
        return Grid(xs, ys, wire_blocked, pad_blocked, set(straps), self.met2_blocked(xs, ys))

    def met2_blocked(self, xs, ys):
        """Nodes where a via pad would come closer than the space to the cells' own met2. No cell
        draws met2 today, so the set is empty unless one does."""
        met2 = self.placed_region([layers.DRAWING["met2"], layers.PIN["met2"]])
        if met2.is_empty():
            return set()
        grown = met2.sized(self.rules.space)
        return {(i, j) for i, x in enumerate(xs) for j, y in enumerate(ys)
                if not (grown & kdb.Region(centred(x, y, self.rules.via_pad2))).is_empty()}

    def accesses(self, grid, instance, pin):
        """Every way the grid can reach a pin, best first."""
        rules = self.rules
        li1 = self.pin_boxes(instance, pin, "li1")
        own = kdb.Region()
        for box in self.pin_boxes(instance, pin, "met1"):
            own.insert(box)
        own.merge()
        shapes = li1 + self.pin_boxes(instance, pin, "met1")
        if not shapes:
            raise TilerError(f"{instance.name}: {instance.master} has no pin {pin} on li1 or met1")
        reach = kdb.Box()
        for box in shapes:
            reach += box
        centre = reach.center()
        others = self.met1 - own
        found = []
        for i, x in enumerate(grid.xs):
            if not reach.left - 460 <= x <= reach.right + 460 or i in grid.strap_columns:
                continue
            for j, y in enumerate(grid.ys):
                if not reach.bottom - 340 <= y <= reach.top + 340:
                    continue
                pad = centred(x, y, rules.via_pad1)
                options = []
                for rank, cx in ((0, x), (2, x - 230), (2, x + 230)):
                    mcon = centred(cx, y, (rules.mcon, rules.mcon))
                    if any(box.contains(mcon.p1) and box.contains(mcon.p2) for box in li1):
                        options.append((rank, (cx, y)))
                if (kdb.Region(pad) & own).area() > 0:
                    options.append((1, None))
                for rank, mcon_at in options:
                    met1 = [pad]
                    nodes, pads = [(MET2, i, j), (MET1, i, j)], [(i, j)]
                    if mcon_at is not None:
                        met1.append(centred(*mcon_at, rules.mcon_pad))
                        if mcon_at[0] != x:
                            k = i + (1 if mcon_at[0] > x else -1)
                            if not 0 <= k < len(grid.xs):
                                continue
                            nodes.append((MET1, k, j))
                            pads.append((k, j))
                    if not self.access_clear(met1, own, others, mcon_at):
                        continue
                    score = (rank, abs(x - centre.x) + abs(y - centre.y))
                    found.append((score, Access((MET2, i, j), mcon_at, met1, nodes, pads)))
        found.sort(key=lambda item: item[0])
        return [access for _, access in found]

    def access_clear(self, met1, own, others, mcon_at):
        rules = self.rules
        new = kdb.Region()
        for box in met1:
            new.insert(box)
        new.merge()
        if (new.sized(rules.space) & others).area() > 0:
            return False
        joined = (new + own).merged()
        window = new.bbox().enlarged(rules.space * 2, rules.space * 2)
        for found in (joined.space_check(rules.space), joined.width_check(rules.wire)):
            if not (found.polygons(1) & kdb.Region(window)).is_empty():
                return False
        if mcon_at is not None:
            mcon = kdb.Region(centred(*mcon_at, (rules.mcon, rules.mcon)))
            if (mcon.sized(rules.mcon_space) & self.mcon).area() > 0:
                return False
        return True


def intervals(grown, y, half_height, half_width):
    """The x intervals of a track where the centre of a shape half_height tall and half_width wide
    would come closer than the space to the cells' met1 (grown by the space)."""
    band = kdb.Region(kdb.Box(-10**7, y - half_height, 10**7, y + half_height))
    found = []
    for polygon in (grown & band).merged().each():
        box = polygon.bbox()
        found.append((box.left - half_width, box.right + half_width))
    return found


def strap_columns(count):
    """The vertical tracks of the supply straps, VGND over the first taps and VPWR over the last,
    which every row places at the same x."""
    return [0, count - 1]


def signal_nets(slice_rows):
    return {net for row in slice_rows for cell in row.cells for net in cell.pins.values() if net is not None}


# Routing

@dataclass
class Routed:
    grid: Grid
    nets: dict
    accesses: dict
    ports: dict
    passes: int


def port_places(rows, columns):
    """{port: (column, row, track)} with tracks counted from the row's VGND rail."""
    found = {}
    for row in range(rows):
        for name, track in WEST_TRACKS.items():
            found[f"{name}[{row}]"] = (0, row, track)
        found[f"X[{row}]"] = (columns - 1, row, EAST_TRACK)
    for name, (row, track) in EAST_OUTPUTS.items():
        found[name] = (columns - 1, row, track)
    return found


def track_index(row, track, per_row):
    # A mirrored row counts its tracks from the top
    return row * per_row + (track if row % 2 == 0 else per_row - 1 - track)


class Attempt:
    """One routing of every net in a given order."""

    def __init__(self, tiler, grid, order):
        self.tiler, self.grid, self.order = tiler, grid, order
        self.router = Router(grid)
        self.nets, self.accesses, self.ports = {}, {}, {}

    def reserve_ports(self, per_row):
        rows = len(self.tiler.rows)
        for name, (column, row, track) in port_places(rows, len(self.grid.xs)).items():
            j = track_index(row, track, per_row)
            x = self.grid.xs[column]
            half = self.tiler.rules.wire // 2
            stub = (half, x) if column == 0 else (x, self.tiler.width - half)
            if not clear(self.grid.wire_blocked[j], *stub):
                raise TilerError(f"port {name}: track {track} of row {row} is blocked at the edge")
            node = (MET1, column, j)
            net = self.nets.setdefault(name, Net(name, []))
            net.terminals.append([node])
            self.router.fix(net, node)
            self.ports[name] = node

    def reserve_pins(self):
        wanted = []
        for instance in self.tiler.placed:
            for pin, net in instance.pins.items():
                if net is not None:
                    options = self.tiler.accesses(self.grid, instance, pin)
                    wanted.append((len(options), instance.name, pin, net, options))
        wanted.sort(key=lambda item: item[:3])
        for _, instance, pin, name, options in wanted:
            net = self.nets.setdefault(name, Net(name, []))
            for access in options:
                if self.router.can_fix(name, access.nodes, access.pads):
                    for node in access.nodes:
                        self.router.fix(net, node)
                    for pad in access.pads:
                        self.router.fix_pad(net, *pad)
                    net.terminals.append([access.node])
                    self.accesses[instance, pin] = access
                    break
            else:
                raise TilerError(f"{instance}.{pin} ({name}): no free landing on the grid "
                                 f"({len(options)} places, all taken or too close to the cell's met1)")

    def run(self, passes):
        return self.router.negotiate(self.nets, self.order, passes, SEARCH_LIMIT)


def span(tiler, grid, net):
    points = [(grid.xs[i], grid.ys[j]) for terminal in net.terminals for _, i, j in terminal]
    return max(x for x, _ in points) - min(x for x, _ in points) + max(y for _, y in points) - min(y for _, y in points)


def route(tiler, passes=60):
    """Routes every net, longest first, negotiating for shared nodes over at most passes passes."""
    grid = tiler.grid()
    per_row = tiler.height // nm(tiler.template.tracks.horizontal_pitch)
    run = Attempt(tiler, grid, [])
    run.reserve_ports(per_row)
    run.reserve_pins()
    run.order = sorted(run.nets, key=lambda name: (-span(tiler, grid, run.nets[name]), name))
    try:
        count = run.run(passes)
    except RouteError as error:
        raise TilerError(f"no routing: {error}") from None
    return Routed(grid, run.nets, run.accesses, run.ports, count)


# Shapes

@dataclass
class Shapes:
    """The macro's own shapes by layer, and the same as DEF wiring by net."""
    layers: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)

    def add(self, layer, box):
        self.layers.setdefault(layer, kdb.Region()).insert(box)


def rail_nets(tiler):
    """{y: net} of every rail. Row 0's VGND rail is at the bottom, and the mirrored rows alternate."""
    return {MARGIN + k * tiler.height: SUPPLIES[k % 2] for k in range(len(tiler.rows) + 1)}


def shapes(tiler, routed):
    grid, rules = routed.grid, tiler.rules
    out = Shapes()
    half = rules.wire // 2

    def via(net, x, y):
        out.add("met1", centred(x, y, rules.via_pad1))
        out.add("via", centred(x, y, (rules.via, rules.via)))
        out.add("met2", centred(x, y, rules.via_pad2))
        out.wiring.setdefault(net, []).append(("met1", [(x, y)], "via1_pad"))

    for name, net in sorted(routed.nets.items()):
        wiring = out.wiring.setdefault(name, [])
        for first, second in sorted(net.edges):
            layer = "met1" if first[0] == MET1 else "met2"
            (x1, y1), (x2, y2) = [(grid.xs[i], grid.ys[j]) for _, i, j in (first, second)]
            out.add(layer, kdb.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
            wiring.append((layer, [(x1, y1), (x2, y2)], None))
        landings = {access.node[1:] for (instance, pin), access in routed.accesses.items()
                    if instance_net(tiler, instance, pin) == name}
        for i, j in sorted(net.vias | landings):
            via(name, grid.xs[i], grid.ys[j])
        bridge(out, name, grid, rules, net, landings)

    for (instance, pin), access in sorted(routed.accesses.items()):
        name = instance_net(tiler, instance, pin)
        x, y = grid.xs[access.node[1]], grid.ys[access.node[2]]
        if access.mcon is not None:
            cx, cy = access.mcon
            out.add("mcon", centred(cx, cy, (rules.mcon, rules.mcon)))
            out.add("met1", centred(cx, cy, rules.mcon_pad))
            out.wiring[name].append(("li1", [(cx, cy)], "mcon_pad"))
            if cx != x:
                out.add("met1", kdb.Box(min(cx, x), y - half, max(cx, x), y + half))
                out.wiring[name].append(("met1", [(cx, y), (x, y)], None))

    for name, (_, i, j) in sorted(routed.ports.items()):
        x, y = grid.xs[i], grid.ys[j]
        stub = kdb.Box(0, y - half, x + half, y + half) if i == 0 else kdb.Box(x - half, y - half, tiler.width, y + half)
        out.add("met1", stub)
        out.pins.append((name, "met1", stub))
        inner = (half, y) if i == 0 else (tiler.width - half, y)
        out.wiring[name].append(("met1", [inner, (x, y)], None))

    supply(tiler, grid, rules, out)
    return out


def bridge(out, name, grid, rules, net, landings):
    """Fills the gap between a net's via pads one track apart, and between a via pad and the net's
    met2 one track away, which would otherwise leave a notch under the kit's space."""
    pads = net.vias | landings
    met2 = {(i, j) for layer, i, j in net.nodes if layer == MET2}
    for i, j in sorted(pads):
        x = grid.xs[i]
        for k in (j - 1, j + 1):
            if (i, k) in met2 and k >= 0:
                low, high = sorted((grid.ys[j], grid.ys[k]))
                out.add("met2", kdb.Box(x - rules.via_pad2[0] // 2, low, x + rules.via_pad2[0] // 2, high))
                out.wiring[name].append(("met2", [(x, low)], ("rect", -rules.via_pad2[0] // 2, 0,
                                                               rules.via_pad2[0] // 2, high - low)))
            if (i, k) in pads and k > j:
                out.add("met1", kdb.Box(x - rules.via_pad1[0] // 2, grid.ys[j], x + rules.via_pad1[0] // 2, grid.ys[k]))
                out.wiring[name].append(("met1", [(x, grid.ys[j])], ("rect", -rules.via_pad1[0] // 2, 0,
                                                                     rules.via_pad1[0] // 2, grid.ys[k] - grid.ys[j])))


def instance_net(tiler, instance, pin):
    return tiler.by_name[instance].pins[pin]


def supply(tiler, grid, rules, out):
    """A met2 strap over the first taps for VGND and over the last for VPWR, with a via on every rail
    of its net."""
    rails = rail_nets(tiler)
    for name, column in zip(SUPPLIES, sorted(grid.strap_columns)):
        x = grid.xs[column]
        low, high = MARGIN - rules.via_pad2[1] // 2, tiler.top - MARGIN + rules.via_pad2[1] // 2
        strap = kdb.Box(x - rules.strap // 2, low, x + rules.strap // 2, high)
        out.add("met2", strap)
        out.pins.append((name, "met2", strap))
        out.wiring.setdefault(name, []).append(("met2", [(x, low), (x, high)], rules.strap))
        for y, net in sorted(rails.items()):
            if net == name:
                out.add("via", centred(x, y, (rules.via, rules.via)))
                out.add("met1", centred(x, y, rules.via_pad1))
                out.wiring[name].append(("met1", [(x, y)], "via1_pad"))


# Views

def write_gds(tiler, out, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    copies = {}
    for name, (source, top) in sorted(tiler.cells.items()):
        copy = layout.create_cell(name)
        copy.copy_tree(top)
        copies[name] = copy.cell_index()
    top = layout.create_cell(slice_module.TOP)
    for instance in tiler.placed:
        top.insert(kdb.CellInstArray(copies[instance.master], transform(instance, tiler.height)))
    for name, region in out.layers.items():
        top.shapes(layout.layer(*layers.DRAWING[name])).insert(region.merged())
    for net, layer, box in out.pins:
        top.shapes(layout.layer(*layers.PIN[layer])).insert(box)
        top.shapes(layout.layer(*layers.LABEL[layer])).insert(kdb.Text(net, kdb.Trans(box.center().x, box.center().y)))
    top.shapes(layout.layer(*layers.DRAWING["boundary"])).insert(kdb.Box(0, 0, tiler.width, tiler.top))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def port_list(rows):
    return slice_module.INPUTS + [f"X[{bit}]" for bit in range(rows)] + ["PAR", "EQ", "GT"] + list(SUPPLIES)


def write_schematic(tiler, path):
    """CDL of the macro from the bit-slice description and the placement, never from the layout. Every
    body port joins its rail, because the macro taps its wells inside."""
    lines = [f"* {slice_module.TOP}: written by python -m isthmus_slice.datapath tile from the bit-slice "
             "description, not from the layout",
             f".SUBCKT {slice_module.TOP} {' '.join(port_list(len(tiler.rows)))}"]
    for instance in tiler.placed:
        nets = []
        for port in tiler.ports[instance.master][0]:
            if port in SUPPLIES:
                nets.append(port)
            elif port in BODIES:
                nets.append(BODIES[port])
            elif instance.pins.get(port) is not None:
                nets.append(instance.pins[port])
            else:
                nets.append(f"{instance.name}_{port}")
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.master}")
    lines += [".ENDS", ""]
    Path(path).write_text("\n".join(lines))
    return path


DEF_VIAS = ("mcon_pad", "via1_pad")


def def_point(point):
    return f"( {point[0]} {point[1]} )"


def write_def(tiler, routed, out, path):
    rules = tiler.rules
    lines = ["# Generated by python -m isthmus_slice.datapath tile from the bit-slice description; do not edit.",
             "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {slice_module.TOP} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {tiler.width} {tiler.top} ) ;"]
    site = nm(tiler.template.site.width)
    for row in range(len(tiler.rows)):
        orient = "N" if row % 2 == 0 else "FS"
        lines.append(f"ROW ROW_{row} {tiler.template.site.name} 0 {MARGIN + row * tiler.height} {orient} "
                     f"DO {tiler.width // site} BY 1 STEP {site} 0 ;")
    mcon_half, pad1, pad2, cut = rules.mcon // 2, rules.via_pad1, rules.via_pad2, rules.via // 2
    lines += ["VIAS 2 ;",
              f"- mcon_pad + RECT li1 ( {-mcon_half} {-mcon_half} ) ( {mcon_half} {mcon_half} ) "
              f"+ RECT mcon ( {-mcon_half} {-mcon_half} ) ( {mcon_half} {mcon_half} ) "
              f"+ RECT met1 ( {-rules.mcon_pad[0] // 2} {-rules.mcon_pad[1] // 2} ) "
              f"( {rules.mcon_pad[0] // 2} {rules.mcon_pad[1] // 2} ) ;",
              f"- via1_pad + RECT met1 ( {-pad1[0] // 2} {-pad1[1] // 2} ) ( {pad1[0] // 2} {pad1[1] // 2} ) "
              f"+ RECT via ( {-cut} {-cut} ) ( {cut} {cut} ) "
              f"+ RECT met2 ( {-pad2[0] // 2} {-pad2[1] // 2} ) ( {pad2[0] // 2} {pad2[1] // 2} ) ;",
              "END VIAS"]
    lines.append(f"COMPONENTS {len(tiler.placed)} ;")
    for instance in tiler.placed:
        orient = "N" if instance.row % 2 == 0 else "FS"
        lines.append(f"- {instance.name} {instance.master} + FIXED ( {instance.x} "
                     f"{MARGIN + instance.row * tiler.height} ) {orient} ;")
    lines.append("END COMPONENTS")
    directions = {name: "INPUT" for name in slice_module.INPUTS}
    lines.append(f"PINS {len(out.pins)} ;")
    for net, layer, box in out.pins:
        centre = box.center()
        if net in SUPPLIES:
            kind = f"+ NET {net} + SPECIAL + DIRECTION INOUT + USE {'GROUND' if net == 'VGND' else 'POWER'}"
        else:
            kind = f"+ NET {net} + DIRECTION {directions.get(net, 'OUTPUT')} + USE SIGNAL"
        lines.append(f"- {net} {kind} + LAYER {layer} ( {box.left - centre.x} {box.bottom - centre.y} ) "
                     f"( {box.right - centre.x} {box.top - centre.y} ) + FIXED ( {centre.x} {centre.y} ) N ;")
    lines.append("END PINS")

    connections = {}
    for instance in tiler.placed:
        for pin, net in instance.pins.items():
            if net is not None:
                connections.setdefault(net, []).append(f"( {instance.name} {pin} )")
    lines.append(f"SPECIALNETS {len(SUPPLIES)} ;")
    for name in SUPPLIES:
        wiring = []
        for layer, points, kind in out.wiring[name]:
            if isinstance(kind, int):
                wiring.append(f"{layer} {kind} + SHAPE STRIPE {' '.join(map(def_point, points))}")
            else:
                wiring.append(f"{layer} 0 {def_point(points[0])} {kind}")
        lines.append(f"- {name} ( * {name} ) + ROUTED " + "\n    NEW ".join(wiring)
                     + f" + USE {'GROUND' if name == 'VGND' else 'POWER'} ;")
    lines.append("END SPECIALNETS")
    signals = sorted(routed.nets)
    lines.append(f"NETS {len(signals)} ;")
    for name in signals:
        terms = (["( PIN " + name + " )"] if name in routed.ports else []) + connections.get(name, [])
        wiring = []
        for layer, points, kind in out.wiring[name]:
            if kind is None:
                wiring.append(f"{layer} {' '.join(map(def_point, points))}")
            elif isinstance(kind, tuple):
                wiring.append(f"{layer} {def_point(points[0])} RECT ( {kind[1]} {kind[2]} {kind[3]} {kind[4]} )")
            else:
                wiring.append(f"{layer} {def_point(points[0])} {kind}")
        lines.append(f"- {name} {' '.join(terms)}\n  + ROUTED " + "\n    NEW ".join(wiring) + " ;")
    lines += ["END NETS", "END DESIGN", ""]
    Path(path).write_text("\n".join(lines))
    return path


def write_lef(tiler, out, path):
    """The macro's abstract: its ports on their metal, the supply straps and rails as VGND and VPWR,
    and an obstruction over the rest of li1, met1 and met2."""
    from ..lef import _rect_lines, _um
    outline = kdb.Box(0, 0, tiler.width, tiler.top)
    pins = {}
    for net, layer, box in out.pins:
        pins.setdefault(net, {}).setdefault(layer, kdb.Region()).insert(box)
    half = nm(tiler.template.rails.met1_width) // 2
    for y, net in rail_nets(tiler).items():
        pins.setdefault(net, {}).setdefault("met1", kdb.Region()).insert(kdb.Box(0, y - half, tiler.width, y + half))
    lines = ["# Generated by python -m isthmus_slice.datapath tile from the tiled layout; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {slice_module.TOP}",
             "  CLASS BLOCK ;", f"  FOREIGN {slice_module.TOP} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(tiler.width)} BY {_um(tiler.top)} ;", "  SYMMETRY X Y ;"]
    inputs = set(slice_module.INPUTS)
    for net in port_list(len(tiler.rows)):
        if net in SUPPLIES:
            direction, use = "INOUT", "GROUND" if net == "VGND" else "POWER"
        else:
            direction, use = ("INPUT" if net in inputs else "OUTPUT"), "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in sorted(pins[net].items()):
            lines.append(f"      LAYER {layer} ;")
            lines += _rect_lines(region, "        ")
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS", "    LAYER li1 ;"] + _rect_lines(kdb.Region(outline), "      ")
    for layer in ("met1", "met2"):
        covered = kdb.Region()
        for found in pins.values():
            covered += found.get(layer, kdb.Region())
        lines.append(f"    LAYER {layer} ;")
        lines += _rect_lines(kdb.Region(outline) - covered, "      ")
    lines += ["  END", f"END {slice_module.TOP}", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))
    return path


def build(template, gds_folder, lef_folder, out, schematics=SCHEMATICS):
    tiler = Tiler(template, slice_module.rows(), gds_folder, lef_folder, schematics)
    routed = route(tiler)
    drawn = shapes(tiler, routed)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = slice_module.TOP
    views = {
        "gds": write_gds(tiler, drawn, out / f"{name}.gds"),
        "def": write_def(tiler, routed, drawn, out / f"{name}.def"),
        "lef": write_lef(tiler, drawn, out / f"{name}.lef"),
        "schematic": write_schematic(tiler, out / f"{name}.cdl"),
    }
    transistors = sum(tiler.ports[instance.master][1] for instance in tiler.placed)
    logic = sum(1 for instance in tiler.placed if instance.pins)
    return {"views": views, "width_um": tiler.width / 1000, "height_um": tiler.top / 1000,
            "instances": len(tiler.placed), "logic": logic, "transistors": transistors,
            "nets": len(routed.nets), "passes": routed.passes}
