import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS_PATH = ROOT / "signoff" / "isthmus.limits.toml"
KIT = "sky130A"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# ngspice reads this from the run folder before the deck, too early for .control to set the
# compatibility mode. The settings are those of the kit's own ngspice start-up file.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def finite(text):
    """A number read from ngspice or a netlist, or None where there is none or it is not finite."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# Library limits

def read_limits(path=LIMITS_PATH):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not valid TOML ({error})") from None


def corners(limits):
    try:
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                for entry in limits["corner"]]
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"the limits' [[corner]] tables are incomplete ({error})") from None


def named(corners, names):
    """The corners of these names, in the order given."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpiceError(f"the limits have no corner {', '.join(unknown)}")
    return [known[name] for name in names]


# Kit and simulator

def model_library(pdk_root=None, kit=KIT):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit / MODEL_LIBRARY
    if not path.is_file():
        raise SpiceError(f"no model library for kit {kit} at {path}")
    return path


# A section of the model library includes every device of the kit, and reading the legacy discrete
# models among them takes about 12 s a session. Our decks hold only nfet_01v8 and pfet_01v8, so they
# take the section's parameters with the continuous parameter, global and MOSFET files, which ngspice
# reads in a fraction of a second. The MOSFETs are the same cards either way.
KEPT_INCLUDES = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet)\.spice$")
MOSFET_MODELS = "continuous/models_fet.spice"


def model_lines(library, process):
    """The lines of the library's section for a process that our decks need, with absolute paths."""
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {library} ({error.strerror})") from None
    name = re.escape(process)
    section = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text)
    if section is None:
        raise SpiceError(f"{library} has no section {process}")
    lines = []
    kept = set()
    for line in section.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            lines.append(line.strip())
        elif words[0].lower() == ".include" and len(words) == 2:
            include = words[1].strip('"')
            if KEPT_INCLUDES.match(include):
                target = library.parent / include
                if not target.is_file():
                    raise SpiceError(f"{library} includes {include}, which does not exist")
                lines.append(f'.include "{target}"')
                kept.add(include)
    if MOSFET_MODELS not in kept:
        raise SpiceError(f"the section {process} of {library} does not include {MOSFET_MODELS}")
    return lines


def ngspice_version(ngspice):
    output = subprocess.run([ngspice, "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", output)
    return f"ngspice-{match.group(1)}" if match else "ngspice"
