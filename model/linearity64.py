# ----------------------------------------------------------------------------
# linearity64.py  64-row linearity record on the channel model
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fit.simulate import FULL_SCALE, PARAMETERS, PIXELS, run_rows, single_rows, without_noise
from measure import inl
from model.ptc import range_code, record_arguments, run_label, write_record
from measure.rows import InputError, report, run, strictly_rising

SWING          = 1.2      # V, full-scale step of every range
WINDOW         = (0.10, 0.90)
POINTS         = 64
MINIMUM_POINTS = 3
SEED           = 1

SUMMARY = ["inl_pct", "worst_row", "worst_step_v", "worst_residual_mv", "slope_v_per_pc",
           "offset_v", "window_points"]

METHOD = (
    "Each range is read on the real-number model in {points} rows of equally spaced charge "
    "from dark to full scale, shared equally by the pixels read together (one in high gain, "
    "two in the middle range, four in binning). NOISE_E_HG, NOISE_E_MID and NOISE_E_BIN "
    "are set to zero for this record, and every other parameter "
    "is taken from the parameter file. The step is vr - vs less the dark row's. The best "
    "line is the least-squares fit of step against charge over the rows whose step lies "
    "from {low:.0%} to {high:.0%} of the {swing} V swing, and the INL is the largest residual "
    "of those rows as a percentage of {swing} V. Residuals of the rows outside the window are "
    "taken from the same line and judge nothing."
)


# ============================================================================
# Measurement
# ============================================================================

def measure(charge, signal, swing=SWING):
    """INL of a dark-first record over the middle of the output swing.

    charge holds the charge of each row in C, dark first, and signal the
    vr - vs value of that row in V.
    """
    charge = np.asarray(charge, dtype=float)
    signal = np.asarray(signal, dtype=float)

    # Checks
    if charge.ndim != 1 or charge.shape != signal.shape:
        raise InputError(f"{charge.size} charges for {signal.size} signals")
    if charge.size < MINIMUM_POINTS + 1:
        raise InputError(f"{charge.size} rows, at least {MINIMUM_POINTS + 1} needed "
                         "(dark and three lit)")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(signal))):
        raise InputError("charge and signal must be finite")
    if not (np.isfinite(swing) and swing > 0):
        raise InputError(f"swing {swing} V must be positive")
    if charge[0] != 0:
        raise InputError(f"the first row must be dark, not {charge[0]:.4g} C")
    strictly_rising(charge, "charge", "C", "row")

    # Window on the step
    step = signal - signal[0]
    low, high = WINDOW[0] * swing, WINDOW[1] * swing
    inside = np.nonzero((step >= low) & (step <= high))[0]
    if inside.size < MINIMUM_POINTS:
        raise InputError(
            f"{inside.size} rows with a step from {low:.3g} to {high:.3g} V, at least "
            f"{MINIMUM_POINTS} needed (the signal is vr - vs, rising with charge)")

    # Best line from measure.inl, offset from its slope
    figures = inl.measure(charge[inside], step[inside], swing)
    slope = figures["gain_v_per_pc"]
    picocoulomb = charge * 1e12
    offset = np.mean(step[inside]) - slope * np.mean(picocoulomb[inside])
    residual = step - (slope * picocoulomb + offset)
    worst = inside[np.argmax(np.abs(residual[inside]))]

    return {
        "inl_pct":            figures["inl_pct"],
        "worst_row":          int(worst),
        "worst_charge_c":     charge[worst],
        "worst_step_v":       step[worst],
        "worst_residual_mv":  residual[worst] * 1e3,
        "slope_v_per_pc":     slope,
        "offset_v":           offset,
        "window_points":      int(inside.size),
        "window_v":           [low, high],
        "step_v":             step,
        "residual_mv":        residual * 1e3,
        "inside":             np.isin(np.arange(charge.size), inside),
    }


# ============================================================================
# Record on the model
# ============================================================================

def record_rows(parameters, range_name, points=POINTS):
    """Charges and CDS signals of a noiseless record from dark to full scale."""
    code = range_code(range_name)
    charge = np.linspace(0.0, FULL_SCALE[code], points)
    rows = single_rows(charge / PIXELS[code], code)
    vr, vs = run_rows(without_noise(parameters), rows, seed=SEED)
    return charge, vr - vs


def range_record(parameters, range_name):
    charge, signal = record_rows(parameters, range_name)
    figures = measure(charge, signal)
    table = [{"charge_c":     float(charge[row]),
              "signal_v":     float(signal[row]),
              "step_v":       float(figures["step_v"][row]),
              "residual_mv":  float(figures["residual_mv"][row]),
              "inside":       bool(figures["inside"][row])}
             for row in range(charge.size)]
    data = {key: figures[key] for key in SUMMARY + ["worst_charge_c", "window_v"]}
    data = {key: value if isinstance(value, (int, list)) else float(value)
            for key, value in data.items()}
    data["rows"] = table
    return data


def plot(record, output):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for (name, data), colour in zip(record["ranges"].items(), ["C0", "C2", "C1"]):
        step = np.array([row["step_v"] for row in data["rows"]])
        residual = np.array([row["residual_mv"] for row in data["rows"]])
        inside = np.array([row["inside"] for row in data["rows"]])
        axis.plot(step[inside], residual[inside], "o-", markersize=3, linewidth=0.8,
                  color=colour, label=f"{name}, INL {data['inl_pct']:.3g}% FS")
        axis.plot(step[~inside], residual[~inside], "o", markersize=3,
                  markerfacecolor="none", color=colour, label=f"{name}, outside the window")
    low, high = next(iter(record["ranges"].values()))["window_v"]
    axis.axvspan(low, high, color="0.92", zorder=0, label="10 to 90% of the swing")
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("output step vr - vs less dark (V)")
    axis.set_ylabel("residual from best line (mV)")
    axis.legend(fontsize=6)
    axis.set_title("64-row linearity, noise off\n" + run_label(record["run"]), fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def body(argv):
    parser = argparse.ArgumentParser(
        prog="model.linearity64",
        description="64-row linearity record of the three ranges on the model.")
    args, parameters, stamp = record_arguments(parser, argv)
    noiseless = without_noise(parameters)

    record = {
        "generator":         "model/linearity64.py (make linearity64)",
        "run":               stamp,
        "method":            METHOD.format(points=POINTS, low=WINDOW[0], high=WINDOW[1],
                                           swing=SWING),
        "parameter_values":  {name: noiseless[name] for name in PARAMETERS},
        "ranges":            {},
    }
    for name in args.ranges:
        data = range_record(parameters, name)
        record["ranges"][name] = data
        report({f"{name}_{key}": data[key] for key in SUMMARY})

    write_record(record, args.record, args.plot, plot)


def main(argv=None):
    return run("model.linearity64", body, argv)


if __name__ == "__main__":
    sys.exit(main())
