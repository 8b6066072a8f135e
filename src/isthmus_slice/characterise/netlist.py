from dataclasses import dataclass
from pathlib import Path

from ..spice import finite

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: tuple
    devices: int


def _lines(text):
    # Continuation lines join the line above, as ngspice reads them
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def check(cell, path, min_width):
    path = Path(path)
    name = cell.name

    def fail(message):
        raise NetlistError(f"{name}: {message}")

    if not path.is_file():
        fail(f"no extracted netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path} ({error})")
    if not text.strip():
        fail(f"{path} is empty")

    ports = None
    ended = False
    devices = 0
    for number, line in _lines(text):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                fail(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != name:
                fail(f"{where}: the subcircuit is {words[1] if len(words) > 1 else 'unnamed'}, not {name}")
            ports = tuple(words[2:])
            continue
        if ports is None:
            fail(f"{where}: {words[0]} comes before .subckt")
        if ended:
            fail(f"{where}: {words[0]} comes after .ends")
        if keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            devices += 1
            _check_device(fail, where, words, min_width)
        elif keyword[0] in "cr":
            if len(words) != 4 or finite(words[3]) is None or finite(words[3]) < 0:
                fail(f"{where}: cannot read {line.strip()!r} as a capacitor or resistor")
        else:
            fail(f"{where}: cannot read {line.strip()!r}")

    if ports is None:
        fail(f"{path} has no .subckt")
    if not ended:
        fail(f"{path} has no .ends")
    expected = {*cell.pins, *cell.supplies}
    if len(set(ports)) != len(ports) or set(ports) != expected:
        fail(f"ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    if cell.pins and not devices:
        fail(f"{path} has no transistors")
    return Netlist(name, path, ports, devices)


def _check_device(fail, where, words, min_width):
    if len(words) < 6:
        fail(f"{where}: cannot read transistor {' '.join(words)!r}")
    model = words[5]
    if model not in MODELS:
        fail(f"{where}: {words[0]} is a {model}, which is not one of {', '.join(MODELS)}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or finite(value) is None:
            fail(f"{where}: cannot read parameter {word!r} of {words[0]}")
        parameters[key.lower()] = finite(value)
    for key in ("w", "l"):
        if key not in parameters:
            fail(f"{where}: {words[0]} has no {key.upper()}")
    if parameters["w"] < min_width - 1e-9:
        fail(f"{where}: {words[0]} ({model}) has W = {parameters['w']:g} um, below {min_width:g} um, "
             f"where the kit's models have no bin")
