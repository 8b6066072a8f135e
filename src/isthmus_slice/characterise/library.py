import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import ROOT

LIBRARY = "isthmus"
POWER = "VPWR"
GROUND = "VGND"
SUPPLIES = (POWER, GROUND)
# The nwell and the substrate under a cell's transistors. Only the tap joins them to the rails.
BODY_POWER = "VPB"
BODY_GROUND = "VNB"
BODIES = (BODY_POWER, BODY_GROUND)
LEF_FOLDER = ROOT / "lef"

# Index grid in Liberty's units, ns of input slew (20% to 80%) by pF of load. The slews reach the
# kit's 1.5 ns limit, and the loads reach eight of our inputs and a few hundred um of route.
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5)
LOADS = (0.0005, 0.0015, 0.004, 0.01, 0.02, 0.04, 0.08)

# Grid point of the Verilog delays and the pin capacitances, that of the balance bench
REFERENCE_SLEW = 0.05
REFERENCE_LOAD = 0.01

DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict = field(default_factory=dict)
    body: bool = True
    # Least hold in s after an input edge, for a cell whose inner nodes settle well after its output
    settle: float = 0.0

    @property
    def supplies(self):
        return (*SUPPLIES, *BODIES) if self.body else SUPPLIES

    @property
    def short(self):
        return self.name.split("__", 1)[-1]

    @property
    def drive(self):
        """The drive strength that ends the cell's name, 2 for isthmus__buf_2."""
        return int(self.name.rsplit("_", 1)[-1])

    @property
    def pins(self):
        return (*self.inputs, *self.outputs)


# xor3_1's xnor node and the nodes of its stacks go on settling for about 2 ns after an input edge,
# well after X has. After a hold of 1 ns, its rise from C at ss, slew 10 ps and 1.5 fF came 14% faster
# than in signoff's run, which holds longer. At a hold of 2 ns the delay is within 1% of that after 8 ns
# at both corners.
CELLS = {cell.name: cell for cell in [
    Cell("isthmus__inv_1", ("A",), {"Y": "!A"}),
    Cell("isthmus__tap_1", (), body=False),
    Cell("isthmus__conb_1", (), {"HI": "1", "LO": "0"}),
    Cell("isthmus__xor2_1", ("A", "B"), {"X": "(A&!B) | (!A&B)"}),
    Cell("isthmus__xnor2_1", ("A", "B"), {"Y": "(A&B) | (!A&!B)"}),
    Cell("isthmus__a21oi_1", ("A1", "A2", "B1"), {"Y": "!((A1&A2) | B1)"}),
    Cell("isthmus__buf_2", ("A",), {"X": "A"}),
    Cell("isthmus__fill_1", ()),
    Cell("isthmus__xor2_2", ("A", "B"), {"X": "(A&!B) | (!A&B)"}),
    Cell("isthmus__xnor2_2", ("A", "B"), {"Y": "(A&B) | (!A&!B)"}),
    Cell("isthmus__xor3_1", ("A", "B", "C"), {"X": "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"},
         settle=2e-9),
]}


# Liberty functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|()]))")
OPERATORS = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}


def evaluate(function, levels):
    """Value of a Liberty function of &, |, ! and parentheses for input levels 0 or 1."""
    text = function.strip()
    position = 0
    python = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CellError(f"cannot read function {function!r} at {text[position:]!r}")
        name, constant, operator = match.groups()
        if name is not None:
            if name not in levels:
                raise CellError(f"function {function!r} names {name}, which is not an input")
            python.append(f" {bool(levels[name])} ")
        elif constant is not None:
            python.append(f" {constant == '1'} ")
        else:
            python.append(OPERATORS[operator])
        position = match.end()
    try:
        return int(bool(eval("".join(python), {"__builtins__": {}}, {})))
    except SyntaxError:
        raise CellError(f"cannot read function {function!r}") from None


def condition(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


# Arcs and states

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    positive: bool

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def label(self):
        state = ", ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin} to {self.output}" + (f" with {state}" if state else "")


def states(pins):
    return [tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def arcs(cell):
    """Every input, output and side state in which the input switches the output."""
    found = []
    for output, function in cell.outputs.items():
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            for side in states(others):
                low = evaluate(function, dict(side, **{pin: 0}))
                high = evaluate(function, dict(side, **{pin: 1}))
                if low != high:
                    found.append(Arc(cell.name, pin, output, side, positive=bool(high)))
    return found


def input_states(cell):
    return states(cell.inputs)


# Cells with arcs, whose delays the studies and checks of the time step report
TIMED = [name for name, cell in CELLS.items() if arcs(cell)]


# Area from the committed LEF

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


def area(cell_name, folder=LEF_FOLDER):
    path = Path(folder) / f"{cell_name}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{cell_name}: cannot read {path} ({error.strerror})") from None
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise CellError(f"{cell_name}: {path} has {len(sizes)} SIZE statements, not one")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 6)
