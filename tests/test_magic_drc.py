import os
import random
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from isthmus_slice.studies import magic_drc

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "magic_drc" / "draw.py"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic_drc_cases")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    subprocess.run([sys.executable, str(DRAW), str(folder)], check=True, env=environment)
    return folder


@pytest.fixture(scope="session")
def results(cases, tmp_path_factory):
    names = sorted(path.stem for path in cases.glob("*.gds"))
    targets = [magic_drc.Target(cases / f"{name}.gds") for name in names]
    outcomes = magic_drc.check(targets, tmp_path_factory.mktemp("magic_drc_runs"), workers=2)
    return dict(zip(names, outcomes))


def result(results, name):
    outcome = results[name]
    assert isinstance(outcome, magic_drc.Result), str(outcome)
    return outcome


def run(capsys, *arguments):
    status = magic_drc.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


# Directional enclosures

PLACED_LI_MISS = pytest.mark.xfail(strict=True, reason=(
    "with the licon and its poly in a subcell and the li1 in the parent, Magic's GDS input rules make no "
    "poly contact in either cell, so the hierarchical run has no contact to judge (doc/magic_drc.md)"))


@pytest.mark.parametrize("name, rule", [
    ("li5_centred", None), ("li5_corner", "li.5"), ("met15_centred", None), ("met15_corner", "met1.5"),
    ("li5_centred_placed", None), pytest.param("li5_corner_placed", "li.5", marks=PLACED_LI_MISS),
    ("met15_centred_placed", None), ("met15_corner_placed", "met1.5")])
def test_a_corner_contact_fails_and_a_centred_one_passes(results, name, rule):
    outcome = result(results, name)
    for found in (outcome.hierarchical, outcome.flattened):
        assert set(found.rules) == ({rule} if rule else set())
        assert (found.total > 0) == bool(rule)


@pytest.mark.parametrize("rule, prefix, limit", [("li.5", "li5", 80), ("met1.5", "met15", 60)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("under", [False, True])
def test_directional_limits(results, rule, prefix, limit, axis, under):
    outcome = result(results, f"{prefix}_{axis}_{limit - 5 if under else limit:03d}")
    for found in (outcome.hierarchical, outcome.flattened):
        assert set(found.rules) == ({rule} if under else set())


@pytest.mark.parametrize("name", ["li5_split_poly", "li5_split_licon", "li5_split_licon_li1", "li5_split_li1_poly"])
def test_a_corner_licon_shared_with_a_subcell_fails_both_ways(results, name):
    outcome = result(results, name)
    assert outcome.rows() == [("drc count total", 4, 4), ("li.5", 4, 4)]


def test_a_parent_read_before_its_subcell_loses_the_licon(results):
    outcome = result(results, "li5_split_licon_parent_first")
    assert outcome.differences() == [("drc count total", 0, 4), ("li.5", 0, 4)]


def test_known_bad_cell_matches_a_hand_count(cases, tmp_path):
    # The licon and the mcon each sit at the left end of their shape, so their two left corners
    # have neither side at the rule. Magic marks both sides of each failing corner, which gives four
    # markers for li.5 and four for met1.5. No two markers touch, so each is an error tile of its own.
    outcome, = magic_drc.check([magic_drc.Target(cases / "known_bad.gds")], tmp_path)
    assert isinstance(outcome, magic_drc.Result), str(outcome)
    for found in (outcome.hierarchical, outcome.flattened):
        assert found.total == 8
        assert found.rules == {"li.5": 4, "met1.5": 4}
    assert not outcome.differences()


# Hierarchical against flattened

def test_more_errors_in_the_hierarchy_are_named(cases, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    status, lines, _ = run(capsys, "--layout", cases / "marker_in_parent.gds", "--out", "out")
    assert status == 1
    assert lines == ["marker_in_parent: drc count total hierarchical 3, flattened 0",
                     "marker_in_parent: licon.11 hierarchical 4, flattened 0 (Diffusion contact to gate < 0.055)",
                     "magic drc: the runs disagree in 1 of 1 layout (marker_in_parent)"]
    assert "| licon.11 | 4 | 0 |" in (tmp_path / "out" / "report.md").read_text()


def test_more_errors_in_the_flattened_copy_are_named(cases, tmp_path, capsys):
    status, lines, _ = run(capsys, "--layout", cases / "li5_corner_placed.gds", "--out", tmp_path)
    assert status == 1
    assert lines == ["li5_corner_placed: drc count total hierarchical 0, flattened 4",
                     "li5_corner_placed: li.5 hierarchical 0, flattened 4 "
                     "(Local interconnect overlap of poly contact < 0.08 in one direction)",
                     "magic drc: the runs disagree in 1 of 1 layout (li5_corner_placed)"]
    assert "| li.5 | 0 | 4 |" in (tmp_path / "report.md").read_text()


def test_the_hierarchy_settles_whichever_cell_is_read_first(results):
    parent_first = result(results, "marker_in_parent")
    child_first = result(results, "marker_in_parent_child_first")
    for outcome in (parent_first, child_first):
        assert outcome.rows() == [("drc count total", 3, 0), ("licon.11", 4, 0)]
        assert outcome.hierarchical.held == {f"{outcome.name}_nfet": 3}
    assert parent_first.hierarchical.passes > child_first.hierarchical.passes


def test_the_marker_in_the_cell_is_clean_both_ways(results):
    assert result(results, "marker_in_cell").rows() == [("drc count total", 0, 0)]


def test_errors_held_in_a_subcell_alone_are_listed_apart(results):
    outcome = result(results, "met15_centred_placed")
    assert outcome.rows() == [("drc count total", 0, 0)]
    assert outcome.hierarchical.held == {"met15_centred_placed_contact": 4}
    assert set(outcome.hierarchical.held_rules["met15_centred_placed_contact"]) == {"met1.4"}


def runs(hierarchical, flattened, total=(0, 0)):
    return magic_drc.Result("probe", Path("probe.gds"),
                            magic_drc.Run(total[0], Counter(hierarchical), {}, {}, {}),
                            magic_drc.Run(total[1], Counter(flattened), {}, {}, {}))


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_unequal_counts_name_the_rule(first, second):
    outcome = runs({"li.5": first, "met1.5": 2}, {"li.5": second, "met1.5": 2}, (5, 5))
    assert outcome.differences() == [("li.5", first, second)]


@pytest.mark.parametrize("first, second", [(4, 0), (0, 4)])
def test_a_rule_in_one_run_alone_is_named(first, second):
    outcome = runs({"met1.5": first} if first else {}, {"met1.5": second} if second else {}, (first, second))
    assert outcome.differences() == [("drc count total", first, second), ("met1.5", first, second)]


# Magic's output

def output(count=("Total DRC errors found: 4",), whys=None, tiles=("@@tiles probe 4",), style="drc(full)",
           closing="@@finished", extra=()):
    if whys is None:
        whys = ["@@why {-0.08 0 0 0.08} Local interconnect overlap of poly contact < 0.08 in one direction (li.5)",
                "@@why {0 -0.08 0.08 0} Local interconnect overlap of poly contact < 0.08 in one direction (li.5)"]
    lines = ["Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.", "Reading \"probe\".",
             f"@@style {style}", "@@passes 1", "@@count", *count, "@@counted", *tiles, *whys, *extra]
    return "\n".join(lines + ([closing] if closing else [])) + "\n"


def test_output_is_read():
    found = magic_drc.parse(output(), "probe", flattened=True)
    assert found.total == 4 and found.rules == {"li.5": 2} and found.held == {} and found.passes == 1
    assert found.version == "8.3 revision 629"


def test_plain_drc_count_reading_zero_fails():
    text = output(count=("Cell probe has 4 error tiles.", "Total DRC errors found: 0"))
    with pytest.raises(magic_drc.MagicError, match="drc count total reads 0, but drc listall count finds 4 "
                                                   "error tiles in probe"):
        magic_drc.parse(text, "probe")


@pytest.mark.parametrize("count, message", [
    ((), "drc count total printed no total"),
    (("Cell probe has 4 error tiles.",), "drc count total printed no total"),
    (("Total DRC errors found: 4", "Total DRC errors found: 4"), "cannot read 'Total DRC errors found: 4'"),
    (("DRC is busy", "Total DRC errors found: 4"), "cannot read 'DRC is busy'"),
    (("Total DRC errors found: four",), "drc count total printed no total")])
def test_garbled_count_fails(count, message):
    with pytest.raises(magic_drc.MagicError, match=re.escape(message)):
        magic_drc.parse(output(count=count), "probe")


def test_why_without_a_rule_name_fails():
    text = output(whys=["@@why {0 0 1 1} Local interconnect overlap of poly contact < 0.08 in one direction"],
                  count=("Total DRC errors found: 4",))
    with pytest.raises(magic_drc.MagicError, match="ends in no rule name"):
        magic_drc.parse(text, "probe")


@pytest.mark.parametrize("line", ["@@why {0 0 1} Metal1 width < 0.14 (met1.1)",
                                  "@@why {0 0 1 x} Metal1 width < 0.14 (met1.1)",
                                  "@@why Metal1 width < 0.14 (met1.1)",
                                  "@@heldwhy probe_sub Metal1 width < 0.14 (met1.1)",
                                  "@@tiles probe_sub",
                                  "@@unknown"])
def test_garbled_marker_line_fails(line):
    with pytest.raises(magic_drc.MagicError, match="cannot read"):
        magic_drc.parse(output(extra=[line]), "probe")


def test_missing_closing_line_fails():
    with pytest.raises(magic_drc.MagicError, match="without the script's closing line"):
        magic_drc.parse(output(closing=None), "probe")


def test_error_in_the_script_fails():
    with pytest.raises(magic_drc.MagicError, match="Magic stopped: no cell probe in probe.gds"):
        magic_drc.parse(output(extra=["@@error no cell probe in probe.gds"]), "probe")


def test_another_style_fails():
    with pytest.raises(magic_drc.MagicError, match=re.escape("the DRC style is drc(fast), not drc(full)")):
        magic_drc.parse(output(style="drc(fast)"), "probe")


@pytest.mark.parametrize("count, whys, message", [
    ("0", [], None), ("4", [], "drc count total reads 4, but drc why names 0 errors")])
def test_a_flattened_count_must_match_its_why(count, whys, message):
    text = output(count=(f"Total DRC errors found: {count}",), whys=whys, tiles=(f"@@tiles probe {count}",))
    if message is None:
        assert magic_drc.parse(text, "probe", flattened=True).total == 0
    else:
        with pytest.raises(magic_drc.MagicError, match=message):
            magic_drc.parse(text, "probe", flattened=True)


def test_held_errors_are_read_by_subcell():
    text = output(count=("Total DRC errors found: 0",), whys=[],
                  tiles=("@@tiles probe_sub 3",),
                  extra=["@@heldwhy probe_sub {0 0 1 1} Metal1 overlap of local interconnect contact < 0.03 (met1.4)"])
    found = magic_drc.parse(text, "probe")
    assert found.held == {"probe_sub": 3} and found.held_rules == {"probe_sub": {"met1.4": 1}}


def test_held_errors_of_an_unlisted_subcell_fail():
    text = output(extra=["@@heldwhy other {0 0 1 1} Metal1 width < 0.14 (met1.1)"])
    with pytest.raises(magic_drc.MagicError, match="drc why names errors in other"):
        magic_drc.parse(text, "probe")


def kit_whys():
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech").read_text()
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    lines = [line for line in section.splitlines() if not line.lstrip().startswith("#")]
    # Two of the kit's whys have no closing quote, which Magic reads to the end of the line
    return [why for line in lines for why in re.findall(r'"([^"\n]*)"?', line)]


def test_every_why_of_the_kit_names_a_rule():
    whys = kit_whys()
    assert len(whys) > 200
    names = {magic_drc.rule_name(why.replace("%d", "0.08").replace("%a", "0.0561um^2")) for why in whys}
    assert {"li.5", "met1.5", "licon.11", "LU.2", "nwell.4", "licon.9 + psdm.5a", "nwell.5a, 7"} <= names


# Inputs and runs that fail

def test_missing_gds_fails(tmp_path, capsys):
    status, lines, error = run(capsys, "--layout", tmp_path / "none.gds", "--out", tmp_path / "out")
    assert status == 2
    assert f"{tmp_path / 'none.gds'}: cannot read" in error
    assert lines == [f"magic drc not run in 1 of 1 layout ({tmp_path / 'none.gds'}), "
                     "the runs disagree in 0 of the others"]


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(random.Random(7).randbytes(4096))
    status, _, error = run(capsys, "--layout", tmp_path / "garbled.gds", "--out", tmp_path / "out")
    assert status == 2 and "not a GDS stream" in error


def test_missing_top_cell_fails(cases, tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "isthmus__inv_1.gds").write_bytes((cases / "li5_centred.gds").read_bytes())
    status, _, error = run(capsys, "--gds", tmp_path / "gds", "--out", tmp_path / "out", "inv_1")
    assert status == 2 and "no top cell isthmus__inv_1 (top cells: li5_centred)" in error


def test_two_layouts_of_one_top_cell_fail(cases, tmp_path, capsys):
    copy = tmp_path / "copy.gds"
    copy.write_bytes((cases / "li5_centred.gds").read_bytes())
    status, lines, error = run(capsys, "--layout", cases / "li5_centred.gds", "--layout", copy, "--out", tmp_path / "out")
    assert status == 2 and "a second layout with top cell li5_centred" in error
    assert lines[-1].startswith("magic drc not run in 1 of 2 layouts")


def test_nothing_to_check_fails(tmp_path, capsys):
    status, _, error = run(capsys, "--out", tmp_path)
    assert status == 2 and "no layouts to check" in error


def fake_magic(folder, body):
    folder.mkdir(exist_ok=True)
    path = folder / "magic"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "Magic was killed by signal 11"),
    ("exit 3", "Magic exited with status 3"),
    ("echo '@@style drc(full)'", "Magic ended without the script's closing line"),
    ("exit 0", "Magic ended without the script's closing line")])
def test_a_magic_that_fails_is_no_count(cases, tmp_path, capsys, monkeypatch, body, message):
    monkeypatch.setenv("PATH", f"{fake_magic(tmp_path / 'bin', body)}{os.pathsep}{os.environ['PATH']}")
    status, _, error = run(capsys, "--layout", cases / "li5_centred.gds", "--out", tmp_path / "out")
    assert status == 2
    assert f"hierarchical run: {message}" in error


def test_missing_magic_fails(cases, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, error = run(capsys, "--layout", cases / "li5_centred.gds", "--out", tmp_path / "out")
    assert status == 2 and "magic is not on PATH" in error


def test_missing_kit_fails(cases, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, _, error = run(capsys, "--layout", cases / "li5_centred.gds", "--out", tmp_path / "out")
    assert status == 2 and "PDK_ROOT is not set" in error


# signoff's abutment array

def test_abutment_array_needs_the_layouts(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "isthmus.toml").write_text("")
    with pytest.raises(magic_drc.MagicError, match="lef does not exist"):
        magic_drc.abutment_array(tmp_path / "out", tmp_path)


def test_abutment_check_that_writes_no_array_fails(tmp_path, monkeypatch):
    for entry in magic_drc.LINKED:
        (tmp_path / entry).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / entry).mkdir() if "." not in Path(entry).name else (tmp_path / entry).write_text("")
    (tmp_path / "signoff" / "isthmus.toml").write_text("")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "signoff").write_text("#!/bin/sh\necho SIGNOFF PARTIAL\n")
    (fake / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(magic_drc.MagicError, match="signoff's abutment check wrote no"):
        magic_drc.abutment_array(tmp_path / "out", tmp_path)
