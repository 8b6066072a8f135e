import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import balance
from ..characterise import liberty
from ..characterise.library import (CELLS, REFERENCE_LOAD, REFERENCE_SLEW, CellError, arcs, condition, evaluate,
                                    states)

CELL = "isthmus__inv_1"
CORNER = "tt_025C_1v80"
CONFIG = "signoff/isthmus.toml"
# Where signoff sim leaves the bench's log for a corner
LOG = "build/signoff/isthmus.sim.balance/spec/balance/{corner}/run.log"

# Delays agree within 5%, as signoff's arcs check asks of a table, and the imbalance within 10% of
# the bench's. Swapping rise and fall moves each delay of inv_1 by its imbalance, about 13% at tt.
DELAY_TOLERANCE_PCT = 5.0
IMBALANCE_TOLERANCE_PCT = 10.0

# The two pin spreads come from ngspice on the same rc netlist, with the same ramp, at a grid point of
# the tables, so they differ only by the time step. inv_1's delays from the two agreed within 0.01 ps at
# tt. 1 ps is a fifth of the 5 ps limit. A pin left out moves the spread only by its distance from the
# next pin, which may be small, so a pin that either side lacks fails by name before the figures meet.
SPREAD_CELL = balance.SPREAD_CELL
SPREAD_TOLERANCE_PS = 1.0


class CheckError(RuntimeError):
    pass


def liberty_delays(library_group, cell_name, slew=REFERENCE_SLEW, load=REFERENCE_LOAD):
    """The slowest rise and fall delay over a cell's timing groups, interpolated at one point, in s."""
    paths = liberty.arc_delays(library_group, CELLS[cell_name], slew, load)
    if not paths:
        raise CheckError(f"{cell_name} has no timing groups in the Liberty")
    return max(path[3] for path in paths) * 1e-9, max(path[4] for path in paths) * 1e-9


def _deviation(value, reference):
    return abs(value - reference) / reference * 100


def compare(bench_rise, bench_fall, table_rise, table_fall):
    problems = []
    for edge, bench, table in (("rise", bench_rise, table_rise), ("fall", bench_fall, table_fall)):
        deviation = _deviation(table, bench)
        if deviation > DELAY_TOLERANCE_PCT:
            problems.append(f"the {edge} delay is {bench * 1e12:.2f} ps in the bench and {table * 1e12:.2f} ps "
                            f"in the tables, {deviation:.1f}% apart (at most {DELAY_TOLERANCE_PCT:g}%)")
    bench_figure = balance.imbalance(bench_rise, bench_fall)
    table_figure = balance.imbalance(table_rise, table_fall)
    deviation = _deviation(table_figure, bench_figure)
    if deviation > IMBALANCE_TOLERANCE_PCT:
        problems.append(f"the imbalance is {bench_figure:.2f}% in the bench and {table_figure:.2f}% in the "
                        f"tables, {deviation:.1f}% apart (at most {IMBALANCE_TOLERANCE_PCT:g}%)")
    return problems


# xor3_1's delays by pin and group of side states

@dataclass(frozen=True)
class PinDelays:
    pin: str
    count: int
    sides: frozenset
    bench: tuple
    table: tuple

    @property
    def merged(self):
        return sorted({balance.high_count(side) for side in self.sides} - {self.count})


def table_groups(library_group, cell_name=SPREAD_CELL, slew=REFERENCE_SLEW, load=REFERENCE_LOAD):
    """(pin, side states that its when allows, rise, fall) in s for each timing group of a cell."""
    cell = CELLS[cell_name]
    found = []
    for pin, output, when, rise, fall in liberty.arc_delays(library_group, cell, slew, load):
        if pin not in cell.inputs:
            raise CheckError(f"{cell.short}: a timing group of {output} has related pin {pin!r}, not an input")
        others = [other for other in cell.inputs if other != pin]
        try:
            sides = frozenset(side for side in states(others) if not when or evaluate(when, dict(side)))
        except CellError as error:
            raise CheckError(f"{cell.short}: the {pin} to {output} timing group: {error}") from None
        if not sides:
            raise CheckError(f"{cell.short}: the {pin} to {output} timing group's when {when!r} allows no state")
        found.append((pin, sides, rise * 1e-9, fall * 1e-9))
    return found


def pin_groups(values, timing, cell_name=SPREAD_CELL):
    """Each pin's worst rise and fall in each group of side states, from the bench and from the tables.

    A timing group whose when allows states of more than one group gives the slowest of them to each,
    so the bench's delay is taken over the same states."""
    cell = CELLS[cell_name]
    missing = [pin for pin in cell.inputs if not any(entry[0] == pin for entry in timing)]
    if missing:
        raise CheckError(f"{cell.short}: the Liberty has no timing group of pin {', '.join(missing)}")
    balance.check_pins(values, cell_name)
    found = []
    for count, pins in balance.side_groups(cell_name).items():
        for pin, members in pins.items():
            group_sides = {arc.side for arc in members}
            reaching = [entry for entry in timing if entry[0] == pin and entry[1] & group_sides]
            sides = frozenset().union(*(entry[1] for entry in reaching))
            unreached = sorted(group_sides - sides)
            if unreached:
                named = " or ".join(condition(side) for side in unreached)
                raise CheckError(f"{cell.short}: no timing group of pin {pin} allows {named}")
            covered = [arc for arc in arcs(cell) if arc.pin == pin and arc.side in sides]
            bench = tuple(balance.worst(values, [balance.measurement(arc, edge) for arc in covered])[1]
                          for edge in balance.EDGES)
            table = tuple(max(entry[index] for entry in reaching) for index in (2, 3))
            found.append(PinDelays(pin, count, sides, bench, table))
    return found


def spreads(found):
    """The pin spread from the bench and from the tables, each pin taking its worst edge in each group."""
    return tuple(balance.widest_spread(
        {count: {entry.pin: max(getattr(entry, side)) for entry in found if entry.count == count}
         for count in sorted({entry.count for entry in found})}) for side in ("bench", "table"))


def compare_pins(found):
    short = CELLS[SPREAD_CELL].short
    problems = []
    for entry in found:
        for edge, bench, table in zip(balance.EDGES, entry.bench, entry.table):
            deviation = _deviation(table, bench)
            if deviation > DELAY_TOLERANCE_PCT:
                problems.append(f"pin {entry.pin} with {balance.GROUPS[entry.count]}: the {edge} delay is "
                                f"{bench * 1e12:.2f} ps in the bench and {table * 1e12:.2f} ps in the tables, "
                                f"{deviation:.1f}% apart (at most {DELAY_TOLERANCE_PCT:g}%)")
    bench_spread, table_spread = spreads(found)
    apart = abs(table_spread.seconds - bench_spread.seconds) * 1e12
    if apart > SPREAD_TOLERANCE_PS:
        problems.append(f"the pin spread is {bench_spread.seconds * 1e12:.2f} ps in the bench "
                        f"({bench_spread.slowest} against {bench_spread.fastest}) and "
                        f"{table_spread.seconds * 1e12:.2f} ps in the tables ({table_spread.slowest} against "
                        f"{table_spread.fastest}), {apart:.2f} ps apart (at most {SPREAD_TOLERANCE_PS:g} ps)")
    return [f"{short}: {problem}" for problem in problems]


def check_spread(values, library_group):
    short = CELLS[SPREAD_CELL].short
    found = pin_groups(values, table_groups(library_group))
    bench_spread, table_spread = spreads(found)
    own, _, _ = balance.pin_spread(values)
    lines = [f"{short} at {CORNER}, {REFERENCE_SLEW * 1000:g} ps and {REFERENCE_LOAD * 1000:g} fF, "
             f"each pin's worst delay in each group of side states:"]
    for entry in found:
        lines.append(f"  {entry.pin} with {balance.GROUPS[entry.count]:<24}"
                     f"bench rise {entry.bench[0] * 1e12:7.2f} ps  fall {entry.bench[1] * 1e12:7.2f} ps  "
                     f"tables rise {entry.table[0] * 1e12:7.2f} ps  fall {entry.table[1] * 1e12:7.2f} ps")
    lines.append(f"  pin spread  bench {bench_spread.seconds * 1e12:6.2f} ps  "
                 f"tables {table_spread.seconds * 1e12:6.2f} ps")
    together = {}
    for entry in found:
        if entry.merged:
            together.setdefault(tuple(sorted([entry.count, *entry.merged])), set()).add(entry.pin)
    notes = []
    for counts, pins in together.items():
        names = sorted(pins)
        named = f"pin {names[0]}" if len(names) == 1 else f"pins {', '.join(names[:-1])} and {names[-1]}"
        groups = " and ".join(balance.GROUPS[count] for count in counts)
        notes.append(f"note: {short}: the tables give {named} one timing group for {groups}, so those groups "
                     f"are compared as one, each side taking the slowest of their states")
    if notes:
        notes.append(f"note: {short}: the bench's own pin spread, group by group, is {own.seconds * 1e12:.2f} ps")
    return lines, notes, compare_pins(found)


def check_inverter(values, library_group):
    short = CELLS[CELL].short
    bench_figure, (_, bench_rise), (_, bench_fall) = balance.cell_figure(values, CELL)
    table_rise, table_fall = liberty_delays(library_group, CELL)
    lines = [f"{short} at {CORNER}, {REFERENCE_SLEW * 1000:g} ps and {REFERENCE_LOAD * 1000:g} fF:",
             f"  bench   rise {bench_rise * 1e12:7.2f} ps  fall {bench_fall * 1e12:7.2f} ps  "
             f"imbalance {bench_figure:6.2f}%",
             f"  tables  rise {table_rise * 1e12:7.2f} ps  fall {table_fall * 1e12:7.2f} ps  "
             f"imbalance {balance.imbalance(table_rise, table_fall):6.2f}%"]
    problems = [f"{short}: {problem}" for problem in compare(bench_rise, bench_fall, table_rise, table_fall)]
    return lines, [], problems


def run_bench(corner):
    # signoff sim exits 1 while rows of cells not drawn yet go unmeasured, so the check stands on
    # a fresh log, which the old one is removed to ensure, and on the measurements it holds.
    log = Path(LOG.format(corner=corner))
    log.unlink(missing_ok=True)
    completed = subprocess.run(["signoff", "sim", CONFIG, "balance", "--corner", corner],
                               capture_output=True, text=True)
    if completed.returncode not in (0, 1) or not log.is_file():
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-3:]
        raise CheckError(f"signoff sim exited with {completed.returncode} and left no log at {log}: "
                         f"{' '.join(tail)}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.balance_check")
    parser.add_argument("--lib", default=f"build/lib/isthmus__{CORNER}.lib")
    parser.add_argument("--log", help="a bench log already run; without it, signoff sim runs the bench")
    arguments = parser.parse_args(argv)
    try:
        log = Path(arguments.log) if arguments.log else run_bench(CORNER)
        try:
            values = balance.read(log.read_text(errors="replace"))
        except OSError as error:
            raise CheckError(f"cannot read the bench's log {log} ({error.strerror})") from None
        try:
            library_group = liberty.read(Path(arguments.lib).read_text())
        except OSError as error:
            raise CheckError(f"cannot read {arguments.lib} ({error.strerror})") from None
    except (CheckError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    unchecked = failed = False
    for check, cell_name in ((check_inverter, CELL), (check_spread, SPREAD_CELL)):
        short = CELLS[cell_name].short
        try:
            lines, notes, problems = check(values, library_group)
        except (CheckError, balance.BalanceError, liberty.LibertyError) as error:
            print(f"error: {error}", file=sys.stderr)
            unchecked = True
            continue
        print("\n".join(lines + notes))
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        if not problems:
            print(f"{short}: the bench and the tables agree")
        failed = failed or bool(problems)
    return 2 if unchecked else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
