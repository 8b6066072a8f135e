# Fine fixed-step runs of the characteriser's transients, stopped once the second edge has settled
from dataclasses import dataclass

from .. import spice
from . import deck as deck_module
from .deck import DONE, HOLD_BASE, HOLD_PER_FARAD, POINT_BEGIN, POINT_END, START, TAIL, TAIL_STEPS, TRANSIENT_GMIN, settle
from .library import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW
from .results import ArcResult, CellFailure
from .session import Failure, point_key

FINE_STEP = deck_module.FINE_STEP.base

# A transient stops once every output has passed this share of its swing after the second edge. The
# last level that the run measures is SLEW_HIGH of the swing, so every crossing lies before the stop.
SETTLED = 0.95

EDGES = ("first", "second")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _output(instance):
    return f"v(out_{instance.name}_{instance.arc.output})".lower()


def _directions(instance):
    """The output's direction on the input's rising edge and on its falling one."""
    return ("rise", "fall") if instance.arc.positive else ("fall", "rise")


def _settled(instance, vdd):
    """The stop condition of one output after the second edge."""
    direction = _directions(instance)[1]
    if direction == "rise":
        return f"when {_output(instance)} > {vdd * SETTLED:.6g}"
    return f"when {_output(instance)} < {vdd * (1 - SETTLED):.6g}"


def _measurements(instance, vdd):
    output = _output(instance)
    source = f"v(in_{instance.name})"
    middle = f"{vdd * DELAY_THRESHOLD:.6g}"
    found = []
    for edge, trigger, direction in zip(EDGES, ("rise", "fall"), _directions(instance)):
        start, end = (SLEW_LOW, SLEW_HIGH) if direction == "rise" else (SLEW_HIGH, SLEW_LOW)
        found += [
            f"meas tran {instance.name}_delay_{edge} trig {source} val={middle} {trigger}=1 "
            f"targ {output} val={middle} {direction}=1",
            f"meas tran {instance.name}_slew_{edge} trig {output} val={vdd * start:.6g} {direction}=1 "
            f"targ {output} val={vdd * end:.6g} {direction}=1",
        ]
    return found


def text(plan, netlists, models, slews, loads, step=None, fine_step=FINE_STEP):
    """The characteriser's transient of each grid point at the fine fixed step, with its pulse, its
    hold and its settle time, stopped once every output has passed SETTLED of its swing after the
    second edge. Up to the stop each run is the characteriser's whole transient at the fine step, so
    the hold after the second edge, in which nothing is measured, is all that it leaves out. step is
    the characteriser's, which the fine runs take in its place."""
    corner = plan.corner
    vdd = corner.vdd
    measured = [instance for instance in plan.instances if instance.arc is not None]
    lines = [
        f"* isthmus fine-step runs at {corner.name}",
        *spice.model_lines(models, corner.process),
        f".temp {corner.temperature:g}",
        ".options klu",
        f".param vdd={vdd:g} ramp={slews[0] / (SLEW_HIGH - SLEW_LOW) * 1e-9:.6g} "
        f"edge=1e-9 load={loads[0] * 1e-12:.6g}",
    ]
    for cell in plan.cells:
        lines.append(f'.include "{netlists[cell.name].path.resolve()}"')
    lines += ["vhigh high 0 {vdd}", ""]

    for instance in measured:
        name = instance.name
        lines.append(f"* {instance.cell.name}, {instance.arc.label}")
        lines.append(f"vpwr_{name} vpwr_{name} 0 {{vdd}}")
        lines.append(f"vin_{name} in_{name} 0 pwl(0 0 {START:.6g} 0 {{{START:.6g}+ramp}} {{vdd}} {{edge}} {{vdd}} "
                     f"{{edge+ramp}} 0)")
        lines.append(f"cload_{name} out_{name}_{instance.arc.output} 0 {{load}}".lower())
        lines.append(f"x{name} {' '.join(deck_module._connections(instance, netlists[instance.cell.name]))} "
                     f"{instance.cell.name}")

    least = settle(plan.cells)
    lines += ["", ".control", "rusage", "set num_threads=1", f"option gmin={TRANSIENT_GMIN:g}"]
    lines.append(f"foreach slew {' '.join(f'{slew * 1e-9:.6g}' for slew in slews)}")
    lines.append(f"  foreach load {' '.join(f'{load * 1e-12:.6g}' for load in loads)}")
    lines += [
        f"    let ramp = $slew / {SLEW_HIGH - SLEW_LOW:g}",
        f"    let hold = {HOLD_BASE:g} + $load * {HOLD_PER_FARAD:g}",
    ]
    if least > 0:
        lines += [f"    if hold < {least:g}", f"      let hold = {least:g}", "    end"]
    lines += [
        f"    let edge = {START:.6g} + ramp + hold",
        "    let finish = edge + ramp + hold",
        f"    let stop = finish + {TAIL:g} + {TAIL_STEPS:g} * {fine_step:g}",
        "    set edge_time = \"$&edge\"",
        "    alterparam ramp = $&ramp",
        "    alterparam edge = $&edge",
        "    alterparam load = $load",
        "    reset",
        f"    stop when time > $edge_time {' '.join(_settled(instance, vdd) for instance in measured)}",
        f"    tran {fine_step:g} $&stop",
        "    rusage tranpoints trantime",
        f'    echo "{POINT_BEGIN} $slew $load"',
    ]
    for instance in measured:
        lines += ["    " + line for line in _measurements(instance, vdd)]
    lines += [
        "    let window_end = time[length(time) - 1]",
        "    print window_end",
        f'    echo "{POINT_END} $slew $load"',
        "    delete all",
        "    destroy all",
        "  end",
        "end",
        f'echo "{DONE}"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _tables(cell, instance, raw, slews, loads):
    tables = {name: [[None] * len(loads) for _ in slews] for name in TIMING_TABLES}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            figures = raw.points.get(point_key(slew, load), {})
            values = {}
            for edge in EDGES:
                for quantity in ("delay", "slew"):
                    name = f"{instance.name}_{quantity}_{edge}"
                    where = f"{cell.name}: {instance.arc.label}, at slew {slew:g} ns and load {load:g} pF"
                    if name not in figures:
                        raise CellFailure(f"{where}: no {quantity} of the {edge} edge before the run stopped")
                    if figures[name] <= 0:
                        raise CellFailure(f"{where}: the {quantity} of the {edge} edge is {figures[name]:g} s")
                    values[f"{quantity}_{edge}"] = figures[name]
            rise, fall = ("first", "second") if instance.arc.positive else ("second", "first")
            tables["cell_rise"][row][column] = values[f"delay_{rise}"] * 1e9
            tables["cell_fall"][row][column] = values[f"delay_{fall}"] * 1e9
            tables["rise_transition"][row][column] = values[f"slew_{rise}"] * 1e9
            tables["fall_transition"][row][column] = values[f"slew_{fall}"] * 1e9
    return tables


@dataclass
class CellTiming:
    cell: object
    arcs: list


def collect(plan, raw, slews, loads):
    """Delay and slew tables of every arc, or a Failure for each cell that lacks one."""
    outcomes = {}
    for cell in plan.cells:
        try:
            arcs = [ArcResult(instance.arc, _tables(cell, instance, raw, slews, loads), None, None)
                    for instance in plan.arc_instances(cell.name)]
            outcomes[cell.name] = CellTiming(cell, arcs)
        except CellFailure as error:
            outcomes[cell.name] = Failure(cell.name, str(error))
    return outcomes

