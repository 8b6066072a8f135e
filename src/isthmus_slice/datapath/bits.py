"""The bench "bits": the delay of every bit to X[i], PAR, EQ and GT on the macro's extracted netlist,
with every input driven through one stated driver cell. signoff runs it as a command at each corner,
and it prints the locked skew and balance figures."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..balance import BalanceError, imbalance, read
from . import slice as slice_module

WIDTH = slice_module.WIDTH
TOP = slice_module.TOP
DRIVER = "isthmus__buf_2"
# The specification's load on every output and ramp on every driver's input, 20% to 80%
LOAD = 10e-15
SLEW = 50e-12
RAMP = SLEW / 0.6
# Each bit runs in a session of its own from its operating point, with four edges a window apart.
# GT from bit 0 ripples through all eight stages, in about 1.7 ns at tt and 2.6 ns at ss in scratch
# runs, so the window is longer at ss. A corner of another process takes the longest.
START = 0.5e-9
WINDOWS = {"tt": 2.5e-9, "ss": 4e-9}
# At a largest step of 10 ps, bit 3's delays at tt came within 0.18 ps on X, 0.17 ps on PAR, 0.41 ps
# on EQ and 0.75 ps on GT of those at 5 ps in scratch runs, in half the time. At 25 ps they moved by up
# to 1.3 ps on X and 4.1 ps on GT.
MAX_STEP = 10e-12
# Sessions side by side at one corner. signoff may run both corners at once.
WORKERS = 4
OUTPUTS = ("X", "PAR", "EQ", "GT")
EDGES = ("rise", "fall")
TABLE = "bits.csv"

SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


class BitsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input edge of a bit, in the state the other inputs hold, and the output edges it makes.
    Every other bit of A and B is low, so for EQ every other bit is equal and for GT every higher bit."""
    port: str
    rising: bool
    held: str
    outputs: tuple


# A[i] and B[i] in turn, so that each bit ends as it began
SEQUENCE = (
    Edge("A", True, "B low", (("X", "rise"), ("PAR", "rise"), ("EQ", "fall"), ("GT", "rise"))),
    Edge("B", True, "A high", (("X", "fall"), ("EQ", "rise"), ("GT", "fall"))),
    Edge("B", False, "A high", (("X", "rise"), ("EQ", "fall"), ("GT", "rise"))),
    Edge("A", False, "B low", (("X", "fall"), ("PAR", "fall"), ("EQ", "rise"), ("GT", "fall"))),
)


def name(port, bit, output, edge):
    """A delay's name, such as a3_x_rise: from A[3] to X[3] rising."""
    return f"{port.lower()}{bit}_{output.lower()}_{edge}"


def names(width=WIDTH):
    return [name(edge.port, bit, output, output_edge) for bit in range(width) for edge in SEQUENCE
            for output, output_edge in edge.outputs]


def output_node(output, bit):
    return f"x{bit}" if output == "X" else output.lower()


# Decks

def ports_of(netlist_text, cell):
    for found, ports in SUBCKT.findall(netlist_text):
        if found == cell:
            return ports.split()
    raise BitsError(f"the netlist has no .subckt {cell}")


def window(process):
    return WINDOWS.get(process, max(WINDOWS.values()))


def source(port, bit, bit_under_test, apart):
    """The driver input's waveform: low, except for the edges of the bit under test."""
    node = f"in_{port.lower()}{bit}"
    if bit != bit_under_test:
        return f"v{node} {node} 0 0"
    points, level = ["0 0"], "0"
    for index, edge in enumerate(SEQUENCE):
        if edge.port != port:
            continue
        time = START + index * apart
        new = "vdd" if edge.rising else "0"
        points += [f"{time:.6g} {{{level}}}", f"{time + RAMP:.6g} {{{new}}}"]
        level = new
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def deck(bit, header, netlist, netlist_text, width=WIDTH, apart=WINDOWS["tt"]):
    """The deck of one bit's session. header and netlist are the files that signoff gives."""
    driver_ports = ports_of(netlist_text, DRIVER)
    macro_ports = ports_of(netlist_text, TOP)
    lines = [f"* bits bench, bit {bit}: written by python -m isthmus_slice.datapath.bits",
             f'.include "{header}"', f'.include "{netlist}"', ".options klu", ".param half={vdd/2}",
             "vpwr vpwr 0 {vdd}"]
    wiring = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    for port in ("A", "B"):
        for index in range(width):
            lines.append(source(port, index, bit, apart))
            pins = wiring | {"A": f"in_{port.lower()}{index}", "X": f"{port.lower()}{index}"}
            try:
                lines.append(f"xdrive_{port.lower()}{index} {' '.join(pins[pin] for pin in driver_ports)} {DRIVER}")
            except KeyError as error:
                raise BitsError(f"{DRIVER} has a port {error} that the bench does not wire") from None
    macro = {"VGND": "0", "VPWR": "vpwr", "PAR": "par", "EQ": "eq", "GT": "gt"}
    macro |= {f"{port}[{index}]": f"{port.lower()}{index}" for port in "AB" for index in range(width)}
    macro |= {f"X[{index}]": f"x{index}" for index in range(width)}
    try:
        lines.append(f"xdut {' '.join(macro[pin] for pin in macro_ports)} {TOP}")
    except KeyError as error:
        raise BitsError(f"{TOP} has a port {error} that the bench does not wire") from None
    for node in [f"x{index}" for index in range(width)] + ["par", "eq", "gt"]:
        lines.append(f"cload_{node} {node} 0 {LOAD:.3g}")
    stop = START + len(SEQUENCE) * apart
    lines.append(f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}")
    for index, edge in enumerate(SEQUENCE):
        time = START + index * apart - 10e-12
        trigger = "rise" if edge.rising else "fall"
        for output, output_edge in edge.outputs:
            lines.append(f".meas tran {name(edge.port, bit, output, output_edge)} trig v(in_{edge.port.lower()}{bit}) "
                         f"val=half td={time:.6g} {trigger}=1 targ v({output_node(output, bit)}) val=half "
                         f"td={time:.6g} {output_edge}=1")
    lines += [".end", ""]
    return "\n".join(lines)


def run_bit(bit, header, netlist, netlist_text, folder, width=WIDTH, apart=WINDOWS["tt"]):
    path = Path(folder) / f"bit{bit}.sp"
    path.write_text(deck(bit, header, netlist, netlist_text, width, apart))
    log = path.with_suffix(".log")
    with log.open("w") as stream:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if completed.returncode != 0:
        raise BitsError(f"ngspice stopped with status {completed.returncode} on bit {bit} (log in {log})")
    return text


# Figures

def delays(values, width=WIDTH):
    """{(port, bit, output, edge): seconds} of every delay the bench takes. A delay that is missing,
    not a number or not positive fails the bench."""
    found, problems = {}, []
    for bit in range(width):
        for edge in SEQUENCE:
            for output, output_edge in edge.outputs:
                key = name(edge.port, bit, output, output_edge)
                value = values.get(key)
                if value is None:
                    problems.append(f"{key} is missing")
                elif not math.isfinite(value) or value <= 0:
                    problems.append(f"{key} = {value!r} is not a positive delay")
                else:
                    found[edge.port, bit, output, output_edge] = value
    if problems:
        raise BitsError("; ".join(problems))
    return found


@dataclass(frozen=True)
class Spread:
    """The bits' delays of one input, output and edge, with the slowest and the fastest bit."""
    port: str
    output: str
    edge: str
    worst_bit: int
    worst: float
    best_bit: int
    best: float

    @property
    def skew(self):
        return self.worst - self.best


def spreads(found, output):
    """One spread for each input and output edge that reaches the output."""
    groups = {}
    for (port, bit, out, edge), value in found.items():
        if out == output:
            groups.setdefault((port, edge), []).append((bit, value))
    result = []
    for (port, edge), items in sorted(groups.items()):
        worst_bit, worst = max(items, key=lambda item: (item[1], -item[0]))
        best_bit, best = min(items, key=lambda item: (item[1], item[0]))
        result.append(Spread(port, output, edge, worst_bit, worst, best_bit, best))
    if not result:
        raise BitsError(f"no delay to {output}")
    return result


def widest(found, output):
    return max(spreads(found, output), key=lambda spread: (spread.skew, spread.port, spread.edge))


def bit_imbalance(found, output, bit):
    """The imbalance of one bit's output, from its worst rise and its worst fall over its inputs."""
    rise = max(value for (port, index, out, edge), value in found.items() if out == output and index == bit and edge == "rise")
    fall = max(value for (port, index, out, edge), value in found.items() if out == output and index == bit and edge == "fall")
    return imbalance(rise, fall), rise, fall


def figures(found, width=WIDTH):
    """The bench's figures. x_skew_ps, par_skew_ps and eq_skew_ps are the widest spread over the bits
    of any one input and output edge, and x_imbalance_pct is the worst bit's. GT ripples by design,
    so its spread is printed as the ripple's structural skew and gates nothing."""
    result = {}
    for output, key in (("X", "x_skew_ps"), ("PAR", "par_skew_ps"), ("EQ", "eq_skew_ps"), ("GT", "gt_ripple_ps")):
        spread = widest(found, output)
        result[key] = spread.skew * 1e12
        prefix = output.lower()
        result[f"{prefix}_worst_bit"] = spread.worst_bit
        result[f"{prefix}_worst_ps"] = spread.worst * 1e12
        result[f"{prefix}_best_bit"] = spread.best_bit
        result[f"{prefix}_best_ps"] = spread.best * 1e12
    balances = [(bit_imbalance(found, "X", bit)[0], bit) for bit in range(width)]
    value, bit = max(balances, key=lambda item: (item[0], -item[1]))
    result["x_imbalance_pct"] = value
    result["x_imbalance_bit"] = bit
    return result


def write_table(found, path):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["input", "bit", "output", "edge", "delay_ps"])
        for (port, bit, output, edge), value in sorted(found.items(), key=lambda item: (item[0][2], item[0][1], item[0][0], item[0][3])):
            writer.writerow([port, bit, output, edge, f"{value * 1e12:.3f}"])


def read_table(path):
    """{(port, bit, output, edge): seconds} from a table that write_table wrote."""
    try:
        with Path(path).open() as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise BitsError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or rows[0] != ["input", "bit", "output", "edge", "delay_ps"]:
        raise BitsError(f"{path}: not a table of the bits bench")
    found = {}
    for row in rows[1:]:
        try:
            port, bit, output, edge, value = row
            found[port, int(bit), output, edge] = float(value) * 1e-12
        except ValueError:
            raise BitsError(f"{path}: unreadable row {row}") from None
    return delays({name(port, bit, output, edge): value for (port, bit, output, edge), value in found.items()})


def report(tables, run):
    """The bits' delays as markdown, a table per output with both corners, from the bench's tables
    of each corner, {corner: found}. run names the run that made them."""
    corners = list(tables)
    lines = ["# Bit delays of the datapath macro", "",
             f"Generated by `python -m isthmus_slice.datapath.bits report` from the bench's tables of {run}; do not edit. "
             "Delays are in ps, from the 50% point of the driver's input to the 50% point of the output, and an "
             "edge is the output's.", ""]
    for output in OUTPUTS:
        columns = sorted({(port, edge) for (port, _, out, edge) in tables[corners[0]] if out == output},
                         key=lambda item: (item[0], EDGES.index(item[1])))
        lines += [f"## {output}" if output != "X" else "## X[i]", ""]
        if output == "PAR":
            lines += ["B has no path to PAR, so PAR is measured from A[i] only.", ""]
        if output == "GT":
            lines += ["GT ripples from bit 0 upwards by design, so its spread over the bits is the structural "
                      "skew of the ripple and no limit applies to it.", ""]
        header = ["bit"] + [f"{corner} {port}[i] {edge}" for corner in corners for port, edge in columns]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for bit in range(WIDTH):
            cells = [str(bit)] + [f"{tables[corner][port, bit, output, edge] * 1e12:.1f}"
                                  for corner in corners for port, edge in columns]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
        for corner in corners:
            spread = widest(tables[corner], output)
            text = (f"At {corner}, the widest spread is that of {spread.port}[i] {spread.edge}: bit {spread.worst_bit} "
                    f"is slowest at {spread.worst * 1e12:.1f} ps and bit {spread.best_bit} fastest at "
                    f"{spread.best * 1e12:.1f} ps, {spread.skew * 1e12:.1f} ps apart.")
            if output == "X":
                value, bit = max((bit_imbalance(tables[corner], "X", bit)[0], bit) for bit in range(WIDTH))
                text += f" The worst rise/fall imbalance is bit {bit}'s, {value:.1f}%."
            lines.append(text)
        lines.append("")
    return "\n".join(lines)


# Command

def run(header, netlist, folder, workers=WORKERS, width=WIDTH, apart=WINDOWS["tt"]):
    netlist_text = Path(netlist).read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(workers) as pool:
        texts = list(pool.map(lambda bit: run_bit(bit, header, netlist, netlist_text, folder, width, apart),
                              range(width)))
    values = {}
    for text in texts:
        values |= read(text)
    return delays(values, width)


def write_report(argv):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.datapath.bits report")
    parser.add_argument("--runs", default="build/signoff/isthmus/spec/bits", help="the bench's folder of corners")
    parser.add_argument("--corner", action="append", default=[], help="corners in order (default: tt and ss)")
    parser.add_argument("--run", required=True, help="the run that made the tables, named in the report")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["tt_025C_1v80", "ss_100C_1v60"]
    try:
        tables = {corner: read_table(Path(arguments.runs) / corner / TABLE) for corner in corners}
    except BitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(report(tables, arguments.run))
    print(arguments.out)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:
        return write_report(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.datapath.bits")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (signoff's)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells' extracted netlists")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="folder for the sessions")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", ""), help="sets the window")
    arguments = parser.parse_args(argv)
    missing = [option for option in ("header", "netlist", "work") if not getattr(arguments, option)]
    if missing:
        print(f"error: no {', '.join(missing)}: give the option or run under signoff", file=sys.stderr)
        return 2
    try:
        apart = window(arguments.process)
        found = run(arguments.header, arguments.netlist, arguments.work, arguments.workers, apart=apart)
        result = figures(found)
    except (BitsError, BalanceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(found, Path(arguments.work) / TABLE)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"window_ns = {apart * 1e9:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
