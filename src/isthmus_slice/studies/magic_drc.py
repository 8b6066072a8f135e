"""Magic's full DRC of a layout on its hierarchy as read and on a flattened copy, compared rule by rule."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..gds import LayoutError, Target, add_layout_arguments, chosen_targets, exit_with, read_top
from .project import ProjectError, linked_project

SCRIPT = Path(__file__).with_name("magic_drc.tcl")
STYLE = "drc(full)"
# Past the longest rule distance that our layers can meet, 15 um for LU.2 and LU.3
MARGIN_UM = 20
# Passes of drc check on a hierarchy before its counts must have settled
PASSES = 5

# signoff's abutment check, run in a project folder of its own
CONFIG = Path("signoff/isthmus.toml")
LINKED = ("lef", "build/gds", "signoff/isthmus.limits.toml")
ARRAY = Path("build/signoff/isthmus/abutment/placed.gds")

TOTAL_LINE = re.compile(r"Total DRC errors found: (\d+)")
CELL_LINE = re.compile(r"Cell \S+ has (\d+ error tiles|just one error tile)\.")
TILES_LINE = re.compile(r"@@tiles (\S+) (\d+)")
WHY_LINE = re.compile(r"@@why \{(\S+ \S+ \S+ \S+)\} (.+)")
HELD_LINE = re.compile(r"@@heldwhy (\S+) \{(\S+ \S+ \S+ \S+)\} (.+)")
RULE = re.compile(r"(.*\S)\s*\(([^()]*[^()\s][^()]*)\)")
PASSES_LINE = re.compile(r"@@passes (\d+)")
VERSION = re.compile(r"Magic (\S+) revision (\d+)")


class MagicError(RuntimeError):
    pass


def rule_name(why):
    """The kit's rule name at the end of one of Magic's why strings, such as li.5."""
    match = RULE.fullmatch(why.strip())
    if match is None:
        raise MagicError(f"drc why gave {why!r}, which ends in no rule name")
    return match.group(2).strip()


# One Magic session

@dataclass
class Run:
    total: int
    rules: Counter
    whys: dict
    held: dict
    held_rules: dict
    passes: int = 1
    version: str = ""
    seconds: float = 0.0


def parse(text, top, flattened=False):
    """The counts of one session from Magic's output."""
    lines = text.splitlines()
    ours = [line for line in lines if line.startswith("@@")]
    for line in ours:
        if line.startswith("@@error"):
            raise MagicError(f"Magic stopped: {line[len('@@error'):].strip()}")
    if "@@finished" not in ours:
        raise MagicError("Magic ended without the script's closing line")

    style = [line[len("@@style "):] for line in ours if line.startswith("@@style ")]
    if style != [STYLE]:
        raise MagicError(f"the DRC style is {', '.join(style) or 'unknown'}, not {STYLE}")

    # drc count total
    if lines.count("@@count") != 1 or lines.count("@@counted") != 1:
        raise MagicError("the output of drc count total is missing")
    section = lines[lines.index("@@count") + 1:lines.index("@@counted")]
    if not section or TOTAL_LINE.fullmatch(section[-1]) is None:
        raise MagicError("drc count total printed no total")
    for line in section[:-1]:
        if CELL_LINE.fullmatch(line) is None:
            raise MagicError(f"cannot read {line!r} in the output of drc count total")
    total = int(TOTAL_LINE.fullmatch(section[-1]).group(1))

    # Tiles, rules and subcells
    tiles, rules, whys, held_rules, passes = {}, Counter(), {}, {}, []
    for line in ours:
        if line in ("@@count", "@@counted", "@@finished") or line.startswith("@@style "):
            continue
        if match := PASSES_LINE.fullmatch(line):
            passes.append(int(match.group(1)))
        elif match := TILES_LINE.fullmatch(line):
            tiles[match.group(1)] = int(match.group(2))
        elif match := WHY_LINE.fullmatch(line):
            _box(match.group(1), line)
            rule = rule_name(match.group(2))
            rules[rule] += 1
            whys.setdefault(rule, set()).add(match.group(2).strip())
        elif match := HELD_LINE.fullmatch(line):
            _box(match.group(2), line)
            held_rules.setdefault(match.group(1), Counter())[rule_name(match.group(3))] += 1
        else:
            raise MagicError(f"cannot read {line!r}")

    # The printed total against the top cell's own tiles, which plain drc count misses
    top_tiles = tiles.pop(top, 0)
    if total != top_tiles:
        raise MagicError(f"drc count total reads {total}, but drc listall count finds {top_tiles} "
                         f"error tiles in {top}")
    # In a hierarchy, drc why also names errors that Magic holds in subcells alone
    if flattened and (total == 0) != (not rules):
        raise MagicError(f"drc count total reads {total}, but drc why names {sum(rules.values())} errors")
    for cell in held_rules:
        if cell not in tiles:
            raise MagicError(f"drc why names errors in {cell}, which drc listall count does not list")

    if len(passes) != 1:
        raise MagicError("the number of passes of drc check is missing")
    version = VERSION.search(text)
    return Run(total, rules, whys, tiles, held_rules, passes[0],
               f"{version[1]} revision {version[2]}" if version else "")


def _box(text, line):
    try:
        [float(value) for value in text.split()]
    except ValueError:
        raise MagicError(f"cannot read the area in {line!r}") from None


def tcl_word(value):
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise MagicError(f"cannot pass {text!r} to Magic")
    return "{" + text + "}"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the kit's Magic setup can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"{path} does not exist")
    return path


def run_magic(layout, top, folder, flattened=False):
    """One Magic session on one GDS, with its script and log in folder."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(f"set layout {tcl_word(Path(layout).resolve())}\nset top {tcl_word(top)}\n"
                      f"set margin {MARGIN_UM}um\nset limit {PASSES}\nsource {tcl_word(SCRIPT)}\n")
    start = time.monotonic()
    completed = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                               cwd=folder, stdin=subprocess.DEVNULL, capture_output=True)
    seconds = time.monotonic() - start
    stdout = completed.stdout.decode(errors="replace")
    (folder / "magic.log").write_text(stdout + completed.stderr.decode(errors="replace"))
    if completed.returncode < 0:
        raise MagicError(f"Magic was killed by signal {-completed.returncode} (log in {folder / 'magic.log'})")
    if completed.returncode != 0:
        raise MagicError(f"Magic exited with status {completed.returncode} (log in {folder / 'magic.log'})")
    try:
        run = parse(stdout, top, flattened)
    except MagicError as error:
        raise MagicError(f"{error} (log in {folder / 'magic.log'})") from None
    run.seconds = seconds
    return run


# Both runs of one layout

@dataclass
class Result:
    name: str
    path: Path
    hierarchical: Run
    flattened: Run

    def rows(self):
        """(rule, hierarchical, flattened) for the total and for every rule that either run names."""
        first, second = self.hierarchical, self.flattened
        names = sorted(set(first.rules) | set(second.rules), key=_rule_order)
        return [("drc count total", first.total, second.total)] + \
               [(name, first.rules[name], second.rules[name]) for name in names]

    def differences(self):
        return [row for row in self.rows() if row[1] != row[2]]

    def why(self, rule):
        """Magic's text for a rule, without the rule's name, or "" for the total."""
        texts = self.hierarchical.whys.get(rule, set()) | self.flattened.whys.get(rule, set())
        return "; ".join(sorted(RULE.fullmatch(text).group(1) for text in texts))


def _rule_order(name):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part) for part in re.split(r"(\d+)", name)]


def flattened_copy(layout, top, path):
    """The top cell flattened by KLayout, alone in a GDS of its own."""
    index = top.cell_index()
    layout.flatten(index, -1, True)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(index)
    layout.write(str(path), options)
    return path


def check(targets, out, workers=1):
    """A Result or an error for each target, in order. Each target's two sessions run side by side
    with the others' on up to workers cores."""
    out = Path(out)
    prepared, outcomes = [], [None] * len(targets)
    for number, target in enumerate(targets):
        try:
            layout, top = read_top(target.path, target.top)
            folder = out / (target.label or top.name).replace(" ", "_")
            if any(folder == other for _, _, _, other in prepared):
                raise LayoutError(f"{target.path}: a second layout with top cell {top.name}")
            shutil.rmtree(folder, ignore_errors=True)
            flat = flattened_copy(layout, top, folder / "flattened" / "flat.gds")
            prepared.append((number, top.name, flat, folder))
        except LayoutError as error:
            outcomes[number] = error

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = []
        for number, name, flat, folder in prepared:
            futures.append((number, name, pool.submit(run_magic, targets[number].path, name, folder / "hierarchical"),
                            pool.submit(run_magic, flat, name, folder / "flattened", True)))
        for number, name, first, second in futures:
            try:
                hierarchical, flattened = _outcome(first, "hierarchical"), _outcome(second, "flattened")
                label = targets[number].label
                outcomes[number] = Result(f"{label} ({name})" if label else name, targets[number].path,
                                          hierarchical, flattened)
            except MagicError as error:
                outcomes[number] = MagicError(f"{targets[number].path}: {error}")
    return outcomes


def _outcome(future, run):
    try:
        return future.result()
    except MagicError as error:
        raise MagicError(f"{run} run: {error}") from None
    except OSError as error:
        raise MagicError(f"{run} run: cannot start Magic ({error.strerror})") from None


# signoff's abutment array

def abutment_array(out, root=Path(".")):
    """The array that signoff's abutment check writes, from a run of that check alone in a project
    folder of its own under out, which links to the layouts and abstracts and holds a copy of the
    configuration. signoff empties build/signoff/isthmus on every run, so the run there is left alone."""
    root = Path(root).resolve()
    project = Path(out) / "project"
    try:
        text = (root / CONFIG).read_text()
    except OSError as error:
        raise MagicError(f"cannot read {root / CONFIG} ({error.strerror})") from None
    try:
        linked_project(root, project, LINKED, CONFIG, text)
    except ProjectError as error:
        raise MagicError(str(error)) from None
    try:
        completed = subprocess.run(["signoff", "run", str(CONFIG), "--only", "abutment"], cwd=project,
                                   stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise MagicError(f"cannot run signoff ({error.strerror})") from None
    (project / "abutment.log").write_text(completed.stdout + completed.stderr)
    # The array is checked whatever signoff's verdict on it, which signoff run gives again later.
    array = project / ARRAY
    if not array.is_file():
        raise MagicError(f"signoff's abutment check wrote no {ARRAY} (log in {project / 'abutment.log'})")
    return array


# Report

def summary(result):
    first, second = result.hierarchical, result.flattened
    named = ", ".join(f"{rule} {count}" for rule, count, _ in result.rows()[1:])
    text = (f"{result.name}: the runs agree on {_count(first.total, 'error tile')}"
            + (f" (drc why: {named})" if named else "")
            + f", hierarchical in {first.seconds:.1f} s and flattened in {second.seconds:.1f} s")
    if first.held:
        tiles = sum(first.held.values())
        text += f"; {_count(tiles, 'more tile')} held in {_count(len(first.held), 'subcell')} checked alone"
    return text


def report(outcomes, targets):
    lines = ["# Magic DRC, hierarchical against flattened", ""]
    versions = {outcome.hierarchical.version for outcome in outcomes if isinstance(outcome, Result)}
    lines += [f"Magic {', '.join(sorted(versions)) or 'of unknown version'}, {STYLE} of sky130A. Each layout is "
              "read from its GDS as it is, and again from a copy that KLayout flattened.", ""]
    for target, outcome in zip(targets, outcomes):
        if not isinstance(outcome, Result):
            lines += [f"## {target.path}", "", f"Not checked: {outcome}", ""]
            continue
        verdict = "disagree" if outcome.differences() else "agree"
        lines += [f"## {outcome.name}", "",
                  f"`{outcome.path}`: the runs {verdict}, in {outcome.hierarchical.seconds:.1f} s hierarchical "
                  f"and {outcome.flattened.seconds:.1f} s flattened.", "",
                  "| rule | hierarchical | flattened |", "|---|---|---|"]
        lines += [f"| {rule} | {first} | {second} |" for rule, first, second in outcome.rows()]
        lines.append("")
        if outcome.hierarchical.held:
            lines += ["Error tiles held in subcells from checking each alone, which neither count above holds "
                      "and which are not compared:", "", "| subcell | tiles | rules |", "|---|---|---|"]
            for cell, tiles in sorted(outcome.hierarchical.held.items()):
                rules = outcome.hierarchical.held_rules.get(cell, Counter())
                named = ", ".join(f"{rule} {count}" for rule, count in sorted(rules.items(),
                                                                              key=lambda item: _rule_order(item[0])))
                lines.append(f"| {cell} | {tiles} | {named or 'none named'} |")
            lines.append("")
    return "\n".join(lines)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.magic_drc",
                                     description="Compare Magic's DRC of layouts as read and flattened.")
    add_layout_arguments(parser)
    parser.add_argument("--abutment", action="store_true", help="the array of signoff's abutment check too")
    parser.add_argument("--out", default="build/magic", help="folder for the runs and report.md")
    parser.add_argument("--workers", type=int, default=1, help="Magic sessions at once")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        targets = chosen_targets(arguments)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    unread = []
    if arguments.abutment:
        try:
            targets.append(Target(abutment_array(out), label="abutment array"))
        except MagicError as error:
            print(f"error: {error}", file=sys.stderr)
            unread.append("abutment array")
    if not targets and not unread:
        print("error: no layouts to check", file=sys.stderr)
        return 2

    outcomes = check(targets, out, arguments.workers)
    differing = []
    for target, outcome in zip(targets, outcomes):
        if not isinstance(outcome, Result):
            print(f"error: {outcome}", file=sys.stderr)
            unread.append(target.label or target.top or str(target.path))
        elif outcome.differences():
            differing.append(outcome.name)
            for rule, first, second in outcome.differences():
                why = outcome.why(rule)
                why = f" ({why})" if why else ""
                print(f"{outcome.name}: {rule} hierarchical {first}, flattened {second}{why}")
        else:
            print(summary(outcome))
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(report(outcomes, targets))

    # Summary
    total = _count(len(targets) + (1 if "abutment array" in unread else 0), "layout")
    if unread:
        print(f"magic drc not run in {len(unread)} of {total} ({', '.join(unread)}), "
              f"the runs disagree in {len(differing)} of the others")
        return 2
    if differing:
        print(f"magic drc: the runs disagree in {len(differing)} of {total} ({', '.join(differing)})")
        return 1
    print(f"magic drc: the runs agree in {total}")
    return 0


if __name__ == "__main__":
    exit_with(main)
