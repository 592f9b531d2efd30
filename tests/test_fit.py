# ----------------------------------------------------------------------------
# test_fit.py  Known-answer cases for the model fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fit import bench, decks, fitting
from measure.rows import InputError

ELECTRON = 1.602176634e-19

# Open-loop gain curve with the shape of the drawn amplifier at typical
CURVE = {"a_peak": 13900.0, "v_peak": 1.39, "v_span": 1.26, "v_low": 0.38,
         "w_low": 0.040, "v_high": 2.33, "w_high": 0.028}


def curve_points():
    level = np.round(np.arange(0.1, 2.61, 0.1), 3)
    return level, fitting.gain_curve(level, *CURVE.values())


# ============================================================================
# Amplifier
# ============================================================================

def test_gain_curve_recovered():
    level, gain = curve_points()
    fitted = fitting.fit_gain(level, gain)
    assert fitted["A_PEAK"] == pytest.approx(CURVE["a_peak"], rel=1e-3)
    assert fitted["V_PEAK"] == pytest.approx(CURVE["v_peak"], abs=2e-3)
    assert fitted["V_KNEE_LOW"] == pytest.approx(CURVE["v_low"], abs=2e-3)
    assert fitted["W_KNEE_HIGH"] == pytest.approx(CURVE["w_high"], rel=1e-2)
    assert fitted["gain_fit_rms_pct"] < 0.1


def test_gain_curve_range_from_levels_above_least_gain():
    level, gain = curve_points()
    fitted = fitting.fit_gain(level, gain, least_gain=100.0)
    assert fitted["V_OUT_MIN"] == pytest.approx(0.2)
    assert fitted["V_OUT_MAX"] == pytest.approx(2.4)


def test_gain_twice_as_high_is_seen():
    level, gain = curve_points()
    fitted = fitting.fit_gain(level, 2 * gain)
    assert fitted["A_PEAK"] == pytest.approx(2 * CURVE["a_peak"], rel=1e-3)


def test_gain_levels_in_any_order():
    level, gain = curve_points()
    forward = fitting.fit_gain(level, gain)
    backward = fitting.fit_gain(level[::-1], gain[::-1])
    assert backward["A_PEAK"] == pytest.approx(forward["A_PEAK"], rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "repeat"])
def test_gain_garbled_fails(change):
    level, gain = curve_points()
    if change == "nan":
        gain[3] = np.nan
    elif change == "negative":
        gain[3] = -gain[3]
    elif change == "short":
        level, gain = level[:5], gain[:5]
    else:
        level[4] = level[3]
    with pytest.raises(InputError):
        fitting.fit_gain(level, gain)


def step_wave(tau_ns=120.0, slew_v_us=8.0, step=1.2, start=1.8e-6, stop=5.9e-6):
    """Slew then exponential, falling from 1.8 V, as the model's settling law"""
    time = np.arange(0.0, 6.0e-6, 1e-9)
    slew = slew_v_us * 1e6
    knee = slew * tau_ns * 1e-9
    t_slew = (step - knee) / slew
    elapsed = np.clip(time - start, 0.0, None)
    error = np.where(elapsed < t_slew, step - slew * elapsed,
                     knee * np.exp(-(elapsed - t_slew) / (tau_ns * 1e-9)))
    return time, 1.8 - step + error


def test_step_recovered():
    time, output = step_wave()
    fitted = fitting.fit_step(time, output, 1.8e-6, 5.9e-6)
    assert fitted["tau_ns"] == pytest.approx(120.0, rel=0.02)
    assert fitted["slew_v_us"] == pytest.approx(8.0, rel=0.02)
    assert fitted["step_v"] == pytest.approx(1.2, rel=1e-3)


def test_step_rising_gives_the_same_time_constant():
    time, output = step_wave(tau_ns=60.0)
    fitted = fitting.fit_step(time, 3.6 - output, 1.8e-6, 5.9e-6)
    assert fitted["tau_ns"] == pytest.approx(60.0, rel=0.02)
    assert fitted["step_v"] == pytest.approx(-1.2, rel=1e-3)


def test_step_outside_waveform_fails():
    time, output = step_wave()
    with pytest.raises(InputError, match="outside"):
        fitting.fit_step(time, output, 1.8e-6, 9e-6)


def test_flat_step_fails():
    time = np.arange(0.0, 6.0e-6, 1e-9)
    with pytest.raises(InputError, match="too small"):
        fitting.fit_step(time, np.full_like(time, 1.8), 1.8e-6, 5.9e-6)


# ============================================================================
# Hold stage and followers
# ============================================================================

def test_hold_gain_and_offset():
    level = np.array([1.8, 1.5, 1.2, 0.9, 0.6])
    held = level - 1.1e-3 + (0.998 - 1.0) * (level - 1.8)
    fitted = fitting.fit_hold(level, held, 1.8)
    assert fitted["gain"] == pytest.approx(0.998, abs=1e-9)
    assert fitted["offset"] == pytest.approx(-1.1e-3, abs=1e-12)


def test_hold_needs_a_span():
    with pytest.raises(InputError, match="span"):
        fitting.fit_hold([1.8, 1.81], [1.8, 1.81], 1.8)


def test_followers_quadratic():
    level = np.arange(0.3, 2.1, 0.02)
    output = 2.82 + 0.995 * (level - 1.8) + 0.004 * (level - 1.8) ** 2
    fitted = fitting.fit_followers(level, output, 1.8)
    assert fitted["FOL_SHIFT"] == pytest.approx(2.82, abs=1e-9)
    assert fitted["FOL_GAIN"] == pytest.approx(0.995, abs=1e-9)
    assert fitted["FOL_CURV"] == pytest.approx(0.004, abs=1e-9)


def test_inverting_follower_fails():
    level = np.arange(0.3, 2.1, 0.02)
    with pytest.raises(InputError, match="not positive"):
        fitting.fit_followers(level, 2.8 - level, 1.8)


# ============================================================================
# Comparison with the transistors
# ============================================================================

def test_conversion_gain_known():
    charge = np.array([0.06e-12, 0.12e-12, 0.18e-12])
    output = 0.011 + charge / 0.2e-12
    gain = fitting.conversion_gain(charge, output, 0.011)
    assert gain == pytest.approx(ELECTRON / 0.2e-12 * 1e6, rel=1e-9)


def test_conversion_gain_swapped_sign_is_negative():
    charge = np.array([0.06e-12, 0.12e-12])
    assert fitting.conversion_gain(charge, -charge / 0.2e-12, 0.0) < 0


def test_conversion_gain_needs_signal_rows():
    with pytest.raises(InputError, match="positive charge"):
        fitting.conversion_gain([0.0, 0.1e-12], [0.0, 0.5], 0.0)


@pytest.mark.parametrize("order", [["hg", "bin"], ["bin", "hg"]])
def test_gain_error_worst_in_either_order(order):
    model = {"hg": 0.801, "bin": 0.1990}
    transistors = {"hg": 0.800, "bin": 0.2000}
    model = {name: model[name] for name in order}
    worst, name, errors = fitting.gain_error_pct(model, transistors)
    assert name == "bin"
    assert worst == pytest.approx(0.5, rel=1e-9)
    assert errors["hg"] == pytest.approx(0.125, rel=1e-9)


def test_gain_error_twice_is_large():
    worst, _, _ = fitting.gain_error_pct({"hg": 1.6}, {"hg": 0.8})
    assert worst == pytest.approx(100.0)


def test_gain_error_ranges_must_agree():
    with pytest.raises(InputError, match="ranges differ"):
        fitting.gain_error_pct({"hg": 0.8}, {"hg": 0.8, "bin": 0.2})


def test_dynamic_range_known():
    rng = np.random.default_rng(3)
    dark = rng.normal(0.0, 0.5e-3, 4000)
    full = np.full(10, 1.2)
    dr_db, sigma = fitting.dynamic_range_db(dark, full)
    assert sigma == pytest.approx(0.5e-3, rel=0.05)
    assert dr_db == pytest.approx(20 * math.log10(1.2 / 0.5e-3), abs=0.5)


def test_dynamic_range_without_noise_fails():
    with pytest.raises(InputError, match="no noise"):
        fitting.dynamic_range_db(np.zeros(10), np.ones(3))


# ============================================================================
# Rows and stimulus
# ============================================================================

def pwl_charge(line):
    values = line[line.index("(") + 1:line.rindex(")")].split()
    time = [float(value.rstrip("u")) * 1e-6 for value in values[0::2]]
    current = [float(value) for value in values[1::2]]
    return np.trapezoid(current, time)


def test_stimulus_charges_equal_rows():
    rows = bench.comparison_rows()
    lines = bench.stimulus(rows).splitlines()
    for pixel in range(4):
        line = next(text for text in lines if text.startswith(f"iph{pixel} "))
        expected = sum(row[2][pixel] for row in rows if row[0] >> pixel & 1)
        assert pwl_charge(line) == pytest.approx(expected, rel=1e-6)


def test_stimulus_rows_and_range():
    rows = bench.comparison_rows()
    text = bench.stimulus(rows)
    row0 = next(line for line in text.splitlines() if line.startswith("vrow0 "))
    row3 = next(line for line in text.splitlines() if line.startswith("vrow3 "))
    assert row0.count("{vrowh}") == 2 + 2 * len(rows)
    assert row3.count("{vrowh}") == 2 + 2 * sum(1 for row in rows if row[1])
    assert "vbin bin_src 0 pwl(0 0 35.20u 0 35.21u {vdd})" in text


def test_stimulus_too_many_rows_fails():
    with pytest.raises(InputError, match="do not fit"):
        bench.stimulus(bench.comparison_rows() * 2)


def test_range_gains_known():
    rows = bench.comparison_rows()
    output = []
    for _, binning, charges in rows:
        feedback = 0.8e-12 if binning else 0.2e-12
        output.append(0.012 + sum(charges) / feedback)
    gains = bench.range_gains(rows, output)
    assert gains["hg"] == pytest.approx(ELECTRON / 0.2e-12 * 1e6, rel=1e-9)
    assert gains["bin"] == pytest.approx(ELECTRON / 0.8e-12 * 1e6, rel=1e-9)


def test_read_rows_ends_early_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 0\n1e-5 0.1\n2e-5 0.2\n")
    with pytest.raises(InputError, match="before the last row"):
        bench.read_rows(path, 12)


# ============================================================================
# Decks
# ============================================================================

def test_figures_parsed():
    figures = decks.parse_figures("cf_hg = 1.81365E-13\nnote: x\nq_row = 2.1e-15\n")
    assert figures == {"cf_hg": pytest.approx(1.81365e-13), "q_row": pytest.approx(2.1e-15)}


def test_includes_made_absolute(tmp_path):
    source = tmp_path / "decks"
    source.mkdir()
    (tmp_path / "fixture.inc").write_text("* fixture\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    text = decks.localise(".include header.spice\n.include ../fixture.inc\n", source, run)
    assert ".include header.spice" in text
    assert f".include {(tmp_path / 'fixture.inc').resolve()}" in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(InputError, match="included file missing"):
        decks.localise(".include nothing.inc\n", tmp_path, tmp_path)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(InputError, match="SIGNOFF_DIR"):
        decks.run_folder()
