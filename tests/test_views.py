import re
from pathlib import Path

import pytest

from isthmus_slice.characterise import liberty
from isthmus_slice.characterise.library import LOADS, REFERENCE_LOAD, REFERENCE_SLEW, SLEWS

ROOT = Path(__file__).resolve().parents[1]
TT_LIBERTY = ROOT / "lib" / "isthmus__tt_025C_1v80.lib"


def reference_entry(timing, name):
    slews, loads, rows = liberty.table(timing.child(name))
    return rows[slews.index(REFERENCE_SLEW)][loads.index(REFERENCE_LOAD)]


def test_specify_delays_are_the_tt_tables_at_the_stated_point():
    library = liberty.read(TT_LIBERTY.read_text())
    timing = library.child("cell", "isthmus__inv_1").child("pin", "Y").children("timing")[0]
    text = (ROOT / "verilog" / "isthmus__inv_1.v").read_text()
    rise, fall = (float(value) for value in re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    assert rise == pytest.approx(reference_entry(timing, "cell_rise"), abs=5e-5)
    assert fall == pytest.approx(reference_entry(timing, "cell_fall"), abs=5e-5)
    # inv_1 rises slower than it falls at tt, by about 13%
    assert rise > fall * 1.05


def test_internal_energy_does_not_carry_the_load():
    # A hand check of the definition. The load's CV2 at 80 fF and 1.8 V is 259 fJ, and what the
    # inverter spends on its own nodes and in crossover stays near the few fJ of the lightest
    # load. Leaving the CV2 in, or taking it off twice, would move the sum by 259 fJ.
    library = liberty.read(TT_LIBERTY.read_text())
    power = library.child("cell", "isthmus__inv_1").child("pin", "Y").children("internal_power")[0]
    row = SLEWS.index(REFERENCE_SLEW)
    light = sum(liberty.table(power.child(name))[2][row][0] for name in ("rise_power", "fall_power"))
    heavy = sum(liberty.table(power.child(name))[2][row][-1] for name in ("rise_power", "fall_power"))
    assert 0 < light < 0.02
    assert abs(heavy - light) < 0.1 * LOADS[-1] * 1.8 ** 2


def test_the_tie_cell_leaks_nothing_above_a_femtowatt():
    # A hand check, since signoff simulates no leakage for a cell without arcs. Both transistors
    # of conb_1 are on, HI sits at VPWR and LO at VGND, so no junction has any bias and no
    # transistor is off. What is left is below the 1 fW to which leakage is kept.
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        library = liberty.read((ROOT / "lib" / f"isthmus__{corner}.lib").read_text())
        cell = library.child("cell", "isthmus__conb_1")
        values = [float(group.attribute("value")) for group in cell.children("leakage_power")]
        assert values == [0.0] and float(cell.attribute("cell_leakage_power")) == 0.0
