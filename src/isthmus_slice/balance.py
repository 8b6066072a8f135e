import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise.library import CELLS, arcs
from .spice import SpiceError

# Cells with a balance row in the library's limits
BALANCED = ("isthmus__inv_1", "isthmus__xor2_1", "isthmus__xnor2_1", "isthmus__a21oi_1", "isthmus__buf_2",
            "isthmus__xor2_2", "isthmus__xnor2_2", "isthmus__xor3_1")

# The cell whose delays over its inputs the limits bound, and its groups of side states by how many
# of the other inputs are high
SPREAD_CELL = "isthmus__xor3_1"
GROUPS = ("no other input high", "one other input high", "both other inputs high")
EDGES = ("rise", "fall")

# Memory of the last edge. Each output edge is timed again when the input's edge comes these times
# after the output's previous 50% crossing, in s, and each gap is measured in the run.
GAPS = {"early": 0.5e-9, "late": 5e-9}
GAP_TOLERANCE = 0.1e-12

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BalanceError(SpiceError):
    pass


def imbalance(rise, fall):
    """|rise - fall| over their mean, in percent, as the library's limits define it."""
    for name, value in (("rise", rise), ("fall", fall)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BalanceError(f"{name} delay {value!r} is not a positive number")
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def stem(arc):
    """The bench's name for an arc, such as xor2_1_a_b0."""
    side = "".join(f"{pin.lower()}{level}" for pin, level in arc.side)
    return "_".join(part for part in (CELLS[arc.cell].short, arc.pin.lower(), side) if part)


def measurement(arc, edge):
    """The bench's name for the delay of an arc's output edge, such as xor2_1_a_b0_rise."""
    return f"{stem(arc)}_{edge}"


def measurements(cell_name):
    return [measurement(arc, edge) for arc in arcs(CELLS[cell_name]) for edge in EDGES]


def read(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def worst(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BalanceError(f"no delay {', '.join(missing)}")
    if not names:
        raise BalanceError("no delays to pick from")
    name = max(names, key=lambda key: values[key])
    return name, values[name]


def cell_figure(values, cell_name):
    cell = CELLS[cell_name]
    names = measurements(cell_name)
    rise = worst(values, [name for name in names if name.endswith("_rise")])
    fall = worst(values, [name for name in names if name.endswith("_fall")])
    try:
        return imbalance(rise[1], fall[1]), rise, fall
    except BalanceError as error:
        raise BalanceError(f"{cell.short}: {error}") from None


# Spread of the delays over the inputs

@dataclass(frozen=True)
class Spread:
    seconds: float
    group: int
    slowest: str
    fastest: str


def high_count(side):
    return sum(level for _, level in side)


def side_groups(cell_name=SPREAD_CELL):
    """Each pin's arcs by how many of the other inputs are high, {count: {pin: [arc, ...]}}."""
    found = {}
    for arc in arcs(CELLS[cell_name]):
        found.setdefault(high_count(arc.side), {}).setdefault(arc.pin, []).append(arc)
    return dict(sorted(found.items()))


def check_pins(values, cell_name=SPREAD_CELL):
    """Fails on a pin that the bench lacks, a missing measurement or one that is not a positive delay."""
    cell = CELLS[cell_name]
    for pin in cell.inputs:
        names = [measurement(arc, edge) for arc in arcs(cell) if arc.pin == pin for edge in EDGES]
        missing = [name for name in names if name not in values]
        if missing and len(missing) == len(names):
            raise BalanceError(f"{cell.short}: the bench has no delay of pin {pin}")
        if missing:
            raise BalanceError(f"{cell.short}: no delay {', '.join(missing)}")
        for name in names:
            if not math.isfinite(values[name]) or values[name] <= 0:
                raise BalanceError(f"{cell.short}: delay {name} = {values[name]!r} is not a positive number")


def pin_delays(values, cell_name=SPREAD_CELL):
    """Each pin's worst delay over both edges in each group, {count: {pin: (measurement, s)}}."""
    check_pins(values, cell_name)
    return {count: {pin: worst(values, [measurement(arc, edge) for arc in members for edge in EDGES])
                    for pin, members in pins.items()}
            for count, pins in side_groups(cell_name).items()}


def widest_spread(delays):
    """The largest over the groups of the slowest pin's delay less the fastest's, from {count: {pin: s}}."""
    if not delays:
        raise BalanceError("no groups of side states to take a spread over")
    found = []
    for count, pins in sorted(delays.items()):
        if len(pins) < 2:
            raise BalanceError(f"with {GROUPS[count]} there are {len(pins)} pins, too few for a spread")
        for pin, value in pins.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BalanceError(f"pin {pin} with {GROUPS[count]} has delay {value!r}, not a positive number")
        slowest = max(pins, key=pins.get)
        fastest = min(pins, key=pins.get)
        found.append(Spread(pins[slowest] - pins[fastest], count, slowest, fastest))
    return max(found, key=lambda spread: spread.seconds)


def pin_spread(values, cell_name=SPREAD_CELL):
    """The locked pin spread figure, with the measurements of its slowest and fastest pins."""
    delays = pin_delays(values, cell_name)
    spread = widest_spread({count: {pin: value for pin, (_, value) in pins.items()}
                            for count, pins in delays.items()})
    pins = delays[spread.group]
    return spread, pins[spread.slowest][0], pins[spread.fastest][0]


# Memory of the last edge

@dataclass(frozen=True)
class History:
    arc: object
    edge: str
    early: float
    late: float

    @property
    def name(self):
        return measurement(self.arc, self.edge)

    @property
    def change_pct(self):
        return abs(self.early - self.late) / self.late * 100


def history_names(name):
    """The bench's names for an output edge timed after each gap, and for the gaps, {suffix: name}."""
    return {suffix: f"{name}_{suffix}" for gap in GAPS for suffix in (gap, f"{gap}_gap")}


def histories(values, cell_name):
    """Every arc's output edges of a cell timed after each gap, with the gaps checked."""
    cell = CELLS[cell_name]
    found, missing, problems = [], [], []
    for arc in arcs(cell):
        for edge in EDGES:
            names = history_names(measurement(arc, edge))
            absent = [name for name in names.values() if name not in values]
            if absent:
                missing += absent
                continue
            for name in names.values():
                if not math.isfinite(values[name]) or values[name] <= 0:
                    problems.append(f"{name} = {values[name]!r} is not a positive number")
            for gap, seconds in GAPS.items():
                name = names[f"{gap}_gap"]
                if math.isfinite(values[name]) and abs(values[name] - seconds) > GAP_TOLERANCE:
                    problems.append(f"{name} is {values[name] * 1e12:.3f} ps, more than "
                                    f"{GAP_TOLERANCE * 1e12:g} ps from {seconds * 1e12:g} ps")
            found.append(History(arc, edge, values[names["early"]], values[names["late"]]))
    if missing:
        raise BalanceError(f"{cell.short}: no value {', '.join(missing)}")
    if problems:
        raise BalanceError(f"{cell.short}: {'; '.join(problems)}")
    if not found:
        raise BalanceError(f"{cell.short}: no arcs to time")
    return found


def history_figure(values, cell_name):
    """The locked history figure, |early - late| over late in percent, from the output edge where it is largest."""
    return max(histories(values, cell_name), key=lambda history: history.change_pct)


def balance_lines(values, cell_name):
    short = CELLS[cell_name].short
    try:
        figure, rise, fall = cell_figure(values, cell_name)
    except BalanceError as error:
        raise BalanceError(f"{short}: {error}") from None
    return [f"{short}: slowest rise {rise[0]}, slowest fall {fall[0]}",
            f"{short}_imbalance_pct = {figure:.3f}"]


def history_lines(values, cell_name):
    short = CELLS[cell_name].short
    worst_edge = history_figure(values, cell_name)
    return [f"{short}: largest change {worst_edge.arc.label}, {worst_edge.edge} ({worst_edge.name}), "
            f"{worst_edge.early * 1e12:.3f} ps {GAPS['early'] * 1e9:g} ns after the previous edge against "
            f"{worst_edge.late * 1e12:.3f} ps {GAPS['late'] * 1e9:g} ns after",
            f"{short}_history_pct = {worst_edge.change_pct:.3f}"]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        values = read(log.read_text(errors="replace"))
    except OSError as error:
        print(f"error: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    failed = False
    for cell_name in BALANCED:
        for lines in (balance_lines, history_lines):
            try:
                print("\n".join(lines(values, cell_name)))
            except BalanceError as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
    short = CELLS[SPREAD_CELL].short
    try:
        spread, slowest, fastest = pin_spread(values)
    except BalanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{short}: widest spread with {GROUPS[spread.group]}, slowest pin {spread.slowest} ({slowest}), "
          f"fastest pin {spread.fastest} ({fastest})")
    print(f"{short}_pin_spread_ps = {spread.seconds * 1e12:.3f}")
    return 1 if failed else 0
