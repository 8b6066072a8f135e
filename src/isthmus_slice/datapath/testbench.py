"""Runs the RTL's self-checking testbench in Icarus Verilog and reads its summary."""

import re
import subprocess
from pathlib import Path

from .. import equivalence

ROOT = equivalence.ROOT
RTL = ROOT / "rtl" / "compare_parity.v"
BENCH = ROOT / "rtl" / "compare_parity_tb.v"
WIDTH = 8
VECTORS = 1 << (2 * WIDTH)

SUMMARY = re.compile(r"^compare_parity_tb: (\d+) vectors, (\d+) mismatches$")


class TestbenchError(RuntimeError):
    pass


def summary(text):
    """The number of vectors and of mismatches from the bench's one summary line."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines() if line.startswith("compare_parity_tb:")]
    counts = [match for match in found if match]
    if len(counts) != 1:
        raise TestbenchError(f"expected one summary line of vectors and mismatches, found {len(counts)}")
    return int(counts[0].group(1)), int(counts[0].group(2))


def _step(name, command, log):
    with open(log, "w") as handle:
        try:
            return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise TestbenchError(f"{name}: cannot start {command[0]} ({error.strerror})") from None


def run(rtl=RTL, bench=BENCH, work=ROOT / "build" / "rtl"):
    """Compiles and runs the bench. Passes only on every vector run and none mismatched."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for path in [rtl, bench]:
        if not Path(path).is_file():
            raise TestbenchError(f"{path}: no such file")
    image = work / "compare_parity_tb.vvp"
    image.unlink(missing_ok=True)
    code = _step("iverilog", ["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)], work / "compile.log")
    if code != 0:
        last = (work / "compile.log").read_text(errors="replace").strip().splitlines() or ["(no output)"]
        raise TestbenchError(f"iverilog failed with exit code {code}: {last[-1]} (see {work / 'compile.log'})")
    code = _step("vvp", ["vvp", "-n", str(image)], work / "run.log")
    text = (work / "run.log").read_text(errors="replace")
    vectors, mismatches = summary(text)
    if vectors != VECTORS:
        raise TestbenchError(f"the bench ran {vectors} vectors, not {VECTORS}")
    if mismatches != 0:
        raise TestbenchError(f"{mismatches} of {vectors} vectors mismatched (see {work / 'run.log'})")
    if code != 0:
        raise TestbenchError(f"vvp exited with code {code} (see {work / 'run.log'})")
    return vectors
