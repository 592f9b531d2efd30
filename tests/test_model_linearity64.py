# ----------------------------------------------------------------------------
# test_model_linearity64.py  Known-answer cases for model.linearity64
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from fit.simulate import FULL_SCALE, RANGES, load_parameters
from model import linearity64
from measure.rows import InputError

from helpers import run_module

CASES = Path(__file__).resolve().parent / "cases"

DARK_V = 0.0123
ROWS   = np.arange(64)
CHARGE = FULL_SCALE[0] * ROWS / 63

# Steps of 1.2 V / 63 a row put rows 7 to 56 inside 0.12 to 1.08 V, fifty
# rows spaced evenly about row 31.5. A bow b ((k - 31.5) / 24.5)^2 over them
# leaves residuals b (x^2 - 51/147), largest at the ends: b 96/147.
LINE   = 1.2 * ROWS / 63
BOW_V  = 0.005
BOW    = BOW_V * ((ROWS - 31.5) / 24.5) ** 2
BOW_INL_PCT = 100 * BOW_V * 96 / 147 / 1.2


def run_cli(*args):
    return run_module("model.linearity64", *args, folder=CASES)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_bow_either_sign(sign):
    figures = linearity64.measure(CHARGE, DARK_V + LINE + sign * BOW)
    assert figures["inl_pct"] == pytest.approx(BOW_INL_PCT, rel=1e-9)
    assert figures["window_points"] == 50
    assert figures["worst_row"] in (7, 56)
    assert figures["worst_residual_mv"] == pytest.approx(sign * BOW_V * 96 / 147 * 1e3, rel=1e-9)
    assert figures["slope_v_per_pc"] == pytest.approx(1.2 / 0.24, rel=1e-9)
    assert list(np.nonzero(figures["inside"])[0]) == list(range(7, 57))


def test_straight_line_gives_slope_and_offset():
    # A dead band at the bottom shifts the line in the window by -10 mV.
    step = np.maximum(5.0 * CHARGE * 1e12 - 0.010, 0.0)
    figures = linearity64.measure(CHARGE, DARK_V + step)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["slope_v_per_pc"] == pytest.approx(5.0, rel=1e-9)
    assert figures["offset_v"] == pytest.approx(-0.010, abs=1e-12)


def test_dark_row_is_taken_off():
    plain = linearity64.measure(CHARGE, LINE + BOW)
    lifted = linearity64.measure(CHARGE, 0.3 + LINE + BOW)
    assert lifted["inl_pct"] == pytest.approx(plain["inl_pct"], rel=1e-9)
    assert lifted["offset_v"] == pytest.approx(plain["offset_v"], abs=1e-12)


def test_rows_outside_the_window_judge_nothing():
    signal = DARK_V + LINE.copy()
    signal[3] += 0.05
    signal[60] -= 0.05
    figures = linearity64.measure(CHARGE, signal)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["residual_mv"][3] == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("first, last, worst", [
    (0.003, -0.001, 7),
    (0.001, -0.003, 56),
])
def test_worst_row_either_order(first, last, worst):
    signal = DARK_V + LINE.copy()
    signal[7] += first
    signal[56] += last
    figures = linearity64.measure(CHARGE, signal)
    assert figures["worst_row"] == worst
    assert np.sign(figures["worst_residual_mv"]) == np.sign(first if worst == 7 else last)
    residual = figures["residual_mv"][figures["inside"]]
    assert figures["inl_pct"] == pytest.approx(np.max(np.abs(residual)) / 1.2 / 10, rel=1e-9)


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("charge, signal, message", [
    ([],                 [],                    "0 rows"),
    ([0.0],              [DARK_V],              "1 rows"),
    (CHARGE[:10],        LINE,                  "10 charges for 64 signals"),
    (CHARGE + 1e-15,     LINE,                  "must be dark"),
    (CHARGE[::-1],       LINE,                  "must be dark"),
    (np.r_[0.0, CHARGE[2:3], CHARGE[1:2], CHARGE[3:]], LINE, "rise strictly"),
    (np.r_[CHARGE[:5], CHARGE[4:63]], LINE,     "rise strictly"),
    (CHARGE,             np.r_[LINE[:9], np.nan, LINE[10:]], "finite"),
    (CHARGE,             -LINE,                 "0 rows with a step"),
    (CHARGE,             LINE * 0.05,           "0 rows with a step"),
])
def test_bad_record_fails(charge, signal, message):
    with pytest.raises(InputError, match=message):
        linearity64.measure(charge, signal)


def test_unknown_range_fails():
    parameters = load_parameters(CASES / "ptc_params.json")
    with pytest.raises(InputError, match="unknown range 'binning'"):
        linearity64.record_rows(parameters, "binning")


@pytest.mark.parametrize("arguments, message", [
    (["--params", str(CASES / "missing.json")],            "no such file"),
    (["--params", str(CASES / "ptc_params_garbled.json")], "not a parameter file"),
    (["--params", str(CASES / "ptc_params_missing.json")], "missing: NOISE_E_BIN"),
    (["--params", str(CASES / "ptc_params.json"), "--ranges", "lg"], "unknown range 'lg'"),
])
def test_command_line_bad_input_fails(tmp_path, arguments, message):
    result, _ = run_cli(*arguments, "--corner", "tt",
                        "--record", str(tmp_path / "linearity64.json"),
                        "--plot", str(tmp_path / "linearity64.png"))
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "linearity64.json").exists()


# ============================================================================
# Model end to end (needs Icarus Verilog)
# ============================================================================

@pytest.mark.parametrize("range_name, feedback", [("hg", "CF_HG"), ("mid", "CF_MID"),
                                                   ("bin", "CF_BIN")])
def test_model_record_end_to_end(range_name, feedback):
    # The case file has read noise on, which the record must switch off:
    # 650 e- would scatter the residuals by about 0.5 mV.
    parameters = load_parameters(CASES / "ptc_params.json")
    assert all(parameters[f"NOISE_E_{name}"] > 0 for name in ["HG", "MID", "BIN"])
    data = linearity64.range_record(parameters, range_name)

    ideal = parameters["FOL_GAIN"] / parameters[feedback] * 1e-12
    assert data["slope_v_per_pc"] == pytest.approx(ideal, rel=0.01)
    assert data["slope_v_per_pc"] < ideal
    assert len(data["rows"]) == 64
    assert data["rows"][0]["charge_c"] == 0
    assert data["rows"][-1]["charge_c"] == pytest.approx(FULL_SCALE[RANGES[range_name]], abs=0)
    assert 45 <= data["window_points"] <= 55
    assert abs(data["worst_residual_mv"]) < 0.01
    json.dumps(data)
