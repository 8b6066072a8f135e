"""The tiler's DEF read back into OpenROAD: every instance is there and every net is routed."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import block

SCRIPT = Path(__file__).with_name("readback.tcl")
INSTANCES = re.compile(r"^readback instances (\d+)$")
NET = re.compile(r"^readback net (\S+) (\w+) (\d+) (\d+) ([01]) (\d+)$")
SUPPLY_TYPES = ("POWER", "GROUND")
# OpenROAD reads the macro in a few seconds
TIMEOUT = 300


class ReadbackError(RuntimeError):
    pass


@dataclass
class Readback:
    instances: int
    # name: (signal type, instance pins, ports, routed, special wires)
    nets: dict = field(default_factory=dict)


def parse(text):
    instances, nets, done = None, {}, False
    for line in text.splitlines():
        if not line.startswith("readback"):
            continue
        if match := INSTANCES.match(line):
            instances = int(match.group(1))
        elif match := NET.match(line):
            name = match.group(1).replace("\\", "")
            nets[name] = (match.group(2), int(match.group(3)), int(match.group(4)), match.group(5) == "1",
                          int(match.group(6)))
        elif line == "readback done":
            done = True
        else:
            raise ReadbackError(f"unreadable line {line!r}")
    if instances is None:
        raise ReadbackError("no instance count in OpenROAD's output")
    if not done:
        raise ReadbackError("OpenROAD stopped before it listed every net")
    return Readback(instances, nets)


def run(def_path, lefs, work):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ReadbackError("openroad is not on PATH")
    for path in [def_path, *lefs]:
        if not Path(path).is_file():
            raise ReadbackError(f"{path}: no such file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        lef_paths = [block.tech_lef(), *lefs]
    except block.BlockError as error:
        raise ReadbackError(str(error)) from None
    environment = dict(os.environ, READBACK_LEFS="\n".join(str(Path(path).resolve()) for path in lef_paths),
                       READBACK_DEF=str(Path(def_path).resolve()))
    try:
        completed = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work,
                                   env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReadbackError(f"OpenROAD took more than {TIMEOUT} s") from None
    (work / "readback.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise ReadbackError(f"OpenROAD exited with status {completed.returncode} (log in {work / 'readback.log'})")
    return parse(completed.stdout)


def problems(readback, instances, signals, supplies):
    """What the read DEF lacks: instances, signal nets with wires, supply nets with special wires."""
    found = []
    if readback.instances != instances:
        found.append(f"{readback.instances} instances read, {instances} placed")
    for name in sorted(signals):
        net = readback.nets.get(name)
        if net is None:
            found.append(f"net {name} is missing")
        elif not net[3]:
            found.append(f"net {name} has no wires")
    for name in sorted(supplies):
        net = readback.nets.get(name)
        if net is None:
            found.append(f"supply {name} is missing")
        elif net[0] not in SUPPLY_TYPES or net[4] == 0:
            found.append(f"supply {name} is {net[0]} with {net[4]} special wires")
    for name in sorted(set(readback.nets) - set(signals) - set(supplies)):
        found.append(f"net {name} is not a net of the description")
    return found
