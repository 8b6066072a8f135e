"""The tiler's router: met1 along the horizontal tracks and met2 mostly along the vertical tracks of
the template, joined by via1, over a grid of the tracks' crossings. Nets negotiate for the nodes
that two of them want, as in PathFinder: each pass routes every net again, a node that is still
shared costs more on the next pass, and routing ends on the first pass with nothing shared."""

import heapq
from dataclasses import dataclass, field

MET1, MET2 = 1, 2

# Costs in nm of wire, so that a via costs as much as about two pitches. met2 along a row costs
# more, because it walls off the vertical tracks that it crosses.
VIA_COST = 1000
MET2_ALONG = 3
# Cost of a node that another net holds, which grows by a third on each pass, and of each pass it
# has been shared, in nm
SHARED_COST = 1000
SHARED_GROWTH = 1.33
HISTORY_COST = 500


class RouteError(RuntimeError):
    pass


@dataclass
class Grid:
    """Track crossings of the macro and what the cells leave free on them."""
    xs: list
    ys: list
    # Per horizontal track, the x intervals where a met1 wire's centre line or a via pad's centre may not lie
    wire_blocked: list
    pad_blocked: list
    # Vertical tracks that carry supply straps, and nodes where met2 would come too close to a cell's
    strap_columns: set = field(default_factory=set)
    met2_blocked: set = field(default_factory=set)

    def __post_init__(self):
        self.edge_free = {}
        self.pad_free = {}
        for j in range(len(self.ys)):
            for i in range(len(self.xs)):
                self.pad_free[i, j] = clear(self.pad_blocked[j], self.xs[i], self.xs[i])
                if i + 1 < len(self.xs):
                    self.edge_free[i, j] = clear(self.wire_blocked[j], self.xs[i], self.xs[i + 1])


def clear(intervals, left, right):
    return all(right <= low or left >= high for low, high in intervals)


@dataclass
class Net:
    name: str
    # Each terminal is a list of grid nodes (layer, i, j), any of which reaches it
    terminals: list
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)


class Router:
    def __init__(self, grid):
        self.grid = grid
        # Pin landings and ports, which no other net may take
        self.fixed = {}
        self.fixed_pads = {}
        # What the nets' paths hold on this pass
        self.usage = {}
        self.pads = {}
        self.history = {}
        self.shared_cost = SHARED_COST

    # Fixed landings

    def fix(self, net, node):
        self.fixed[node] = net.name
        net.nodes.add(node)

    def fix_pad(self, net, i, j):
        self.fixed_pads[i, j] = net.name

    def can_fix(self, name, nodes, pads):
        if any(self.fixed.get(node, name) != name for node in nodes):
            return False
        for i, j in pads:
            if self.fixed_pads.get((i, j), name) != name:
                return False
            # Two pads one track apart are 0.08 um apart, whichever nets they carry
            if (i, j - 1) in self.fixed_pads or (i, j + 1) in self.fixed_pads:
                return False
        for layer, i, j in nodes:
            if layer == MET2:
                if i in self.grid.strap_columns or (i, j) in self.grid.met2_blocked:
                    return False
                # A met2 pad reaches 0.16 um from its track, so other nets keep a track clear above and below
                if any(self.fixed.get((MET2, i, j + step), name) != name for step in (-1, 1)):
                    return False
        return True

    # Costs

    def blocked(self, name, node):
        """Whether a node is out of reach for a net: another net's landing, or beside one on met2."""
        if self.fixed.get(node, name) != name:
            return True
        layer, i, j = node
        if layer == MET2:
            if (i, j) in self.grid.met2_blocked:
                return True
            return any(self.fixed_pads.get((i, j + step), name) != name for step in (-1, 1))
        return False

    def others(self, name, node):
        """Other nets that hold a node, and on met2 other nets with a via pad one track above or below.
        Two met2 wires one track apart are 0.2 um apart, but a via pad comes within 0.11 um of a wire
        on the next track."""
        layer, i, j = node
        found = {other for other in self.usage.get(node, ()) if other != name}
        if layer == MET2:
            for step in (-1, 1):
                found |= {other for other in self.pads.get((i, j + step), ()) if other != name}
        return found

    def penalty(self, name, node):
        return self.shared_cost * len(self.others(name, node)) + HISTORY_COST * self.history.get(node, 0)

    def via_allowed(self, name, i, j):
        if (i, j) in self.fixed_pads:
            return self.fixed_pads[i, j] == name
        if not self.grid.pad_free[i, j] or i in self.grid.strap_columns:
            return False
        for step in (-1, 1):
            if self.fixed_pads.get((i, j + step), name) != name \
                    or self.fixed.get((MET2, i, j + step), name) != name:
                return False
        return not self.blocked(name, (MET1, i, j)) and not self.blocked(name, (MET2, i, j))

    def via_penalty(self, name, i, j):
        # Pads of other nets one track away on met1, and any met2 of other nets one track away
        shared = set()
        for step in (-1, 1):
            shared |= {other for other in self.pads.get((i, j + step), ()) if other != name}
            shared |= {other for other in self.usage.get((MET2, i, j + step), ()) if other != name}
        return self.shared_cost * len(shared) + HISTORY_COST * self.history.get(("pad", i, j), 0)

    # Search

    def moves(self, name, node):
        layer, i, j = node
        grid = self.grid
        if layer == MET1:
            for step in (-1, 1):
                k = i + step
                if 0 <= k < len(grid.xs) and grid.edge_free[min(i, k), j] and not self.blocked(name, (MET1, k, j)):
                    yield (MET1, k, j), abs(grid.xs[k] - grid.xs[i])
            if self.via_allowed(name, i, j):
                yield (MET2, i, j), VIA_COST + self.via_penalty(name, i, j)
        else:
            if i not in grid.strap_columns:
                for step in (-1, 1):
                    k = j + step
                    if 0 <= k < len(grid.ys) and not self.blocked(name, (MET2, i, k)):
                        yield (MET2, i, k), abs(grid.ys[k] - grid.ys[j])
                    k = i + step
                    if 0 <= k < len(grid.xs) and k not in grid.strap_columns \
                            and not self.blocked(name, (MET2, k, j)):
                        yield (MET2, k, j), MET2_ALONG * abs(grid.xs[k] - grid.xs[i])
            if self.via_allowed(name, i, j):
                yield (MET1, i, j), VIA_COST + self.via_penalty(name, i, j)

    def distance(self, node, targets):
        _, i, j = node
        x, y = self.grid.xs[i], self.grid.ys[j]
        return min(abs(x - self.grid.xs[ti]) + abs(y - self.grid.ys[tj]) for _, ti, tj in targets)

    def search(self, name, sources, targets, limit):
        """The cheapest path from any source node to any target node, visiting at most limit nodes."""
        targets = set(targets)
        best = {node: 0 for node in sources}
        came = {}
        queue = [(self.distance(node, targets), 0, node) for node in sources]
        heapq.heapify(queue)
        visited = 0
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best.get(node, cost):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            visited += 1
            if visited > limit:
                return None
            for following, step in self.moves(name, node):
                total = cost + step + self.penalty(name, following)
                if total < best.get(following, total + 1):
                    best[following] = total
                    came[following] = node
                    heapq.heappush(queue, (total + self.distance(following, targets), total, following))
        return None

    # Nets

    def rip_up(self, net):
        for node in net.nodes:
            holders = self.usage.get(node)
            if holders:
                holders.discard(net.name)
        for i, j in net.vias:
            holders = self.pads.get((i, j))
            if holders:
                holders.discard(net.name)
        net.nodes = {node for node in net.nodes if self.fixed.get(node) == net.name}
        net.edges, net.vias = set(), set()

    def commit(self, net, path):
        for node in path:
            net.nodes.add(node)
            self.usage.setdefault(node, set()).add(net.name)
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                net.vias.add(first[1:])
                self.pads.setdefault(first[1:], set()).add(net.name)
            else:
                net.edges.add(tuple(sorted((first, second))))

    def route(self, net, limit):
        """Joins the net's terminals one by one to the tree that grows from its first."""
        self.rip_up(net)
        terminals = [list(terminal) for terminal in net.terminals]
        tree = set(terminals.pop(0))
        while terminals:
            terminals.sort(key=lambda terminal: min(self.distance(node, tree) for node in terminal))
            terminal = terminals.pop(0)
            path = self.search(net.name, sorted(tree), terminal, limit)
            if path is None:
                raise RouteError(f"net {net.name}: no path to {terminal[0]}")
            self.commit(net, path)
            tree.update(path)
            tree.update(terminal)
        join_adjacent_met2(net)

    def conflicts(self, nets):
        """What two nets share on this pass: a node, a via pad beside met2 of another net one track
        away, or via pads of two nets one track apart."""
        found = {node for node, holders in self.usage.items() if len(holders) > 1}
        pads = {}
        for (i, j), holders in self.pads.items():
            pads.setdefault((i, j), set()).update(holders)
        for (i, j), holder in self.fixed_pads.items():
            pads.setdefault((i, j), set()).add(holder)
        for (i, j), holders in pads.items():
            if not holders:
                continue
            for step in (-1, 1):
                beside = (MET2, i, j + step)
                met2 = self.usage.get(beside, set()) | self.fixed_at(beside)
                if met2 and len(met2 | holders) > 1:
                    found.update({("pad", i, j), beside})
                other = pads.get((i, j + step), set())
                if other and len(other | holders) > 1:
                    found.update({("pad", i, j), ("pad", i, j + step)})
        return found

    def fixed_at(self, node):
        return {self.fixed[node]} if node in self.fixed else set()

    def negotiate(self, nets, order, passes, limit):
        """Routes every net on each pass until no node is shared, the nets of the last pass's shared
        nodes first. Returns the number of passes."""
        for count in range(1, passes + 1):
            for name in order:
                self.route(nets[name], limit)
            shared = self.conflicts(nets)
            if not shared:
                return count
            for key in shared:
                self.history[key] = self.history.get(key, 0) + 1
            self.shared_cost *= SHARED_GROWTH
            involved = self.holders(shared)
            order = [name for name in order if name in involved] + [name for name in order if name not in involved]
        raise RouteError(f"{len(shared)} nodes are still shared after {passes} passes, such as "
                         f"{', '.join(map(str, sorted(shared, key=str)[:4]))}")

    def holders(self, keys):
        found = set()
        for key in keys:
            if key[0] == "pad":
                found |= self.pads.get(key[1:], set())
            else:
                found |= self.usage.get(key, set())
        return found


def join_adjacent_met2(net):
    """Joins a net's met2 nodes one track apart that its paths left unjoined."""
    met2 = {(i, j) for layer, i, j in net.nodes if layer == MET2}
    for i, j in met2:
        if (i, j + 1) in met2:
            net.edges.add(((MET2, i, j), (MET2, i, j + 1)))
