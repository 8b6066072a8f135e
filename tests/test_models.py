import re
import shutil
import subprocess

import pytest

from isthmus_slice import spice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")

SECTION = """* a library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt
.lib ss
.param MC_MM_SWITCH=0
.include continuous/models_bjt.spice
.endl ss
"""


@pytest.fixture
def library(tmp_path):
    (tmp_path / "continuous").mkdir()
    for name in ("parameters_fet_tt", "models_global", "models_fet", "models_bjt"):
        (tmp_path / "continuous" / f"{name}.spice").write_text("* models\n")
    path = tmp_path / "models.lib.spice"
    path.write_text(SECTION)
    return path


def test_only_the_parameters_and_the_mosfet_models_are_kept(library):
    lines = spice.model_lines(library, "tt")
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert [re.search(r"continuous/(\w+)\.spice", line).group(1) for line in lines[1:]] == [
        "parameters_fet_tt", "models_global", "models_fet"]
    assert all(f'"{library.parent}/continuous/' in line for line in lines[1:])


def test_a_missing_section_fails(library):
    with pytest.raises(spice.SpiceError, match="has no section ff"):
        spice.model_lines(library, "ff")


def test_a_section_without_the_mosfet_models_fails(library):
    with pytest.raises(spice.SpiceError, match="does not include continuous/models_fet.spice"):
        spice.model_lines(library, "ss")


def test_a_kept_include_that_does_not_exist_fails(library):
    (library.parent / "continuous" / "models_global.spice").unlink()
    with pytest.raises(spice.SpiceError, match="includes continuous/models_global.spice, which does not exist"):
        spice.model_lines(library, "tt")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.model_lines(tmp_path / "none.spice", "tt")


@needs_ngspice
@pytest.mark.parametrize("process", ["tt", "ss"])
def test_the_kept_models_give_the_currents_of_the_whole_section(tmp_path, process):
    library = spice.model_library()
    devices = ["xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
               "xp e g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15",
               "vd d 0 1.0", "ve e 0 0.8", "vdd vdd 0 1.8", "vg g 0 0.9",
               ".control", "op", "print i(vd) i(ve)", ".endc", ".end"]
    decks = {"whole": [f'.lib "{library}" {process}'], "kept": spice.model_lines(library, process)}
    printed = {}
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    for name, models in decks.items():
        (tmp_path / f"{name}.spice").write_text("\n".join([f"* {name}", *models, *devices, ""]))
        completed = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=tmp_path, capture_output=True, text=True)
        printed[name] = re.findall(r"^i\(v[de]\) = (\S+)$", completed.stdout, re.MULTILINE)
        assert len(printed[name]) == 2, completed.stdout[-2000:]
    assert printed["kept"] == printed["whole"]
    assert float(printed["whole"][0]) < -1e-6 and float(printed["whole"][1]) > 1e-6
