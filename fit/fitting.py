# ----------------------------------------------------------------------------
# fitting.py  Model parameters from block bench results
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import constants
from scipy.optimize import least_squares

from measure.noise import estimate
from measure.rows import InputError, strictly_rising

ELECTRON = constants.e


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise InputError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise InputError(f"{what}: NaN or infinite value")
    return values


# ============================================================================
# Amplifier
# ============================================================================

def gain_curve(level, a_peak, v_peak, v_span, v_low, w_low, v_high, w_high):
    """A(v) = A_peak / (1 + ((v - V_peak)/V_span)^2 + exp((V_low - v)/W_low) + exp((v - V_high)/W_high))"""
    level = np.asarray(level, dtype=float)
    return a_peak / (1.0 + ((level - v_peak) / v_span) ** 2
                     + np.exp((v_low - level) / w_low) + np.exp((level - v_high) / w_high))


def fit_gain(level, gain, least_gain=10.0):
    """Open-loop gain against output level, fitted in log over the levels with A >= least_gain.

    The output range of the model is the span of those levels.
    """
    level = finite(level, "gain levels")
    gain = finite(gain, "open-loop gain")
    if level.size != gain.size:
        raise InputError(f"{level.size} levels for {gain.size} gains")
    order = np.argsort(level)
    level, gain = level[order], gain[order]
    strictly_rising(level, "output level", "V")
    if np.any(gain <= 0):
        raise InputError("open-loop gain must be positive")
    used = gain >= least_gain
    if used.sum() < 8:
        raise InputError(f"{used.sum()} levels with gain of at least {least_gain:g}, 8 needed")
    level, gain = level[used], gain[used]

    peak = np.argmax(gain)
    half = gain >= gain[peak] / 2
    span = level[-1] - level[0]
    start = [math.log(gain[peak]), level[peak], span, level[half][0] - 0.1, 0.05,
             level[half][-1] + 0.1, 0.05]

    def residual(p):
        return np.log(gain_curve(level, math.exp(p[0]), *p[1:])) - np.log(gain)

    result = least_squares(
        residual, start,
        bounds=([0.0, level[0], 0.05 * span, level[0] - span, 0.005, level[0], 0.005],
                [30.0, level[-1], 20.0 * span, level[-1], 1.0, level[-1] + span, 1.0]))
    if not result.success:
        raise InputError(f"open-loop gain fit failed: {result.message}")
    a_log, v_peak, v_span, v_low, w_low, v_high, w_high = result.x
    return {
        "A_PEAK":      math.exp(a_log),
        "V_PEAK":      v_peak,
        "V_SPAN":      v_span,
        "V_KNEE_LOW":  v_low,
        "W_KNEE_LOW":  w_low,
        "V_KNEE_HIGH": v_high,
        "W_KNEE_HIGH": w_high,
        "V_OUT_MIN":   float(level[0]),
        "V_OUT_MAX":   float(level[-1]),
        "gain_fit_rms_pct": 100.0 * float(np.sqrt(np.mean(np.expm1(result.fun) ** 2))),
    }


def fit_step(time, output, start, stop, band=(0.03, 0.001)):
    """Slew rate and settling time constant of an output step in [start, stop].

    The final value is the mean over the last 100 ns. The slew rate is the
    steepest 20 ns secant, and the time constant comes from a straight line
    through log |error| while the error lies inside `band` of the step.
    """
    time = finite(time, "step time")
    output = finite(output, "step output")
    if time.size != output.size:
        raise InputError(f"{time.size} times for {output.size} output values")
    strictly_rising(time, "time", "s")
    if not (time[0] <= start < stop <= time[-1]):
        raise InputError(f"step window {start:g} to {stop:g} s lies outside the waveform")

    grid = np.arange(start, stop, 1e-9)
    wave = np.interp(grid, time, output)
    final = float(np.mean(wave[grid >= stop - 100e-9]))
    step = wave[0] - final
    if abs(step) < 1e-3:
        raise InputError(f"step of {step * 1e3:.3g} mV is too small to fit")

    secant = np.abs(wave[20:] - wave[:-20]) / 20e-9
    slew = float(secant.max())

    error = np.abs(wave - final) / abs(step)
    inside = np.nonzero((error <= band[0]) & (error >= band[1]))[0]
    if inside.size < 10:
        raise InputError("too few points inside the settling band to fit a time constant")
    first, last = inside[0], inside[-1]
    span = slice(first, last + 1)
    usable = error[span] > 0
    slope, _ = np.polyfit(grid[span][usable], np.log(error[span][usable]), 1)
    if slope >= 0:
        raise InputError("the step error does not decay")
    return {"tau_ns": -1e9 / slope, "slew_v_us": slew * 1e-6, "step_v": float(step)}


# ============================================================================
# Hold stage and followers
# ============================================================================

def fit_hold(level, held, vref):
    """held = level + offset + (gain - 1)(level - vref), by least squares"""
    level = finite(level, "hold input")
    held = finite(held, "held level")
    if level.size != held.size or level.size < 2:
        raise InputError("the hold fit needs two or more input and held pairs")
    if np.ptp(level) < 0.05:
        raise InputError("hold input levels span less than 50 mV")
    design = np.column_stack([np.ones_like(level), level - vref])
    (offset, slope), *_ = np.linalg.lstsq(design, held - level, rcond=None)
    return {"gain": 1.0 + slope, "offset": offset}


def fit_followers(level, output, vref, window=(0.4, 1.95)):
    """v = shift + gain (level - vref) + curvature (level - vref)^2 inside the window"""
    level = finite(level, "follower input")
    output = finite(output, "follower output")
    if level.size != output.size:
        raise InputError(f"{level.size} inputs for {output.size} outputs")
    strictly_rising(level, "follower input", "V")
    inside = (level >= window[0]) & (level <= window[1])
    if inside.sum() < 5:
        raise InputError(f"{inside.sum()} follower points inside {window[0]:g} to {window[1]:g} V")
    curvature, gain, shift = np.polyfit(level[inside] - vref, output[inside], 2)
    if gain <= 0:
        raise InputError(f"follower gain {gain:.4g} is not positive")
    return {"FOL_SHIFT": shift, "FOL_GAIN": gain, "FOL_CURV": curvature}


# ============================================================================
# Noise estimate
# ============================================================================

def noise_electrons(spectrum, followers, adc, temp_c, c_feedback, c_hold, c_photodiode,
                    follower_gain, interval=2.1e-6):
    """Input-referred noise estimate in electrons rms, with its terms

    `c_hold` is the reset and the signal hold, and `c_photodiode` the
    capacitance of every photodiode read in the range.
    """
    frequency, density = spectrum
    return estimate(frequency, density, followers, adc, temp_c=temp_c, interval=interval,
                    c_feedback=c_feedback, c_hold=c_hold, c_photodiode=c_photodiode,
                    gain=follower_gain)


# ============================================================================
# Comparison with the transistors
# ============================================================================

def conversion_gain(charge, output, dark):
    """Slope through the origin of output less dark against charge, in uV per electron"""
    charge = finite(charge, "charge")
    output = finite(output, "output")
    if charge.size != output.size:
        raise InputError(f"{charge.size} charges for {output.size} outputs")
    if not np.isfinite(dark):
        raise InputError("dark level is not finite")
    if np.any(charge <= 0):
        raise InputError("signal rows need a positive charge")
    signal = output - dark
    slope = float(np.sum(signal * charge) / np.sum(charge ** 2))
    return slope * ELECTRON * 1e6


def gain_error_pct(model, transistors):
    """Worst relative error of the model's conversion gain over the ranges, in %"""
    if set(model) != set(transistors) or not model:
        raise InputError(f"ranges differ: model {sorted(model)}, transistors {sorted(transistors)}")
    errors = {}
    for name in model:
        if not transistors[name] > 0:
            raise InputError(f"transistor conversion gain in {name} is not positive")
        errors[name] = 100.0 * abs(model[name] / transistors[name] - 1.0)
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


def dynamic_range_from_noise_db(step, noise_e, gain_uv_e):
    """Full-scale step over the noise figure referred to the output, in dB

    The noise figure in electrons rms is carried to the output through the
    conversion gain in uV per electron, so no draw's sampling error enters.
    """
    for name, value in [("full-scale step", step), ("noise", noise_e),
                        ("conversion gain", gain_uv_e)]:
        if not (np.isfinite(value) and value > 0):
            raise InputError(f"{name} {value:g} must be positive")
    return 20.0 * math.log10(step / (noise_e * gain_uv_e * 1e-6))
