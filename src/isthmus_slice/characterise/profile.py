# Where the time of one corner's characterisation goes
import argparse
import shutil
import sys
from pathlib import Path

from .. import spice
from .. import template as template_module
from . import deck, library, runner
from . import netlist as netlist_module
from .session import Failure


class ProfileError(RuntimeError):
    pass


def _run(corner, cells, netlists, folder, models, min_width, ngspice):
    paths = runner.netlist_paths(cells, netlists)
    run = runner.characterise_corner(corner, cells, paths, folder, models, library.SLEWS, library.LOADS, min_width,
                                     ngspice)
    failures = [outcome.message for outcome in run.outcomes.values() if isinstance(outcome, Failure)]
    if failures:
        raise ProfileError("; ".join(failures))
    if run.counter.sessions != 1:
        raise ProfileError(f"{len(cells)} cells took {run.counter.sessions} ngspice sessions, not one")
    return run.counter


def benches(corner, cell):
    """The benches a cell puts in every transient, its arcs and its static states."""
    stand_in = netlist_module.Netlist(cell.name, Path(cell.name), cell.pins + cell.supplies, 1)
    return len(deck.plan(corner, [(cell, stand_in)]).instances)


def report(corner, whole, alone, cells):
    """Lines of the profile from the counters of the whole session and of each cell's own."""
    lines = [
        f"Whole session: {whole.session_seconds:.1f} s, {whole.reading_seconds:.1f} s of it reading the deck and "
        f"models, {whole.transient_seconds:.1f} s in {whole.transients} transients of {whole.time_steps} time steps "
        f"({whole.transient_seconds / whole.time_steps * 1e3:.2f} ms a step), and "
        f"{whole.session_seconds - whole.reading_seconds - whole.transient_seconds:.1f} s in operating points, "
        f"resets and measurements",
        "",
        f"{'cell':18} {'benches':>7} {'session s':>9} {'reading s':>9} {'transient s':>11} {'s a bench':>9}",
    ]
    for cell in cells:
        counter = alone[cell.name]
        count = benches(corner, cell)
        lines.append(f"{cell.name:18} {count:7d} {counter.session_seconds:9.1f} {counter.reading_seconds:9.1f} "
                     f"{counter.transient_seconds:11.1f} {counter.transient_seconds / count:9.2f}")
    lines += ["", "Time steps of each transient, input slew (ns) down and load (fF) across",
              f"{'':>7}" + "".join(f"{load * 1000:>7g}" for load in library.LOADS)]
    for slew in library.SLEWS:
        row = []
        for load in library.LOADS:
            key = (f"{slew * 1e-9:.6g}", f"{load * 1e-12:.6g}")
            if key not in whole.effort:
                raise ProfileError(f"the whole session has no transient at {slew:g} ns and {load:g} pF")
            row.append(f"{whole.effort[key][0]:7d}")
        lines.append(f"{slew:>7g}" + "".join(row))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.characterise.profile")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", default="build/profile")
    arguments = parser.parse_args(argv)
    cells = list(library.CELLS.values())
    # Cells with no output have no transistor and so no bench
    benched = [cell for cell in cells if cell.outputs]
    try:
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise ProfileError("ngspice is not on the PATH")
        [corner] = spice.named(spice.corners(spice.read_limits()), [arguments.corner])
        models = spice.model_library()
        min_width = template_module.load().devices.min_width
        work = Path(arguments.work)
        whole = _run(corner, cells, arguments.netlists, work / "all", models, min_width, ngspice)
        alone = {cell.name: _run(corner, [cell], arguments.netlists, work / cell.name, models, min_width, ngspice)
                 for cell in benched}
        lines = report(corner, whole, alone, benched)
    except (ProfileError, spice.SpiceError, template_module.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    step = deck.STEP
    print(f"Characterisation at {corner.name}, the largest step {step.base * 1e12:g} ps plus "
          f"{step.per_farad * 1e-3:g} ps per fF or {step.base * 1e12:g} ps plus {step.per_slew * 1e3:g} ps per ns "
          f"of slew, whichever is larger")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
