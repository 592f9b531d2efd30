# ----------------------------------------------------------------------------
# test_measure_inl.py  Known-answer cases for measure.inl
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import inl
from measure.rows import InputError, read_table

from helpers import run_module

CASES = Path(__file__).resolve().parent / "cases"

# Nine points with a bow of 10 mV at the ends and centre: the best line is
# 5 V/pC, the end residuals are 7/12 of the bow and the centre one 5/12.
BOW_INL_PCT = 100 * 0.010 * 7 / 12 / 1.2


def run_cli(*args, folder=CASES):
    return run_module("measure.inl", *args, folder=folder)


def measure_file(name, full_scale=1.2):
    table = read_table(CASES / name, {2})
    return inl.measure(table[:, 0], table[:, 1], full_scale)


# ============================================================================
# Known answers
# ============================================================================

def test_three_points_by_hand():
    figures = measure_file("inl_three.txt")
    assert figures["inl_pct"] == pytest.approx(100 * 0.1 / 3 / 1.2, rel=1e-9)
    assert figures["gain_v_per_pc"] == pytest.approx(5.5, rel=1e-9)
    assert figures["points"] == 3


@pytest.mark.parametrize("name", ["inl_bow_up.txt", "inl_bow_down.txt"])
def test_bow_either_sign_is_the_larger(name):
    # Upward bow: the worst residual is positive; downward, negative.
    figures = measure_file(name)
    assert figures["inl_pct"] == pytest.approx(BOW_INL_PCT, rel=1e-4)
    assert figures["gain_v_per_pc"] == pytest.approx(5.0, rel=1e-6)
    assert figures["points"] == 9


def test_full_scale_divides():
    assert measure_file("inl_bow_up.txt", 2.4)["inl_pct"] == pytest.approx(
        BOW_INL_PCT / 2, rel=1e-4)


def test_straight_line_with_offset():
    charge = np.linspace(0.1e-12, 0.9e-12, 9)
    figures = inl.measure(charge, 1.25 * charge * 1e12 + 0.03, 1.2)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_v_per_pc"] == pytest.approx(1.25, rel=1e-9)


def test_single_outlier_either_sign():
    charge = np.linspace(0.02e-12, 0.2e-12, 10)
    line = 5 * charge * 1e12
    for sign in (1, -1):
        step = line.copy()
        step[3] += sign * 0.006
        step[7] -= sign * 0.003
        residual = step - np.polyval(np.polyfit(charge * 1e12, step, 1), charge * 1e12)
        expected = 100 * np.max(np.abs(residual)) / 1.2
        assert inl.measure(charge, step, 1.2)["inl_pct"] == pytest.approx(expected, rel=1e-9)
        assert abs(residual[3]) > abs(residual[7])


def test_command_line_and_signoff_dir():
    result, figures = run_cli("inl_bow_down.txt", "--full-scale", "1.2")
    assert result.returncode == 0, result.stderr
    assert figures["inl_pct"] == pytest.approx(BOW_INL_PCT, rel=1e-4)
    assert figures["gain_v_per_pc"] == pytest.approx(5.0, rel=1e-6)
    assert figures["points"] == 9


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("missing.txt",        "no such file"),
    ("empty.txt",          "no data rows"),
    ("comments_only.txt",  "no data rows"),
    ("inl_garbled.txt",    "not a number"),
    ("inl_columns.txt",    "3 columns"),
    ("inl_nan.txt",        "NaN"),
    ("inl_two.txt",        "at least 3"),
    ("inl_wrong_sign.txt", "not positive"),
    ("inl_repeat.txt",     "rise strictly"),
    ("inl_unsorted.txt",   "rise strictly"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(InputError, match=message):
        measure_file(name)

    result, figures = run_cli(name)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def test_bad_full_scale_fails():
    with pytest.raises(InputError, match="full scale"):
        measure_file("inl_three.txt", 0.0)
    result, _ = run_cli("inl_three.txt", "--full-scale", "-1")
    assert result.returncode == 1


def test_negative_charge_fails():
    with pytest.raises(InputError, match="negative charge"):
        inl.measure([-1e-13, 1e-13, 2e-13], [0.1, 0.5, 1.0], 1.2)
