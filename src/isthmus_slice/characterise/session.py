import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import SPICEINIT, finite
from . import deck as deck_module
from .deck import DONE, LEAKAGE_BEGIN, LEAKAGE_END, POINT_BEGIN, POINT_END

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
MEASURE_FAILED = re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*failed!\s*$")
# ngspice's own counts, which rusage prints after each transient and, for the elapsed time, before
# the first operating point
TIME_STEPS = re.compile(r"^Transient timepoints = (\d+)\s*$")
TRANSIENT_SECONDS = re.compile(r"^Transient analysis time = (\S+)\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")
OUTPUT = "ngspice.out"


class SessionError(RuntimeError):
    pass


@dataclass
class Raw:
    leakage: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    # (time steps, seconds) of each point's transient, and ngspice's elapsed seconds at each rusage
    effort: dict = field(default_factory=dict)
    elapsed: list = field(default_factory=list)


@dataclass(frozen=True)
class Failure:
    cell: str
    message: str


def _seconds(match, at):
    value = finite(match.group(1))
    if value is None or value < 0:
        raise SessionError(f"{at}: unexpected line {match.group(0)!r}")
    return value


def parse(text, where):
    """Reads a session's output into a Raw. Any error that is not a failed measurement fails the
    whole session, since ngspice goes on after many of them and still exits 0."""
    raw = Raw()
    block = None
    done = False
    steps = seconds = None
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where}:{number}"
        stripped = line.strip()
        if stripped.startswith(LEAKAGE_BEGIN) or stripped.startswith(POINT_BEGIN):
            if block is not None:
                raise SessionError(f"{at}: {stripped!r} inside another block")
            kind = "leakage" if stripped.startswith(LEAKAGE_BEGIN) else "point"
            key = tuple(stripped.split()[2:])
            store = raw.leakage if kind == "leakage" else raw.points
            if key in store:
                raise SessionError(f"{at}: {stripped!r} appears twice")
            store[key] = {}
            block = (kind, key, store[key])
            if kind == "point":
                if steps is None or seconds is None:
                    raise SessionError(f"{at}: no time steps or transient time before {stripped!r}")
                raw.effort[key] = (steps, seconds)
                steps = seconds = None
            continue
        if stripped.startswith(LEAKAGE_END) or stripped.startswith(POINT_END):
            if block is None or tuple(stripped.split()[2:]) != block[1]:
                raise SessionError(f"{at}: {stripped!r} ends no open block")
            block = None
            continue
        if stripped == DONE:
            done = True
            continue
        if block is None:
            if match := TIME_STEPS.match(stripped):
                steps = int(match.group(1))
            elif match := TRANSIENT_SECONDS.match(stripped):
                seconds = _seconds(match, at)
            elif match := ELAPSED.match(stripped):
                raw.elapsed.append(_seconds(match, at))
            # A transient that stops early says so without the word error
            lowered = stripped.lower()
            if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
                raise SessionError(f"{at}: {stripped}")
            continue
        if not stripped:
            continue
        if block[0] == "point" and (MEASURE_ERROR.match(stripped) or MEASURE_FAILED.match(line)):
            continue
        match = FIGURE.match(line)
        if not match or finite(match.group(2)) is None:
            raise SessionError(f"{at}: unexpected line {stripped!r}")
        name = match.group(1).lower()
        if name in block[2]:
            raise SessionError(f"{at}: {name} appears twice")
        block[2][name] = finite(match.group(2))
    if block is not None:
        raise SessionError(f"{where}: the output ends inside {block[0]} {' '.join(block[1])}")
    if not done:
        raise SessionError(f"{where}: ngspice stopped before the end of the deck")
    if not raw.elapsed:
        raise SessionError(f"{where}: ngspice printed no elapsed time")
    return raw


def run(plan, netlists, models, slews, loads, folder, ngspice="ngspice", step=deck_module.STEP,
        writer=deck_module.text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "characterise.spice"
    deck.write_text(writer(plan, netlists, models, slews, loads, step))
    output = folder / OUTPUT
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(output, "w") as stream:
        completed = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    text = output.read_text(errors="replace")
    if completed.returncode != 0:
        errors = [line.strip() for line in text.splitlines()
                  if any(word in line.lower() for word in ("error", "could not", "failed"))]
        detail = "; ".join(errors[:3]) if errors else "no error line"
        raise SessionError(f"ngspice exited with {completed.returncode} ({detail}), see {output}")
    return parse(text, output)


def point_key(slew, load):
    return (f"{slew * 1e-9:.6g}", f"{load * 1e-12:.6g}")
