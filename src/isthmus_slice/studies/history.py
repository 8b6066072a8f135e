"""A cell's memory of its last edge, measured apart from the balance bench.

Each arc has an instance whose input starts low and one whose input starts high. The input switches
from the operating point, again 0.5 ns after the output crossed 50%, and again 5 ns after the next
crossing, as in the bench. Here each edge is placed by Python from an ngspice session of its own
that stops after the edge before, and measured by the deck's own .meas lines.
"""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import balance, spice
from ..characterise.library import CELLS, arcs

EARLY = balance.GAPS["early"]
LATE = balance.GAPS["late"]
SLEW = 50e-12
LOAD_PER_DRIVE = 10e-15
FIRST = 0.2e-9
FIRST_STOP = 2e-9
# Time left after the last timed edge for its output to cross
AFTER = 2e-9
STEP, LARGEST_STEP = 1e-12, 5e-12
STARTS = ("low", "high")
# The gap before each edge after the first, by the edge's number
GAPS = {2: EARLY, 3: LATE}

# The bench's figure and this one on the same arc and edge, in percentage points
TOLERANCE_POINTS = 1.0
GAP_TOLERANCE = balance.GAP_TOLERANCE


class HistoryError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Edge:
    """One output edge of one arc, after the operating point and after each gap."""
    arc: object
    output_edge: str
    first: float
    early: float
    late: float
    early_gap: float
    late_gap: float

    @property
    def change_pct(self):
        return abs(self.early - self.late) / self.late * 100

    @property
    def name(self):
        return balance.measurement(self.arc, self.output_edge)


def input_edge(start, number):
    """The input's direction on an instance's edge number, 1 being the edge from the operating point."""
    return "rise" if (start == "low") == (number % 2 == 1) else "fall"


def output_edge(arc, start, number):
    return "rise" if (input_edge(start, number) == "rise") == arc.positive else "fall"


def instance_name(arc, start):
    return f"{balance.stem(arc)}_{start}"


def source(name, start, edges, ramp):
    """A pwl source from its start level, each edge given by the time at which it passes 50%."""
    level = 0 if start == "low" else 1
    points = [(0.0, level)]
    for time in edges:
        points += [(time - ramp / 2, level), (time + ramp / 2, 1 - level)]
        level = 1 - level
    text = " ".join(f"{time:.6e} {'{vdd}' if value else '0'}" for time, value in points)
    return f"v{name} {name} 0 pwl({text})"


def instance(cell, arc, name):
    side = dict(arc.side)
    ports = [name if pin == arc.pin else ("high" if side[pin] else "0") for pin in cell.inputs]
    ports += ["0", "0", "vpwr", "vpwr", f"{name}_{next(iter(cell.outputs)).lower()}"]
    return f"x{name} {' '.join(ports)} {cell.name}"


def deck(cell, cell_arcs, netlists, models, corner, edges):
    """One session: each arc from each start level, its input passing 50% at the times that edges gives
    for (arc, start), and the run stopped a while after the last of them."""
    if len(cell.outputs) != 1:
        raise HistoryError(f"{cell.name} has {len(cell.outputs)} outputs, and the deck times one")
    ramp = SLEW / 0.6
    output = next(iter(cell.outputs)).lower()
    lines = [f"* {cell.name} at {corner.name}, each edge placed after the output's crossing on the one before",
             *models, f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    # ngspice runs in the session's own folder, so a netlist named from the project's root is made absolute
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += ["vpwr vpwr 0 {vdd}", "vhigh high 0 {vdd}"]
    measures = []
    stop = FIRST_STOP
    for arc in cell_arcs:
        for start in STARTS:
            name = instance_name(arc, start)
            times = edges[(arc, start)]
            stop = max(stop, times[-1] + AFTER)
            lines += [source(name, start, times, ramp), instance(cell, arc, name),
                      f"c{name} {name}_{output} 0 {LOAD_PER_DRIVE * cell.drive:g}"]
            for number in range(1, len(times) + 1):
                count = (number + 1) // 2
                measures.append(
                    f".meas tran {name}_{number} trig v({name}) val={{vdd/2}} {input_edge(start, number)}={count} "
                    f"targ v({name}_{output}) val={{vdd/2}} {output_edge(arc, start, number)}={count}")
                if number > 1:
                    measures.append(
                        f".meas tran {name}_gap{number} trig v({name}_{output}) val={{vdd/2}} "
                        f"{output_edge(arc, start, number - 1)}={number // 2} targ v({name}) val={{vdd/2}} "
                        f"{input_edge(start, number)}={count}")
    lines += [".options klu", f".tran {STEP:g} {stop:.6e} 0 {LARGEST_STEP:g}"]
    return "\n".join(lines + measures + [".end", ""])


def value(values, name):
    if name not in values:
        raise HistoryError(f"ngspice printed no {name}")
    if not math.isfinite(values[name]) or values[name] <= 0:
        raise HistoryError(f"{name} = {values[name]!r} is not a positive time")
    return values[name]


def run(text, folder, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "history.sp").write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", "history.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise HistoryError(f"cannot run {ngspice} ({error.strerror})") from None
    (folder / "history.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HistoryError(f"ngspice exited {result.returncode} in {folder}")
    return balance.read(result.stdout)


def measure(cell, cell_arcs, netlists, models, corner, folder, ngspice="ngspice"):
    """Every output edge of the arcs, 0.5 ns and 5 ns after the output's crossing on the edge before."""
    folder = Path(folder)
    keys = [(arc, start) for arc in cell_arcs for start in STARTS]
    edges = {key: [FIRST] for key in keys}
    for number in (2, 3):
        values = run(deck(cell, cell_arcs, netlists, models, corner, edges), folder / f"edge{number - 1}", ngspice)
        for key in keys:
            edges[key].append(edges[key][-1] + value(values, f"{instance_name(*key)}_{number - 1}") + GAPS[number])
    values = run(deck(cell, cell_arcs, netlists, models, corner, edges), folder / "edge3", ngspice)
    found = []
    for arc in cell_arcs:
        for start in STARTS:
            early, late = instance_name(arc, start), instance_name(arc, "high" if start == "low" else "low")
            found.append(Edge(arc, output_edge(arc, start, 2), value(values, f"{late}_1"),
                              value(values, f"{early}_2"), value(values, f"{late}_3"),
                              value(values, f"{early}_gap2"), value(values, f"{late}_gap3")))
    return found


def check_gaps(edges):
    """Fails on a gap that lies further than GAP_TOLERANCE from the one that the edge was placed at."""
    for edge in edges:
        for label, gap, target in (("early", edge.early_gap, EARLY), ("late", edge.late_gap, LATE)):
            if abs(gap - target) > GAP_TOLERANCE:
                raise HistoryError(f"{edge.name}: the {label} gap is {gap * 1e12:.3f} ps, more than "
                                   f"{GAP_TOLERANCE * 1e12:g} ps from {target * 1e12:g} ps")


def worst(edges):
    """The edge whose delay 0.5 ns after the edge before differs most from that 5 ns after, in %."""
    if not edges:
        raise HistoryError("no edges to take a history figure over")
    for edge in edges:
        for delay in (edge.early, edge.late):
            if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
                raise HistoryError(f"{edge.name}: delay {delay!r} is not a positive number")
    return max(edges, key=lambda edge: edge.change_pct)


def bench_change(values, name):
    """The bench's change of one output edge's delay, in %, from the log values of its run."""
    early = value(values, f"{name}_early")
    late = value(values, f"{name}_late")
    return abs(early - late) / late * 100


def compare(bench_pct, own_pct, tolerance=TOLERANCE_POINTS):
    """Problems with the bench's figure against this deck's, both in %."""
    for label, figure in (("bench", bench_pct), ("deck", own_pct)):
        if not isinstance(figure, (int, float)) or not math.isfinite(figure) or figure < 0:
            raise HistoryError(f"the {label}'s figure {figure!r} is not a number of percent")
    apart = abs(bench_pct - own_pct)
    if apart > tolerance:
        return [f"the bench gives {bench_pct:.3f}% and this deck {own_pct:.3f}%, {apart:.3f} points apart "
                f"(at most {tolerance:g})"]
    return []


def parse_arc(cell, text):
    """An arc written as PIN:SIDE, such as C:A=0,B=1."""
    pin, _, side_text = text.partition(":")
    side = {}
    for item in filter(None, side_text.split(",")):
        name, _, level = item.partition("=")
        if level not in ("0", "1"):
            raise HistoryError(f"cannot read the side state {item!r} of {text!r}")
        side[name.strip()] = int(level)
    for arc in arcs(cell):
        if arc.pin == pin.strip() and dict(arc.side) == side:
            return arc
    raise HistoryError(f"{cell.name} has no arc {text!r}")


def _setting(arguments):
    cell = CELLS.get(arguments.cell)
    if cell is None:
        raise HistoryError(f"no cell {arguments.cell}")
    found = spice.named(spice.corners(spice.read_limits()), [arguments.corner])
    corner = found[0]
    models = spice.model_lines(spice.model_library(), corner.process)
    return cell, corner, models


def _print(edges):
    for edge in edges:
        print(f"{edge.name}: {edge.first * 1e12:.2f} ps from the operating point, {edge.early * 1e12:.2f} ps "
              f"after {edge.early_gap * 1e9:.4f} ns, {edge.late * 1e12:.2f} ps after {edge.late_gap * 1e9:.4f} ns, "
              f"{edge.change_pct:.3f}%")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.history", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("measure", "compare"):
        command = commands.add_parser(name)
        command.add_argument("--netlist", type=Path, required=True, action="append")
        command.add_argument("--cell", required=True)
        command.add_argument("--corner", default="tt_025C_1v80")
        command.add_argument("--work", type=Path, required=True)
        command.add_argument("--arc", action="append", default=[], help="PIN:SIDE, such as C:A=0,B=1")
    commands.choices["compare"].add_argument("--log", type=Path, required=True, help="the balance bench's run.log")
    commands.choices["compare"].add_argument("--edge", choices=balance.EDGES, required=True)
    arguments = parser.parse_args(argv)
    try:
        cell, corner, models = _setting(arguments)
        cell_arcs = [parse_arc(cell, text) for text in arguments.arc] or arcs(cell)
        if arguments.command == "compare":
            if len(cell_arcs) != 1:
                raise HistoryError("compare takes one --arc")
            try:
                values = balance.read(arguments.log.read_text(errors="replace"))
            except OSError as error:
                raise HistoryError(f"cannot read {arguments.log} ({error.strerror})") from None
            name = balance.measurement(cell_arcs[0], arguments.edge)
            bench_pct = bench_change(values, name)
        edges = measure(cell, cell_arcs, arguments.netlist, models, corner, arguments.work)
        _print(edges)
        check_gaps(edges)
        if arguments.command == "measure":
            found = worst(edges)
            print(f"{cell.short}_history_pct = {found.change_pct:.3f} ({found.name})")
            return 0
        own = next(edge for edge in edges if edge.name == name)
        problems = compare(bench_pct, own.change_pct)
    except (HistoryError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{name}: {bench_pct:.3f}% in the bench, {own.change_pct:.3f}% in this deck")
    for problem in problems:
        print(f"error: {name}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
