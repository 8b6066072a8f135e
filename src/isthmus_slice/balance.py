import math
import os
import re
import sys
from pathlib import Path

from .characterise.library import CELLS, arcs
from .spice import SpiceError

# Cells with a balance row in the library's limits that are drawn so far
BALANCED = ("isthmus__inv_1", "isthmus__xor2_1", "isthmus__xnor2_1", "isthmus__a21oi_1", "isthmus__buf_2")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BalanceError(SpiceError):
    pass


def imbalance(rise, fall):
    """|rise - fall| over their mean, in percent, as the library's limits define it."""
    for name, value in (("rise", rise), ("fall", fall)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BalanceError(f"{name} delay {value!r} is not a positive number")
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def measurement(arc, edge):
    """The bench's name for the delay of an arc's output edge, such as xor2_1_a_b0_rise."""
    side = "".join(f"{pin.lower()}{level}" for pin, level in arc.side)
    short = CELLS[arc.cell].short
    return "_".join(part for part in (short, arc.pin.lower(), side, edge) if part)


def measurements(cell_name):
    return [measurement(arc, edge) for arc in arcs(CELLS[cell_name]) for edge in ("rise", "fall")]


def read(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def worst(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BalanceError(f"no delay {', '.join(missing)}")
    if not names:
        raise BalanceError("no delays to pick from")
    name = max(names, key=lambda key: values[key])
    return name, values[name]


def cell_figure(values, cell_name):
    cell = CELLS[cell_name]
    names = measurements(cell_name)
    rise = worst(values, [name for name in names if name.endswith("_rise")])
    fall = worst(values, [name for name in names if name.endswith("_fall")])
    try:
        return imbalance(rise[1], fall[1]), rise, fall
    except BalanceError as error:
        raise BalanceError(f"{cell.short}: {error}") from None


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        values = read(log.read_text(errors="replace"))
    except OSError as error:
        print(f"error: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    failed = False
    for cell_name in BALANCED:
        short = CELLS[cell_name].short
        try:
            figure, rise, fall = cell_figure(values, cell_name)
        except BalanceError as error:
            print(f"error: {short}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{short}: slowest rise {rise[0]}, slowest fall {fall[0]}")
        print(f"{short}_imbalance_pct = {figure:.3f}")
    return 1 if failed else 0
