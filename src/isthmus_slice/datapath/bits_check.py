"""A second simulation of the bits bench's X[i] figures: the slowest and the fastest bit of its widest
X spread, run again at one corner with a deck and a reader of its own, the delays taken from the
waveforms that ngspice writes."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice

CELL = "isthmus_datapath"
DRIVER = "isthmus__buf_2"
# The bench's conditions, which this check must repeat to compare with it: the driver, 10 fF on
# every output, a 50 ps ramp from 20% to 80% on the driver's input, and four edges per session
LOAD_F = 10e-15
RAMP_S = 50e-12 / 0.6
FIRST_S = 0.5e-9
APART_S = 2.5e-9
STEP_S = 10e-12
# (input, rises, output edge) in the bench's order. A[i] moves with B[i] low and B[i] with A[i] high.
EDGES = (("A", True, "rise"), ("B", True, "fall"), ("B", False, "rise"), ("A", False, "fall"))
# Agreement that a factor of two in a skew of a few ps, or a rise and fall swapped, would break
DELAY_TOLERANCE_PS = 0.5
DELAY_TOLERANCE_PCT = 0.5
SKEW_TOLERANCE_PS = 0.5
SKEW_TOLERANCE_PCT = 10.0
IMBALANCE_TOLERANCE = 1.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
HEADER = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


class CheckError(RuntimeError):
    pass


# The bench's side

@dataclass
class Bench:
    figures: dict
    # {(input, bit, edge): ps} of X
    delays: dict


def read_bench(folder):
    """The figures that the bench printed and its table of X delays, from its run folder."""
    folder = Path(folder)
    log, table = folder / "command.log", folder / "bits.csv"
    for path in (log, table):
        if not path.is_file():
            raise CheckError(f"{path}: no such file; run the bench first")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"{log}: unreadable figure {line.strip()!r}") from None
    for key in ("x_skew_ps", "x_worst_bit", "x_best_bit"):
        if key not in figures:
            raise CheckError(f"{log}: the bench printed no {key}")
    delays = {}
    with table.open() as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["input", "bit", "output", "edge", "delay_ps"]:
        raise CheckError(f"{table}: not the bench's table")
    for row in rows[1:]:
        try:
            port, bit, output, edge, value = row
            if output == "X":
                delays[port, int(bit), edge] = float(value)
        except ValueError:
            raise CheckError(f"{table}: unreadable row {row}") from None
    return Bench(figures, delays)


# The second simulation

def pins(netlist_text, cell):
    for found, ports in HEADER.findall(netlist_text):
        if found == cell:
            return ports.split()
    raise CheckError(f"no .subckt {cell} in the netlists")


def waveform(bit, port):
    times, levels, level = [0.0], [0.0], 0.0
    if bit is not None:
        for index, (edge_port, rises, _) in enumerate(EDGES):
            if edge_port == port:
                at = FIRST_S + index * APART_S
                times += [at, at + RAMP_S]
                levels += [level, 1.0 if rises else 0.0]
                level = levels[-1]
    return " ".join(f"{time:.6e} {{vdd*{value:g}}}" for time, value in zip(times, levels))


def second_deck(bit, corner, netlists, netlist_text, data, width=8):
    driver, macro = pins(netlist_text, DRIVER), pins(netlist_text, CELL)
    supplies = {"VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply"}
    text = [f"* second simulation of X[{bit}] for the bits bench",
            *spice.model_lines(spice.model_library(), corner.process),
            f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    text += [f'.include "{path}"' for path in netlists]
    text += [".options klu", "vsupply supply 0 {vdd}"]
    for port in "AB":
        for index in range(width):
            shape = waveform(bit if index == bit else None, port)
            text.append(f"vsource_{port}{index} drive_{port}{index} 0 pwl({shape})")
            nodes = supplies | {"A": f"drive_{port}{index}", "X": f"in_{port}{index}"}
            text.append(f"xbuffer_{port}{index} {' '.join(nodes[pin] for pin in driver)} {DRIVER}")
    nodes = {"VGND": "0", "VPWR": "supply", "PAR": "out_par", "EQ": "out_eq", "GT": "out_gt"}
    nodes |= {f"{port}[{index}]": f"in_{port}{index}" for port in "AB" for index in range(width)}
    nodes |= {f"X[{index}]": f"out_x{index}" for index in range(width)}
    text.append(f"xmacro {' '.join(nodes[pin] for pin in macro)} {CELL}")
    for node in [f"out_x{index}" for index in range(width)] + ["out_par", "out_eq", "out_gt"]:
        text.append(f"cout_{node} {node} 0 {LOAD_F:g}")
    stop = FIRST_S + len(EDGES) * APART_S
    text += [".control", f"tran 1p {stop:.6e} 0 {STEP_S:g}",
             f"wrdata {data} v(drive_A{bit}) v(drive_B{bit}) v(out_x{bit})", ".endc", ".end", ""]
    return "\n".join(text)


def read_waveforms(path):
    """Time and the three voltages from ngspice's wrdata table, which repeats time before each."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise CheckError(f"{path}: unreadable line {line!r}") from None
        if len(values) != 6:
            raise CheckError(f"{path}: {len(values)} columns, not 6")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise CheckError(f"{path}: no waveform")
    return rows


def crossing(rows, column, level, rising, after):
    """The first time after the given time at which a column crosses the level in the given sense."""
    for (t0, *v0), (t1, *v1) in zip(rows, rows[1:]):
        if t1 <= after:
            continue
        a, b = v0[column], v1[column]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t0 + (level - a) * (t1 - t0) / (b - a)
    raise CheckError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:.3e} s")


def delays_from(rows, vdd):
    """{(input, edge): ps} of X from the waveforms of one bit's session."""
    half, found = vdd / 2, {}
    for index, (port, rises, edge) in enumerate(EDGES):
        after = FIRST_S + index * APART_S - 10e-12
        start = crossing(rows, 0 if port == "A" else 1, half, rises, after)
        end = crossing(rows, 2, half, edge == "rise", after)
        found[port, edge] = (end - start) * 1e12
    return found


def simulate(bit, corner, netlists, work):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spice.SPICEINIT)
    text = "".join(Path(path).read_text() for path in netlists)
    data = work / f"x{bit}.txt"
    data.unlink(missing_ok=True)
    deck = work / f"x{bit}.sp"
    deck.write_text(second_deck(bit, corner, [Path(path).resolve() for path in netlists], text, data.name))
    completed = subprocess.run([ngspice, "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / f"x{bit}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not data.is_file():
        raise CheckError(f"ngspice failed on X[{bit}] (log in {work / f'x{bit}.log'})")
    return delays_from(read_waveforms(data), corner.vdd)


# Comparison

def imbalance(delays):
    rise = max(value for (_, edge), value in delays.items() if edge == "rise")
    fall = max(value for (_, edge), value in delays.items() if edge == "fall")
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def compare(bench, second):
    """Problems where the second simulation's X delays of the worst and best bit, their skew or
    their imbalance differ from the bench's by more than the tolerances."""
    problems = []
    worst, best = int(bench.figures["x_worst_bit"]), int(bench.figures["x_best_bit"])
    for bit in (worst, best):
        if bit not in second:
            raise CheckError(f"the second simulation has no X[{bit}]")
        for (port, edge), value in sorted(second[bit].items()):
            theirs = bench.delays.get((port, bit, edge))
            if theirs is None:
                raise CheckError(f"the bench's table has no delay from {port}[{bit}] to X[{bit}] {edge}")
            allowed = DELAY_TOLERANCE_PS + DELAY_TOLERANCE_PCT / 100 * theirs
            if abs(value - theirs) > allowed:
                problems.append(f"{port}[{bit}] to X[{bit}] {edge}: {value:.2f} ps here, {theirs:.2f} ps in the bench")
        ours = imbalance(second[bit])
        theirs = imbalance({(port, edge): value for (port, index, edge), value in bench.delays.items() if index == bit})
        if abs(ours - theirs) > IMBALANCE_TOLERANCE:
            problems.append(f"X[{bit}] imbalance: {ours:.2f}% here, {theirs:.2f}% in the bench")
    skews = {key: second[worst][key] - second[best][key] for key in second[worst]}
    ours = max(skews.values())
    theirs = bench.figures["x_skew_ps"]
    if abs(ours - theirs) > SKEW_TOLERANCE_PS + SKEW_TOLERANCE_PCT / 100 * abs(theirs):
        problems.append(f"X skew between bits {worst} and {best}: {ours:.2f} ps here, {theirs:.2f} ps in the bench")
    return problems, ours


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.datapath.bits_check")
    parser.add_argument("--bench", required=True, help="the bench's run folder at the corner")
    parser.add_argument("--netlist", action="append", default=[],
                        help="extracted netlists of the macro and the driver (default: the bench's own cells.spice)")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)
    try:
        corner = spice.named(spice.corners(spice.read_limits()), [arguments.corner])[0]
        bench = read_bench(arguments.bench)
        worst, best = int(bench.figures["x_worst_bit"]), int(bench.figures["x_best_bit"])
        netlists = arguments.netlist or [str(Path(arguments.bench) / "cells.spice")]
        with ThreadPoolExecutor(2) as pool:
            runs = {bit: pool.submit(simulate, bit, corner, netlists, Path(arguments.work) / f"bit{bit}")
                    for bit in sorted({worst, best})}
            second = {bit: run.result() for bit, run in runs.items()}
        problems, skew = compare(bench, second)
    except (CheckError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for bit, found in sorted(second.items()):
        print(f"X[{bit}]: " + ", ".join(f"{port} {edge} {value:.2f} ps" for (port, edge), value in sorted(found.items())))
    if problems:
        print("the second simulation disagrees with the bench:\n  " + "\n  ".join(problems))
        return 1
    print(f"the second simulation agrees with the bench at {corner.name}: X skew {skew:.2f} ps between bits "
          f"{worst} and {best}, against {bench.figures['x_skew_ps']:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
