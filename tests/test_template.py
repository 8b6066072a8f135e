import re
import shutil

import pytest

from isthmus_slice import build, template


def spec_copy(tmp_path, edit=None):
    text = template.DEFAULT_PATH.read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def set_value(key, value):
    return lambda text: re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text, count=1)


def test_committed_spec_loads():
    spec = template.load()
    assert spec.site.name == "isthmus12t"


def test_missing_key_names_file_key_and_type(tmp_path):
    path = spec_copy(tmp_path, lambda text: re.sub(r"(?m)^nwell_bottom = .*\n", "", text))
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    message = str(error.value)
    assert str(path) in message and "wells.nwell_bottom" in message and "number" in message


def test_wrong_type_names_key(tmp_path):
    path = spec_copy(tmp_path, set_value("height", '"tall"'))
    with pytest.raises(template.TemplateError, match=r"site\.height = 'tall' is not a number"):
        template.load(path)


def test_garbled_toml_fails(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("[site]", "[site", 1))
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.load(tmp_path / "absent.toml")


def test_unknown_key_fails(tmp_path):
    path = spec_copy(tmp_path, lambda text: text.replace("[site]\n", "[site]\ncolour = 1\n", 1))
    with pytest.raises(template.TemplateError, match="unknown keys colour"):
        template.load(path)


def test_unit_width_at_the_model_limit(tmp_path):
    template.load(spec_copy(tmp_path, set_value("nfet_unit_width", "0.42")))
    with pytest.raises(template.TemplateError, match="below devices.min_width"):
        template.load(spec_copy(tmp_path, set_value("nfet_unit_width", "0.415")))


def test_bands_out_of_order_fail(tmp_path):
    path = spec_copy(tmp_path, set_value("pfet_bottom", "1.5"))
    with pytest.raises(template.TemplateError, match="not in order"):
        template.load(path)


def test_bad_spec_writes_nothing(tmp_path, capsys):
    path = spec_copy(tmp_path, set_value("width", '"wide"'))
    out = tmp_path / "gds"
    assert build.main(["gds", "--out", str(out), "--template", str(path)]) == 2
    assert not out.exists()
    assert "site.width" in capsys.readouterr().err



def test_row_height_on_the_met3_grid(tmp_path):
    # 4.08 um is six met3 pitches of 0.68 um and loads; 0.69 um leaves a part of a pitch
    assert template.load(spec_copy(tmp_path, set_value("met3_pitch", "0.68"))).upper_tracks.met3_pitch == 0.68
    path = spec_copy(tmp_path, set_value("met3_pitch", "0.69"))
    with pytest.raises(template.TemplateError, match="not a whole number of met3 pitches"):
        template.load(path)
