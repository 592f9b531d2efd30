# ----------------------------------------------------------------------------
# bench.py  Model bench: block benches, fit, model against transistors
# ----------------------------------------------------------------------------

import json
import os
import sys

import numpy as np

from fit import decks, fitting, simulate
from measure import noise, transfer
from measure.rows import InputError, quantity, read_table, read_wrdata, report

ROW_US      = 5.0
READ_US     = 4.9
ADDRESS_US  = 1.8
SAMPLED_US  = 3.8
CHANNEL_US  = 95.0
LEVELS      = [0.25, 0.5, 0.75, 1.0]
METER_F     = 1e-12
BAND        = 0.001
NOISE_ROWS  = 4000
NOISE_SEED  = 7
NOISE_TERMS = ["amp", "follower", "hold", "adc", "pd"]
RANGES      = simulate.RANGES


# ============================================================================
# Rows read by both the model and the transistor channel
# ============================================================================

def comparison_rows():
    """Two dark rows then four signal rows in each range; the second dark row is the reference.

    The ranges follow in the order high gain, middle, binning, and each pixel
    that a range reads carries an equal share of the row's charge.
    """
    rows = []
    for code in RANGES.values():
        share = simulate.FULL_SCALE[code] / simulate.PIXELS[code]
        rows += simulate.single_rows([0.0, 0.0], code)
        rows += simulate.single_rows([level * share for level in LEVELS], code)
    return rows


def pin_points(rows, bit):
    """PWL points of the range pin that is bit `bit` of the range code

    The pin changes 0.2 us into the reset of the first row that needs the new
    level, so that it moves only while rst is high.
    """
    def level(code):
        return "{vdd}" if code >> bit & 1 else "0"

    state = level(rows[0][1])
    points = [f"0 {state}"]
    for number, (_, code, _) in enumerate(rows, start=1):
        if level(code) != state:
            start = number * ROW_US
            points += [f"{start + 0.2:.2f}u {state}", f"{start + 0.21:.2f}u {level(code)}"]
            state = level(code)
    return points


def stimulus(rows):
    """Row lines, range pins and photocurrents for bench/model/channel_rows.sp.

    Row k starts at 5k us after the clearing row 0. A pixel's charge is put on
    it from 0.8 to 0.5 us before its row starts, while its switch is off.
    """
    if (len(rows) + 1) * ROW_US > CHANNEL_US:
        raise InputError(f"{len(rows)} rows do not fit in the {CHANNEL_US:g} us of the deck")

    lines = ["* Written by fit/bench.py for this run"]
    for pixel in range(4):
        points = ["0 {vrowh}", "0.8u {vrowh}", "0.81u {vrowl}"]
        for number, (mask, _, _) in enumerate(rows, start=1):
            if mask >> pixel & 1:
                start = number * ROW_US
                points += [f"{start + 1.8:.2f}u {{vrowl}}", f"{start + 1.81:.2f}u {{vrowh}}",
                           f"{start + 4.0:.2f}u {{vrowh}}", f"{start + 4.01:.2f}u {{vrowl}}"]
        lines.append(f"vrow{pixel} row{pixel}_src 0 pwl({' '.join(points)})")

    for pin, bit in [("bin", 0), ("bin2", 1)]:
        lines.append(f"v{pin} {pin}_src 0 pwl({' '.join(pin_points(rows, bit))})")

    for pixel in range(4):
        points = ["0 0"]
        for number, (mask, _, charges) in enumerate(rows, start=1):
            charge = charges[pixel]
            if charge < 0:
                raise InputError(f"row {number}: negative charge")
            if charge > 0 and mask >> pixel & 1:
                current = charge / 0.3e-6
                start = number * ROW_US
                points += [f"{start - 0.8:.2f}u 0", f"{start - 0.79:.2f}u {current:.6e}",
                           f"{start - 0.5:.2f}u {current:.6e}", f"{start - 0.49:.2f}u 0"]
        lines.append(f"iph{pixel} vdet pd{pixel} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def row_start(index):
    """Start of comparison row `index` in s; the clearing row takes the first 5 us."""
    return (index + 1) * ROW_US * 1e-6


def read_rows(path, count):
    """CDS output of each row in its ADC window, the amplifier output and the probe meter"""
    time, (output, amplifier, meter) = read_wrdata(path, 3)
    times = np.array([row_start(index) + READ_US * 1e-6 for index in range(count)])
    if times[-1] > time[-1]:
        raise InputError(f"{path}: ends at {time[-1]:.4g} s, before the last row is read")
    return np.interp(times, time, output), (time, amplifier, meter)


def range_rows(rows, code):
    """Indices of one range's dark rows and of its signal rows"""
    numbers = [index for index, row in enumerate(rows) if row[1] == code]
    dark = [index for index in numbers if sum(rows[index][2]) == 0]
    signal = [index for index in numbers if sum(rows[index][2]) > 0]
    return dark, signal


def full_scale_rows(rows):
    """Index of each range's full-scale row and of its dark reference row"""
    found = {}
    for name, code in RANGES.items():
        dark, signal = range_rows(rows, code)
        full = [index for index in signal
                if np.isclose(sum(rows[index][2]), simulate.FULL_SCALE[code], rtol=1e-9, atol=0)]
        if len(dark) < 2 or len(full) != 1:
            raise InputError(f"the {name} rows need two dark rows and one full-scale row")
        found[name] = (full[0], dark[1])
    return found


def transistor_transfer(rows, waves):
    """Charge transfer of each range's full-scale row from the probe meter, in %"""
    time, _, meter = waves
    result = {}
    for name, (full, dark) in full_scale_rows(rows).items():
        window = [(row_start(index) + (ADDRESS_US - 0.05) * 1e-6,
                   row_start(index) + SAMPLED_US * 1e-6) for index in (dark, full)]
        q_dark = transfer.window_charge(time, meter, *window[0], METER_F)
        q_full = transfer.window_charge(time, meter, *window[1], METER_F)
        result[name] = transfer.transfer_pct(q_dark, q_full, sum(rows[full][2]))
    return result


def model_transfer(rows, moved):
    """Charge transfer of each range's full-scale row on the model, in %"""
    return {name: transfer.transfer_pct(moved[dark], moved[full], sum(rows[full][2]))
            for name, (full, dark) in full_scale_rows(rows).items()}


def row_settling(time, output, edge):
    """Settling of the amplifier output to 0.1% of its step after an address edge, in s

    The band is centred on the level 5 ns before the signal sample ends, so
    that the transistors and the model are read alike.
    """
    centre = edge + (SAMPLED_US - ADDRESS_US - 0.005) * 1e-6
    settle, _ = transfer.settling(time, output, edge, centre, BAND)
    return settle


def range_settling(rows, trace, waves):
    """Settling of each range's full-scale row on the model and on the transistors, in s

    The model's rows have no clearing row before them, so its trace is moved
    one row later to line up with the transistor run.
    """
    numbers, trace_time, trace_output = trace
    time, amplifier, _ = waves
    result = {}
    for name, (full, _) in full_scale_rows(rows).items():
        edge = row_start(full) + ADDRESS_US * 1e-6
        mine = numbers == full
        if mine.sum() < 10:
            raise InputError(f"the model's trace holds no {name} full-scale row")
        model = row_settling(trace_time[mine] + ROW_US * 1e-6, trace_output[mine], edge)
        result[name] = (model, row_settling(time, amplifier, edge))
    return result


def relative_error_pct(model, transistors, what):
    if not transistors > 0:
        raise InputError(f"transistor {what} {transistors:.4g} is not positive")
    return 100.0 * abs(model / transistors - 1.0)


def settling_errors(settle):
    """Relative error of the model's settling against the transistors' in each range, in %"""
    return {name: relative_error_pct(model, transistors, f"settling in {name}")
            for name, (model, transistors) in settle.items()}


def range_gains(rows, output):
    """Conversion gain of each range from its signal rows less its second dark row"""
    output = np.asarray(output, dtype=float)
    gains = {}
    for name, code in RANGES.items():
        dark, signal = range_rows(rows, code)
        if len(dark) < 2 or not signal:
            raise InputError(f"the {name} rows need two dark rows and a signal row")
        charge = np.array([sum(rows[index][2]) for index in signal])
        gains[name] = fitting.conversion_gain(charge, output[signal], output[dark[1]])
    return gains


# ============================================================================
# Block benches and fit
# ============================================================================

def follower_spectra(path):
    """Frequency and density of every device inside buf, and of the ADC model,
    from a noise plot's raw file"""
    names, values = noise.read_raw(path)
    frequency, density, _ = noise.instance_density(names, values, "xbuf")
    return (frequency, density), noise.group_density(names, values, "adc")


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise InputError(f"{name} is not set: the model bench runs under signoff")
    return quantity(text)


def block_parameters(folder):
    vref = environment_number("SIGNOFF_VREF")
    temp = environment_number("SIGNOFF_TEMP")

    capacitance = decks.run_deck("amp_cap", folder, expect=[f"{kind}_{name}" for name in RANGES
                                                           for kind in ("cf", "cin")])
    bus = decks.run_deck("bus", folder,
                         expect=["q_row", "c_bus", "c_one", "c_two", "c_four", "pd_share"])
    gain = decks.run_deck("amp_gain", folder)
    hold = decks.run_deck("hold", folder, expect=["c_hold"])
    decks.run_deck("followers", folder, files=["followers_dc.txt", "followers_noise.raw"])
    decks.run_deck("amp_step", folder, files=["step.txt"])
    decks.run_deck("amp_noise", folder, files=[f"noise_{name}.txt" for name in RANGES])

    # Amplifier
    levels = sorted(int(name[5:]) for name in gain if name.startswith("gain_"))
    if not levels:
        raise InputError("amp_gain: no gain printed")
    curve = fitting.fit_gain([level / 1000 for level in levels],
                             [gain[f"gain_{level}"] for level in levels])
    time, (output,) = read_wrdata(folder / "step.txt", 1)
    step_hg = fitting.fit_step(time, output, 1.8e-6, 5.9e-6)
    step_mid = fitting.fit_step(time, output, 7.8e-6, 11.9e-6)
    step_bin = fitting.fit_step(time, output, 13.8e-6, 17.0e-6)
    reset_level = float(np.interp(1.69e-6, time, output))

    # Hold stage
    rows = sorted(int(name.split("_")[-1]) for name in hold if name.startswith("held_r_"))
    if len(rows) < 2:
        raise InputError("hold: fewer than two held rows")
    side = {}
    for letter in "rs":
        try:
            side[letter] = fitting.fit_hold([hold[f"in_{letter}_{row}"] for row in rows],
                                            [hold[f"held_{letter}_{row}"] for row in rows], vref)
        except KeyError as missing:
            raise InputError(f"hold: no figure {missing}") from None

    # Followers
    table = read_table(folder / "followers_dc.txt", {3})
    followers = fitting.fit_followers(table[:, 0], table[:, 1], vref)

    c_pd = bus["c_one"] - bus["c_bus"]
    parameters = {
        "VREF":          vref,
        "CF_HG":         capacitance["cf_hg"],
        "CF_MID":        capacitance["cf_mid"],
        "CF_BIN":        capacitance["cf_bin"],
        "C_IN_HG":       capacitance["cin_hg"],
        "C_IN_MID":      capacitance["cin_mid"],
        "C_IN_BIN":      capacitance["cin_bin"],
        "C_BUS":         bus["c_bus"],
        "C_PD":          c_pd,
        "A_PEAK":        curve["A_PEAK"],
        "V_PEAK":        curve["V_PEAK"],
        "V_SPAN":        curve["V_SPAN"],
        "V_KNEE_LOW":    curve["V_KNEE_LOW"],
        "W_KNEE_LOW":    curve["W_KNEE_LOW"],
        "V_KNEE_HIGH":   curve["V_KNEE_HIGH"],
        "W_KNEE_HIGH":   curve["W_KNEE_HIGH"],
        "V_OUT_MIN":     curve["V_OUT_MIN"],
        "V_OUT_MAX":     curve["V_OUT_MAX"],
        "TAU_NS_HG":     step_hg["tau_ns"],
        "TAU_NS_MID":    step_mid["tau_ns"],
        "TAU_NS_BIN":    step_bin["tau_ns"],
        "SLEW_V_US":     step_hg["slew_v_us"],
        "V_RESET_PED":   reset_level - vref,
        "Q_ROW":         bus["q_row"],
        "PD_SHARE":      bus["pd_share"],
        "HOLD_GAIN_R":   side["r"]["gain"],
        "HOLD_OFFSET_R": side["r"]["offset"],
        "HOLD_GAIN_S":   side["s"]["gain"],
        "HOLD_OFFSET_S": side["s"]["offset"],
        **followers,
    }

    # Noise estimate
    followers_noise, adc_noise = follower_spectra(folder / "followers_noise.raw")
    terms = {}
    for name, code in RANGES.items():
        frequency, (density,) = read_wrdata(folder / f"noise_{name}.txt", 1)
        terms[name] = fitting.noise_electrons(
            (frequency, density), followers_noise, adc_noise, temp,
            parameters[f"CF_{name.upper()}"], (hold["c_hold"], hold["c_hold"]),
            simulate.PIXELS[code] * c_pd, parameters["FOL_GAIN"])
        parameters[f"NOISE_E_{name.upper()}"] = terms[name]["qn_e"]

    extra = {
        "gain_fit_rms_pct": curve["gain_fit_rms_pct"],
        "c_pd_two_ff":      1e15 * (bus["c_two"] - bus["c_bus"]) / 2,
        "c_pd_four_ff":     1e15 * (bus["c_four"] - bus["c_bus"]) / 4,
        "slew_mid_v_us":    step_mid["slew_v_us"],
        "slew_bin_v_us":    step_bin["slew_v_us"],
        "c_hold_ff":        1e15 * hold["c_hold"],
        **{f"{key}_{name}": value for name in terms for key, value in terms[name].items()},
    }
    return parameters, extra


# ============================================================================
# Model bench
# ============================================================================

def body():
    folder = decks.run_folder()
    decks.signoff_files(folder)

    parameters, extra = block_parameters(folder)
    (folder / "params.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # Transistor channel
    rows = comparison_rows()
    (folder / "rows_stimulus.inc").write_text(stimulus(rows))
    decks.run_deck("channel_rows", folder, files=["channel_rows.txt"])
    transistor, waves = read_rows(folder / "channel_rows.txt", len(rows))
    decks.run_deck("channel_noise", folder,
                   files=["onoise.txt", "followers.raw", "capacitances.txt"])
    channel_noise = noise.channel_estimate(folder / "onoise.txt", folder / "followers.raw",
                                           environment_number("SIGNOFF_TEMP"),
                                           noise.read_capacitances(folder / "capacitances.txt"))

    # Model on the same rows, noise left out as the transistor transient has none
    quiet = simulate.without_noise(parameters)
    result = simulate.run_model(quiet, rows, seed=NOISE_SEED, workdir=folder, trace=True)
    model = result["vr"] - result["vs"]

    # Conversion gain
    gains_model = range_gains(rows, model)
    gains_transistor = range_gains(rows, transistor)
    worst, _, errors = fitting.gain_error_pct(gains_model, gains_transistor)

    # Charge transfer at full scale, as a difference of percentages
    ct_model = model_transfer(rows, result["moved"])
    ct_transistor = transistor_transfer(rows, waves)
    transfer_errors = {name: abs(ct_model[name] - ct_transistor[name]) for name in ct_model}

    # Settling of each range's full-scale row
    settle = range_settling(rows, result["trace"], waves)
    settle_errors = settling_errors(settle)

    # Noise: the model's draws against its own estimate, and the model's
    # block decks against the channel noise deck term by term, high gain
    noisy = simulate.run_rows(parameters, simulate.single_rows([0.0] * NOISE_ROWS, 0),
                              seed=NOISE_SEED, workdir=folder)
    sigma = float(np.std(noisy[0] - noisy[1], ddof=1))
    noise_model_e = sigma / (gains_model["hg"] * 1e-6)
    noise_errors = {"inject": relative_error_pct(noise_model_e, parameters["NOISE_E_HG"],
                                                 "noise injection")}
    for term in NOISE_TERMS:
        noise_errors[term] = relative_error_pct(extra[f"qn_{term}_e_hg"],
                                                channel_noise[f"qn_{term}_e"], f"noise {term}")

    # Dynamic range from the model's noise figure
    full, dark = full_scale_rows(rows)["hg"]
    step = model[full] - model[dark]
    dr_db = fitting.dynamic_range_from_noise_db(step, parameters["NOISE_E_HG"], gains_model["hg"])

    figures = {
        "gain_err_pct":        worst,
        **{f"gain_err_{name}_pct": errors[name] for name in RANGES},
        "transfer_err_pct":    max(transfer_errors.values()),
        **{f"ct_{name}_{side}_pct": values[name] for name in RANGES
           for side, values in [("model", ct_model), ("tr", ct_transistor)]},
        "settle_err_pct":      max(settle_errors.values()),
        **{f"settle_err_{name}_pct": settle_errors[name] for name in RANGES},
        **{f"settle_{name}_{side}_us": 1e6 * settle[name][index] for name in RANGES
           for index, side in enumerate(["model", "tr"])},
        "noise_err_pct":       max(noise_errors.values()),
        **{f"noise_err_{name}_pct": value for name, value in noise_errors.items()},
        "noise_model_e":       noise_model_e,
        "noise_tr_e":          channel_noise["qn_e"],
        **{f"noise_tr_{term}_e": channel_noise[f"qn_{term}_e"] for term in NOISE_TERMS},
        "noise_tr_cf_ff":      channel_noise["cf_ff"],
        "noise_tr_c_hold_ff":  channel_noise["c_hold_r_ff"],
        "noise_tr_c_pd_ff":    channel_noise["c_pd_ff"],
        **{f"gain_{name}_{side}_uv_e": values[name] for name in RANGES
           for side, values in [("model", gains_model), ("tr", gains_transistor)]},
        "range_ratio":         gains_model["hg"] / gains_model["bin"],
        "range_ratio_mid":     gains_model["hg"] / gains_model["mid"],
        "dr_hg_db":            dr_db,
        "noise_hg_model_mv":   1e3 * sigma,
        **{f"noise_{name}_e": parameters[f"NOISE_E_{name.upper()}"] for name in RANGES},
        "dark_hg_model_mv":    1e3 * model[dark],
        "dark_hg_tr_mv":       1e3 * transistor[dark],
        **{f"cf_{name}_ff": 1e15 * parameters[f"CF_{name.upper()}"] for name in RANGES},
        "a_peak_db":           20 * np.log10(parameters["A_PEAK"]),
        **{f"tau_{name}_ns": parameters[f"TAU_NS_{name.upper()}"] for name in RANGES},
        "slew_v_us":           parameters["SLEW_V_US"],
        "fol_gain":            parameters["FOL_GAIN"],
        **extra,
    }
    print("# model: real-number model fitted from block benches at this corner; noise is "
          "an estimate from .noise and kT/C terms, not a periodic noise analysis; the "
          "channel noise is the noise bench's estimate, run here on the transistors")
    report(figures)


def main():
    try:
        body()
    except InputError as error:
        print(f"fit.bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
