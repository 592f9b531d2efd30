# ----------------------------------------------------------------------------
# test_measure_transfer.py  Known-answer cases for measure.transfer
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import transfer
from measure.rows import InputError

from helpers import run_module

CASES = Path(__file__).resolve().parent / "cases"

# Bench-like row timing in s
DARK_EDGE   = 1.8e-6
SIGNAL_EDGE = 6.8e-6
WINDOW      = 2.0e-6
CENTRE      = 10e-6
Q_PD        = 0.24e-12
Q_CLOCK     = 5e-15
TRANSFER    = 0.99
TAU_CLOCK   = 20e-9
TAU_SIGNAL  = 60e-9
TAU_SETTLE  = 150e-9
METER       = 1e-12


def run_cli(*args, folder=CASES):
    return run_module("transfer", *args, folder=folder)


def time_grid(stop, edges):
    """Uneven points, fine after each edge and coarse later, as a simulator gives."""
    points = [np.linspace(0, stop, 401)]
    for edge in edges:
        points.append(edge + np.geomspace(0.1e-9, stop - edge, 2000))
        points.append([edge - 0.5e-9, edge])
    grid = np.unique(np.concatenate(points))
    return grid[grid <= stop]


def pulse_charge(time, start, charge, tau):
    """Charge delivered so far by an exponential current pulse."""
    shifted = np.clip(time - start, 0, None)
    return np.where(time >= start, charge * (1 - np.exp(-shifted / tau)), 0.0)


def exponential_step(time, edge, before, step, tau):
    shifted = np.clip(time - edge, 0, None)
    return np.where(time > edge, before + step * (1 - np.exp(-shifted / tau)), before)


def bench_rows(output_step=-1.2):
    """A dark row and a signal row: probe charge meter and a settling output."""
    time = time_grid(12e-6, [DARK_EDGE, SIGNAL_EDGE])
    charge = (pulse_charge(time, DARK_EDGE, Q_CLOCK, TAU_CLOCK)
              + pulse_charge(time, SIGNAL_EDGE, Q_CLOCK, TAU_CLOCK)
              + pulse_charge(time, SIGNAL_EDGE, TRANSFER * Q_PD, TAU_SIGNAL))
    voltage = exponential_step(time, SIGNAL_EDGE, 1.8, output_step, TAU_SETTLE)
    return time, voltage, charge / METER


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .12e")


# ============================================================================
# Charge transfer
# ============================================================================

def test_window_charge_reads_the_meter():
    # Meter voltage on uneven points, read through a 2 F meter
    time = np.array([0.0, 1.0, 1.3, 4.0, 4.1, 9.0])
    meter = np.array([0.0, 0.0, 3.0, 3.5, 3.5, 3.5])
    assert transfer.window_charge(time, meter, 0.0, 9.0, 2.0) == pytest.approx(7.0)
    assert transfer.window_charge(time, meter, 1.0, 1.3, 2.0) == pytest.approx(6.0)
    # Window ends inside a segment are interpolated, not snapped to a point
    assert transfer.window_charge(time, meter, 1.15, 9.0, 2.0) == pytest.approx(7.0 - 3.0)


def test_meter_capacitance_scales_and_must_be_positive():
    time = np.array([0.0, 1.0])
    meter = np.array([0.0, 0.24])
    assert transfer.window_charge(time, meter, 0.0, 1.0, 1e-12) == pytest.approx(0.24e-12)
    assert transfer.window_charge(time, meter, 0.0, 1.0, 2e-12) == pytest.approx(0.48e-12)
    with pytest.raises(InputError, match="must be positive"):
        transfer.window_charge(time, meter, 0.0, 1.0, 0.0)


def test_exponential_pulses_with_dark_pedestal():
    time, _, meter = bench_rows()
    q_dark = transfer.window_charge(time, meter, DARK_EDGE, DARK_EDGE + WINDOW, METER)
    q_signal = transfer.window_charge(time, meter, SIGNAL_EDGE, SIGNAL_EDGE + WINDOW, METER)
    assert q_dark == pytest.approx(Q_CLOCK, rel=1e-4)
    assert q_signal == pytest.approx(Q_CLOCK + TRANSFER * Q_PD, rel=1e-4)
    assert transfer.transfer_pct(q_dark, q_signal, Q_PD) == pytest.approx(99.0, abs=0.01)


def test_swapped_probe_fails():
    time, _, meter = bench_rows()
    q_dark = transfer.window_charge(time, -meter, DARK_EDGE, DARK_EDGE + WINDOW, METER)
    q_signal = transfer.window_charge(time, -meter, SIGNAL_EDGE, SIGNAL_EDGE + WINDOW, METER)
    with pytest.raises(InputError, match="outside 0 to 105"):
        transfer.transfer_pct(q_dark, q_signal, Q_PD)


def test_swapped_windows_fail():
    with pytest.raises(InputError, match="outside 0 to 105"):
        transfer.transfer_pct(Q_CLOCK + 0.99 * Q_PD, Q_CLOCK, Q_PD)


def test_transfer_above_range_fails():
    assert transfer.transfer_pct(0, 1.05 * Q_PD, Q_PD) == pytest.approx(105)
    with pytest.raises(InputError, match="outside 0 to 105"):
        transfer.transfer_pct(0, 1.06 * Q_PD, Q_PD)
    with pytest.raises(InputError, match="must be positive"):
        transfer.transfer_pct(0, Q_PD, -Q_PD)


def test_window_outside_data_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(InputError, match="outside the data"):
        transfer.window_charge(time, np.ones_like(time), 0.5e-6, 2e-6, METER)
    with pytest.raises(InputError, match="is empty"):
        transfer.window_charge(time, np.ones_like(time), 0.5e-6, 0.4e-6, METER)


# ============================================================================
# Settling
# ============================================================================

@pytest.mark.parametrize("step", [-1.2, 0.6])
def test_exponential_settles_in_tau_ln_1000(step):
    time, voltage, _ = bench_rows(step)
    t_settle, measured = transfer.settling(time, voltage, SIGNAL_EDGE, SIGNAL_EDGE + 5e-6, 0.001)
    assert measured == pytest.approx(step, rel=1e-9)
    assert t_settle == pytest.approx(TAU_SETTLE * math.log(1000), rel=1e-3)


def glitched(first, second):
    """Step of 1 V at 1 us, then glitches of `first` at 2.1 us and `second` at 3.1 us."""
    time = np.array([0, 0.9, 1.0, 1.01, 2.0, 2.1, 2.2, 3.0, 3.1, 3.2, 10]) * 1e-6
    voltage = np.array([0, 0, 0, 1, 1, 1 + first, 1, 1, 1 + second, 1, 1])
    return transfer.settling(time, voltage, 1.0e-6, 9e-6, 0.001)


@pytest.mark.parametrize("first, second, expected", [
    # The later glitch decides, whichever is larger and whichever its sign
    (+0.005, -0.002, 2.15e-6),
    (-0.002, +0.005, 2.18e-6),
    (-0.005, +0.002, 2.15e-6),
    (+0.002, -0.005, 2.18e-6),
])
def test_last_exit_not_largest(first, second, expected):
    t_settle, step = glitched(first, second)
    assert step == pytest.approx(1.0)
    assert t_settle == pytest.approx(expected, rel=1e-9)


def test_step_starts_before_the_edge():
    # The point after the edge is already half way, so it must not set the step.
    time = np.array([0, 0.9, 1.0, 1.1, 3.0]) * 1e-6
    voltage = np.array([0, 0, 0.5, 1, 1])
    t_settle, step = transfer.settling(time, voltage, 0.95e-6, 2.9e-6, 0.001)
    assert step == pytest.approx(1.0)
    assert t_settle == pytest.approx(0.05e-6 + 0.998 * 0.1e-6, rel=1e-9)


def test_glitch_inside_band_is_ignored():
    t_settle, _ = glitched(+0.005, +0.0009)
    assert t_settle == pytest.approx(1.1e-6 + 0.8 * 0.1e-6, rel=1e-9)


def test_zero_step_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(InputError, match="output step"):
        transfer.settling(time, np.full_like(time, 1.8), 1e-6, 9e-6, 0.001)


def test_centre_before_edge_fails():
    time, voltage, _ = bench_rows()
    with pytest.raises(InputError, match="must follow the edge"):
        transfer.settling(time, voltage, SIGNAL_EDGE, SIGNAL_EDGE - 1e-6, 0.001)


# ============================================================================
# Command line
# ============================================================================

def signal_args(name, **override):
    values = {"dark": (DARK_EDGE, DARK_EDGE + WINDOW),
              "signal": (SIGNAL_EDGE, SIGNAL_EDGE + WINDOW),
              "charge": Q_PD, "edge": SIGNAL_EDGE, "centre": SIGNAL_EDGE + 5e-6}
    values.update(override)
    return [name,
            "--dark", *(f"{value:.6g}" for value in values["dark"]),
            "--signal", *(f"{value:.6g}" for value in values["signal"]),
            "--charge", f"{values['charge']:.6g}",
            "--edge", f"{values['edge']:.6g}",
            "--centre", f"{values['centre']:.6g}",
            "--meter", "1p",
            "--band", "0.001"]


def test_command_line_known_answer(tmp_path):
    time, voltage, meter = bench_rows()
    write_wrdata(tmp_path / "transfer.txt", time, voltage, meter)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ct_pct"] == pytest.approx(99.0, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.15 * math.log(1000), rel=1e-3)
    assert figures["step_v"] == pytest.approx(-1.2, rel=1e-6)
    assert figures["q_dark_pc"] == pytest.approx(0.005, rel=1e-3)
    assert figures["q_signal_pc"] == pytest.approx(0.005 + 0.2376, rel=1e-3)


def test_command_line_spice_suffixes(tmp_path):
    time, voltage, meter = bench_rows()
    write_wrdata(tmp_path / "transfer.txt", time, voltage, meter)
    result, figures = run_cli("transfer.txt", "--dark", "1.8u", "3.8u", "--signal", "6.8u",
                              "8.8u", "--charge", "0.24p", "--edge", "6.8us",
                              "--centre", "11.8u", "--meter", "1p", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ct_pct"] == pytest.approx(99.0, abs=0.01)


def test_command_line_swapped_probe_fails(tmp_path):
    time, voltage, meter = bench_rows()
    write_wrdata(tmp_path / "transfer.txt", time, voltage, -meter)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "outside 0 to 105" in result.stderr
    assert figures == {}


def test_command_line_swapped_rows_fail(tmp_path):
    time, voltage, meter = bench_rows()
    write_wrdata(tmp_path / "transfer.txt", time, voltage, meter)
    swapped = signal_args("transfer.txt", dark=(SIGNAL_EDGE, SIGNAL_EDGE + WINDOW),
                          signal=(DARK_EDGE, DARK_EDGE + WINDOW))
    result, _ = run_cli(*swapped, folder=tmp_path)
    assert result.returncode == 1
    assert "outside 0 to 105" in result.stderr


def test_scale_not_repeated_fails(tmp_path):
    time, voltage, meter = bench_rows()
    table = np.column_stack([time, voltage, time * 1.5, meter])
    np.savetxt(tmp_path / "transfer.txt", table)
    result, _ = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "repeat the scale" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None,                                   "no such file"),
    ("",                                     "no data rows"),
    ("0 1.8 0 0\n1e-6 1.8 1e-6 O.1\n",        "not a number"),
    ("0 1.8 0 0\n1e-6 1.8 1e-6\n",            "3 columns, earlier rows have 4"),
    ("0 1.8\n1e-6 1.8\n",                    "expected 3 or 4"),
    ("0 1.8 0 0\n1e-6 nan 1e-6 0\n",          "NaN"),
])
def test_bad_file_fails(tmp_path, content, message):
    path = tmp_path / "transfer.txt"
    if content is not None:
        path.write_text(content)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def test_time_running_back_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0 1.8 0 0\n2e-6 1.8 2e-6 0\n1e-6 1.8 1e-6 0\n")
    result, _ = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "time must rise" in result.stderr
