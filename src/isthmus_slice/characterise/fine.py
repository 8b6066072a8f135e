# Fine fixed-step runs over the windows in which the outputs move
from dataclasses import dataclass

from .. import spice
from . import deck as deck_module
from .deck import DONE, POINT_BEGIN, POINT_END, START, STEP, TAIL, TAIL_STEPS, TRANSIENT_GMIN, drive, settle
from .library import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW
from .results import ArcResult, CellFailure
from .session import Failure, point_key

FINE_STEP = deck_module.FINE_STEP.base

# A window closes once every output has passed this share of its swing in the coarse run, with a
# margin in proportion to its length. The last measured level is SLEW_HIGH of the swing, so the
# window ends well after every crossing that the fine run measures.
WINDOW_LEVEL = 0.95
WINDOW_MARGIN = 0.1

# An edge that never comes inside a run, for the fine runs that time one edge each
NEVER = 1.0

EDGES = ("first", "second")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Window:
    """Where each edge's fine run stops, in s after the start of its transient."""
    first: float
    second: float


def _output(instance):
    return f"v(out_{instance.name}_{instance.arc.output})".lower()


def _directions(instance):
    """The output's direction on the input's rising edge and on its falling one."""
    return ("rise", "fall") if instance.arc.positive else ("fall", "rise")


def _window_measurements(instance, vdd):
    output = _output(instance)
    found = []
    for edge, direction in zip(EDGES, _directions(instance)):
        level = WINDOW_LEVEL if direction == "rise" else 1 - WINDOW_LEVEL
        found.append(f"meas tran {instance.name}_end_{edge} when {output}={vdd * level:.6g} {direction}=1")
    return found


def _edge_measurements(instance, vdd, edge):
    output = _output(instance)
    source = f"v(in_{instance.name})"
    direction = dict(zip(EDGES, _directions(instance)))[edge]
    trigger = "rise" if edge == "first" else "fall"
    middle = f"{vdd * DELAY_THRESHOLD:.6g}"
    start, end = (SLEW_LOW, SLEW_HIGH) if direction == "rise" else (SLEW_HIGH, SLEW_LOW)
    return [
        f"meas tran {instance.name}_delay_{edge} trig {source} val={middle} {trigger}=1 "
        f"targ {output} val={middle} {direction}=1",
        f"meas tran {instance.name}_slew_{edge} trig {output} val={vdd * start:.6g} {direction}=1 "
        f"targ {output} val={vdd * end:.6g} {direction}=1",
    ]


def text(plan, netlists, models, slews, loads, step=STEP, fine_step=FINE_STEP):
    """Each grid point runs once at the characteriser's step, with both edges and their holds, to find
    when every output has moved. Each edge then runs again from its operating point at the fine fixed
    step, only until its window closes. A crossing that the coarse run puts inside the window but that
    the fine run does not reach there leaves its measurement empty, which fails the cell."""
    corner = plan.corner
    vdd = corner.vdd
    measured = [instance for instance in plan.instances if instance.arc is not None]
    lines = [
        f"* isthmus fine-step windows at {corner.name}",
        *spice.model_lines(models, corner.process),
        f".temp {corner.temperature:g}",
        ".options klu",
        f".param vdd={vdd:g} flip=0 ramp={slews[0] / (SLEW_HIGH - SLEW_LOW) * 1e-9:.6g} "
        f"edge={NEVER:g} load={loads[0] * 1e-12:.6g}",
    ]
    for cell in plan.cells:
        lines.append(f'.include "{netlists[cell.name].path.resolve()}"')
    lines += ["vhigh high 0 {vdd}", ""]

    # The input starts at flip and turns at START. With flip at 0 and a finite edge it is the
    # characteriser's pulse, and with edge at NEVER each run holds one turn.
    for instance in measured:
        name = instance.name
        lines.append(f"* {instance.cell.name}, {instance.arc.label}")
        lines.append(f"vpwr_{name} vpwr_{name} 0 {{vdd}}")
        lines.append(f"vin_{name} in_{name} 0 pwl(0 {{flip*vdd}} {START:.6g} {{flip*vdd}} "
                     f"{{{START:.6g}+ramp}} {{vdd-flip*vdd}} {{edge}} {{vdd-flip*vdd}} {{edge+ramp}} {{flip*vdd}})")
        lines.append(f"cload_{name} out_{name}_{instance.arc.output} 0 {{load}}".lower())
        lines.append(f"x{name} {' '.join(deck_module._connections(instance, netlists[instance.cell.name]))} "
                     f"{instance.cell.name}")

    least = settle(plan.cells)
    lines += ["", ".control", "rusage", "set num_threads=1", f"option gmin={TRANSIENT_GMIN:g}"]
    lines.append(f"foreach slew {' '.join(f'{slew * 1e-9:.6g}' for slew in slews)}")
    lines.append(f"  foreach load {' '.join(f'{load * 1e-12:.6g}' for load in loads)}")
    lines += [
        f"    let ramp = $slew / {SLEW_HIGH - SLEW_LOW:g}",
        f"    let hold = {deck_module.HOLD_BASE:g} + $load * {deck_module.HOLD_PER_FARAD:g}",
    ]
    if least > 0:
        lines += [f"    if hold < {least:g}", f"      let hold = {least:g}", "    end"]
    lines += [
        f"    let edge = {START:.6g} + ramp + hold",
        "    let finish = edge + ramp + hold",
        f"    let step = {step.base:g} + $load * {step.per_farad / drive(plan.cells):g}",
        f"    let ramp_step = {step.base:g} + $slew * {step.per_slew:g}",
        "    if ramp_step > step",
        "      let step = ramp_step",
        "    end",
        f"    let stop = finish + {TAIL:g} + {TAIL_STEPS:g} * step",
        "    alterparam flip = 0",
        "    alterparam ramp = $&ramp",
        "    alterparam edge = $&edge",
        "    alterparam load = $load",
        "    reset",
        "    tran $&step $&stop",
        "    rusage tranpoints trantime",
        f'    echo "{POINT_BEGIN} $slew $load window"',
    ]
    for instance in measured:
        lines += ["    " + line for line in _window_measurements(instance, vdd)]
    # Each window runs from the start of its edge's transient to the latest end over the outputs
    lines += ["    let first_end = 0", "    let second_end = 0"]
    for instance in measured:
        lines += [
            f"    if {instance.name}_end_first > first_end",
            f"      let first_end = {instance.name}_end_first",
            "    end",
            f"    if {instance.name}_end_second - edge + {START:.6g} > second_end",
            f"      let second_end = {instance.name}_end_second - edge + {START:.6g}",
            "    end",
        ]
    fine_tail = f"{TAIL:g} + {TAIL_STEPS:g} * {fine_step:g}"
    lines += [
        f"    let first_stop = first_end + (first_end - {START:.6g}) * {WINDOW_MARGIN:g} + {fine_tail}",
        f"    let second_stop = second_end + (second_end - {START:.6g}) * {WINDOW_MARGIN:g} + {fine_tail}",
        "    print first_stop",
        "    print second_stop",
        "    set first_stop = \"$&first_stop\"",
        "    set second_stop = \"$&second_stop\"",
        f'    echo "{POINT_END} $slew $load window"',
        "    destroy all",
        f"    alterparam edge = {NEVER:g}",
    ]
    for edge, flip in zip(EDGES, (0, 1)):
        lines += [
            f"    alterparam flip = {flip}",
            "    reset",
            f"    tran {fine_step:g} ${edge}_stop",
            "    rusage tranpoints trantime",
            f'    echo "{POINT_BEGIN} $slew $load {edge}"',
        ]
        for instance in measured:
            lines += ["    " + line for line in _edge_measurements(instance, vdd, edge)]
        lines += [f'    echo "{POINT_END} $slew $load {edge}"', "    destroy all"]
    lines += ["  end", "end", f'echo "{DONE}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _tables(cell, instance, raw, slews, loads):
    tables = {name: [[None] * len(loads) for _ in slews] for name in TIMING_TABLES}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            values = {}
            for edge in EDGES:
                figures = raw.points.get((*point_key(slew, load), edge), {})
                for quantity in ("delay", "slew"):
                    name = f"{instance.name}_{quantity}_{edge}"
                    if name not in figures:
                        raise CellFailure(f"{cell.name}: {instance.arc.label}, at slew {slew:g} ns and load "
                                          f"{load:g} pF: no {quantity} of the {edge} edge inside its window")
                    if figures[name] <= 0:
                        raise CellFailure(f"{cell.name}: {instance.arc.label}, at slew {slew:g} ns and load "
                                          f"{load:g} pF: the {quantity} of the {edge} edge is {figures[name]:g} s")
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


def windows(raw, slews, loads):
    """Each point's window, as the coarse run set it."""
    found = {}
    for slew in slews:
        for load in loads:
            block = raw.points.get((*point_key(slew, load), "window"), {})
            if "first_stop" not in block or "second_stop" not in block:
                raise CellFailure(f"no window at slew {slew:g} ns and load {load:g} pF")
            found[(slew, load)] = Window(block["first_stop"], block["second_stop"])
    return found
