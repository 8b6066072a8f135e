"""Yosys's SAT proof that a structural netlist on our cell models computes the same outputs as a
reference module."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = ROOT / "verilog"

PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"


class ProofError(RuntimeError):
    """The proof could not be run or ended undecided."""


@dataclass
class Proof:
    equal: bool
    log: Path

    def counterexample(self):
        """The solver's table of the miter's inputs and outputs in the failing case."""
        lines = self.log.read_text(errors="replace").splitlines()
        start = next((index for index, line in enumerate(lines) if "Signal Name" in line), None)
        if start is None:
            return ""
        table = []
        for line in lines[start:]:
            if not line.strip():
                break
            table.append(line.rstrip())
        return "\n".join(table)


def script(gate_sources, gate_top, gold_sources, gold_top, parameters, models):
    lines = [f"read_verilog {path}" for path in sorted(Path(models).glob("*.v"))]
    if not lines:
        raise ProofError(f"{models}: no cell models")
    lines += [f"read_verilog {path}" for path in [*gate_sources, *gold_sources]]
    lines += [f"chparam -set {name} {value} {gold_top}" for name, value in sorted(parameters.items())]
    lines += [
        "hierarchy -check",
        "proc",
        "flatten",
        "opt_clean",
        f"miter -equiv -flatten -make_outputs {gold_top} {gate_top} miter",
        "hierarchy -top miter",
        "sat -verify -prove trigger 0 -show-inputs -show-outputs miter",
    ]
    return "\n".join(lines) + "\n"


def prove(gate_sources, gate_top, gold_sources, gold_top, work, parameters=None, models=MODELS):
    """Proves gate_top equal to gold_top on every output. A netlist that differs gives a Proof with
    equal False. A proof that can't run, crashes or ends any other way raises ProofError."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for path in [*gate_sources, *gold_sources]:
        if not Path(path).is_file():
            raise ProofError(f"{path}: no such file")
    script_path = work / "prove.ys"
    script_path.write_text(script(gate_sources, gate_top, gold_sources, gold_top, parameters or {}, models))
    log = work / "prove.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["yosys", "-s", str(script_path)], stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ProofError(f"cannot start yosys ({error.strerror})") from None
    text = log.read_text(errors="replace")
    if result.returncode == 0 and PROVED in text and DISPROVED not in text:
        return Proof(True, log)
    if result.returncode != 0 and DISPROVED in text and PROVED not in text:
        return Proof(False, log)
    errors = [line.strip() for line in text.splitlines() if "ERROR" in line]
    last = (errors or [line.strip() for line in text.splitlines() if line.strip()] or ["(no output)"])[-1]
    raise ProofError(f"the proof of {gate_top} against {gold_top} ended undecided, with exit code "
                     f"{result.returncode}: {last} (see {log})")
