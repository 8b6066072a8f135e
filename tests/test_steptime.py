import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from isthmus_slice import steptime

SCRIPT = Path(steptime.__file__)
# About 0.3 s of CPU in a grandchild of the timer, which prints what it used itself
BUSY = (f"{sys.executable} -c 'import time; [sum(range(10000)) for _ in range(3000)]; "
        f"print(time.process_time())'")


def _shell(log, step, command):
    return subprocess.run([sys.executable, str(SCRIPT), str(log), f"step={step}", "-c", command],
                          capture_output=True, text=True)


def test_a_line_logs_the_cpu_time_of_the_processes_below_it(tmp_path):
    log = tmp_path / "times.tsv"
    completed = _shell(log, "characterise", f"{BUSY} && {BUSY}")
    assert completed.returncode == 0
    used = sum(float(value) for value in completed.stdout.split())
    [step] = steptime.read(log).values()
    assert step.name == "characterise" and step.lines == 1
    # The two grandchildren's own figures, give or take their start-up
    assert used <= step.cpu <= used * 1.5 + 0.2
    assert step.wall >= step.cpu / 2


def test_the_exit_status_passes_through_and_a_failed_line_is_marked(tmp_path):
    log = tmp_path / "times.tsv"
    assert _shell(log, "rules", "exit 3").returncode == 3
    assert _shell(log, "rules", "true").returncode == 0
    step = steptime.read(log)["rules"]
    assert (step.lines, step.failed) == (2, 1)
    assert "| rules (failed) |" in steptime.table(steptime.read(log))


def test_a_line_stopped_by_a_signal_to_the_timer_exits_as_the_shell_would(tmp_path):
    log = tmp_path / "times.tsv"
    started = tmp_path / "started"
    timer = subprocess.Popen([sys.executable, str(SCRIPT), str(log), "step=block", "-c", f"touch {started}; sleep 30"])
    for _ in range(400):
        if started.exists():
            break
        time.sleep(0.05)
    assert started.exists()
    timer.send_signal(signal.SIGTERM)
    assert timer.wait(timeout=10) == 128 + signal.SIGTERM
    step = steptime.read(log)["block"]
    assert step.failed == 1 and step.wall < 10


def test_a_line_with_no_target_runs_but_is_not_logged(tmp_path):
    log = tmp_path / "times.tsv"
    completed = _shell(log, "", "echo hello")
    assert completed.returncode == 0 and completed.stdout == "hello\n"
    assert not log.exists()


def test_a_call_in_another_form_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "times.tsv"), "-c", "true"],
                               capture_output=True, text=True)
    assert completed.returncode == 2 and "expected LOG step=TARGET -c COMMAND" in completed.stderr


def _log(tmp_path, rows):
    log = tmp_path / "times.tsv"
    log.write_text("".join(f"{row}\n" for row in rows))
    return log


@pytest.mark.parametrize("rows", [["fine\t10\t8\t1\t0", "unit\t10\t2\t0\t0"],
                                  ["unit\t10\t2\t0\t0", "fine\t10\t8\t1\t0"]])
def test_the_table_puts_the_most_cpu_first_in_either_order(tmp_path, rows):
    log = _log(tmp_path, rows + ["test\t25\t11\t1\t0"])
    lines = steptime.table(steptime.read(log), "test").splitlines()
    assert lines[2].startswith("| fine | 10 | 9 | 75.0% |")
    assert lines[3].startswith("| unit | 10 | 2 | 16.7% |")
    assert lines[-1] == "| whole run (test) | 25 | 12 | 100% |"


def test_lines_of_one_step_add_up(tmp_path):
    log = _log(tmp_path, ["datapath\t1.5\t1\t0.25\t0", "datapath\t2.5\t2\t0.75\t0"])
    step = steptime.read(log)["datapath"]
    assert (step.lines, step.wall, step.cpu) == (2, 4.0, 4.0)


@pytest.mark.parametrize("row", ["fine\t10\t8\t1", "fine\t10\tmany\t1\t0", "fine\t-1\t8\t1\t0", "\t1\t1\t1\t0",
                                 "fine 10 8 1 0"])
def test_a_garbled_line_fails(tmp_path, row):
    log = _log(tmp_path, ["unit\t10\t2\t0\t0", row])
    with pytest.raises(steptime.TimesError, match=":2: unexpected line"):
        steptime.read(log)


def test_a_missing_or_empty_log_fails(tmp_path, capsys):
    with pytest.raises(steptime.TimesError, match="cannot read"):
        steptime.read(tmp_path / "none.tsv")
    with pytest.raises(steptime.TimesError, match="holds no step"):
        steptime.read(_log(tmp_path, []))
    assert steptime.main([str(tmp_path / "none.tsv")]) == 2


def test_a_whole_run_that_the_log_lacks_fails(tmp_path, capsys):
    log = _log(tmp_path, ["unit\t10\t2\t0\t0"])
    assert steptime.main([str(log), "--whole", "test"]) == 2
    assert "has no step test" in capsys.readouterr().err
