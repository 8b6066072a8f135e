"""A layout read into Magic, saved as .mag, loaded again in a fresh session and written back to GDS,
then XORed with the original on the drawing layers that Magic must keep as they are."""

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import layers
from ..gds import LayoutError, Target, add_layout_arguments, chosen_targets, exit_with, read_top
from .magic_drc import MagicError, magicrc, tcl_word

SCRIPT = Path(__file__).with_name("round_trip.tcl")
STYLE = "gdsii"
COMPARED = ("diff", "tap", "poly", "li1", "met1")
# Places printed for each layer that changed
PLACES = 3


# Magic's two sessions

def run_stage(stage, layout, top, folder, output=None):
    """One Magic session of the trip, run in folder, with its script and log kept there."""
    try:
        return _stage(stage, layout, top, folder, output)
    except MagicError as error:
        raise MagicError(f"{stage}: {error}") from None


def _stage(stage, layout, top, folder, output):
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    script = folder / f"{stage}.tcl"
    script.write_text(f"set stage {stage}\nset layout {tcl_word(Path(layout).resolve())}\nset top {tcl_word(top)}\n"
                      f"set output {tcl_word(Path(output).resolve() if output else '')}\n"
                      f"source {tcl_word(SCRIPT)}\n")
    completed = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                               cwd=folder, stdin=subprocess.DEVNULL, capture_output=True)
    log = folder / f"{stage}.log"
    stdout = completed.stdout.decode(errors="replace")
    log.write_text(stdout + completed.stderr.decode(errors="replace"))
    where = f"(log in {log})"
    if completed.returncode < 0:
        raise MagicError(f"Magic was killed by signal {-completed.returncode} {where}")
    if completed.returncode != 0:
        raise MagicError(f"Magic exited with status {completed.returncode} {where}")
    ours = [line for line in stdout.splitlines() if line.startswith("@@")]
    for line in ours:
        if line.startswith("@@error"):
            raise MagicError(f"Magic stopped: {line[len('@@error'):].strip()} {where}")
    if "@@finished" not in ours:
        raise MagicError(f"Magic ended without the script's closing line {where}")
    if stage == "save":
        saved = [line.split(" ", 1)[1] for line in ours if line.startswith("@@saved ")]
        if top not in saved:
            raise MagicError(f"Magic saved no {top}.mag {where}")
        return saved
    style = [line[len("@@ostyle "):] for line in ours if line.startswith("@@ostyle ")]
    if style != [STYLE]:
        raise MagicError(f"the GDS output style is {', '.join(style) or 'unknown'}, not {STYLE} {where}")
    return style


# Comparison

@dataclass
class Layer:
    name: str
    original: float
    returned: float
    changed: float
    places: list


@dataclass
class Result:
    name: str
    path: Path
    layers: list
    left_out: list
    saved: list = field(default_factory=list)
    seconds: float = 0.0

    def changes(self):
        return [layer for layer in self.layers if layer.changed > 0]


def flat_region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def layer_name(number):
    for table, purpose in ((layers.DRAWING, ""), (layers.PIN, " pin"), (layers.LABEL, " label")):
        for name, found in table.items():
            if found == number:
                return name + purpose
    return f"{number[0]}/{number[1]}"


def um(value, dbu):
    return f"{value * dbu:.3f}"


def compare(original, returned, name, path):
    """The XOR of each compared layer, flattened and merged, and the names of the layers left out."""
    first, first_top = original
    second, second_top = returned
    # Magic may write another database unit, and the result is brought to the original's
    scale = kdb.ICplxTrans(second.dbu / first.dbu)
    found = []
    for layer in COMPARED:
        number = layers.DRAWING[layer]
        before = flat_region(first, first_top, number)
        after = flat_region(second, second_top, number).transformed(scale)
        difference = (before ^ after).merged()
        places = sorted((polygon.bbox() for polygon in difference.each()), key=lambda box: (box.left, box.bottom))
        found.append(Layer(layer, before.area() * first.dbu ** 2, after.area() * first.dbu ** 2,
                           difference.area() * first.dbu ** 2,
                           [f"({um(box.left, first.dbu)}, {um(box.bottom, first.dbu)})-"
                            f"({um(box.right, first.dbu)}, {um(box.top, first.dbu)})" for box in places]))
    compared = {layers.DRAWING[layer] for layer in COMPARED}
    present = set()
    for layout, top in (original, returned):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if not top.begin_shapes_rec(index).at_end():
                present.add((info.layer, info.datatype))
    # Layers left out, and which of them Magic gave back otherwise, for the report
    left_out = []
    for number in sorted(present - compared, key=layer_name):
        before = flat_region(first, first_top, number)
        after = flat_region(second, second_top, number).transformed(scale)
        left_out.append(layer_name(number) + (" (changed)" if not (before ^ after).is_empty() else ""))
    return Result(name, path, found, left_out)


def trip(target, out):
    """The round trip of one layout, in a folder of its own under out."""
    original = read_top(target.path, target.top)
    name = original[1].name
    folder = Path(out).resolve() / name
    shutil.rmtree(folder, ignore_errors=True)
    scratch = folder / "mag"
    scratch.mkdir(parents=True)
    written = folder / "returned.gds"
    start = time.monotonic()
    saved = run_stage("save", target.path, name, scratch)
    run_stage("write", target.path, name, scratch, written)
    seconds = time.monotonic() - start
    try:
        returned = read_top(written, name)
    except LayoutError as error:
        raise MagicError(f"Magic's GDS can't be read: {error}") from None
    result = compare(original, returned, name, target.path)
    result.saved, result.seconds = saved, seconds
    return result


def check(targets, out, workers=1):
    """A Result or an error for each target, in order."""
    def one(target):
        try:
            return trip(target, out)
        except (LayoutError, MagicError) as error:
            return MagicError(f"{target.path}: {error}")
        except OSError as error:
            return MagicError(f"{target.path}: cannot run Magic ({error.strerror})")

    # Each layout's runs go in a folder named by its top cell
    names = {}
    for target in targets:
        try:
            _, top = layout = read_top(target.path, target.top)
            names[target] = top.name
        except LayoutError:
            continue
    twice = {name for name in names.values() if list(names.values()).count(name) > 1}
    chosen = [target for target in targets if names.get(target) not in twice]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = dict(zip(chosen, pool.map(one, chosen)))
    return [done.get(target) or MagicError(f"{target.path}: a second layout with top cell {names[target]}")
            for target in targets]


# Report

def changed_line(result, layer):
    places = ", ".join(layer.places[:PLACES])
    more = f" and {len(layer.places) - PLACES} more" if len(layer.places) > PLACES else ""
    count = f"{len(layer.places)} place" + ("s" if len(layer.places) != 1 else "")
    return f"{result.name}: {layer.name} changed by {layer.changed:.6f} um2 in {count}: {places}{more}"


def report(outcomes, targets):
    lines = ["# GDS round trip through Magic", "",
             f"Each layout is read into Magic, saved as .mag, loaded in a fresh session and written with the "
             f"{STYLE} output style, then XORed with the original, flattened and merged, on "
             f"{', '.join(COMPARED)}.", ""]
    for target, outcome in zip(targets, outcomes):
        if not isinstance(outcome, Result):
            lines += [f"## {target.path}", "", f"Not compared: {outcome}", ""]
            continue
        verdict = "changed" if outcome.changes() else "came back unchanged"
        lines += [f"## {outcome.name}", "",
                  f"`{outcome.path}` {verdict} on the compared layers, in {outcome.seconds:.1f} s, with "
                  f"{len(outcome.saved)} cell{'s' if len(outcome.saved) != 1 else ''} saved as .mag.", "",
                  "| layer | original um2 | returned um2 | XOR um2 | places |", "|---|---|---|---|---|"]
        for layer in outcome.layers:
            lines.append(f"| {layer.name} | {layer.original:.6f} | {layer.returned:.6f} | {layer.changed:.6f} | "
                         f"{', '.join(layer.places[:PLACES]) or 'none'} |")
        lines += ["", f"Not compared: {', '.join(outcome.left_out) or 'no other layer'}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.round_trip",
                                     description="Round-trip layouts through Magic and XOR them with the originals.")
    add_layout_arguments(parser)
    parser.add_argument("--out", default="build/roundtrip", help="folder for the runs and report.md")
    parser.add_argument("--workers", type=int, default=1, help="layouts at once")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        targets = chosen_targets(arguments)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not targets:
        print("error: no layouts to compare", file=sys.stderr)
        return 2

    outcomes = check(targets, out, arguments.workers)
    unread, changed = [], []
    for target, outcome in zip(targets, outcomes):
        if not isinstance(outcome, Result):
            print(f"error: {outcome}", file=sys.stderr)
            unread.append(target.top or str(target.path))
        elif outcome.changes():
            changed.append(outcome.name)
            for layer in outcome.changes():
                print(changed_line(outcome, layer))
        else:
            print(f"{outcome.name}: unchanged on {', '.join(COMPARED)} in {outcome.seconds:.1f} s; "
                  f"not compared: {', '.join(outcome.left_out) or 'no other layer'}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(report(outcomes, targets))

    # Summary
    total = f"{len(targets)} layout" + ("s" if len(targets) != 1 else "")
    if unread:
        print(f"round trip not run on {len(unread)} of {total} ({', '.join(unread)}), "
              f"changed in {len(changed)} of the others")
        return 2
    if changed:
        print(f"round trip: changed in {len(changed)} of {total} ({', '.join(changed)})")
        return 1
    print(f"round trip: unchanged in {total}")
    return 0


if __name__ == "__main__":
    exit_with(main)
