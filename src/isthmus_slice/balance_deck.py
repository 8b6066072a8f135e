"""Writes the balance bench, benches/balance.sp, from the characteriser's cell list."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .balance import BALANCED, GAPS, measurement, stem
from .characterise.library import BODY_GROUND, BODY_POWER, CELLS, GROUND, POWER, arcs

COMMAND = "python -m isthmus_slice.balance_deck"
# Port order of every cell after its inputs, as in its .SUBCKT, and the nets that feed them
SUPPLY_PORTS = {GROUND: "0", BODY_GROUND: "0", BODY_POWER: "vpwr", POWER: "vpwr"}
SIDE_NETS = {0: "0", 1: "high"}

SLEW = "50p"
LOAD_PER_DRIVE = "10f"
# Times in s. The second and third edges wait beyond every stop until a pass places them.
FIRST = 0.2e-9
UNPLACED = 20e-9
STOPS = (1.5e-9, 3e-9, 8.5e-9)
STEP, LARGEST_STEP = "1p", "5p"

STARTS = ("low", "high")
OTHER = {"rise": "fall", "fall": "rise"}
EDGE_NAMES = ("first", "second", "third")


def nano(seconds):
    return f"{seconds * 1e9:g}n"


@dataclass(frozen=True)
class Instance:
    """One bench of an arc, its input starting low or high and switching three times."""
    arc: object
    start: str

    @property
    def name(self):
        return f"{stem(self.arc)}_{self.start}"

    @property
    def output(self):
        return f"{self.name}_{self.arc.output.lower()}"

    def edge(self, name):
        return f"{self.name}_{name}"

    def input_edge(self, number):
        """The direction of the input's first, second or third edge, numbered from 0."""
        first = "rise" if self.start == "low" else "fall"
        return first if number % 2 == 0 else OTHER[first]

    def output_edge(self, number):
        edge = self.input_edge(number)
        return edge if self.arc.positive else OTHER[edge]


def instances(cell_name):
    return [Instance(arc, start) for arc in arcs(CELLS[cell_name]) for start in STARTS]


def supplies(cell):
    return [port for port in SUPPLY_PORTS if port in cell.supplies]


def ports(cell_name):
    """The cell's ports in .SUBCKT order."""
    cell = CELLS[cell_name]
    return [*cell.inputs, *supplies(cell), *cell.outputs]


def nets(instance):
    """The nets that an instance ties to its cell's ports, in .SUBCKT order."""
    cell = CELLS[instance.arc.cell]
    side = dict(instance.arc.side)
    inputs = [instance.name if pin == instance.arc.pin else SIDE_NETS[side[pin]] for pin in cell.inputs]
    return [*inputs, *(SUPPLY_PORTS[port] for port in supplies(cell)), instance.output]


def source(instance):
    levels = ("0", "{vdd}") if instance.start == "low" else ("{vdd}", "0")
    points = [f"0 {levels[0]}"]
    for number, name in enumerate(EDGE_NAMES):
        before, after = levels[number % 2], levels[(number + 1) % 2]
        edge = instance.edge(name)
        points += [f"{{{edge}-ramp/2}} {before}", f"{{{edge}+ramp/2}} {after}"]
    return f"v{instance.name} {instance.name} 0 pwl({' '.join(points)})"


def cell_lines(cell_name):
    cell = CELLS[cell_name]
    load = "{load}" if cell.drive == 1 else f"{{{cell.drive}*load}}"
    lines = [f"* {cell_name}"]
    for instance in instances(cell_name):
        lines += [f".param {instance.edge('first')}={{first}} {instance.edge('second')}={{unplaced}} "
                  f"{instance.edge('third')}={{unplaced+1n}}",
                  source(instance),
                  f"x{instance.name} {' '.join(nets(instance))} {cell_name}",
                  f"c{instance.name} {instance.output} 0 {load}"]
    return lines + [""]


def count(number):
    """Which crossing in its direction the edge numbered from 0 is, for meas."""
    return number // 2 + 1


def delay(name, instance, number):
    """A meas of the delay from the input's edge to the output's edge that it gives."""
    return (f"meas tran {name} trig v({instance.name}) val=$&half {instance.input_edge(number)}={count(number)} "
            f"targ v({instance.output}) val=$&half {instance.output_edge(number)}={count(number)}")


def gap(name, instance, number):
    """A meas from the output's crossing on the edge before to the input's 50% crossing."""
    return (f"meas tran {name} trig v({instance.output}) val=$&half "
            f"{instance.output_edge(number - 1)}={count(number - 1)} "
            f"targ v({instance.name}) val=$&half {instance.input_edge(number)}={count(number)}")


def pass_lines(cells):
    """The three transients and their measurements, with the edges placed between them."""
    every = [instance for cell_name in cells for instance in instances(cell_name)]
    first, early, late = [], [], []
    placed_second, placed_third = [], []
    for instance in every:
        opening = measurement(instance.arc, instance.output_edge(0))
        following = measurement(instance.arc, instance.output_edge(1))
        # The imbalance and the pin spread take a rising input from the operating point and a falling
        # one after a rising one, as the characteriser times them
        timed = opening if instance.start == "low" else f"{opening}_first"
        first.append(delay(timed, instance, 0))
        early += [delay(f"{following}_early", instance, 1), gap(f"{following}_early_gap", instance, 1)]
        late += [delay(f"{opening}_late", instance, 2), gap(f"{opening}_late_gap", instance, 2)]
        if instance.start == "high":
            late.append(delay(opening, instance, 2))
        placed_second.append(f"alterparam {instance.edge('second')} = "
                             f"{{{instance.edge('first')} + $&{timed} + early}}")
        placed_third.append(f"alterparam {instance.edge('third')} = "
                            f"{{{instance.edge('second')} + $&{following}_early + late}}")
    return ["* reset starts ngspice's count of analysis time again, so each pass prints its own.",
            "",
            "* First edge of every instance from the operating point. A negative arc's output falls on the",
            "* input's rising edge.",
            f"tran {STEP} {nano(STOPS[0])} 0 {LARGEST_STEP}", *first, "rusage time", "",
            "* Second edge, 0.5 ns after the output's crossing on the first. The run takes the first pass's time",
            "* steps up to the earliest second edge, and each gap is measured in case a crossing moved after it.",
            *placed_second, "reset",
            f"tran {STEP} {nano(STOPS[1])} 0 {LARGEST_STEP}", *early, "rusage time", "",
            "* Third edge, 5 ns after the output's crossing on the second. A falling input's delay here is also",
            "* the one that the imbalance and the pin spread take.",
            *placed_third, "reset",
            f"tran {STEP} {nano(STOPS[2])} 0 {LARGEST_STEP}", *late, "rusage time"]


def deck(cells=BALANCED):
    lines = ["* Rise and fall balance and memory of the last edge of the logic cells, 50 ps input slew, 10 fF load "
             "per unit of drive",
             f"* Generated by {COMMAND} from the characteriser's cell list; do not edit.",
             "",
             "* Each input edge is a straight ramp of 50 ps from 20% to 80%, held in a .param as the time it",
             "* passes 50%. Each arc has an instance whose input starts low and one whose input starts high.",
             f".param slew={SLEW} ramp={{slew/0.6}} load={LOAD_PER_DRIVE} first={nano(FIRST)} "
             f"early={nano(GAPS['early'])} late={nano(GAPS['late'])} unplaced={nano(UNPLACED)}",
             "* Control-mode meas takes numbers, so the 50% level is handed to it as a vector",
             ".csparam half={vdd/2}",
             "",
             "vpwr vpwr 0 {vdd}",
             "vhigh high 0 {vdd}",
             ""]
    for cell_name in cells:
        lines += cell_lines(cell_name)
    lines += ["* KLU and a largest step of 5 ps. Against a largest step of 1 ps, both with KLU, no delay at ss",
              "* moved by more than 0.05 ps, and the run took 86 s in place of 295 s. Without KLU, the 1 ps run",
              "* took 1141 s.",
              ".options klu",
              "",
              ".control",
              *pass_lines(cells),
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("deck", help="where to write the deck, benches/balance.sp")
    arguments = parser.parse_args(argv)
    try:
        Path(arguments.deck).write_text(deck())
    except OSError as error:
        print(f"error: cannot write {arguments.deck} ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
