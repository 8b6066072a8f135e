import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import template as template_module
from ..balance import imbalance
from ..spice import (KIT, LIMITS_PATH, MODEL_LIBRARY, ROOT, SPICEINIT, corners, model_library,
                     ngspice_version, read_limits)
from ..spice import SpiceError as SizingError

BUILD_FOLDER = ROOT / "build" / "sizing"

# Conditions of the balance bench in the library's limits
INPUT_SLEW = 50e-12
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
LOAD = 10e-15
BALANCE_SPEC = "inv_1_balance"

SWEEP_RATIOS = [1.5 + 0.125 * step for step in range(13)]

# Input edges far enough apart for the slowest stack at ss to settle
RISING_EDGE = 0.1e-9
FALLING_EDGE = 2.1e-9
STOP_TIME = 4.1e-9
TIME_STEP = 1e-12

START_MARK = "sizing point wp="
END_MARK = "sizing end wp="
DONE_MARK = "sizing done"


@dataclass(frozen=True)
class Structure:
    key: str
    title: str
    short: str


STRUCTURES = [
    Structure("inverter", "Inverter", "inverter"),
    Structure("pfet_stack", "Two-high pfet stack (NOR2-like)", "pfet stack"),
    Structure("nfet_stack", "Two-high nfet stack (NAND2-like)", "nfet stack"),
]


@dataclass(frozen=True)
class Delays:
    rise: float
    fall: float

    @property
    def imbalance(self):
        return imbalance(self.rise, self.fall)


# Figures

def within(value, limit):
    return value <= limit


def best_ratio(values):
    if not values:
        raise SizingError("no ratios to pick from")
    return min(sorted(values), key=lambda ratio: values[ratio])


def worst_over_corners(per_corner):
    tables = list(per_corner.values())
    if not tables or any(set(table) != set(tables[0]) for table in tables):
        raise SizingError("the corners do not cover the same ratios")
    return {ratio: max(table[ratio] for table in tables) for ratio in sorted(tables[0])}


# Library limits

def balance_limit(limits):
    for spec in limits.get("spec", []):
        if spec.get("name") == BALANCE_SPEC:
            return float(spec["max"])
    raise SizingError(f"the limits have no spec {BALANCE_SPEC}")


# Deck

def sweep_widths(template):
    unit = template.devices.nfet_unit_width
    return [round(ratio * unit, 6) for ratio in SWEEP_RATIOS]


def point_widths(template):
    widths = sweep_widths(template)
    chosen = template.devices.pfet_unit_width
    if chosen not in widths:
        widths.append(chosen)
    return widths


def _device(template, name, kind, drain, gate, source, width):
    devices = template.devices
    model = devices.nfet if kind == "n" else devices.pfet
    bulk = "0" if kind == "n" else "vdd"
    # A licon with its diffusion enclosure on both sides
    length = template.rules.licon_size + 2 * template.rules.licon_diff_enclosure
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={{{width}}} l={devices.length} "
            f"ad={{{width}*{length:g}}} as={{{width}*{length:g}}} "
            f"pd={{2*({width}+{length:g})}} ps={{2*({width}+{length:g})}}")


def _fingers(template, name, kind, drain, gate, source, width):
    return [_device(template, f"{name}{finger}", kind, drain, gate, source, width) for finger in "ab"]


def _probe(template, instance, kind):
    model = template.devices.nfet if kind == "n" else template.devices.pfet
    return f"@m.x{instance}.m{model}[w]"


# Each width is read back from the simulator, because an alterparam that ngspice ignores leaves the
# previous width in place and the sweep would go on without an error.
PROBES = {
    "inverter": {"p": "inverter_p", "n": "inverter_n"},
    "pfet_stack": {"p": "pfet_stack_outera", "n": "pfet_stack_n"},
    "nfet_stack": {"p": "nfet_stack_p", "n": "nfet_stack_outera"},
}


def deck_text(template, corner, widths, kit=KIT):
    for width in [template.devices.nfet_unit_width, *widths]:
        if width < template.devices.min_width:
            raise SizingError(
                f"width {width} is below devices.min_width {template.devices.min_width}, "
                f"where the kit's models have no bin")
    threshold = corner.vdd / 2
    ramp = INPUT_SLEW / (SLEW_HIGH - SLEW_LOW)
    source = (f"vinput in 0 pwl(0 0 {RISING_EDGE:.6g} 0 {RISING_EDGE + ramp:.6g} {corner.vdd:g} "
              f"{FALLING_EDGE:.6g} {corner.vdd:g} {FALLING_EDGE + ramp:.6g} 0)")
    lines = [
        f"* isthmus sizing sweep at {corner.name}",
        f".lib $PDK_ROOT/{kit}/{MODEL_LIBRARY} {corner.process}",
        f".temp {corner.temperature:g}",
        f".param wn={template.devices.nfet_unit_width} wp={widths[0]}",
        f"vsupply vdd 0 {corner.vdd:g}",
        source,
        "",
        "* Inverter",
        _device(template, "inverter_n", "n", "inverter", "in", "0", "wn"),
        _device(template, "inverter_p", "p", "inverter", "in", "vdd", "wp"),
        f"cinverter inverter 0 {LOAD:.6g}",
        "",
        "* Pfet stack, the input at the rail switching and the one at the output held on",
        *_fingers(template, "pfet_stack_outer", "p", "pfet_stack_middle", "in", "vdd", "wp"),
        *_fingers(template, "pfet_stack_inner", "p", "pfet_stack", "0", "pfet_stack_middle", "wp"),
        _device(template, "pfet_stack_n", "n", "pfet_stack", "in", "0", "wn"),
        f"cpfet_stack pfet_stack 0 {LOAD:.6g}",
        "",
        "* Nfet stack, the input at the rail switching and the one at the output held on",
        *_fingers(template, "nfet_stack_outer", "n", "nfet_stack_middle", "in", "0", "wn"),
        *_fingers(template, "nfet_stack_inner", "n", "nfet_stack", "vdd", "nfet_stack_middle", "wn"),
        _device(template, "nfet_stack_p", "p", "nfet_stack", "in", "vdd", "wp"),
        f"cnfet_stack nfet_stack 0 {LOAD:.6g}",
        "",
        ".control",
        "set num_threads=1",
        f"foreach width {' '.join(f'{width:.3f}' for width in widths)}",
        "  alterparam wp = $width",
        "  reset",
        f"  tran {TIME_STEP:.6g} {STOP_TIME:.6g}",
        f"  echo \"{START_MARK}$width\"",
    ]
    for structure in STRUCTURES:
        for kind, instance in PROBES[structure.key].items():
            vector = f"{structure.key}_{kind}fet_width"
            lines += [f"  let {vector} = {_probe(template, instance, kind)}", f"  print {vector}"]
    for structure in STRUCTURES:
        node = structure.key
        lines += [
            f"  meas tran {node}_fall trig v(in) val={threshold:g} rise=1 targ v({node}) val={threshold:g} fall=1",
            f"  meas tran {node}_rise trig v(in) val={threshold:g} fall=1 targ v({node}) val={threshold:g} rise=1",
        ]
    lines += [
        f"  echo \"{END_MARK}$width\"",
        "  destroy all",
        "end",
        f"echo \"{DONE_MARK}\"",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def write_deck(template, corner, widths, folder, kit=KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "sizing.spice"
    deck.write_text(deck_text(template, corner, widths, kit))
    return deck


# Output

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {name} = {text!r} is not a positive number")
    return value


def parse_output(path, template, widths):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{path}: cannot read ngspice output ({error.strerror})") from None

    expected = {f"{width:.3f}": width for width in widths}
    blocks = {}
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith(START_MARK):
            label = line[len(START_MARK):].strip()
            if current is not None:
                raise SizingError(f"{where}: point {label} starts inside point {current}")
            if label not in expected:
                raise SizingError(f"{where}: unexpected point wp={label}")
            if label in blocks:
                raise SizingError(f"{where}: point wp={label} appears twice")
            current = label
            blocks[label] = {}
        elif line.startswith(END_MARK):
            label = line[len(END_MARK):].strip()
            if label != current:
                raise SizingError(f"{where}: end of point wp={label} outside it")
            current = None
        elif line.strip() == DONE_MARK:
            done = True
        elif current is not None and line.strip():
            match = FIGURE.match(line)
            if not match:
                raise SizingError(f"{where}: unexpected line in point wp={current}: {line.strip()!r}")
            name, value = match.groups()
            if name in blocks[current]:
                raise SizingError(f"{where}: {name} appears twice in point wp={current}")
            blocks[current][name] = _number(value, name, where)

    if current is not None:
        raise SizingError(f"{path}: output ends inside point wp={current}")
    if not done:
        raise SizingError(f"{path}: ngspice did not finish the sweep")
    missing = sorted(set(expected) - set(blocks))
    if missing:
        raise SizingError(f"{path}: no results for wp={', '.join(missing)}")

    wn = template.devices.nfet_unit_width
    results = {}
    for label, figures in blocks.items():
        width = expected[label]
        where = f"{path}: point wp={label}"
        delays = {}
        for structure in STRUCTURES:
            for kind, drawn in (("p", width), ("n", wn)):
                name = f"{structure.key}_{kind}fet_width"
                if name not in figures:
                    raise SizingError(f"{where}: no {name}")
                # Widths come back in metres
                if not math.isclose(figures[name], drawn * 1e-6, rel_tol=1e-6):
                    raise SizingError(f"{where}: {name} is {figures[name]:g} m, expected {drawn} um")
            times = []
            for edge in ("rise", "fall"):
                name = f"{structure.key}_{edge}"
                if name not in figures:
                    raise SizingError(f"{where}: no measurement {name}")
                times.append(figures[name])
            delays[structure.key] = Delays(*times)
        results[width] = delays
    return results


# Runs

def run_corners(template, corner_list, widths, folder=BUILD_FOLDER, kit=KIT):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT", "")
    model_library(pdk_root, kit)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # One ngspice per corner, both at once
    started = []
    for corner in corner_list:
        corner_folder = Path(folder) / corner.name
        deck = write_deck(template, corner, widths, corner_folder, kit)
        output = corner_folder / "ngspice.out"
        with open(output, "w") as stream:
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=corner_folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        started.append((corner, process, output))

    for corner, process, output in started:
        process.wait()
    results = {}
    for corner, process, output in started:
        if process.returncode != 0:
            raise SizingError(f"ngspice at {corner.name} exited with {process.returncode}, see {output}")
        results[corner.name] = parse_output(output, template, widths)
    return results, ngspice_version(ngspice)


# Report

@dataclass
class Summary:
    corners: list
    limit: float
    unit_width: float
    chosen_width: float
    sweep_widths: list
    results: dict

    def ratio(self, width):
        return width / self.unit_width

    def sweep(self, structure, corner):
        return {ratio: self.results[corner][width][structure].imbalance
                for ratio, width in zip(SWEEP_RATIOS, self.sweep_widths)}

    def optimum(self, structure, corner=None):
        if corner is not None:
            return best_ratio(self.sweep(structure, corner))
        worst = worst_over_corners({name: self.sweep(structure, name) for name in self.corner_names})
        return best_ratio(worst)

    def worst(self, structure, ratio):
        return max(self.sweep(structure, name)[ratio] for name in self.corner_names)

    def chosen(self, structure, corner):
        return self.results[corner][self.chosen_width][structure]

    @property
    def corner_names(self):
        return [corner.name for corner in self.corners]


def sweep_table(summary):
    names = summary.corner_names
    header = ["Wp/Wn", "Wp (um)"] + [f"{structure.short} {name}" for structure in STRUCTURES
                                     for name in names]
    rows = []
    for width in sorted(summary.results[names[0]]):
        ratio = summary.ratio(width)
        mark = " (template)" if width == summary.chosen_width else ""
        row = [f"{ratio:.3f}{mark}", f"{width:.3f}"]
        for structure in STRUCTURES:
            for name in names:
                row.append(f"{summary.results[name][width][structure.key].imbalance:.1f}")
        rows.append(row)
    return header, rows


def optimum_table(summary):
    names = summary.corner_names
    header = ["Structure"] + [f"Best at {name}" for name in names] + ["Best over both", "Worst there (%)"]
    rows = []
    for structure in STRUCTURES:
        best = summary.optimum(structure.key)
        rows.append([structure.title]
                    + [f"{summary.optimum(structure.key, name):.3f}" for name in names]
                    + [f"{best:.3f}", f"{summary.worst(structure.key, best):.1f}"])
    return header, rows


def chosen_table(summary):
    header = ["Structure", "Corner", "Rise (ps)", "Fall (ps)", "Imbalance (%)", "Within"]
    rows = []
    for structure in STRUCTURES:
        for name in summary.corner_names:
            delays = summary.chosen(structure.key, name)
            value = delays.imbalance
            rows.append([structure.title, name, f"{delays.rise * 1e12:.1f}", f"{delays.fall * 1e12:.1f}",
                         f"{value:.1f}", "yes" if within(value, summary.limit) else "no"])
    return header, rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def plain(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    return "\n".join("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths))
                     for line in [header, *rows])


def verdicts(summary):
    lines = []
    for structure in STRUCTURES:
        figures = {name: summary.chosen(structure.key, name).imbalance for name in summary.corner_names}
        misses = [name for name, value in figures.items() if not within(value, summary.limit)]
        shown = ", ".join(f"{value:.1f}% at {name}" for name, value in figures.items())
        if misses:
            lines.append(f"{structure.title}: misses {summary.limit:g}% at {', '.join(misses)} ({shown}).")
        else:
            lines.append(f"{structure.title}: within {summary.limit:g}% at both corners ({shown}).")
    return lines


def result_text(summary, version, date, command):
    ratio = summary.ratio(summary.chosen_width)
    parts = [
        "# Sizing sweep",
        "",
        f"Run on {date} with {version} by `{command}`. Imbalance in percent, 50 ps input slew "
        f"(20% to 80%), {LOAD * 1e15:g} fF load, Wn = {summary.unit_width} um.",
        "",
        "## Imbalance per ratio",
        "",
        markdown(*sweep_table(summary)),
        "",
        "## Best ratio per structure",
        "",
        markdown(*optimum_table(summary)),
        "",
        f"## Template sizing, Wp/Wn = {summary.chosen_width}/{summary.unit_width} = {ratio:.3f}",
        "",
        markdown(*chosen_table(summary)),
        "",
        *verdicts(summary),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing.py")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    parser.add_argument("--limits", default=str(LIMITS_PATH))
    parser.add_argument("--out", default=str(BUILD_FOLDER))
    arguments = parser.parse_args(argv)
    try:
        template = template_module.load(arguments.template)
        limits = read_limits(arguments.limits)
        corner_list = corners(limits)
        limit = balance_limit(limits)
        widths = point_widths(template)
        results, version = run_corners(template, corner_list, widths, arguments.out)
    except (SizingError, template_module.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    summary = Summary(corner_list, limit, template.devices.nfet_unit_width,
                      template.devices.pfet_unit_width, sweep_widths(template), results)
    print("Imbalance (%) per Wp/Wn")
    print(plain(*sweep_table(summary)))
    print()
    print("Best Wp/Wn per structure")
    print(plain(*optimum_table(summary)))
    print()
    print(f"Template sizing, Wp/Wn = {summary.ratio(summary.chosen_width):.3f}")
    print(plain(*chosen_table(summary)))
    for line in verdicts(summary):
        print(line)
    result = Path(arguments.out) / "result.md"
    command = shlex.join([sys.executable, *sys.argv])
    result.write_text(result_text(summary, version, datetime.date.today().isoformat(), command))
    print(f"wrote {result}")
    return 0
