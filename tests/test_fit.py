# ----------------------------------------------------------------------------
# test_fit.py  Known-answer cases for the model fit
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fit import bench, decks, fitting, simulate
from measure.rows import InputError

ELECTRON = 1.602176634e-19

# Feedback of each range code
FEEDBACK = {simulate.HIGH_GAIN: 0.2e-12, simulate.MIDDLE: 0.4e-12, simulate.BINNING: 0.8e-12}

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


def test_dynamic_range_from_noise_known():
    # 1.2 V over 600 e- at 0.8 uV/e- is 2500
    dr_db = fitting.dynamic_range_from_noise_db(1.2, 600.0, 0.8)
    assert dr_db == pytest.approx(20 * math.log10(2500.0), abs=1e-9)


def test_dynamic_range_twice_the_noise_loses_6_db():
    once = fitting.dynamic_range_from_noise_db(1.2, 600.0, 0.8)
    twice = fitting.dynamic_range_from_noise_db(1.2, 1200.0, 0.8)
    assert once - twice == pytest.approx(20 * math.log10(2.0), abs=1e-9)


@pytest.mark.parametrize("step, noise_e, gain", [(1.2, 0.0, 0.8), (-1.2, 600.0, 0.8),
                                                 (1.2, 600.0, float("nan"))])
def test_dynamic_range_garbled_fails(step, noise_e, gain):
    with pytest.raises(InputError, match="must be positive"):
        fitting.dynamic_range_from_noise_db(step, noise_e, gain)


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
        assert pwl_charge(line) == pytest.approx(expected, rel=1e-6, abs=0)


def test_comparison_rows_cover_every_range():
    rows = bench.comparison_rows()
    assert [code for _, code, _ in rows] == [0] * 6 + [2] * 6 + [1] * 6
    assert [mask for mask, _, _ in rows] == [1] * 6 + [3] * 6 + [15] * 6
    for first, code in [(0, 0), (6, 2), (12, 1)]:
        total = [sum(charges) for _, _, charges in rows[first:first + 6]]
        full = simulate.FULL_SCALE[code]
        assert total == pytest.approx([0.0, 0.0, 0.25 * full, 0.5 * full, 0.75 * full, full])
    # The middle range's charge is shared by pixels 0 and 1 alone
    assert rows[11][2] == pytest.approx([0.24e-12, 0.24e-12, 0.0, 0.0], abs=0)


def pwl_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def test_stimulus_rows_and_range():
    rows = bench.comparison_rows()
    text = bench.stimulus(rows)
    for pixel, reads in enumerate([18, 12, 6, 6]):
        assert pwl_line(text, f"vrow{pixel}").count("{vrowh}") == 2 + 2 * reads
    assert pwl_line(text, "vbin") == "vbin bin_src 0 pwl(0 0 65.20u 0 65.21u {vdd})"
    assert pwl_line(text, "vbin2") == ("vbin2 bin2_src 0 pwl(0 0 35.20u 0 35.21u {vdd} "
                                       "65.20u {vdd} 65.21u 0)")


def test_range_pins_change_inside_the_reset():
    # Row k of the deck resets from 5k to 5k + 1 us.
    rows = bench.comparison_rows()
    text = bench.stimulus(rows)
    for name in ["vbin", "vbin2"]:
        values = pwl_line(text, name).split("(")[1].rstrip(")").split()
        times = [float(value.rstrip("u")) for value in values[2::2]]
        assert times
        assert all(0.0 < time % bench.ROW_US < 1.0 for time in times)


def test_range_pins_read_back_as_the_row_codes():
    rows = [(1, 0, [0.0] * 4), (3, 2, [0.0] * 4), (15, 1, [0.0] * 4), (1, 0, [0.0] * 4),
            (15, 1, [0.0] * 4)]
    for bit in (0, 1):
        points = [point.split() for point in bench.pin_points(rows, bit)]
        times = [float(time.rstrip("u")) for time, _ in points]
        levels = [level for _, level in points]

        def level_at(time):
            return levels[np.searchsorted(times, time, side="right") - 1]

        # Half a microsecond into each row's reset the pin holds its row's level.
        for number, (_, code, _) in enumerate(rows, start=1):
            assert level_at(number * bench.ROW_US + 0.5) == ("{vdd}" if code >> bit & 1 else "0")


def test_range_gains_known():
    rows = bench.comparison_rows()
    output = [0.012 + sum(charges) / FEEDBACK[code] for _, code, charges in rows]
    gains = bench.range_gains(rows, output)
    assert list(gains) == ["hg", "mid", "bin"]
    assert gains["hg"] == pytest.approx(ELECTRON / 0.2e-12 * 1e6, rel=1e-9)
    assert gains["mid"] == pytest.approx(ELECTRON / 0.4e-12 * 1e6, rel=1e-9)
    assert gains["bin"] == pytest.approx(ELECTRON / 0.8e-12 * 1e6, rel=1e-9)


def test_range_gains_without_a_middle_range_fail():
    rows = [row for row in bench.comparison_rows() if row[1] != simulate.MIDDLE]
    with pytest.raises(InputError, match="mid rows need two dark rows"):
        bench.range_gains(rows, np.zeros(len(rows)))


def rows_file(path, count, levels, amplifier=None, meter=None):
    """wrdata of three vectors: a CDS output that steps to levels[k] in row k"""
    time = np.arange(0.0, (count + 1) * 5e-6 + 1e-9, 10e-9)
    row = np.clip(np.floor(time / 5e-6).astype(int) - 1, 0, count - 1)
    output = np.asarray(levels)[row]
    amplifier = np.zeros_like(time) if amplifier is None else amplifier(time)
    meter = np.zeros_like(time) if meter is None else meter(time)
    columns = np.column_stack([time, output, time, amplifier, time, meter])
    np.savetxt(path, columns)
    return time


def test_read_rows_ends_early_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 0 0 0 0 0\n1e-5 0.1 1e-5 0 1e-5 0\n2e-5 0.2 2e-5 0 2e-5 0\n")
    with pytest.raises(InputError, match="before the last row"):
        bench.read_rows(path, 12)


def test_read_rows_reads_each_row_in_its_own_window(tmp_path):
    path = tmp_path / "rows.txt"
    rows_file(path, 12, np.arange(12) * 0.1)
    output, _ = bench.read_rows(path, 12)
    assert output == pytest.approx(np.arange(12) * 0.1, abs=1e-9)


def test_read_rows_with_a_vector_missing_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 0 0 0 0\n1e-5 0.1 1e-5 0 0\n")
    with pytest.raises(InputError, match="columns"):
        bench.read_rows(path, 1)


def test_range_gains_use_the_second_dark_row():
    # The first dark row of each range carries the history of the range
    # change, so only the second is the reference.
    rows = bench.comparison_rows()
    output = []
    darks = {code: 0 for code in FEEDBACK}
    for _, code, charges in rows:
        offset = 0.012
        if sum(charges) == 0:
            offset = 0.050 if darks[code] == 0 else 0.012
            darks[code] += 1
        output.append(offset + sum(charges) / FEEDBACK[code])
    gains = bench.range_gains(rows, output)
    for name, code in simulate.RANGES.items():
        assert gains[name] == pytest.approx(ELECTRON / FEEDBACK[code] * 1e6, rel=1e-9)


def test_full_scale_rows_known():
    found = bench.full_scale_rows(bench.comparison_rows())
    assert found == {"hg": (5, 1), "mid": (11, 7), "bin": (17, 13)}


def test_transistor_transfer_known(tmp_path):
    # The meter holds charge over 1 pF. Each dark row moves 2 fC across its
    # address edge, the full-scale rows move 2 fC more than 99.5% of theirs.
    rows = bench.comparison_rows()
    edges = [bench.row_start(index) + 1.8e-6 for index in range(len(rows))]
    moved = [2e-15 + (0.995 * sum(charges) if sum(charges) else 0.0)
             for _, _, charges in rows]

    def meter(time):
        charge = np.zeros_like(time)
        for edge, amount in zip(edges, moved):
            charge += amount * np.clip((time - edge) / 100e-9, 0.0, 1.0)
        return charge / 1e-12

    path = tmp_path / "rows.txt"
    rows_file(path, len(rows), np.zeros(len(rows)), meter=meter)
    _, waves = bench.read_rows(path, len(rows))
    result = bench.transistor_transfer(rows, waves)
    assert result == {name: pytest.approx(99.5, abs=1e-6) for name in ["hg", "mid", "bin"]}


def test_model_transfer_known():
    rows = bench.comparison_rows()
    moved = np.array([1e-15 + 0.99 * sum(charges) for _, _, charges in rows])
    result = bench.model_transfer(rows, moved)
    assert result == {"hg": pytest.approx(99.0), "mid": pytest.approx(99.0),
                      "bin": pytest.approx(99.0)}


def test_model_transfer_of_each_range_from_its_own_rows():
    # Only the middle range loses 1%, so only its figure moves.
    rows = bench.comparison_rows()
    moved = np.array([(0.99 if code == simulate.MIDDLE else 0.998) * sum(charges)
                      for _, code, charges in rows])
    result = bench.model_transfer(rows, moved)
    assert result == {"hg": pytest.approx(99.8), "mid": pytest.approx(99.0),
                      "bin": pytest.approx(99.8)}


def test_model_transfer_swapped_rows_fail():
    rows = bench.comparison_rows()
    moved = np.array([-sum(charges) for _, _, charges in rows])
    with pytest.raises(InputError, match="outside"):
        bench.model_transfer(rows, moved)


def falling_step(time, edge, tau_ns, step=1.2):
    """Exponential fall from 1.8 V by `step` after the edge, with time constant tau_ns"""
    elapsed = np.clip(time - edge, 0.0, None)
    return 1.8 - step * (1.0 - np.exp(-elapsed / (tau_ns * 1e-9)))


@pytest.mark.parametrize("tau_ns", [100.0, 200.0])
def test_row_settling_known(tau_ns):
    # An exponential fall of 1.2 V reaches 0.1% of its step after tau ln 1000
    edge = 31.8e-6
    time = np.arange(30e-6, 34e-6, 1e-9)
    settle = bench.row_settling(time, falling_step(time, edge, tau_ns), edge)
    assert settle == pytest.approx(tau_ns * 1e-9 * math.log(1000.0), rel=0.01)


def settling_case(rows, model_tau, transistor_tau):
    """Model trace and transistor waves with a time constant per range name"""
    full = bench.full_scale_rows(rows)
    time = np.arange(0.0, (len(rows) + 1) * 5e-6, 5e-9)
    amplifier = np.full_like(time, 1.8)
    numbers, trace_time, trace_output = [], [], []
    for name, (index, _) in full.items():
        edge = bench.row_start(index) + 1.8e-6
        inside = (time >= edge - 1.8e-6) & (time < edge + 3.2e-6)
        amplifier[inside] = falling_step(time[inside], edge, transistor_tau[name])

        # The model's row k starts 5 us earlier, with no clearing row
        own = np.arange(edge - 5e-9, edge + 2.0e-6 + 1e-12, 5e-9) - 5e-6
        numbers += [index] * own.size
        trace_time += list(own)
        trace_output += list(falling_step(own, edge - 5e-6, model_tau[name]))
    trace = (np.array(numbers), np.array(trace_time), np.array(trace_output))
    return trace, (time, amplifier, np.zeros_like(time))


def test_range_settling_known():
    rows = bench.comparison_rows()
    model_tau = {"hg": 190.0, "mid": 100.0, "bin": 50.0}
    transistor_tau = {"hg": 200.0, "mid": 110.0, "bin": 60.0}
    trace, waves = settling_case(rows, model_tau, transistor_tau)
    settle = bench.range_settling(rows, trace, waves)
    assert list(settle) == ["hg", "mid", "bin"]
    for name, (model, transistors) in settle.items():
        assert model == pytest.approx(model_tau[name] * 1e-9 * math.log(1000.0), rel=0.01)
        assert transistors == pytest.approx(transistor_tau[name] * 1e-9 * math.log(1000.0),
                                            rel=0.01)
    errors = bench.settling_errors(settle)
    assert errors["mid"] == pytest.approx(100 * 10 / 110, rel=0.02)
    assert max(errors, key=errors.get) == "bin"


def test_binning_time_constant_three_times_too_large_is_seen():
    rows = bench.comparison_rows()
    tau = {"hg": 190.0, "mid": 100.0, "bin": 55.0}
    trace, waves = settling_case(rows, dict(tau, bin=3 * 55.0), tau)
    errors = bench.settling_errors(bench.range_settling(rows, trace, waves))
    assert errors["bin"] == pytest.approx(200.0, rel=0.02)
    assert errors["hg"] == pytest.approx(0.0, abs=1.0)
    assert errors["mid"] == pytest.approx(0.0, abs=1.0)


def test_range_settling_without_a_model_row_fails():
    rows = bench.comparison_rows()
    tau = {"hg": 190.0, "mid": 100.0, "bin": 55.0}
    (numbers, trace_time, trace_output), waves = settling_case(rows, tau, tau)
    kept = numbers != 11
    with pytest.raises(InputError, match="no mid full-scale row"):
        bench.range_settling(rows, (numbers[kept], trace_time[kept], trace_output[kept]), waves)


def test_relative_error_known_and_ordered():
    assert bench.relative_error_pct(1.15, 1.0, "x") == pytest.approx(15.0)
    assert bench.relative_error_pct(1.0, 1.15, "x") == pytest.approx(100 * 0.15 / 1.15)
    with pytest.raises(InputError, match="not positive"):
        bench.relative_error_pct(1.0, 0.0, "x")


# ============================================================================
# Decks
# ============================================================================

def test_figures_parsed():
    figures = decks.parse_figures("cf_hg = 1.81365E-13\nnote: x\nq_row = 2.1e-15\n")
    assert figures == {"cf_hg": pytest.approx(1.81365e-13, abs=0),
                       "q_row": pytest.approx(2.1e-15, abs=0)}


@pytest.mark.parametrize("line", ["cf_hg = 1.2e-13x", "cf_hg = nan", "cf_hg = inf"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(InputError, match="garbled"):
        decks.parse_figures(f"q_row = 2.1e-15\n{line}\n")


CASES = Path(__file__).resolve().parent / "cases" / "decks"


@pytest.fixture
def case_decks(monkeypatch):
    monkeypatch.setattr(decks, "DECKS", CASES)


def test_deck_runner_known(case_decks, tmp_path):
    figures = decks.run_deck("good_figure", tmp_path, expect=["cf_hg"], files=["good.txt"])
    assert figures["cf_hg"] == pytest.approx(1.25e-13, abs=0)


def test_deck_runner_missing_figure_fails(case_decks, tmp_path):
    with pytest.raises(InputError, match="no figure cf_hg"):
        decks.run_deck("missing_figure", tmp_path, expect=["cf_hg"])


def test_deck_runner_error_line_fails(case_decks, tmp_path):
    with pytest.raises(InputError, match="Error"):
        decks.run_deck("error_line", tmp_path, expect=["cf_hg"])


def test_deck_runner_garbled_figure_fails(case_decks, tmp_path):
    with pytest.raises(InputError, match="garbled"):
        decks.run_deck("garbled_figure", tmp_path, expect=["cf_hg"])


def test_deck_runner_missing_file_fails(case_decks, tmp_path):
    with pytest.raises(InputError, match="wrote no other.txt"):
        decks.run_deck("good_figure", tmp_path, expect=["cf_hg"], files=["other.txt"])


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
