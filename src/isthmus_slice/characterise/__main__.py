import argparse
import shutil
import sys
import time
from pathlib import Path

from .. import spice
from .. import template as template_module
from . import liberty, library, runner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.characterise")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="run folders, one per corner")
    parser.add_argument("--lef", default=str(library.LEF_FOLDER), help="folder of the cells' LEF, for areas")
    parser.add_argument("--cells", nargs="*", default=list(library.CELLS))
    parser.add_argument("--corners", nargs="+", help="corners of the limits by name, all of them by default")
    parser.add_argument("--limits", default=str(spice.LIMITS_PATH))
    parser.add_argument("--workers", type=int, default=1, help="ngspice sessions side by side")
    arguments = parser.parse_args(argv)

    try:
        cells = [library.CELLS[name] for name in arguments.cells]
    except KeyError as error:
        print(f"error: {error.args[0]} is not a cell of the library", file=sys.stderr)
        return 2
    ngspice = shutil.which("ngspice")
    try:
        if ngspice is None:
            raise spice.SpiceError("ngspice is not on the PATH")
        corners = spice.corners(spice.read_limits(arguments.limits))
        if arguments.corners is not None:
            corners = spice.named(corners, arguments.corners)
        models = spice.model_library()
        min_width = template_module.load().devices.min_width
    except (spice.SpiceError, template_module.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    began = time.monotonic()
    paths = runner.netlist_paths(cells, arguments.netlists)
    runs = runner.characterise(corners, cells, paths, arguments.work, models,
                               library.SLEWS, library.LOADS, min_width, ngspice, arguments.workers)
    seconds = time.monotonic() - began

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for run in runs:
        path = out / f"{liberty.library_name(run.corner)}.lib"
        try:
            path.write_text(liberty.text(run.corner, run.results, library.SLEWS, library.LOADS, arguments.lef))
        except library.CellError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        counter = run.counter
        print(f"{run.corner.name}: {len(run.results)} of {len(cells)} cells, {counter.transients} transients and "
              f"{counter.operating_points} operating points in {counter.sessions} ngspice "
              f"{'session' if counter.sessions == 1 else 'sessions'}; wrote {path}")
        if counter.sessions:
            print(f"{run.corner.name}: {counter.session_seconds:.0f} s in ngspice, {counter.reading_seconds:.1f} s of "
                  f"it reading the deck and models and {counter.transient_seconds:.0f} s in transients of "
                  f"{counter.time_steps} time steps")
        for failure in run.failures:
            failed = True
            print(f"error: {run.corner.name}: {failure.message}", file=sys.stderr)
    print(f"characterised {len(runs)} {'corner' if len(runs) == 1 else 'corners'} in {seconds:.0f} s of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
