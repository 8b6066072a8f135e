from dataclasses import dataclass

from .deck import QUANTITIES, settle, window
from .library import REFERENCE_LOAD, REFERENCE_SLEW, condition, states
from .session import Failure, point_key

LEAKAGE_DIGITS = 6

# An output counts as settled within this share of the supply of its rail
SETTLED = 0.02

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class CellFailure(RuntimeError):
    pass


@dataclass
class ArcResult:
    arc: object
    tables: dict
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class CellResult:
    cell: object
    corner: object
    arcs: list
    leakage: dict


@dataclass
class Timing:
    """One timing group of an output: an input, its sense, and the side states that its `when` allows."""
    pin: str
    output: str
    sense: str
    sides: list
    tables: dict
    when: str


def _fail(cell, message):
    raise CellFailure(f"{cell.name}: {message}")


def _state(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def _leakage(cell, plan, raw):
    vdd = plan.corner.vdd
    values = {}
    for source in plan.leakage[cell.name]:
        block = raw.leakage.get((str(source.flip),))
        name = f"k{source.instance}_leakage"
        if block is None or name not in block:
            state = condition(source.state) or "no inputs"
            _fail(cell, f"no leakage current in state {state}")
        # Current into the supply's positive node, so a cell that draws current reads negative.
        # Leakage is kept to 1 fW. Below that the operating point gives noise of either sign, as
        # in conb_1, whose transistors are all on and whose junctions all sit at zero bias.
        values[source.state] = round(-block[name] * vdd * 1e9, LEAKAGE_DIGITS) + 0.0
    return values


def _arc(cell, plan, raw, instance, slews, loads, leakage_nw):
    arc = instance.arc
    vdd = plan.corner.vdd
    tables = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    side = dict(arc.side)
    after_rise = leakage_nw[_state(cell, {**side, arc.pin: 1})]
    after_fall = leakage_nw[_state(cell, {**side, arc.pin: 0})]
    reference = None
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            where = f"{arc.label}, at slew {slew:g} ns and load {load:g} pF"
            figures = raw.points.get(point_key(slew, load), {})
            values = {}
            for quantity in QUANTITIES:
                name = f"{instance.name}_{quantity}"
                if name not in figures:
                    _fail(cell, f"{where}: no {quantity.replace('_', ' ')} (the measurement failed or is missing)")
                values[quantity] = figures[name]

            first_high = arc.positive
            for quantity, high in (("level_first", first_high), ("level_second", not first_high)):
                target = vdd if high else 0.0
                if abs(values[quantity] - target) > SETTLED * vdd:
                    edge = "first" if quantity == "level_first" else "second"
                    _fail(cell, f"{where}: the output is at {values[quantity]:.3f} V at the end of the "
                                f"{edge} edge's window, not settled at {target:g} V")
            for quantity in ("slew_first", "slew_second"):
                if values[quantity] <= 0:
                    _fail(cell, f"{where}: {quantity.replace('_', ' ')} is {values[quantity]:g} s")

            duration = window(slew * 1e-9, load * 1e-12, settle(plan.cells))
            first_energy = -values["supply_first"] * vdd
            second_energy = -values["supply_second"] * vdd
            load_energy = load * 1e-12 * vdd * vdd
            rise_delay, fall_delay = values["delay_first"], values["delay_second"]
            rise_slew, fall_slew = values["slew_first"], values["slew_second"]
            # The supply charges the load only while the output rises
            rise_energy = first_energy - load_energy - after_rise * 1e-9 * duration
            fall_energy = second_energy - after_fall * 1e-9 * duration
            if not arc.positive:
                rise_delay, fall_delay = fall_delay, rise_delay
                rise_slew, fall_slew = fall_slew, rise_slew
                rise_energy = second_energy - load_energy - after_fall * 1e-9 * duration
                fall_energy = first_energy - after_rise * 1e-9 * duration
            entries = {
                "cell_rise": rise_delay * 1e9, "cell_fall": fall_delay * 1e9,
                "rise_transition": rise_slew * 1e9, "fall_transition": fall_slew * 1e9,
                "rise_power": rise_energy * 1e12, "fall_power": fall_energy * 1e12,
            }
            for name, value in entries.items():
                tables[name][row][column] = value
            if slew == REFERENCE_SLEW and load == REFERENCE_LOAD:
                reference = (-values["input_first"] / vdd * 1e12, values["input_second"] / vdd * 1e12)
    if reference is None:
        _fail(cell, f"the grid lacks the reference point, slew {REFERENCE_SLEW} ns and load {REFERENCE_LOAD} pF")
    return ArcResult(arc, tables, *reference)


def cell_result(cell, plan, raw, slews, loads):
    leakage = _leakage(cell, plan, raw)
    arc_results = [_arc(cell, plan, raw, instance, slews, loads, leakage)
                   for instance in plan.arc_instances(cell.name)]
    return CellResult(cell, plan.corner, arc_results, leakage)


def collect(plan, raw, slews, loads):
    outcomes = {}
    for cell in plan.cells:
        try:
            outcomes[cell.name] = cell_result(cell, plan, raw, slews, loads)
        except CellFailure as error:
            outcomes[cell.name] = Failure(cell.name, str(error))
    return outcomes


# Timing groups

def slowest(tables):
    if not tables:
        raise ValueError("no side states to pick from")
    shapes = {(len(table), len(table[0])) for table in tables}
    if len(shapes) != 1:
        raise ValueError("the side states' tables differ in size")
    return [[max(table[row][column] for table in tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def timings(cell, arc_results):
    """One group for each input, output and sense. Where several side states share a sense, the
    group takes the slowest of them at each point, and its `when` allows just those states."""
    groups = {}
    for result in arc_results:
        arc = result.arc
        groups.setdefault((arc.pin, arc.output, arc.positive), []).append(result)
    found = []
    for (pin, output, _), members in groups.items():
        sides = [member.arc.side for member in members]
        others = [other for other in cell.inputs if other != pin]
        if len(sides) == len(states(others)):
            when = ""
        else:
            when = " | ".join(condition(side) for side in sides)
        tables = {name: slowest([member.tables[name] for member in members]) for name in members[0].tables}
        found.append(Timing(pin, output, members[0].arc.sense, sides, tables, when))
    return found


def pin_capacitance(arc_results, pin):
    members = [result for result in arc_results if result.arc.pin == pin]
    if not members:
        raise ValueError(f"no arcs from pin {pin}")
    rise = sum(result.rise_capacitance for result in members) / len(members)
    fall = sum(result.fall_capacitance for result in members) / len(members)
    return rise, fall
