# ----------------------------------------------------------------------------
# test_model.py  Known-answer cases for the real-number channel model
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from fit import simulate
from measure.rows import InputError

ELECTRON = 1.602176634e-19

# A channel with no loss, no pedestal and unity stages
IDEAL = {
    "VREF": 1.8, "CF_HG": 0.2e-12, "CF_MID": 0.4e-12, "CF_BIN": 0.8e-12,
    "C_IN_HG": 0.3e-12, "C_IN_MID": 0.3e-12, "C_IN_BIN": 0.3e-12,
    "C_BUS": 4.0e-12, "C_PD": 0.15e-12, "A_PEAK": 1e12, "V_PEAK": 1.2, "V_SPAN": 1e3,
    "V_KNEE_LOW": -50.0, "W_KNEE_LOW": 1.0, "V_KNEE_HIGH": 50.0, "W_KNEE_HIGH": 1.0,
    "V_OUT_MIN": 0.2, "V_OUT_MAX": 2.4, "TAU_NS_HG": 10.0, "TAU_NS_MID": 10.0, "TAU_NS_BIN": 10.0,
    "SLEW_V_US": 1000.0, "V_RESET_PED": 0.0, "Q_ROW": 0.0, "PD_SHARE": 0.0,
    "HOLD_GAIN_R": 1.0, "HOLD_OFFSET_R": 0.0, "HOLD_GAIN_S": 1.0, "HOLD_OFFSET_S": 0.0,
    "FOL_SHIFT": 2.8, "FOL_GAIN": 1.0, "FOL_CURV": 0.0,
    "NOISE_E_HG": 0.0, "NOISE_E_MID": 0.0, "NOISE_E_BIN": 0.0,
}

# Range, its feedback, its input capacitance and the pixels it reads
RANGES = [("hg", "CF_HG", "C_IN_HG", 1), ("mid", "CF_MID", "C_IN_MID", 2),
          ("bin", "CF_BIN", "C_IN_BIN", 4)]


def signal(parameters, charges, code=0, seed=1):
    vr, vs = simulate.run_rows(parameters, simulate.single_rows(charges, code), seed=seed)
    return vr - vs


def moved(parameters, charges, code):
    rows = simulate.single_rows(charges, code)
    return simulate.run_model(parameters, rows)["moved"]


# ============================================================================
# Gain and loss
# ============================================================================

def test_ideal_gain_is_charge_over_feedback():
    output = signal(IDEAL, [0.0, 0.06e-12, 0.24e-12])
    assert output == pytest.approx([0.0, 0.3, 1.2], abs=1e-6)


def test_binning_reads_four_pixels_into_its_feedback():
    output = signal(IDEAL, [0.06e-12, 0.24e-12], code=simulate.BINNING)
    assert output == pytest.approx([0.3, 1.2], abs=1e-6)


def test_middle_range_reads_two_pixels_into_its_feedback():
    output = signal(IDEAL, [0.06e-12, 0.24e-12], code=simulate.MIDDLE)
    assert output == pytest.approx([0.3, 1.2], abs=1e-6)


@pytest.mark.parametrize("name, feedback, pixels", [("hg", "CF_HG", 1), ("mid", "CF_MID", 2),
                                                    ("bin", "CF_BIN", 4)])
def test_each_range_uses_its_own_feedback(name, feedback, pixels):
    # Only the range's own feedback is halved, so only its gain doubles.
    code = simulate.RANGES[name]
    share = simulate.FULL_SCALE[code] / pixels / 4
    for capacitance in ["CF_HG", "CF_MID", "CF_BIN"]:
        parameters = dict(IDEAL, **{capacitance: IDEAL[capacitance] / 2})
        expected = 0.6 if capacitance == feedback else 0.3
        assert signal(parameters, [share], code=code)[0] == pytest.approx(expected, abs=1e-6)


def test_finite_gain_loss():
    gain = 2000.0
    parameters = dict(IDEAL, A_PEAK=gain)
    charge = 0.12e-12
    node = 0.3e-12 + 4.0e-12 + 0.15e-12
    expected = charge / (0.2e-12 + (node + 0.2e-12) / gain)
    assert signal(parameters, [charge])[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, feedback, c_in, pixels", RANGES)
def test_finite_gain_loss_in_each_range(name, feedback, c_in, pixels):
    # Input capacitances of their own in each range, so that a range that
    # reads another's fails
    gain = 2000.0
    parameters = dict(IDEAL, A_PEAK=gain, C_IN_HG=0.3e-12, C_IN_MID=0.5e-12, C_IN_BIN=0.7e-12)
    code = simulate.RANGES[name]
    charge = 0.5 * simulate.FULL_SCALE[code]
    node = parameters[c_in] + 4.0e-12 + pixels * 0.15e-12
    expected = charge / (IDEAL[feedback] + (node + IDEAL[feedback]) / gain)
    output = signal(parameters, [charge / pixels], code=code)[0]
    assert output == pytest.approx(expected, rel=1e-6)


def test_loss_with_gain_against_output_level():
    parameters = dict(IDEAL, A_PEAK=5000.0, V_KNEE_LOW=0.55, W_KNEE_LOW=0.05)

    def gain(level):
        return 5000.0 / (1.0 + ((level - 1.2) / 1e3) ** 2 + math.exp((0.55 - level) / 0.05))

    def balance(fall, charge):
        shift, _ = quad(lambda level: 1.0 / gain(level), 1.8 - fall, 1.8)
        return 0.2e-12 * fall + (4.45e-12 + 0.2e-12) * shift - charge

    for charge in [0.12e-12, 0.24e-12]:
        expected = brentq(balance, 0.0, 1.6, args=(charge,), xtol=1e-12)
        assert signal(parameters, [charge])[0] == pytest.approx(expected, rel=2e-5)


def test_negative_charge_lifts_the_output():
    assert signal(IDEAL, [-0.02e-12])[0] == pytest.approx(-0.1, abs=1e-6)


def test_clipped_at_the_bottom_of_the_swing():
    output = signal(IDEAL, [0.48e-12])[0]
    assert output == pytest.approx(1.8 - 0.2, abs=1e-6)


# ============================================================================
# Stages, pedestal, settling and noise
# ============================================================================

def test_followers_and_hold_gain():
    parameters = dict(IDEAL, FOL_GAIN=0.99, HOLD_GAIN_S=0.998)
    output = signal(parameters, [0.12e-12])[0]
    assert output == pytest.approx(0.99 * 0.998 * 0.6, rel=1e-6)


def test_address_charge_sets_the_dark_level():
    parameters = dict(IDEAL, Q_ROW=2e-15)
    assert signal(parameters, [0.0])[0] == pytest.approx(0.01, rel=1e-6)
    assert signal(parameters, [0.0], code=simulate.MIDDLE)[0] == pytest.approx(0.01, rel=1e-6)
    assert signal(parameters, [0.0], code=simulate.BINNING)[0] == pytest.approx(0.01, rel=1e-6)


def test_slow_settling_is_sampled_part_way():
    parameters = dict(IDEAL, TAU_NS_HG=1000.0)
    output = signal(parameters, [0.12e-12])[0]
    assert output == pytest.approx(0.6 * (1 - math.exp(-2.0)), rel=1e-4)


@pytest.mark.parametrize("name", ["hg", "mid", "bin"])
def test_each_range_settles_with_its_own_time_constant(name):
    # Only the range's own time constant is slow, so only its row is sampled
    # part way.
    code = simulate.RANGES[name]
    share = 0.25 * simulate.FULL_SCALE[code] / simulate.PIXELS[code]
    for other in ["HG", "MID", "BIN"]:
        parameters = dict(IDEAL, **{f"TAU_NS_{other}": 1000.0})
        settled = 1 - math.exp(-2.0) if other == name.upper() else 1.0
        assert signal(parameters, [share], code=code)[0] == pytest.approx(0.3 * settled,
                                                                          rel=1e-4)


def test_slew_limited_row():
    parameters = dict(IDEAL, TAU_NS_HG=10.0, SLEW_V_US=0.2)
    output = signal(parameters, [0.24e-12])[0]
    assert output == pytest.approx(0.4, rel=1e-3)


def test_noise_draw_has_the_estimate_rms():
    parameters = dict(IDEAL, NOISE_E_HG=650.0)
    output = signal(parameters, [0.0] * 3000, seed=5)
    sigma_e = np.std(output) * 0.2e-12 / ELECTRON
    assert sigma_e == pytest.approx(650.0, rel=0.05)


def test_middle_range_noise_draw_has_its_own_rms():
    parameters = dict(IDEAL, NOISE_E_HG=100.0, NOISE_E_MID=1300.0, NOISE_E_BIN=5000.0)
    output = signal(parameters, [0.0] * 2000, code=simulate.MIDDLE, seed=5)
    sigma_e = np.std(output) * 0.4e-12 / ELECTRON
    assert sigma_e == pytest.approx(1300.0, rel=0.06)


def test_noise_draw_repeats_with_its_seed():
    parameters = dict(IDEAL, NOISE_E_HG=650.0)
    first = signal(parameters, [0.0] * 20, seed=9)
    again = signal(parameters, [0.0] * 20, seed=9)
    other = signal(parameters, [0.0] * 20, seed=10)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ============================================================================
# Bad inputs
# ============================================================================

def test_missing_parameter_fails():
    parameters = dict(IDEAL)
    del parameters["CF_HG"]
    with pytest.raises(InputError, match="CF_HG"):
        simulate.run_rows(parameters, simulate.single_rows([0.0], 0))


def test_garbled_parameter_fails():
    with pytest.raises(InputError, match="not a finite number"):
        simulate.check_parameters(dict(IDEAL, A_PEAK="big"))


def test_binning_row_must_read_four_pixels():
    with pytest.raises(InputError, match="all four rows"):
        simulate.row_lines([(1, 1, [0.0] * 4)])


@pytest.mark.parametrize("mask", [0b0001, 0b0111, 0b1111, 0b1100])
def test_middle_row_must_read_rows_zero_and_one(mask):
    with pytest.raises(InputError, match="rows 0 and 1"):
        simulate.row_lines([(mask, 2, [0.0] * 4)])


def test_unknown_range_code_fails():
    with pytest.raises(InputError, match="range 3 is none"):
        simulate.row_lines([(15, 3, [0.0] * 4)])


def test_rows_of_every_range_share_the_charge():
    assert simulate.single_rows([1e-13], simulate.HIGH_GAIN) == [(1, 0, [1e-13, 0.0, 0.0, 0.0])]
    assert simulate.single_rows([1e-13], simulate.MIDDLE) == [(3, 2, [1e-13, 1e-13, 0.0, 0.0])]
    assert simulate.single_rows([1e-13], simulate.BINNING) == [(15, 1, [1e-13] * 4)]


@pytest.mark.parametrize("name", ["CF_MID", "TAU_NS_MID"])
def test_middle_range_parameter_must_be_positive(name):
    with pytest.raises(InputError, match=f"{name} = 0 must be positive"):
        simulate.check_parameters(dict(IDEAL, **{name: 0.0}))


@pytest.mark.parametrize("name", ["C_IN_MID", "NOISE_E_MID"])
def test_middle_range_parameter_must_not_be_negative(name):
    with pytest.raises(InputError, match=f"{name} = -1 must not be negative"):
        simulate.check_parameters(dict(IDEAL, **{name: -1.0}))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(IDEAL))
    assert simulate.load_parameters(path) == IDEAL


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{not json")
    with pytest.raises(InputError, match="not a parameter file"):
        simulate.load_parameters(path)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(InputError, match="iverilog is not on PATH"):
        simulate.run_rows(IDEAL, simulate.single_rows([0.0], 0))


def test_pixel_share_lost_before_the_transfer():
    output = signal(dict(IDEAL, PD_SHARE=0.01), [0.12e-12, 0.24e-12])
    assert output == pytest.approx([0.594, 1.188], abs=1e-6)


def test_pixel_share_out_of_range_fails():
    with pytest.raises(InputError, match="PD_SHARE"):
        simulate.run_rows(dict(IDEAL, PD_SHARE=-0.01), simulate.single_rows([0.0], 0))


# ============================================================================
# Charge crossed from the bus
# ============================================================================

@pytest.mark.parametrize("name, pixels", [("hg", 1), ("mid", 2), ("bin", 4)])
def test_ideal_amplifier_moves_the_charge_less_the_pixel_share(name, pixels):
    code = simulate.RANGES[name]
    full = simulate.FULL_SCALE[code]
    parameters = dict(IDEAL, PD_SHARE=0.01)
    result = moved(parameters, [0.25 * full / pixels, full / pixels], code)
    assert result == pytest.approx([0.25 * full * 0.99, full * 0.99], rel=1e-7, abs=0)


@pytest.mark.parametrize("name, feedback, c_in, pixels", RANGES)
def test_finite_gain_leaves_charge_on_the_bus_and_pixels(name, feedback, c_in, pixels):
    # With a constant gain the summing node rises by s / A for an output fall
    # s. That rise leaves charge on the bus and on the addressed pixels,
    # never on the amplifier's own input, and it is a loss.
    gain = 2000.0
    parameters = dict(IDEAL, A_PEAK=gain, C_IN_HG=0.3e-12, C_IN_MID=0.5e-12, C_IN_BIN=0.7e-12)
    code = simulate.RANGES[name]
    charge = simulate.FULL_SCALE[code]
    cf = IDEAL[feedback]
    node = parameters[c_in] + 4.0e-12 + pixels * 0.15e-12
    fall = charge / (cf + (node + cf) / gain)
    left = (4.0e-12 + pixels * 0.15e-12) * fall / gain
    result = moved(parameters, [charge / pixels], code)[0]
    assert charge - result == pytest.approx(left, rel=1e-5, abs=0)
    assert 0.002 < left / charge < 0.02


def test_address_charge_crosses_with_the_row():
    parameters = dict(IDEAL, Q_ROW=2e-15)
    for code, pixels in [(simulate.HIGH_GAIN, 1), (simulate.MIDDLE, 2), (simulate.BINNING, 4)]:
        assert moved(parameters, [0.0], code)[0] == pytest.approx(pixels * 2e-15, rel=1e-7,
                                                                abs=0)
