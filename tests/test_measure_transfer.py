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
RETURN_EDGE = 12.8e-6
FINAL_AFTER = 5.0e-6
WINDOW      = 2.0e-6
Q_PD        = 0.24e-12
Q_CLOCK     = 5e-15
TRANSFER    = 0.99
TAU_CLOCK   = 20e-9
TAU_SIGNAL  = 60e-9
TAU_SETTLE  = 150e-9
METER       = 1e-12


def run_cli(*args, folder=CASES):
    return run_module("measure.transfer", *args, folder=folder)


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
    time = time_grid(18e-6, [DARK_EDGE, SIGNAL_EDGE, RETURN_EDGE])
    charge = (pulse_charge(time, DARK_EDGE, Q_CLOCK, TAU_CLOCK)
              + pulse_charge(time, SIGNAL_EDGE, Q_CLOCK, TAU_CLOCK)
              + pulse_charge(time, SIGNAL_EDGE, TRANSFER * Q_PD, TAU_SIGNAL))
    voltage = exponential_step(time, SIGNAL_EDGE, 1.8, output_step, TAU_SETTLE)
    return time, voltage, charge / METER


def there_and_back(time, step, tau_out, tau_back, start=1.8):
    """A node that steps at the full-scale edge and returns at the dark edge."""
    out = exponential_step(time, SIGNAL_EDGE, start, step, tau_out)
    back = exponential_step(time, RETURN_EDGE, 0.0, -step, tau_back)
    return out + back


def channel_rows(tau_hold_back=150e-9, tau_adc_out=150e-9):
    """Meter and the three settling nodes of the transfer bench.

    The amplifier output returns to the reset level before the dark row and
    only shows a 10 mV dark pedestal there. The hold node and the ADC input
    follow it out and come back up at the dark edge.
    """
    time, out, meter = bench_rows()
    out = np.where(time < RETURN_EDGE - 0.5e-6, out, 1.8)
    out = exponential_step(time, RETURN_EDGE, out, -0.01, TAU_SETTLE)
    hold = there_and_back(time, -1.2, TAU_SETTLE, tau_hold_back)
    adc = there_and_back(time, -1.1, tau_adc_out, TAU_SETTLE, start=2.5)
    return time, meter, out, hold, adc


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
    with pytest.raises(InputError, match="outside 0 to 100.2"):
        transfer.transfer_pct(q_dark, q_signal, Q_PD)


def test_swapped_windows_fail():
    with pytest.raises(InputError, match="outside 0 to 100.2"):
        transfer.transfer_pct(Q_CLOCK + 0.99 * Q_PD, Q_CLOCK, Q_PD)


@pytest.mark.parametrize("ratio", [1.0, 1.0011, 1.002])
def test_transfer_within_the_overstatement_passes(ratio):
    # The input-capacitance charge can add up to 0.11% and the meter 0.01%.
    assert transfer.transfer_pct(0, ratio * Q_PD, Q_PD) == pytest.approx(100 * ratio)


@pytest.mark.parametrize("ratio", [1.0025, 1.01, 1.03, 1.05])
def test_transfer_above_the_overstatement_fails(ratio):
    # A bench that adds a few percent would hide a real loss of as much.
    with pytest.raises(InputError, match="outside 0 to 100.2"):
        transfer.transfer_pct(0, ratio * Q_PD, Q_PD)


def test_negative_photodiode_charge_fails():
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


def test_band_from_full_scale_step():
    # A 0.6 V return held to 0.1% of a 1.2 V step settles in tau ln 500.
    time = time_grid(10e-6, [1e-6])
    voltage = exponential_step(time, 1e-6, 0.6, 0.6, TAU_SETTLE)
    t_settle, step = transfer.settling(time, voltage, 1e-6, 9e-6, 0.001, full_scale=-1.2)
    assert step == pytest.approx(0.6, rel=1e-9)
    assert t_settle == pytest.approx(TAU_SETTLE * math.log(500), rel=1e-3)


def test_step_inside_the_full_scale_band_is_settled():
    # A 1 mV dark pedestal never leaves a 1.2 mV band.
    time = time_grid(10e-6, [1e-6])
    voltage = exponential_step(time, 1e-6, 1.8, -0.001, TAU_SETTLE)
    t_settle, step = transfer.settling(time, voltage, 1e-6, 9e-6, 0.001, full_scale=-1.2)
    assert step == pytest.approx(-0.001, rel=1e-6)
    assert t_settle == 0.0


def test_zero_full_scale_fails():
    time = time_grid(10e-6, [1e-6])
    voltage = exponential_step(time, 1e-6, 1.8, -0.1, TAU_SETTLE)
    with pytest.raises(InputError, match="output step"):
        transfer.settling(time, voltage, 1e-6, 9e-6, 0.001, full_scale=0.0)


# ============================================================================
# Settling over the full-scale row and the dark row after it
# ============================================================================

def test_row_settling_known_answer():
    time, meter, out, hold, adc = channel_rows(tau_hold_back=400e-9, tau_adc_out=250e-9)
    nodes = {"out": out, "hold": hold, "adc": adc}
    results = transfer.row_settling(time, nodes, SIGNAL_EDGE, RETURN_EDGE, FINAL_AFTER, 0.001)
    ln1000 = math.log(1000)
    assert results["out"][1] == pytest.approx(TAU_SETTLE * ln1000, rel=1e-3)
    # The 10 mV pedestal in a 1.2 mV band: 150 ns ln(10 / 1.2)
    assert results["out"][2] == pytest.approx(TAU_SETTLE * math.log(0.01 / 0.0012), rel=1e-3)
    assert results["out"][3] == pytest.approx(-1.2, rel=1e-6)
    assert results["hold"][1] == pytest.approx(TAU_SETTLE * ln1000, rel=1e-3)
    assert results["hold"][2] == pytest.approx(400e-9 * ln1000, rel=1e-3)
    assert results["adc"][1] == pytest.approx(250e-9 * ln1000, rel=1e-3)
    assert results["adc"][2] == pytest.approx(TAU_SETTLE * ln1000, rel=1e-3)
    assert results["adc"][3] == pytest.approx(-1.1, rel=1e-6)
    assert results["hold"][0] == pytest.approx(400e-9 * ln1000, rel=1e-3)
    assert results["adc"][0] == pytest.approx(250e-9 * ln1000, rel=1e-3)


@pytest.mark.parametrize("tau_hold_back, tau_adc_out, worst", [
    # The slow node decides, in either row and either order
    (400e-9, 200e-9, 400e-9),
    (200e-9, 400e-9, 400e-9),
    (300e-9, 200e-9, 300e-9),
    (200e-9, 300e-9, 300e-9),
])
def test_row_settling_takes_the_worst(tau_hold_back, tau_adc_out, worst):
    time, meter, out, hold, adc = channel_rows(tau_hold_back, tau_adc_out)
    nodes = {"out": out, "hold": hold, "adc": adc}
    results = transfer.row_settling(time, nodes, SIGNAL_EDGE, RETURN_EDGE, FINAL_AFTER, 0.001)
    overall = max(value[0] for value in results.values())
    assert overall == pytest.approx(worst * math.log(1000), rel=1e-3)


def test_row_that_carries_over_is_caught():
    # A hold node that recovers only 98% of its step in the dark row
    time, meter, out, hold, adc = channel_rows()
    stuck = hold + np.where(time > RETURN_EDGE, -0.024 * np.exp(-(time - RETURN_EDGE) / 3e-6), 0)
    nodes = {"out": out, "hold": stuck, "adc": adc}
    results = transfer.row_settling(time, nodes, SIGNAL_EDGE, RETURN_EDGE, FINAL_AFTER, 0.001)
    assert results["hold"][2] > 2e-6
    assert results["hold"][1] == pytest.approx(TAU_SETTLE * math.log(1000), rel=1e-3)


def test_dark_edge_before_settled_value_fails():
    time, meter, out, hold, adc = channel_rows()
    with pytest.raises(InputError, match="must follow the full-scale row"):
        transfer.row_settling(time, {"out": out}, SIGNAL_EDGE, SIGNAL_EDGE + 4e-6,
                              FINAL_AFTER, 0.001)


# ============================================================================
# Command line
# ============================================================================

def signal_args(name, **override):
    values = {"dark": (DARK_EDGE, DARK_EDGE + WINDOW),
              "signal": (SIGNAL_EDGE, SIGNAL_EDGE + WINDOW),
              "charge": Q_PD, "edges": (SIGNAL_EDGE, RETURN_EDGE), "final": FINAL_AFTER}
    values.update(override)
    return [name,
            "--dark", *(f"{value:.6g}" for value in values["dark"]),
            "--signal", *(f"{value:.6g}" for value in values["signal"]),
            "--charge", f"{values['charge']:.6g}",
            "--edges", *(f"{value:.6g}" for value in values["edges"]),
            "--final-after", f"{values['final']:.6g}",
            "--meter", "1p",
            "--band", "0.001"]


def write_channel(path, **taus):
    time, meter, out, hold, adc = channel_rows(**taus)
    write_wrdata(path, time, meter, out, hold, adc)


def test_command_line_known_answer(tmp_path):
    write_channel(tmp_path / "transfer.txt", tau_hold_back=400e-9)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ct_pct"] == pytest.approx(99.0, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.4 * math.log(1000), rel=1e-3)
    assert figures["t_hold_dark_us"] == pytest.approx(0.4 * math.log(1000), rel=1e-3)
    assert figures["t_out_full_us"] == pytest.approx(0.15 * math.log(1000), rel=1e-3)
    assert figures["t_adc_full_us"] == pytest.approx(0.15 * math.log(1000), rel=1e-3)
    assert figures["step_v"] == pytest.approx(-1.2, rel=1e-6)
    assert figures["q_dark_pc"] == pytest.approx(0.005, rel=1e-3)
    assert figures["q_signal_pc"] == pytest.approx(0.005 + 0.2376, rel=1e-3)


def test_command_line_worst_is_the_adc_input(tmp_path):
    write_channel(tmp_path / "transfer.txt", tau_adc_out=350e-9)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t_settle_us"] == pytest.approx(0.35 * math.log(1000), rel=1e-3)
    assert figures["t_adc_full_us"] == pytest.approx(0.35 * math.log(1000), rel=1e-3)


def test_command_line_spice_suffixes(tmp_path):
    write_channel(tmp_path / "transfer.txt")
    result, figures = run_cli("transfer.txt", "--dark", "1.8u", "3.8u", "--signal", "6.8u",
                              "8.8u", "--charge", "0.24p", "--edges", "6.8us", "12.8u",
                              "--final-after", "5u", "--meter", "1p", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ct_pct"] == pytest.approx(99.0, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.15 * math.log(1000), rel=1e-3)


def test_command_line_transfer_alone(tmp_path):
    write_channel(tmp_path / "transfer.txt")
    result, figures = run_cli("transfer.txt", "--dark", "1.8u", "3.8u", "--signal", "6.8u",
                              "8.8u", "--charge", "0.24p", "--meter", "1p", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ct_pct"] == pytest.approx(99.0, abs=0.01)
    assert "t_settle_us" not in figures


def test_command_line_edges_without_final_fails(tmp_path):
    write_channel(tmp_path / "transfer.txt")
    result, figures = run_cli("transfer.txt", "--dark", "1.8u", "3.8u", "--signal", "6.8u",
                              "8.8u", "--charge", "0.24p", "--meter", "1p",
                              "--edges", "6.8u", "12.8u", folder=tmp_path)
    assert result.returncode != 0
    assert "go together" in result.stderr
    assert figures == {}


def test_command_line_swapped_probe_fails(tmp_path):
    time, meter, out, hold, adc = channel_rows()
    write_wrdata(tmp_path / "transfer.txt", time, -meter, out, hold, adc)
    result, figures = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "outside 0 to 100.2" in result.stderr
    assert figures == {}


def test_command_line_swapped_rows_fail(tmp_path):
    write_channel(tmp_path / "transfer.txt")
    swapped = signal_args("transfer.txt", dark=(SIGNAL_EDGE, SIGNAL_EDGE + WINDOW),
                          signal=(DARK_EDGE, DARK_EDGE + WINDOW))
    result, _ = run_cli(*swapped, folder=tmp_path)
    assert result.returncode == 1
    assert "outside 0 to 100.2" in result.stderr


def test_command_line_swapped_edges_fail(tmp_path):
    write_channel(tmp_path / "transfer.txt")
    swapped = signal_args("transfer.txt", edges=(RETURN_EDGE, SIGNAL_EDGE))
    result, figures = run_cli(*swapped, folder=tmp_path)
    assert result.returncode == 1
    assert "must follow the full-scale row" in result.stderr
    assert figures == {}


def test_scale_not_repeated_fails(tmp_path):
    time, meter, out, hold, adc = channel_rows()
    table = np.column_stack([time, meter, time, out, time * 1.5, hold, time, adc])
    np.savetxt(tmp_path / "transfer.txt", table)
    result, _ = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "repeat the scale" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None,                                        "no such file"),
    ("",                                          "no data rows"),
    ("0 0 1.8 1.8 2.5\n1e-6 O.1 1.8 1.8 2.5\n",    "not a number"),
    ("0 0 0 1.8 0 1.8 0 2.5\n1e-6 0 1.8 1.8 2.5\n", "5 columns, earlier rows have 8"),
    ("0 1.8 0 0\n1e-6 1.8 1e-6 0\n",               "expected 5 or 8"),
    ("0 0 1.8 1.8 2.5\n1e-6 0 nan 1.8 2.5\n",      "NaN"),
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
    path.write_text("0 0 1.8 1.8 2.5\n2e-6 0 1.8 1.8 2.5\n1e-6 0 1.8 1.8 2.5\n")
    result, _ = run_cli(*signal_args("transfer.txt"), folder=tmp_path)
    assert result.returncode == 1
    assert "time must rise" in result.stderr
