# Wall and CPU time of each make step
import argparse
import os
import signal
import sys
import time
from dataclasses import dataclass
from pathlib import Path

FIELDS = ("step", "wall_s", "user_s", "system_s", "status")
FORWARDED = (signal.SIGTERM, signal.SIGHUP)


class TimesError(RuntimeError):
    pass


@dataclass
class Step:
    name: str
    lines: int = 0
    wall: float = 0.0
    user: float = 0.0
    system: float = 0.0
    failed: int = 0

    @property
    def cpu(self):
        return self.user + self.system


def run(command, log, step):
    """Runs one recipe line in /bin/sh, appends its wall time and the CPU time of every process it
    waited for to the log, and returns its exit status."""
    # The line shares make's process group and gets Ctrl-C itself, so the timer waits for it, and a
    # signal sent to the timer alone goes on to the line. The handlers are set before the fork and a
    # signal that comes before the line's pid is known is sent once it is, so none is lost. The line
    # starts with the default handlers again.
    children, held = [], []

    def forward(number, frame):
        if children:
            os.kill(children[0], number)
        else:
            held.append(number)

    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGQUIT, signal.SIG_IGN)
    for forwarded in FORWARDED:
        signal.signal(forwarded, forward)
    began = time.monotonic()
    child = os.fork()
    if child == 0:
        try:
            for number in (signal.SIGINT, signal.SIGQUIT, *FORWARDED):
                signal.signal(number, signal.SIG_DFL)
            os.execv("/bin/sh", ["/bin/sh", "-c", command])
        finally:
            os._exit(127)
    children.append(child)
    for number in held:
        os.kill(child, number)
    _, status, usage = os.wait4(child, 0)
    wall = time.monotonic() - began
    code = os.waitstatus_to_exitcode(status)
    code = 128 - code if code < 0 else code
    if step:
        row = f"{step}\t{wall:.3f}\t{usage.ru_utime:.3f}\t{usage.ru_stime:.3f}\t{code}\n"
        os.makedirs(os.path.dirname(os.path.abspath(log)), exist_ok=True)
        with open(log, "a") as stream:
            stream.write(row)
    return code


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimesError(f"cannot read {path} ({error.strerror})") from None
    steps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("\t")
        try:
            if len(parts) != len(FIELDS):
                raise ValueError
            name = parts[0]
            wall, user, system = (float(value) for value in parts[1:4])
            status = int(parts[4])
            if not name or min(wall, user, system) < 0:
                raise ValueError
        except ValueError:
            raise TimesError(f"{path}:{number}: unexpected line {line!r}") from None
        step = steps.setdefault(name, Step(name))
        step.lines += 1
        step.wall += wall
        step.user += user
        step.system += system
        step.failed += status != 0
    if not steps:
        raise TimesError(f"{path} holds no step")
    return steps


def table(steps, whole=None):
    """Markdown rows of every step, the most CPU time first. A step's wall time is the sum over its
    recipe lines, which make runs one after another."""
    rows = ["| step | wall time (s) | CPU time (s) | share of CPU |", "|---|---|---|---|"]
    ordered = sorted((step for step in steps.values() if step.name != whole), key=lambda step: -step.cpu)
    total = steps[whole].cpu if whole else sum(step.cpu for step in ordered)
    if total <= 0:
        raise TimesError("the steps took no CPU time")
    for step in ordered:
        mark = " (failed)" if step.failed else ""
        rows.append(f"| {step.name}{mark} | {step.wall:.0f} | {step.cpu:.0f} | {step.cpu / total * 100:.1f}% |")
    if whole:
        rows.append(f"| whole run ({whole}) | {steps[whole].wall:.0f} | {steps[whole].cpu:.0f} | 100% |")
    return "\n".join(rows)


def shell(argv):
    """make's SHELL: LOG step=TARGET -c COMMAND. make also runs $(shell ...) through it, with no
    target, and such lines are run but not logged."""
    if len(argv) != 4 or argv[2] != "-c" or not argv[1].startswith("step="):
        print(f"steptime: expected LOG step=TARGET -c COMMAND, not {argv!r}", file=sys.stderr)
        return 2
    return run(argv[3], argv[0], argv[1].removeprefix("step="))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "-c" in argv:
        return shell(argv)

    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.steptime")
    parser.add_argument("log", help="the log that make's SHELL wrote")
    parser.add_argument("--whole", help="the step that ran all the others, whose CPU time is the total")
    arguments = parser.parse_args(argv)
    try:
        steps = read(arguments.log)
        if arguments.whole and arguments.whole not in steps:
            raise TimesError(f"{arguments.log} has no step {arguments.whole}")
        print(table(steps, arguments.whole))
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
