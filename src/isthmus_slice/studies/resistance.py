import argparse
import heapq
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice, template as template_module
from .balance_check import CheckError, liberty_delays
from .project import ProjectError, linked_project
from ..characterise import liberty, runner
from ..characterise.library import CELLS, REFERENCE_LOAD, REFERENCE_SLEW, TIMED
from ..characterise.session import Failure

CONFIG = Path("signoff/isthmus.toml")
# What signoff extract reads besides the configuration
LINKED = ("cells", "lef", "verilog", "build/gds", "signoff/isthmus.limits.toml")
RC_SETTING = 'parasitics = "rc"'
C_SETTING = 'parasitics = "c"'
# The rc figures must equal the characteriser's tables within this, as signoff's arcs check asks
TABLE_TOLERANCE_PCT = 5.0
VARIANTS = ("c", "rc", "rc_ideal_inputs")


class StudyError(RuntimeError):
    pass


# Netlists

def _net(node):
    return node.split("__", 1)[0]


def _resistor(line, number):
    """(name, first node, second node, ohms) of a resistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "r":
        return None
    value = spice.finite(words[3]) if len(words) == 4 else None
    if value is None or value < 0:
        raise StudyError(f"line {number}: cannot read {line.strip()!r} as a resistor")
    return words[0], words[1], words[2], value


def resistors(text):
    """Each resistor in an extracted netlist."""
    found = [_resistor(line, number) for number, line in enumerate(text.splitlines(), 1)]
    return [resistor for resistor in found if resistor is not None]


def without_input_resistance(text, inputs):
    """The netlist with each input net one node again: its resistors dropped and its pieces renamed
    to the port, so that the input carries the capacitance of rc extraction and none of its resistance."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        resistor = _resistor(line, number)
        if resistor is not None:
            name, first, second, _ = resistor
            if _net(first) in inputs and _net(second) in inputs:
                if _net(first) != _net(second):
                    raise StudyError(f"{name} joins two inputs, {_net(first)} and {_net(second)}")
                continue
        words = line.split()
        if words and not words[0].startswith(("*", ".")):
            words = [words[0]] + [_net(word) if _net(word) in inputs else word for word in words[1:]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def path_resistance(text, start, ends):
    """The least resistance from a node to each of the given nodes through the resistors, in ohms."""
    graph = {}
    for _, first, second, value in resistors(text):
        graph.setdefault(first, []).append((second, value))
        graph.setdefault(second, []).append((first, value))
    if start not in graph:
        raise StudyError(f"no resistor touches {start}")
    distance = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        here, node = heapq.heappop(queue)
        if here > distance[node]:
            continue
        for other, value in graph[node]:
            if here + value < distance.get(other, float("inf")):
                distance[other] = here + value
                heapq.heappush(queue, (here + value, other))
    unreached = [end for end in ends if end not in distance]
    if unreached:
        raise StudyError(f"no resistive path from {start} to {', '.join(unreached)}")
    return {end: distance[end] for end in ends}


def gate_nodes(text, net):
    """Nodes of a net that are transistor gates, the third word of each X line."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "x" and _net(words[2]) == net:
            found.add(words[2])
    if not found:
        raise StudyError(f"no transistor gate is on net {net}")
    return sorted(found)


# Delays

@dataclass(frozen=True)
class Worst:
    rise: float
    fall: float


def worst(cell_result):
    """The slowest rise and the slowest fall delay over a cell's arcs, at the grid's first point, in s."""
    if not cell_result.arcs:
        raise StudyError(f"{cell_result.cell.name} has no arcs")
    rises = [result.tables["cell_rise"][0][0] for result in cell_result.arcs]
    falls = [result.tables["cell_fall"][0][0] for result in cell_result.arcs]
    return Worst(max(rises) * 1e-9, max(falls) * 1e-9)


def measure(corner, folders, work, models, min_width, ngspice):
    """One session for each set of netlists, the three side by side."""
    figures = {}
    cells = [CELLS[name] for name in TIMED]

    def run(variant):
        return runner.characterise_corner(corner, cells, runner.netlist_paths(cells, folders[variant]),
                                          Path(work) / variant, models, (REFERENCE_SLEW,), (REFERENCE_LOAD,),
                                          min_width, ngspice)

    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        runs = dict(zip(folders, pool.map(run, folders)))
    for variant, run_found in runs.items():
        for name, outcome in run_found.outcomes.items():
            if isinstance(outcome, Failure):
                raise StudyError(f"{variant}: {outcome.message}")
            figures[(variant, name)] = worst(outcome)
    return figures


def against_tables(figures, library_group):
    """The rc figures against the characteriser's tables at the same point, one problem per miss."""
    problems = []
    for name in TIMED:
        try:
            tables = Worst(*liberty_delays(library_group, name))
        except CheckError as error:
            problems.append(str(error))
            continue
        study = figures[("rc", name)]
        for edge in ("rise", "fall"):
            bench, table = getattr(study, edge), getattr(tables, edge)
            deviation = abs(table - bench) / bench * 100
            if deviation > TABLE_TOLERANCE_PCT:
                problems.append(f"{name}: the worst {edge} is {bench * 1e12:.2f} ps here and {table * 1e12:.2f} ps "
                                f"in the tables, {deviation:.1f}% apart (at most {TABLE_TOLERANCE_PCT:g}%)")
    return problems


# Extraction

def capacitance_only(text, config):
    """The configuration with the library's parasitics set to c. The blocks listed as cells of their
    own keep theirs, and only the library's cells are extracted here."""
    start = re.search(r"(?m)^\[library\][ \t]*$", text)
    if start is None:
        raise StudyError(f"{config} has no [library] table")
    following = re.search(r"(?m)^\[", text[start.end():])
    end = start.end() + following.start() if following else len(text)
    section = text[start.end():end]
    if section.count(RC_SETTING) != 1:
        raise StudyError(f"{config} must set {RC_SETTING} exactly once in its [library]")
    return text[:start.end()] + section.replace(RC_SETTING, C_SETTING) + text[end:]


def extract_capacitance_only(config, out, root=Path(".")):
    """Netlists from signoff extract with parasitics "c". signoff extract writes build/extracted under
    the folder it runs in, so it runs in a project folder of its own beside the output folder, which
    links to the layouts and views and holds a copy of the configuration that differs in that one line.
    The rc netlists in build/extracted are never touched, and other steps may read them meanwhile."""
    try:
        text = Path(config).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {config} ({error.strerror})") from None
    settings = capacitance_only(text, config)
    out = Path(out)
    project = out.parent / "project"
    try:
        linked_project(root, project, LINKED, CONFIG, settings)
    except ProjectError as error:
        raise StudyError(str(error)) from None
    _extract(CONFIG, project)
    out.mkdir(parents=True, exist_ok=True)
    for name in TIMED:
        shutil.copy(project / "build" / "extracted" / f"{name}.spice", out / f"{name}.spice")


def _extract(settings, folder):
    completed = subprocess.run(["signoff", "extract", str(settings), *TIMED], cwd=folder, capture_output=True,
                               text=True)
    if completed.returncode != 0:
        raise StudyError(f"signoff extract {settings} failed in {folder}: "
                         f"{(completed.stdout + completed.stderr).strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.studies.resistance")
    parser.add_argument("--extracted", default="build/extracted", help="the rc netlists of signoff extract")
    parser.add_argument("--lib", default="build/lib/isthmus__tt_025C_1v80.lib")
    parser.add_argument("--work", default="build/resistance")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    try:
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise StudyError("ngspice is not on the PATH")
        corner = spice.corners(spice.read_limits())[0]
        models = spice.model_library()
        min_width = template_module.load().devices.min_width
        extract_capacitance_only(CONFIG, work / "c")
        ideal = work / "rc_ideal_inputs"
        ideal.mkdir(parents=True, exist_ok=True)
        bridges = {}
        for name in TIMED:
            source = Path(arguments.extracted) / f"{name}.spice"
            try:
                text = source.read_text()
            except OSError as error:
                raise StudyError(f"cannot read {source} ({error.strerror})") from None
            inputs = set(CELLS[name].inputs)
            (ideal / f"{name}.spice").write_text(without_input_resistance(text, inputs))
            for pin in sorted(inputs):
                bridges[(name, pin)] = max(path_resistance(text, pin, gate_nodes(text, pin)).values())
        folders = {"c": work / "c", "rc": Path(arguments.extracted), "rc_ideal_inputs": ideal}
        figures = measure(corner, folders, work / "runs", models, min_width, ngspice)
        try:
            library_group = liberty.read(Path(arguments.lib).read_text())
        except OSError as error:
            raise StudyError(f"cannot read {arguments.lib} ({error.strerror})") from None
        problems = against_tables(figures, library_group)
    except (StudyError, spice.SpiceError, template_module.TemplateError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"Worst delay at {corner.name}, {REFERENCE_SLEW * 1000:g} ps and {REFERENCE_LOAD * 1000:g} fF, in ps")
    print(f"{'cell':18} {'edge':5} {'c':>7} {'rc':>7} {'change':>7} {'rc, inputs ideal':>17}")
    for name in TIMED:
        for edge in ("rise", "fall"):
            c, rc, ideal_figure = (getattr(figures[(variant, name)], edge) for variant in VARIANTS)
            print(f"{name:18} {edge:5} {c * 1e12:7.1f} {rc * 1e12:7.1f} {(rc - c) / c * 100:+6.1f}% "
                  f"{ideal_figure * 1e12:17.1f}")
    print("Resistance from each input pin to its farthest gate, in ohms")
    for (name, pin), value in bridges.items():
        print(f"{name:18} {pin:5} {value:7.0f}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
