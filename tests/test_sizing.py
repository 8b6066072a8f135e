import math
import os
import subprocess
from pathlib import Path

import pytest

from isthmus_slice import template as template_module
from isthmus_slice.studies import sizing

CASES = Path(__file__).parent / "cases" / "sizing"
TT = CASES / "tt_025C_1v80.out"
SS = CASES / "ss_100C_1v60.out"


@pytest.fixture(scope="module")
def template():
    return template_module.load()


@pytest.fixture(scope="module")
def widths(template):
    return sizing.point_widths(template)


def summary(template, results):
    limits = sizing.read_limits()
    return sizing.Summary(sizing.corners(limits), sizing.balance_limit(limits),
                          template.devices.nfet_unit_width, template.devices.pfet_unit_width,
                          sizing.sweep_widths(template), results)


# Imbalance

def test_imbalance_just_past_the_limit():
    value = sizing.imbalance(100e-12, 86.0e-12)
    assert value == pytest.approx(15.054, abs=1e-3)
    assert not sizing.within(value, 15)


def test_imbalance_just_inside_the_limit():
    value = sizing.imbalance(100e-12, 86.1e-12)
    assert value == pytest.approx(14.938, abs=1e-3)
    assert sizing.within(value, 15)


def test_imbalance_is_symmetric():
    assert sizing.imbalance(86.0e-12, 100e-12) == sizing.imbalance(100e-12, 86.0e-12)


@pytest.mark.parametrize("rise, fall", [(0.0, 80e-12), (80e-12, -1e-12), (math.nan, 80e-12), (None, 80e-12)])
def test_imbalance_refuses_a_missing_delay(rise, fall):
    with pytest.raises(sizing.SizingError):
        sizing.imbalance(rise, fall)


# Picker

def test_best_ratio_takes_the_smaller_value_first():
    assert sizing.best_ratio({1.5: 3.0, 2.0: 9.0}) == 1.5


def test_best_ratio_takes_the_smaller_value_last():
    assert sizing.best_ratio({1.5: 9.0, 2.0: 3.0}) == 2.0


def test_best_ratio_minimises_the_worse_corner():
    # The better corner alone would pick 1.5
    worst = sizing.worst_over_corners({"tt": {1.5: 1.0, 2.0: 8.0}, "ss": {1.5: 20.0, 2.0: 9.0}})
    assert worst == {1.5: 20.0, 2.0: 9.0}
    assert sizing.best_ratio(worst) == 2.0
    swapped = sizing.worst_over_corners({"tt": {1.5: 9.0, 2.0: 20.0}, "ss": {1.5: 8.0, 2.0: 1.0}})
    assert sizing.best_ratio(swapped) == 1.5


def test_best_ratio_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.best_ratio({})


# Saved ngspice output

def test_saved_output_parses(template, widths):
    results = sizing.parse_output(TT, template, widths)
    assert sorted(results) == sorted(widths)
    chosen = results[template.devices.pfet_unit_width]["inverter"]
    assert chosen.rise == pytest.approx(78.97e-12, rel=1e-3)
    assert chosen.fall == pytest.approx(69.55e-12, rel=1e-3)


def test_saved_sweep_optimum_and_template_figures(template, widths):
    results = {"tt_025C_1v80": sizing.parse_output(TT, template, widths),
               "ss_100C_1v60": sizing.parse_output(SS, template, widths)}
    figures = summary(template, results)
    assert figures.optimum("inverter", "tt_025C_1v80") == 2.5
    assert figures.optimum("inverter", "ss_100C_1v60") == 2.0
    assert figures.optimum("inverter") == 2.25
    assert figures.chosen("nfet_stack", "tt_025C_1v80").imbalance == pytest.approx(34.4, abs=0.05)
    assert "misses 15% at tt_025C_1v80" in sizing.verdicts(figures)[2]


def test_failed_measurement_raises(template):
    with pytest.raises(sizing.SizingError, match="inverter_rise"):
        sizing.parse_output(CASES / "failed_rise.out", template, [template.devices.pfet_unit_width])


def test_missing_measurement_raises(template, widths, tmp_path):
    lines = [line for line in TT.read_text().splitlines() if not line.startswith("nfet_stack_fall")]
    damaged = tmp_path / "missing.out"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match="no measurement nfet_stack_fall"):
        sizing.parse_output(damaged, template, widths)


def damaged_copy(tmp_path, old, new):
    text = TT.read_text()
    assert old in text
    damaged = tmp_path / "damaged.out"
    damaged.write_text(text.replace(old, new, 1))
    return damaged


def test_empty_measurement_raises(template, widths, tmp_path):
    damaged = damaged_copy(tmp_path, "inverter_fall       =  6.811777e-11", "inverter_fall       =")
    with pytest.raises(sizing.SizingError, match="inverter_fall"):
        sizing.parse_output(damaged, template, widths)


def test_garbled_number_raises(template, widths, tmp_path):
    damaged = damaged_copy(tmp_path, "6.811777e-11", "6.81#777e-11")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse_output(damaged, template, widths)


def test_truncated_output_raises(template, widths, tmp_path):
    text = TT.read_text()
    damaged = tmp_path / "truncated.out"
    damaged.write_text(text[: len(text) // 2])
    with pytest.raises(sizing.SizingError):
        sizing.parse_output(damaged, template, widths)


def test_wrong_simulated_width_raises(template, widths, tmp_path):
    # A failed alterparam would leave the previous width in place
    text = TT.read_text().replace("inverter_pfet_width = 8.450000e-07", "inverter_pfet_width = 7.800000e-07")
    damaged = tmp_path / "stale.out"
    damaged.write_text(text)
    with pytest.raises(sizing.SizingError, match="inverter_pfet_width"):
        sizing.parse_output(damaged, template, widths)


def test_missing_output_file_raises(template, widths, tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.parse_output(tmp_path / "absent.out", template, widths)


# Deck

def test_deck_uses_the_template_devices(template, widths):
    corner = sizing.corners(sizing.read_limits())[1]
    deck = sizing.deck_text(template, corner, widths)
    assert f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}" in deck
    assert f" {template.devices.nfet} w={{wn}} l={template.devices.length} " in deck
    assert "ad={wp*0.29}" in deck and "pd={2*(wp+0.29)}" in deck
    assert "foreach width 0.780 0.845" in deck and deck.count("meas tran") == 6


def test_deck_refuses_a_width_below_the_models(template):
    corner = sizing.corners(sizing.read_limits())[0]
    with pytest.raises(sizing.SizingError, match="min_width"):
        sizing.deck_text(template, corner, [0.40])


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.model_library(tmp_path, "nokit")


def test_limits_give_both_corners_and_the_target():
    limits = sizing.read_limits()
    assert [corner.name for corner in sizing.corners(limits)] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert sizing.balance_limit(limits) == 15


# One point through ngspice

def test_one_point_matches_the_saved_sweep(template, widths, tmp_path):
    corner = sizing.corners(sizing.read_limits())[0]
    chosen = template.devices.pfet_unit_width
    results, _ = sizing.run_corners(template, [corner], [chosen], tmp_path)
    saved = sizing.parse_output(TT, template, widths)[chosen]
    for structure in sizing.STRUCTURES:
        fresh = results[corner.name][chosen][structure.key]
        assert fresh.rise == pytest.approx(saved[structure.key].rise, rel=1e-4)
        assert fresh.fall == pytest.approx(saved[structure.key].fall, rel=1e-4)


# Second simulation

def crossing(times, values, level, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def test_inverter_against_a_second_simulation(template, widths, tmp_path):
    # A separate deck, with the edges in the other order and the delays taken from the waveform
    # here rather than by ngspice's meas, must agree with the sweep within 3%. That is tight
    # enough to catch a swapped rise and fall (they differ by 13% at tt) or a wrong ramp.
    models = Path(sizing.model_library(os.environ.get("PDK_ROOT")))
    waveform = tmp_path / "inverter.txt"
    deck = tmp_path / "inverter.sp"
    deck.write_text((CASES / "inverter_second_run.sp").read_text()
                    .replace("{models}", str(models)).replace("{waveform}", str(waveform)))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    rows = [[float(field) for field in line.split()] for line in waveform.read_text().splitlines()]
    times = [row[0] for row in rows]
    input_voltage = [row[1] for row in rows]
    output_voltage = [row[3] for row in rows]
    half = 0.9
    input_falls = crossing(times, input_voltage, half, rising=False, after=0)
    output_rises = crossing(times, output_voltage, half, rising=True, after=input_falls)
    input_rises = crossing(times, input_voltage, half, rising=True, after=output_rises)
    output_falls = crossing(times, output_voltage, half, rising=False, after=input_rises)

    sweep = sizing.parse_output(TT, template, widths)[template.devices.pfet_unit_width]["inverter"]
    assert output_rises - input_falls == pytest.approx(sweep.rise, rel=0.03)
    assert output_falls - input_rises == pytest.approx(sweep.fall, rel=0.03)
