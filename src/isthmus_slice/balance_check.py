import argparse
import subprocess
import sys
from pathlib import Path

from . import balance
from .characterise import liberty
from .characterise.library import CELLS, REFERENCE_LOAD, REFERENCE_SLEW

CELL = "isthmus__inv_1"
CORNER = "tt_025C_1v80"
CONFIG = "signoff/isthmus.toml"
# Where signoff sim leaves the bench's log for a corner
LOG = "build/signoff/isthmus.sim.balance/spec/balance/{corner}/run.log"

# Delays agree within 5%, as signoff's arcs check asks of a table, and the imbalance within 10% of
# the bench's. Swapping rise and fall moves each delay of inv_1 by its imbalance, about 13% at tt.
DELAY_TOLERANCE_PCT = 5.0
IMBALANCE_TOLERANCE_PCT = 10.0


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
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.balance_check")
    parser.add_argument("--lib", default=f"build/lib/isthmus__{CORNER}.lib")
    parser.add_argument("--log", help="a bench log already run; without it, signoff sim runs the bench")
    arguments = parser.parse_args(argv)
    short = CELLS[CELL].short
    try:
        log = Path(arguments.log) if arguments.log else run_bench(CORNER)
        try:
            values = balance.read(log.read_text(errors="replace"))
        except OSError as error:
            raise CheckError(f"cannot read the bench's log {log} ({error.strerror})") from None
        bench_figure, (_, bench_rise), (_, bench_fall) = balance.cell_figure(values, CELL)
        try:
            library_group = liberty.read(Path(arguments.lib).read_text())
        except OSError as error:
            raise CheckError(f"cannot read {arguments.lib} ({error.strerror})") from None
        table_rise, table_fall = liberty_delays(library_group, CELL)
        problems = compare(bench_rise, bench_fall, table_rise, table_fall)
    except (CheckError, balance.BalanceError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{short} at {CORNER}, {REFERENCE_SLEW * 1000:g} ps and {REFERENCE_LOAD * 1000:g} fF:")
    print(f"  bench   rise {bench_rise * 1e12:7.2f} ps  fall {bench_fall * 1e12:7.2f} ps  "
          f"imbalance {bench_figure:6.2f}%")
    print(f"  tables  rise {table_rise * 1e12:7.2f} ps  fall {table_fall * 1e12:7.2f} ps  "
          f"imbalance {balance.imbalance(table_rise, table_fall):6.2f}%")
    for problem in problems:
        print(f"error: {short}: {problem}", file=sys.stderr)
    if not problems:
        print(f"{short}: the bench and the tables agree")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
