import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parents[2] / "template" / "isthmus12t.toml"

NUMBER = "number"
TEXT = "string"
TEXT_LIST = "list of strings"
INTEGER_LIST = "list of integers"

SCHEMA = {
    "library": {"name": TEXT, "prefix": TEXT, "grid": NUMBER},
    "site": {"name": TEXT, "width": NUMBER, "height": NUMBER, "class": TEXT, "symmetry": TEXT},
    "tracks": {
        "horizontal_pitch": NUMBER, "horizontal_offset": NUMBER, "horizontal_layer": TEXT,
        "horizontal_width": NUMBER, "reserved_horizontal": INTEGER_LIST,
        "vertical_pitch": NUMBER, "vertical_offset": NUMBER, "vertical_layers": TEXT_LIST,
        "li1_width": NUMBER, "met2_width": NUMBER,
    },
    "upper_tracks": {
        "met3_pitch": NUMBER, "met3_offset": NUMBER, "met4_pitch": NUMBER, "met4_offset": NUMBER,
        "met5_pitch": NUMBER, "met5_offset": NUMBER,
    },
    "rails": {"met1_width": NUMBER, "li1_width": NUMBER, "mcon_pitch": NUMBER, "mcon_offset": NUMBER},
    "wells": {
        "nwell_bottom": NUMBER, "nwell_overhang": NUMBER,
        "nsdm_top": NUMBER, "psdm_bottom": NUMBER, "implant_overhang": NUMBER,
    },
    "bands": {
        "nfet_bottom": NUMBER, "nfet_top": NUMBER, "pfet_bottom": NUMBER, "pfet_top": NUMBER,
        "gate_contact_y": NUMBER, "side_margin": NUMBER,
    },
    "devices": {
        "nfet": TEXT, "pfet": TEXT, "length": NUMBER, "min_width": NUMBER,
        "nfet_unit_width": NUMBER, "pfet_unit_width": NUMBER, "finger_pitch": NUMBER,
    },
    "pins": {"signal_layer": TEXT, "bit_layer": TEXT, "pad_length": NUMBER},
    "npc": {"enclosure": NUMBER, "min_space": NUMBER},
    "power_grid": {
        "strap_width": NUMBER, "met4_pitch": NUMBER, "met4_offset": NUMBER,
        "met5_pitch": NUMBER, "met5_offset": NUMBER,
    },
    "taps": {
        "distance": NUMBER, "tap_width": NUMBER, "ptap_bottom": NUMBER, "ptap_top": NUMBER,
        "ntap_bottom": NUMBER, "ntap_top": NUMBER,
    },
    "rules": {
        "licon_size": NUMBER, "licon_space": NUMBER, "licon_diff_enclosure": NUMBER,
        "licon_poly_enclosure": NUMBER, "licon_poly_enclosure_end": NUMBER,
        "licon_tap_enclosure_end": NUMBER, "li1_licon_enclosure_end": NUMBER,
        "mcon_size": NUMBER, "met1_mcon_enclosure": NUMBER, "met1_mcon_enclosure_end": NUMBER,
        "met1_min_area": NUMBER, "via_size": NUMBER, "met1_via_enclosure": NUMBER,
        "met1_via_enclosure_end": NUMBER, "met2_via_enclosure": NUMBER,
        "met2_via_enclosure_end": NUMBER, "met2_min_area": NUMBER,
        "li1_space": NUMBER, "poly_width": NUMBER, "poly_space": NUMBER, "poly_endcap": NUMBER,
        "implant_space": NUMBER, "met1_space": NUMBER, "met2_space": NUMBER, "mcon_space": NUMBER,
    },
}


class TemplateError(ValueError):
    pass


def _fits(value, expected):
    if expected == NUMBER:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if expected == TEXT:
        return isinstance(value, str)
    if expected == TEXT_LIST:
        return isinstance(value, list) and all(isinstance(item, str) for item in value)
    if expected == INTEGER_LIST:
        return isinstance(value, list) and all(
            isinstance(item, int) and not isinstance(item, bool) for item in value)
    raise AssertionError(expected)


@dataclass(frozen=True)
class Section:
    values: dict

    def __getattr__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise AttributeError(key) from None


class Template:
    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data
        for section in SCHEMA:
            setattr(self, section, Section(dict(data[section])))

    def cell_name(self, short):
        return self.library.prefix + short


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read template spec ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None

    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TemplateError(f"{path}: [{section}] is missing or not a table")
        for key, expected in keys.items():
            if key not in table:
                raise TemplateError(f"{path}: {section}.{key} is missing, expected a {expected}")
            if not _fits(table[key], expected):
                raise TemplateError(
                    f"{path}: {section}.{key} = {table[key]!r} is not a {expected}")
        unknown = sorted(set(table) - set(keys))
        if unknown:
            raise TemplateError(f"{path}: [{section}] has unknown keys {', '.join(unknown)}")
    unknown = sorted(set(data) - set(SCHEMA))
    if unknown:
        raise TemplateError(f"{path}: unknown sections {', '.join(unknown)}")

    template = Template(path, data)
    _check_consistency(template)
    return template


def _check_consistency(template):
    path = template.path
    if template.devices.nfet_unit_width < template.devices.min_width:
        raise TemplateError(f"{path}: devices.nfet_unit_width is below devices.min_width")
    if template.devices.pfet_unit_width < template.devices.min_width:
        raise TemplateError(f"{path}: devices.pfet_unit_width is below devices.min_width")
    if not 0 < template.wells.nwell_bottom < template.site.height:
        raise TemplateError(f"{path}: wells.nwell_bottom lies outside the cell")
    rows_per_met3 = template.site.height / template.upper_tracks.met3_pitch
    if abs(rows_per_met3 - round(rows_per_met3)) > 1e-9:
        raise TemplateError(f"{path}: site.height is not a whole number of met3 pitches")
    bands = template.bands
    if not bands.nfet_bottom < bands.nfet_top < bands.gate_contact_y < bands.pfet_bottom < bands.pfet_top:
        raise TemplateError(f"{path}: [bands] are not in order from the bottom up")
