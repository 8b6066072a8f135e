from dataclasses import dataclass

from .. import spice

from .library import (BODY_GROUND, BODY_POWER, DELAY_THRESHOLD, GROUND, POWER, SLEW_HIGH, SLEW_LOW, arcs,
                      condition, evaluate, input_states)

# Timing of each transient. The input rises at START and falls at the edge, one ramp and one hold
# later. The hold grows with the load so that the slowest cell at the slow corner settles, which
# the settle levels below confirm at every point. A cell whose inner nodes settle after its output
# holds at least its own settle time.
START = 0.05e-9
HOLD_BASE = 0.5e-9
HOLD_PER_FARAD = 6e4


def drive(cells):
    """The strongest drive in a session, whose output edges are the fastest."""
    return max((cell.drive for cell in cells), default=1)


def settle(cells):
    """The longest settle time in a session."""
    return max((cell.settle for cell in cells), default=0.0)


@dataclass(frozen=True)
class Step:
    """Largest time step of a transient, in s. It follows the slower of two edges, the output's under
    its load and the input's ramp: base plus per_farad times the load in F over the cells' drive
    strength, or base plus per_slew times the input slew in s, whichever is larger."""
    base: float
    per_farad: float
    per_slew: float


# Against runs at FINE_STEP, these keep every delay and slew of a 3 by 3 grid at both corners within
# 0.3%, which the accuracy check holds. A drive-2 cell's output edge under a load is about twice as
# fast as a drive-1 cell's, so its step is divided by its drive. Without that, xor2_2's fall slew at
# 1.5 ns and 80 fF came 0.44% off at tt.
STEP = Step(1e-12, 250.0, 1e-3)
FINE_STEP = Step(0.25e-12, 0.0, 0.0)
# The run goes on a little past the last measurement, which ngspice can't read at the final point.
# After the input's last corner ngspice steps 0.1, 0.2, 0.4 and 0.8 of the largest step and then
# whole steps, so with a round hold and tail its last step can fall a few ulp short of the stop.
# xor3_1 at ss, 0.6 ns and 0.5 fF stopped there with "timestep too small" (a hold of 2 ns and 20 ps
# are 1261.5 steps of 1.6 ps). The tail's share of a step keeps the stop off that grid.
TAIL = 20e-12
TAIL_STEPS = 0.37

LEAKAGE_GMIN = 1e-15
TRANSIENT_GMIN = 1e-12

QUANTITIES = ("delay_first", "delay_second", "slew_first", "slew_second", "level_first",
              "level_second", "supply_first", "supply_second", "input_first", "input_second")

POINT_BEGIN = "point begin"
POINT_END = "point end"
LEAKAGE_BEGIN = "leakage begin"
LEAKAGE_END = "leakage end"
DONE = "characterisation done"


def hold(load, least=0.0):
    return max(least, HOLD_BASE + load * HOLD_PER_FARAD)


def window(slew, load, least=0.0):
    """Seconds from one input edge to the next, for a slew in s and a load in F, as the deck times it."""
    return slew / (SLEW_HIGH - SLEW_LOW) + hold(load, least)


@dataclass(frozen=True)
class Instance:
    index: int
    cell: object
    arc: object = None
    levels: tuple = ()

    @property
    def name(self):
        return f"k{self.index}"


@dataclass(frozen=True)
class LeakageSource:
    state: tuple
    instance: int
    flip: int


@dataclass
class Plan:
    corner: object
    cells: list
    instances: list
    leakage: dict

    def arc_instances(self, cell_name):
        return [instance for instance in self.instances
                if instance.cell.name == cell_name and instance.arc is not None]


def plan(corner, cells):
    """Instances for (cell, netlist) pairs: one per arc and side state, and a static one for each
    input state that no arc instance reaches with its input low or high."""
    instances = []
    leakage = {}
    for cell, netlist in cells:
        if netlist.devices == 0:
            leakage[cell.name] = []
            continue
        own = []
        for arc in arcs(cell):
            instance = Instance(len(instances), cell, arc)
            instances.append(instance)
            own.append(instance)
        sources = []
        for state in input_states(cell):
            levels = dict(state)
            for instance in own:
                side = dict(instance.arc.side)
                if all(levels[pin] == level for pin, level in side.items()):
                    sources.append(LeakageSource(state, instance.index, levels[instance.arc.pin]))
                    break
            else:
                instance = Instance(len(instances), cell, None, state)
                instances.append(instance)
                sources.append(LeakageSource(state, instance.index, 0))
        leakage[cell.name] = sources
    return Plan(corner, [cell for cell, _ in cells], instances, leakage)


def _connections(instance, netlist):
    cell = instance.cell
    name = instance.name
    nodes = {POWER: f"vpwr_{name}", GROUND: "0", BODY_POWER: f"vpwr_{name}", BODY_GROUND: "0"}
    levels = dict(instance.arc.side if instance.arc else instance.levels)
    for pin in cell.inputs:
        if instance.arc is not None and pin == instance.arc.pin:
            nodes[pin] = f"in_{name}"
        else:
            nodes[pin] = "high" if levels[pin] else "0"
    for pin in cell.outputs:
        nodes[pin] = f"out_{name}_{pin}".lower()
    return [nodes[port] for port in netlist.ports]


def _measurements(instance, vdd):
    arc = instance.arc
    name = instance.name
    output = f"v(out_{name}_{arc.output})".lower()
    source = f"v(in_{name})"
    first = "rise" if arc.positive else "fall"
    second = "fall" if arc.positive else "rise"
    middle = f"{vdd * DELAY_THRESHOLD:.6g}"
    low = f"{vdd * SLEW_LOW:.6g}"
    high = f"{vdd * SLEW_HIGH:.6g}"

    def slew(edge):
        start, end = (low, high) if edge == "rise" else (high, low)
        return f"trig {output} val={start} {edge}=1 targ {output} val={end} {edge}=1"

    return [
        f"meas tran {name}_delay_first trig {source} val={middle} rise=1 targ {output} val={middle} {first}=1",
        f"meas tran {name}_delay_second trig {source} val={middle} fall=1 targ {output} val={middle} {second}=1",
        f"meas tran {name}_slew_first {slew(first)}",
        f"meas tran {name}_slew_second {slew(second)}",
        f"meas tran {name}_level_first find {output} at=$edge_time",
        f"meas tran {name}_level_second find {output} at=$finish_time",
        f"meas tran {name}_supply_first integ i(vpwr_{name}) from={START:.6g} to=$edge_time",
        f"meas tran {name}_supply_second integ i(vpwr_{name}) from=$edge_time to=$finish_time",
        f"meas tran {name}_input_first integ i(vin_{name}) from={START:.6g} to=$edge_time",
        f"meas tran {name}_input_second integ i(vin_{name}) from=$edge_time to=$finish_time",
    ]


def _settled(instance, vdd, level):
    """The condition that an output has passed level of its swing after the second edge."""
    output = f"v(out_{instance.name}_{instance.arc.output})".lower()
    if instance.arc.positive:
        return f"when {output} < {vdd * (1 - level):.6g}"
    return f"when {output} > {vdd * level:.6g}"


def text(plan, netlists, models, slews, loads, step=STEP, settled=None):
    """The session's deck. With settled, a share of the swing, each transient stops at the first time
    step after the second edge at which every output has passed that share, and the measurements
    that reach past it are left empty."""
    corner = plan.corner
    vdd = corner.vdd
    lines = [
        f"* isthmus characterisation at {corner.name}",
        *spice.model_lines(models, corner.process),
        f".temp {corner.temperature:g}",
        # KLU gives the same figures as Sparse, the default, in about three quarters of the time
        ".options klu",
        f".param vdd={vdd:g} flip=0 ramp={slews[0] / (SLEW_HIGH - SLEW_LOW) * 1e-9:.6g} "
        f"edge=1e-9 load={loads[0] * 1e-12:.6g}",
    ]
    for cell in plan.cells:
        lines.append(f'.include "{netlists[cell.name].path.resolve()}"')
    lines += ["vhigh high 0 {vdd}", ""]

    nodesets = []
    for instance in plan.instances:
        cell = instance.cell
        name = instance.name
        label = instance.arc.label if instance.arc else f"static, {condition(instance.levels) or 'no inputs'}"
        lines.append(f"* {cell.name}, {label}")
        lines.append(f"vpwr_{name} vpwr_{name} 0 {{vdd}}")
        if instance.arc is not None:
            lines.append(f"vin_{name} in_{name} 0 pwl(0 {{flip*vdd}} {START:.6g} {{flip*vdd}} "
                         f"{{{START:.6g}+ramp}} {{vdd}} {{edge}} {{vdd}} {{edge+ramp}} 0)")
            lines.append(f"cload_{name} out_{name}_{instance.arc.output} 0 {{load}}".lower())
        else:
            levels = dict(instance.levels)
            for pin, function in cell.outputs.items():
                level = "{vdd}" if evaluate(function, levels) else "0"
                nodesets.append(f"v(out_{name}_{pin})={level}".lower())
        lines.append(f"x{name} {' '.join(_connections(instance, netlists[cell.name]))} {cell.name}")
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))

    # Leakage in both input levels, then the grid. The default gmin of 1e-12 S adds some pW to each
    # off path, more than the subthreshold current of a cell whose pfets are off, so the operating
    # points take a smaller one and the transients the default.
    # rusage prints ngspice's elapsed time, here that of reading the deck and the models, and after
    # each transient its time steps and seconds
    lines += ["", ".control", "rusage", "set num_threads=1", f"option gmin={LEAKAGE_GMIN:g}"]
    for flip in (0, 1):
        if flip:
            lines += ["alterparam flip = 1", "reset"]
        lines += ["op", f'echo "{LEAKAGE_BEGIN} {flip}"']
        for instance in plan.instances:
            lines += [f"let {instance.name}_leakage = i(vpwr_{instance.name})", f"print {instance.name}_leakage"]
        lines.append(f'echo "{LEAKAGE_END} {flip}"')
    lines += [f"option gmin={TRANSIENT_GMIN:g}", "alterparam flip = 0"]

    measured = [instance for instance in plan.instances if instance.arc is not None]
    lines.append(f"foreach slew {' '.join(f'{slew * 1e-9:.6g}' for slew in slews)}")
    lines.append(f"  foreach load {' '.join(f'{load * 1e-12:.6g}' for load in loads)}")
    lines += [
        f"    let ramp = $slew / {SLEW_HIGH - SLEW_LOW:g}",
        f"    let hold = {HOLD_BASE:g} + $load * {HOLD_PER_FARAD:g}",
    ]
    least = settle(plan.cells)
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
        "    set edge_time = \"$&edge\"",
        "    set finish_time = \"$&finish\"",
        "    alterparam ramp = $&ramp",
        "    alterparam edge = $&edge",
        "    alterparam load = $load",
        "    reset",
    ]
    if settled is not None:
        # The time condition sets a breakpoint, which falls on the input's corner at edge, because
        # both take edge's printed value. A breakpoint anywhere else would change the time steps.
        conditions = " ".join(_settled(instance, vdd, settled) for instance in measured)
        lines.append(f"    stop when time > $edge_time {conditions}")
    lines += [
        "    tran $&step $&stop",
        "    rusage tranpoints trantime",
        f'    echo "{POINT_BEGIN} $slew $load"',
    ]
    for instance in measured:
        lines += ["    " + line for line in _measurements(instance, vdd)]
    if settled is not None:
        lines += ["    let run_end = time[length(time) - 1]", "    print run_end", "    delete all"]
    lines += [
        f'    echo "{POINT_END} $slew $load"',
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
