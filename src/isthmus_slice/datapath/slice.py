"""The datapath's bit-slice description: the cells of each bit row, in their order along the row,
and their connections. The structural netlist, the tiler and the datapath's LVS schematic are all
written from this module."""

from collections import Counter
from dataclasses import dataclass, field, replace

WIDTH = 8
PREFIX = "isthmus__"
TOP = "isthmus_datapath"

# Inputs, then outputs, of every cell that a row may hold
PINS = {
    "xor2_1": (("A", "B"), ("X",)),
    "xor2_2": (("A", "B"), ("X",)),
    "xnor2_1": (("A", "B"), ("Y",)),
    "xnor2_2": (("A", "B"), ("Y",)),
    "a21oi_1": (("A1", "A2", "B1"), ("Y",)),
    "inv_1": (("A",), ("Y",)),
    "buf_2": (("A",), ("X",)),
    "conb_1": ((), ("HI", "LO")),
    "xor3_1": (("A", "B", "C"), ("X",)),
}

# xor3_1 is drawn so that A, B and C see the same stacks, so a bit may enter on any of them
MATCHED_INPUTS = {"xor3_1": ("A", "B", "C")}

INPUTS = [f"A[{bit}]" for bit in range(WIDTH)] + [f"B[{bit}]" for bit in range(WIDTH)]
OUTPUTS = [f"X[{bit}]" for bit in range(WIDTH)] + ["PAR", "EQ", "GT"]


class SliceError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    cell: str
    # Pin to net. An output that drives nothing maps to None.
    pins: dict = field(default_factory=dict)

    @property
    def master(self):
        return PREFIX + self.cell


@dataclass(frozen=True)
class Row:
    bit: int
    cells: tuple

    def instance(self, cell):
        return f"bit{self.bit}_{cell.name}"


def side_term(name, select):
    # An a21oi_1 with A2 held high is NOR(A1, B1)
    return lambda bit: Cell(name, "a21oi_1", {"A1": f"e[{bit}]", "A2": f"high[{bit}]", "B1": f"{select}[{bit}]",
                                              "Y": f"{name}[{bit}]"})


def ripple_stage(bit):
    # Even rows give gtn = !(e & gt[i-1] | g), odd rows gt = !(e & gtn[i-1] | l), with gt[-1] low
    if bit == 0:
        below = "low[0]"
    else:
        below = f"gt[{bit - 1}]" if bit % 2 == 0 else f"gtn[{bit - 1}]"
    side, out = ("g", "gtn") if bit % 2 == 0 else ("l", "gt")
    return Cell("ripple", "a21oi_1", {"A1": f"e[{bit}]", "A2": below, "B1": f"{side}[{bit}]", "Y": f"{out}[{bit}]"})


def bit_cells(bit):
    """The cells that every row holds, whatever tree cells it carries besides."""
    return [
        Cell("difference", "xor2_1", {"A": f"A[{bit}]", "B": f"B[{bit}]", "X": f"X[{bit}]"}),
        Cell("equal", "xnor2_1", {"A": f"A[{bit}]", "B": f"B[{bit}]", "Y": f"e[{bit}]"}),
        Cell("tie", "conb_1", {"HI": f"high[{bit}]", "LO": f"low[{bit}]"}),
        side_term("g", "B")(bit),
        side_term("l", "A")(bit),
        ripple_stage(bit),
    ]


def nand2(name, first, second, bit, out):
    # B1 held low makes the a21oi_1 a NAND2
    return Cell(name, "a21oi_1", {"A1": first, "A2": second, "B1": f"low[{bit}]", "Y": out})


def nor2(name, first, second, bit, out):
    return Cell(name, "a21oi_1", {"A1": first, "A2": f"high[{bit}]", "B1": second, "Y": out})


# Tree cells by row, each placed in or beside the rows of its inputs. doc/datapath.md gives the reasons.
TREE = {
    0: [nand2("equal_nand", "e[0]", "e[1]", 0, "equal_nand[0]")],
    1: [Cell("parity_low", "xor3_1", {"A": "A[0]", "B": "A[1]", "C": "A[2]", "X": "parity[0]"})],
    2: [nand2("equal_nand", "e[2]", "e[3]", 2, "equal_nand[1]"),
        nor2("equal_nor", "equal_nand[0]", "equal_nand[1]", 2, "equal_nor[0]")],
    3: [Cell("parity_top", "xor3_1", {"A": "parity[0]", "B": "parity[1]", "C": "parity[2]", "X": "PAR"})],
    4: [Cell("parity_middle", "xor3_1", {"A": "A[3]", "B": "A[4]", "C": "A[5]", "X": "parity[1]"})],
    5: [nand2("equal_nand", "e[4]", "e[5]", 5, "equal_nand[2]"),
        nand2("equal_top", "equal_nor[0]", "equal_nor[1]", 5, "equal_n"),
        Cell("equal_out", "inv_1", {"A": "equal_n", "Y": "EQ"})],
    6: [nand2("equal_nand", "e[6]", "e[7]", 6, "equal_nand[3]"),
        nor2("equal_nor", "equal_nand[2]", "equal_nand[3]", 6, "equal_nor[1]"),
        Cell("greater", "buf_2", {"A": "gt[7]", "X": "GT"})],
    7: [Cell("parity_high", "xor3_1", {"A": "A[6]", "B": "A[7]", "C": "low[7]", "X": "parity[2]"})],
}


def open_outputs(cells):
    """Leaves open every output that no cell of the slice reads and no port takes."""
    read = {net for cell in cells for pin, net in cell.pins.items() if pin in PINS[cell.cell][0]}
    return [replace(cell, pins={pin: (None if pin in PINS[cell.cell][1] and net not in read and net not in OUTPUTS
                                      else net) for pin, net in cell.pins.items()}) for cell in cells]


def rows():
    cells = {bit: bit_cells(bit) + TREE.get(bit, []) for bit in range(WIDTH)}
    every = open_outputs([cell for bit in range(WIDTH) for cell in cells[bit]])
    result, start = [], 0
    for bit in range(WIDTH):
        count = len(cells[bit])
        result.append(Row(bit, tuple(every[start:start + count])))
        start += count
    return result


# Checks

def drivers(slice_rows):
    found = {net: ["input port"] for net in INPUTS}
    for row in slice_rows:
        for cell in row.cells:
            for pin in PINS[cell.cell][1]:
                net = cell.pins.get(pin)
                if net is not None:
                    found.setdefault(net, []).append(f"{row.instance(cell)}.{pin}")
    return found


def loads(slice_rows):
    found = {}
    for row in slice_rows:
        for cell in row.cells:
            for pin in PINS[cell.cell][0]:
                net = cell.pins.get(pin)
                if net is not None:
                    found.setdefault(net, []).append((row, cell, pin))
    return found


def check_pins(slice_rows):
    problems = []
    for row in slice_rows:
        for cell in row.cells:
            if cell.cell not in PINS:
                problems.append(f"{row.instance(cell)}: {cell.cell} is not a row cell of the slice")
                continue
            inputs, outputs = PINS[cell.cell]
            for pin in sorted(set(cell.pins) - set(inputs) - set(outputs)):
                problems.append(f"{row.instance(cell)}: {cell.cell} has no pin {pin}")
            for pin in inputs:
                if cell.pins.get(pin) is None:
                    problems.append(f"{row.instance(cell)}.{pin}: input not connected")
    return problems


def check_drivers(slice_rows):
    problems = []
    found = drivers(slice_rows)
    nets = set(found) | set(loads(slice_rows)) | set(OUTPUTS)
    for net in sorted(nets):
        sources = found.get(net, [])
        if len(sources) != 1:
            problems.append(f"net {net}: {len(sources)} drivers ({', '.join(sources) or 'none'})")
    return problems


def input_cells(slice_rows, net):
    """The cells and pins that a net drives, with matched pins taken as one."""
    result = Counter()
    for _, cell, pin in loads(slice_rows).get(net, []):
        matched = MATCHED_INPUTS.get(cell.cell, ())
        result[(cell.cell, "/".join(matched) if pin in matched else pin)] += 1
    return result


def check_input_loads(slice_rows):
    problems = []
    for port in ("A", "B"):
        first = input_cells(slice_rows, f"{port}[0]")
        for bit in range(1, WIDTH):
            other = input_cells(slice_rows, f"{port}[{bit}]")
            if other != first:
                problems.append(f"{port}[{bit}] drives {describe(other)}, but {port}[0] drives {describe(first)}")
    return problems


def describe(counter):
    return ", ".join(f"{count} x {cell}.{pin}" for (cell, pin), count in sorted(counter.items())) or "nothing"


def check(slice_rows):
    """Every problem of the description. The netlist is written only from a description with none."""
    problems = check_pins(slice_rows)
    if problems:
        return problems
    names = Counter(row.instance(cell) for row in slice_rows for cell in row.cells)
    problems += [f"instance {name} appears {count} times" for name, count in sorted(names.items()) if count > 1]
    problems += check_drivers(slice_rows)
    problems += check_input_loads(slice_rows)
    return problems


def cells_used(slice_rows):
    return sorted({cell.master for row in slice_rows for cell in row.cells})
