# ----------------------------------------------------------------------------
# test_model_ptc.py  Known-answer cases for model.ptc
# ----------------------------------------------------------------------------

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fit.simulate import ELECTRON, FULL_SCALE, load_parameters
from model import ptc
from measure.rows import InputError

from helpers import ROOT, run_module

CASES = Path(__file__).resolve().parent / "cases"

GAIN       = 0.8e-6      # V/e-
READ_E     = 650.0
DARK_V     = 0.0123
EXPOSURES  = np.array([0, 1e4, 3e4, 1e5, 2e5, 4e5, 6e5, 8e5, 1e6, 1.2e6, 1.5e6])


def exact_level(mean, variance, rows=200):
    """Rows with exactly this mean and sample variance (ddof 1)."""
    spread = math.sqrt(variance * (rows - 1) / rows)
    return mean + spread * np.resize([1.0, -1.0], rows)


def exact_levels(exposures, gain=GAIN, read_e=READ_E):
    return [exact_level(DARK_V + gain * electrons, gain**2 * (electrons + read_e**2))
            for electrons in exposures]


def poisson_levels(seed=7, rows=2000, clip_e=1.9e6):
    """Shot and read noise on known exposures, clipped at a known charge."""
    generator = np.random.default_rng(seed)
    exposures = np.concatenate([[0.0], np.geomspace(1.5e4, 1.5e6, 30),
                                np.linspace(1.575e6, 2.25e6, 10)])
    signals = []
    for electrons in exposures:
        count = generator.poisson(electrons, rows) + READ_E * generator.standard_normal(rows)
        signals.append(DARK_V + GAIN * np.minimum(count, clip_e))
    return exposures, signals


def run_cli(*args):
    return run_module("model.ptc", *args, folder=CASES)


# ============================================================================
# Exact levels
# ============================================================================

def test_exact_levels_give_gain_and_read_noise():
    figures = ptc.measure(EXPOSURES, exact_levels(EXPOSURES))
    assert figures["conversion_gain_uv_per_e"] == pytest.approx(0.8, rel=1e-9)
    assert figures["charge_gain_uv_per_e"] == pytest.approx(0.8, rel=1e-9)
    assert figures["read_noise_e"] == pytest.approx(READ_E, rel=1e-9)
    assert list(figures["fit_levels"]) == [6, 7, 8]


def test_no_knee_takes_the_top_of_the_sweep():
    figures = ptc.measure(EXPOSURES, exact_levels(EXPOSURES))
    assert figures["full_well_found"] is False
    assert figures["full_well_level"] == EXPOSURES.size - 1
    assert figures["full_well_e"] == pytest.approx(1.5e6, rel=1e-9)
    assert figures["dynamic_range_db"] == pytest.approx(20 * math.log10(1.5e6 / READ_E),
                                                        rel=1e-9)


def test_knee_ends_the_sweep():
    # Past 1.5e6 e- the output clips, so the mean stalls and the variance collapses.
    exposures = np.append(EXPOSURES, [1.6e6, 1.7e6])
    signals = exact_levels(EXPOSURES) + [
        exact_level(DARK_V + GAIN * 1.55e6, 0.1 * (GAIN * READ_E) ** 2),
        exact_level(DARK_V + GAIN * 1.56e6, 0.01 * (GAIN * READ_E) ** 2)]
    figures = ptc.measure(exposures, signals)
    assert figures["full_well_found"] is True
    assert figures["full_well_level"] == EXPOSURES.size - 1
    assert figures["full_well_e"] == pytest.approx(1.5e6, rel=1e-9)
    assert figures["conversion_gain_uv_per_e"] == pytest.approx(0.8, rel=1e-9)


def test_gain_scales_with_the_signal():
    # A factor of two in the signal doubles the gain and leaves electrons alone.
    figures = ptc.measure(EXPOSURES, exact_levels(EXPOSURES, gain=2 * GAIN))
    assert figures["conversion_gain_uv_per_e"] == pytest.approx(1.6, rel=1e-9)
    assert figures["read_noise_e"] == pytest.approx(READ_E, rel=1e-9)


# ============================================================================
# Shot noise drawn from a Poisson law
# ============================================================================

def test_poisson_levels_within_five_percent():
    exposures, signals = poisson_levels()
    figures = ptc.measure(exposures, signals)
    assert figures["conversion_gain_uv_per_e"] == pytest.approx(0.8, rel=0.05)
    assert figures["charge_gain_uv_per_e"] == pytest.approx(0.8, rel=0.005)
    assert figures["read_noise_e"] == pytest.approx(READ_E, rel=0.05)
    assert figures["full_well_found"] is True
    assert figures["full_well_e"] == pytest.approx(1.9e6, rel=0.05)
    assert 0.01 < figures["gain_error_uv_per_e"] < 0.04


def test_swapped_signal_sign_fails():
    exposures, signals = poisson_levels()
    with pytest.raises(InputError, match="not positive"):
        ptc.measure(exposures, [-level for level in signals])


# ============================================================================
# Turn-down of the variance
# ============================================================================

@pytest.mark.parametrize("variance, level", [
    ([1.0, 2.0, 3.0, 3.3, 3.1, 3.4, 0.2], 5),
    ([1.0, 2.0, 3.0, 3.4, 0.2, 3.1, 3.3], 3),
])
def test_first_real_drop_either_order(variance, level):
    # The 3.3 to 3.1 dip is scatter at 1000 rows; the fall to 0.2 is the knee.
    rows = np.full(len(variance), 1000)
    assert ptc.full_well_level(np.array(variance), rows) == (level, True)


def test_scatter_alone_is_no_knee():
    variance = np.array([1.0, 2.0, 3.0, 3.3, 3.1, 3.4])
    assert ptc.full_well_level(variance, np.full(6, 1000)) == (5, False)


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("exposures, signals, message", [
    ([],            [],                                "0 levels"),
    ([0.0],         exact_levels([0.0]),               "1 levels"),
    (EXPOSURES[:-1], exact_levels(EXPOSURES),          "10 exposures for 11 levels"),
    (EXPOSURES + 1, exact_levels(EXPOSURES),           "must be dark"),
    (EXPOSURES[[0, 2, 1, 3, 4, 5, 6, 7, 8, 9, 10]], exact_levels(EXPOSURES), "rise strictly"),
    (EXPOSURES[[0, 1, 1, 3, 4, 5, 6, 7, 8, 9, 10]], exact_levels(EXPOSURES), "rise strictly"),
    (EXPOSURES,     exact_levels(EXPOSURES[:7]) + [np.full(200, np.nan)] * 4, "not finite"),
    (EXPOSURES,     exact_levels(EXPOSURES)[:10] + [np.zeros(5)], "5 rows"),
    (EXPOSURES,     [exact_level(DARK_V, 0.0)] + exact_levels(EXPOSURES)[1:], "no variance"),
    (EXPOSURES[:6], exact_levels(EXPOSURES[:6]),       "shot-noise region"),
])
def test_bad_levels_fail(exposures, signals, message):
    with pytest.raises(InputError, match=message):
        ptc.measure(exposures, signals)


def test_nan_exposure_fails():
    exposures = EXPOSURES.copy()
    exposures[4] = np.nan
    with pytest.raises(InputError, match="exposure is not finite"):
        ptc.measure(exposures, exact_levels(EXPOSURES))


def test_falling_mean_fails():
    signals = exact_levels(EXPOSURES)
    signals[3], signals[4] = signals[4], signals[3]
    with pytest.raises(InputError, match="mean signal must rise"):
        ptc.measure(EXPOSURES, signals)


def test_unknown_range_fails():
    with pytest.raises(InputError, match="unknown range 'hdr'"):
        ptc.range_code("hdr")


def test_every_range_is_swept_by_default():
    assert list(ptc.RANGES) == ["hg", "mid", "bin"]
    assert [ptc.range_code(name) for name in ptc.RANGES] == [0, 2, 1]


@pytest.mark.parametrize("arguments, message", [
    (["--params", str(CASES / "missing.json")],            "no such file"),
    (["--params", str(CASES / "ptc_params_garbled.json")], "not a parameter file"),
    (["--params", str(CASES / "ptc_params_missing.json")], "missing: NOISE_E_BIN"),
    (["--params", str(CASES / "ptc_params.json"), "--ranges", "hg", "hdr"],
     "unknown range 'hdr'"),
])
def test_command_line_bad_input_fails(tmp_path, arguments, message):
    result, _ = run_cli(*arguments, "--corner", "tt", "--record", str(tmp_path / "ptc.json"),
                        "--plot", str(tmp_path / "ptc.png"))
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "ptc.json").exists()


# ============================================================================
# Run identification
# ============================================================================

def test_run_stamp_names_the_commit():
    stamp = ptc.run_stamp("build/model/tt/params.json", "tt", [])
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    assert stamp["commit"] == head
    assert stamp["dirty"] == bool(stamp["changed"])
    assert (stamp["parameters"], stamp["corner"]) == ("build/model/tt/params.json", "tt")


# ============================================================================
# Model end to end (needs Icarus Verilog)
# ============================================================================

@pytest.mark.parametrize("range_name, code", [("hg", 0), ("mid", 2)])
def test_model_sweep_end_to_end(range_name, code):
    parameters = load_parameters(CASES / "ptc_params.json")
    suffix = range_name.upper()
    expected = parameters["FOL_GAIN"] * ELECTRON / parameters[f"CF_{suffix}"] * 1e6
    data = ptc.range_record(parameters, range_name, rows_per_level=200, seed=3)

    assert len(data["levels"]) == 1 + ptc.LOG_LEVELS + ptc.OVER_LEVELS
    assert data["full_scale_e"] == pytest.approx(FULL_SCALE[code] / ELECTRON)
    assert data["charge_gain_uv_per_e"] == pytest.approx(expected, rel=0.01)
    assert data["conversion_gain_uv_per_e"] == pytest.approx(expected, rel=0.25)
    assert data["read_noise_e"] == pytest.approx(parameters[f"NOISE_E_{suffix}"], rel=0.25)
    assert data["full_well_found"] is True
    assert data["model_seed"] == 3 + code
    json.dumps(data)


def test_middle_range_sweep_puts_its_charge_on_two_pixels(monkeypatch):
    captured = {}

    def rows_seen(parameters, rows, seed):
        captured["rows"], captured["seed"] = rows, seed
        return np.zeros(len(rows)), np.zeros(len(rows))

    monkeypatch.setattr(ptc, "run_rows", rows_seen)
    injected, _ = ptc.sweep({}, "mid", [0.0, 1e5], rows_per_level=10, seed=4)
    rows = captured["rows"]
    assert {(mask, code) for mask, code, _ in rows} == {(3, 2)}
    assert all(charges[2] == charges[3] == 0.0 for _, _, charges in rows)
    total = np.array([sum(charges) for _, _, charges in rows]) / ELECTRON
    assert total == pytest.approx(injected.ravel(), abs=1e-6)
    assert injected[1].mean() == pytest.approx(1e5, rel=0.01)
    assert captured["seed"] == 6
