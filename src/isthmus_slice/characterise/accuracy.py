# The characteriser's time step against runs at a fine fixed step
import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from .. import template as template_module
from . import deck, fine, liberty, library, runner
from .session import Failure

# Corners of the characteriser's index grid, where its Liberty holds exactly what a session measured
SLEWS = (0.01, 0.05, 1.5)
LOADS = (0.0005, 0.01, 0.08)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TOLERANCE_PCT = 0.3
# xor3_1's twelve benches of 52 transistors take about 40 ms a time step at tt, and a fine run of
# one of its slow points would take over half an hour. It is left out of the comparison, and
# signoff/pending holds it open.
LEFT_OUT = ("isthmus__xor3_1",)
COMPARED = [name for name in library.TIMED if name not in LEFT_OUT]


class AccuracyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deviation:
    corner: str
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    fine: float
    characterised: float

    @property
    def percent(self):
        return abs(self.characterised - self.fine) / self.fine * 100

    def __str__(self):
        return (f"{self.corner} {self.cell} {self.arc} {self.table} at {self.slew:g} ns and {self.load * 1000:g} fF: "
                f"{self.characterised * 1000:.3f} ps in the Liberty, {self.fine * 1000:.3f} ps at the fine step, "
                f"{self.percent:.3f}% apart")


# Fine runs

def fine_runs(corners, cells, netlists, work, models, min_width, ngspice, workers):
    """One session for each corner and cell, side by side in run folders of their own, and a Liberty
    file of each corner's 3 by 3 delay and slew tables."""
    # Cells with more arcs first, so that the short sessions fill in at the end
    jobs = sorted(((corner, cell) for corner in corners for cell in cells),
                  key=lambda job: -len(library.arcs(job[1])))
    paths = runner.netlist_paths(cells, netlists)

    def run(job):
        corner, cell = job
        return runner.characterise_corner(corner, [cell], paths, Path(work) / corner.name / cell.name, models,
                                          SLEWS, LOADS, min_width, ngspice, deck.FINE_STEP, fine.text, fine.collect)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(run, jobs))
    written = []
    for corner in corners:
        own = [(cell, corner_run) for (job_corner, cell), corner_run in zip(jobs, runs) if job_corner is corner]
        outcomes = [corner_run.outcomes[cell.name] for cell, corner_run in own]
        for outcome in outcomes:
            if isinstance(outcome, Failure):
                raise AccuracyError(f"the fine run failed at {corner.name}: {outcome.message}")
        path = Path(work) / f"{liberty.library_name(corner)}.lib"
        path.write_text(liberty.timing_text(corner, outcomes, SLEWS, LOADS))
        steps = sum(corner_run.counter.time_steps for _, corner_run in own)
        seconds = sum(corner_run.counter.session_seconds for _, corner_run in own)
        print(f"{corner.name}: {len(own)} sessions of {steps} time steps in {seconds:.0f} s; wrote {path}")
        written.append(path)
    return written


# Comparison

def _label(pin, output, sense, when):
    return f"{pin} to {output}" + (f" when {when}" if when else "") + f" ({sense})"


def _groups(library_group, cell_name, where):
    group = library_group.child("cell", cell_name)
    if group is None:
        raise AccuracyError(f"{where} has no cell {cell_name}")
    found = {}
    for pin_group in group.children("pin"):
        for timing in pin_group.children("timing"):
            key = (timing.attribute("related_pin"), pin_group.arguments[0], timing.attribute("timing_sense"),
                   timing.attribute("when", ""))
            if key in found:
                raise AccuracyError(f"{where}: {cell_name} has the {_label(*key)} group twice")
            found[key] = timing
    return found


def deviations(corner_name, fine, characterised, cells=COMPARED):
    """Every delay and slew of the fine Liberty against the characteriser's at the same grid point."""
    found = []
    for cell_name in cells:
        fine_groups = _groups(fine, cell_name, "the fine Liberty")
        own_groups = _groups(characterised, cell_name, "the Liberty")
        if not fine_groups:
            raise AccuracyError(f"the fine Liberty has no timing group of {cell_name}")
        if set(fine_groups) != set(own_groups):
            raise AccuracyError(f"{cell_name}: the timing groups of the two Liberty files differ at {corner_name}")
        for key, fine_group in fine_groups.items():
            for name in TABLES:
                fine_table, own_table = fine_group.child(name), own_groups[key].child(name)
                if fine_table is None or own_table is None:
                    raise AccuracyError(f"{cell_name}: a {_label(*key)} group has no {name}")
                slews, loads, rows = liberty.table(fine_table)
                for row, slew in enumerate(slews):
                    for column, load in enumerate(loads):
                        value = liberty.lookup(own_table, slew, load)
                        if rows[row][column] <= 0:
                            raise AccuracyError(f"{cell_name}: the fine {name} of {_label(*key)} is "
                                                f"{rows[row][column]:g} at {slew:g} ns and {load:g} pF")
                        found.append(Deviation(corner_name, cell_name, _label(*key), name, slew, load,
                                               rows[row][column], value))
    return found


def worst(found):
    if not found:
        raise AccuracyError("nothing was compared")
    return max(found, key=lambda deviation: deviation.percent)


def misses(found):
    return [deviation for deviation in found if deviation.percent > TOLERANCE_PCT]


def _read(path):
    try:
        return liberty.read(Path(path).read_text())
    except OSError as error:
        raise AccuracyError(f"cannot read {path} ({error.strerror})") from None
    except liberty.LibertyError as error:
        raise AccuracyError(f"{path}: {error}") from None


def compare(corners, fine_folder, lib_folder):
    found = {}
    for corner in corners:
        name = f"{liberty.library_name(corner)}.lib"
        try:
            found[corner.name] = deviations(corner.name, _read(Path(fine_folder) / name),
                                            _read(Path(lib_folder) / name))
        except liberty.LibertyError as error:
            raise AccuracyError(f"{corner.name}: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.characterise.accuracy")
    parser.add_argument("action", choices=("run", "compare"))
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--fine", default="build/accuracy", help="run folders and the fine Liberty files")
    parser.add_argument("--lib", default="build/lib", help="folder of the characteriser's Liberty files")
    parser.add_argument("--workers", type=int, default=max(os.cpu_count() - 2, 1),
                        help="fine sessions at once, one thread each")
    arguments = parser.parse_args(argv)

    try:
        corners = spice.corners(spice.read_limits())
        if arguments.action == "run":
            ngspice = shutil.which("ngspice")
            if ngspice is None:
                raise AccuracyError("ngspice is not on the PATH")
            cells = [library.CELLS[name] for name in COMPARED]
            fine_runs(corners, cells, arguments.netlists, arguments.fine, spice.model_library(),
                      template_module.load().devices.min_width, ngspice, arguments.workers)
            return 0
        found = compare(corners, arguments.fine, arguments.lib)
        worst_found = {name: worst(values) for name, values in found.items()}
    except (AccuracyError, spice.SpiceError, template_module.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, values in found.items():
        print(f"{name}: {len(values)} delays and slews against the fine step, the worst {worst_found[name]}")
    print(f"not compared, open in signoff/pending: {', '.join(LEFT_OUT)}")
    failed = [deviation for values in found.values() for deviation in misses(values)]
    for deviation in failed:
        print(f"error: {deviation} (at most {TOLERANCE_PCT:g}%)", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
