import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from isthmus_slice import equivalence
from isthmus_slice.datapath import __main__ as command, netlist, slice as slice_module, testbench

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched(tmp_path, files, patch):
    """Copies files, named from the project root, into tmp_path and applies a patch to the copy."""
    for name, source in files.items():
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def changed(rows, bit, name, **pins):
    """The rows with one cell's pins changed; a pin given as None is left open."""
    result = []
    for row in rows:
        cells = tuple(replace(cell, pins={**cell.pins, **pins}) if row.bit == bit and cell.name == name else cell
                      for cell in row.cells)
        result.append(replace(row, cells=cells))
    return result


def removed(rows, bit, name):
    return [replace(row, cells=tuple(cell for cell in row.cells if not (row.bit == bit and cell.name == name)))
            for row in rows]


@pytest.fixture
def rows():
    return slice_module.rows()


@pytest.fixture(scope="module")
def datapath(tmp_path_factory):
    return command.write_netlist(tmp_path_factory.mktemp("datapath"))


# The description

def test_the_description_passes_its_checks(rows):
    assert slice_module.check(rows) == []


def test_every_row_holds_the_bit_cells_in_order(rows):
    for row in rows:
        assert [cell.name for cell in row.cells[:6]] == ["difference", "equal", "tie", "g", "l", "ripple"]


def test_the_unused_side_term_is_placed_with_its_output_open(rows):
    for row in rows:
        cells = {cell.name: cell for cell in row.cells}
        unused, used = ("l", "g") if row.bit % 2 == 0 else ("g", "l")
        assert cells[unused].pins["Y"] is None
        assert cells[used].pins["Y"] == f"{used}[{row.bit}]"


def test_x_drives_only_its_port(rows):
    assert all(f"X[{bit}]" not in slice_module.loads(rows) for bit in range(slice_module.WIDTH))


def test_the_cell_pins_match_the_verilog_models():
    for cell, (inputs, outputs) in slice_module.PINS.items():
        text = (ROOT / "verilog" / f"isthmus__{cell}.v").read_text()
        assert tuple(re.findall(r"^\s*input (\w+);", text, re.M)) == inputs, cell
        assert tuple(re.findall(r"^\s*output (\w+);", text, re.M)) == outputs, cell


def test_two_drivers_on_a_net_fail(rows):
    problems = slice_module.check(changed(rows, 3, "difference", X="X[2]"))
    assert "net X[2]: 2 drivers (bit2_difference.X, bit3_difference.X)" in problems
    assert "net X[3]: 0 drivers (none)" in problems


def test_a_net_with_no_driver_fails(rows):
    problems = slice_module.check(changed(rows, 4, "ripple", A2="gt[9]"))
    assert problems == ["net gt[9]: 0 drivers (none)"]


def test_an_input_port_driven_by_a_cell_fails(rows):
    problems = slice_module.check(changed(rows, 2, "equal", Y="A[2]"))
    assert "net A[2]: 2 drivers (input port, bit2_equal.Y)" in problems


def test_an_open_input_fails(rows):
    assert slice_module.check(changed(rows, 2, "g", A1=None)) == ["bit2_g.A1: input not connected"]


def test_a_missing_input_pin_fails(rows):
    broken = [replace(row, cells=tuple(replace(cell, pins={pin: net for pin, net in cell.pins.items() if pin != "B1"})
                                       if row.bit == 6 and cell.name == "ripple" else cell for cell in row.cells))
              for row in rows]
    assert slice_module.check(broken)[0] == "bit6_ripple.B1: input not connected"


def test_an_unknown_pin_fails(rows):
    assert slice_module.check(changed(rows, 0, "tie", Z="low[0]")) == ["bit0_tie: conb_1 has no pin Z"]


def test_a_row_without_its_unused_l_gate_fails(rows):
    problems = slice_module.check(removed(rows, 2, "l"))
    assert problems == ["A[2] drives 1 x xnor2_1.A, 1 x xor2_1.A, 1 x xor3_1.A/B/C, but A[0] drives "
                        "1 x a21oi_1.B1, 1 x xnor2_1.A, 1 x xor2_1.A, 1 x xor3_1.A/B/C"]


def test_a_row_whose_first_bit_differs_fails_on_every_other_row(rows):
    problems = slice_module.check(changed(rows, 0, "g", B1="high[0]"))
    assert len([problem for problem in problems if problem.startswith("B[")]) == slice_module.WIDTH - 1


def test_an_xor3_input_moved_to_another_bit_fails(rows):
    problems = slice_module.check(changed(rows, 4, "parity_middle", C="A[6]"))
    assert [problem.split(" drives")[0] for problem in problems] == ["A[5]", "A[6]"]


def test_a_bit_may_enter_the_xor3_on_any_input(rows):
    assert slice_module.check(changed(rows, 1, "parity_low", A="A[2]", C="A[0]")) == []


# The netlist

def test_the_netlist_says_it_is_generated(datapath):
    assert datapath.read_text().startswith("// Generated by python -m isthmus_slice.datapath netlist")


def test_the_netlist_holds_every_cell_of_the_description(datapath, rows):
    text = datapath.read_text()
    for row in rows:
        for cell in row.cells:
            assert f"  {cell.master} {row.instance(cell)} (" in text


def test_a_broken_description_writes_no_netlist(rows):
    with pytest.raises(slice_module.SliceError, match="bit2_g.A1: input not connected"):
        netlist.write(changed(rows, 2, "g", A1=None))


def test_a_net_name_that_verilog_cannot_take_fails(rows):
    broken = changed(changed(rows, 0, "equal_nand", Y="equal nand"), 2, "equal_nor", A1="equal nand")
    with pytest.raises(slice_module.SliceError, match="'equal nand' is not a Verilog name"):
        netlist.write(broken)


def test_a_net_used_as_vector_and_scalar_fails(rows):
    broken = changed(changed(rows, 5, "equal_top", Y="e"), 5, "equal_out", A="e")
    with pytest.raises(slice_module.SliceError, match="net e is used both as a vector and as a scalar"):
        netlist.write(broken)


# The proof

def prove(netlist_path, rtl, work):
    return command.prove(netlist_path, rtl, work)


def test_the_netlist_equals_the_rtl(tmp_path, datapath):
    assert prove(datapath, testbench.RTL, tmp_path).equal


def test_the_proof_fails_with_a_and_b_exchanged_in_gt(tmp_path, datapath):
    copy = patched(tmp_path / "copy", {"rtl/compare_parity.v": testbench.RTL}, "rtl_gt_exchanged.patch")
    proof = prove(datapath, copy / "rtl" / "compare_parity.v", tmp_path / "proof")
    assert not proof.equal and "gold_GT" in proof.counterexample()


def test_the_proof_fails_with_an_xor3_input_moved(tmp_path, datapath):
    copy = patched(tmp_path / "copy", {"build/datapath/isthmus_datapath.v": datapath}, "parity_input_moved.patch")
    proof = prove(copy / "build" / "datapath" / "isthmus_datapath.v", testbench.RTL, tmp_path / "proof")
    assert not proof.equal and "gold_PAR" in proof.counterexample()


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(equivalence.ProofError, match="no such file"):
        prove(tmp_path / "none.v", testbench.RTL, tmp_path)


def test_a_garbled_netlist_fails(tmp_path, datapath):
    garbled = tmp_path / "garbled.v"
    garbled.write_text(datapath.read_text().replace(");\nendmodule", ")\nendmodule"))
    with pytest.raises(equivalence.ProofError, match="ended undecided"):
        prove(garbled, testbench.RTL, tmp_path)


def test_a_netlist_without_an_output_fails(tmp_path, datapath):
    reduced = tmp_path / "reduced.v"
    reduced.write_text(datapath.read_text().replace(", GT);", ");").replace("  output GT;\n", "")
                       .replace(".X(GT)", ".X()"))
    with pytest.raises(equivalence.ProofError, match="ended undecided"):
        prove(reduced, testbench.RTL, tmp_path)


def fake_yosys(tmp_path, monkeypatch, text, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "yosys"
    tool.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_a_proof_with_no_verdict_fails(tmp_path, monkeypatch, datapath):
    fake_yosys(tmp_path, monkeypatch, "End of script.", 0)
    with pytest.raises(equivalence.ProofError, match="ended undecided, with exit code 0"):
        prove(datapath, testbench.RTL, tmp_path)


def test_a_crashed_proof_fails(tmp_path, monkeypatch, datapath):
    fake_yosys(tmp_path, monkeypatch, equivalence.PROVED, 139)
    with pytest.raises(equivalence.ProofError, match="exit code 139"):
        prove(datapath, testbench.RTL, tmp_path)


def test_a_missing_yosys_fails(tmp_path, monkeypatch, datapath):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(equivalence.ProofError, match="cannot start yosys"):
        prove(datapath, testbench.RTL, tmp_path)


def test_a_missing_cell_model_fails(tmp_path, datapath):
    with pytest.raises(equivalence.ProofError, match="no cell models"):
        equivalence.prove([datapath], slice_module.TOP, [testbench.RTL], "compare_parity", tmp_path,
                          models=tmp_path)


# The testbench

def test_the_testbench_runs_every_pair_without_a_mismatch(tmp_path):
    assert testbench.run(work=tmp_path) == 65536


def test_the_testbench_fails_on_gt_or_equal(tmp_path):
    copy = patched(tmp_path / "copy", {"rtl/compare_parity.v": testbench.RTL}, "rtl_gt_or_equal.patch")
    with pytest.raises(testbench.TestbenchError, match=r"^256 of 65536 vectors mismatched"):
        testbench.run(copy / "rtl" / "compare_parity.v", work=tmp_path / "run")


def test_a_bench_that_runs_no_vector_fails(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(testbench.BENCH.read_text().replace("localparam PAIRS = 1 << (2 * WIDTH);",
                                                          "localparam PAIRS = 0;"))
    with pytest.raises(testbench.TestbenchError, match="ran 0 vectors, not 65536"):
        testbench.run(bench=bench, work=tmp_path / "run")


def test_garbled_rtl_fails(tmp_path):
    rtl = tmp_path / "rtl.v"
    rtl.write_text(testbench.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(testbench.TestbenchError, match="iverilog failed"):
        testbench.run(rtl, work=tmp_path / "run")


def test_a_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(testbench.TestbenchError, match="cannot start iverilog"):
        testbench.run(work=tmp_path / "run")


@pytest.mark.parametrize("text", ["", "compare_parity_tb: PASS\n", "compare_parity_tb: 65536 vectors\n",
                                  "compare_parity_tb: 65536 vectors, 0 mismatches\n"
                                  "compare_parity_tb: 65536 vectors, 0 mismatches\n"])
def test_a_missing_or_garbled_summary_fails(text):
    with pytest.raises(testbench.TestbenchError, match="expected one summary line"):
        testbench.summary(text)


def test_the_summary_is_read():
    assert testbench.summary("compare_parity_tb: 65536 vectors, 3 mismatches\ncompare_parity_tb: FAIL\n") \
        == (65536, 3)
