# ----------------------------------------------------------------------------
# ptc.py  Photon-transfer sweep on the channel model
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fit.simulate import (ELECTRON, FULL_SCALE, MASKS, PARAMETERS, PIXELS, RANGES,
                          load_parameters, run_rows)
from measure.rows import InputError, report, run, strictly_rising

ROOT           = Path(__file__).resolve().parent.parent
MINIMUM_LEVELS = 4
MINIMUM_ROWS   = 10
FIT_TOP        = 0.7      # of the full-well mean
TURN_SIGMAS    = 3.0

# Outputs of both records, which a stamp does not count as changes
GENERATED = ["doc/records/ptc.json", "doc/ptc.png",
             "doc/records/linearity64.json", "doc/linearity64.png"]

# Figures printed by the command
SUMMARY = ["conversion_gain_uv_per_e", "gain_error_uv_per_e", "charge_gain_uv_per_e",
           "read_noise_e", "full_well_e", "full_well_found", "full_well_level",
           "dynamic_range_db", "dynamic_range_full_scale_db"]

# Sweep of the record
SEED           = 1
ROWS_PER_LEVEL = 2000
LOG_LEVELS     = 30       # 1% to 100% of full scale
LOWEST         = 0.01
OVER_LEVELS    = 10       # 105% to 150% of full scale
HIGHEST        = 1.5


# ============================================================================
# Ranges and run identification
# ============================================================================

def range_code(name):
    if name not in RANGES:
        raise InputError(f"unknown range '{name}', expected one of {', '.join(RANGES)}")
    return RANGES[name]


def git(*args):
    try:
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"git cannot run ({error})") from None
    if result.returncode != 0:
        raise InputError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def repository_path(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return None


def run_stamp(parameter_path, corner, outputs):
    """Commit, tree state, date and parameter file of a record."""
    own = {repository_path(path) for path in outputs} | set(GENERATED)
    status = git("status", "--porcelain", "--untracked-files=all")
    changed = [line[3:] for line in status.splitlines() if line[3:] not in own]
    return {
        "commit":     git("rev-parse", "--short", "HEAD").strip(),
        "dirty":      bool(changed),
        "changed":    changed,
        "date":       datetime.date.today().isoformat(),
        "parameters": repository_path(parameter_path) or str(parameter_path),
        "corner":     corner,
    }


def record_arguments(parser, argv):
    """Arguments shared by the records, with the ranges checked and the run stamped."""
    parser.add_argument("--params", required=True, help="model parameter file (JSON)")
    parser.add_argument("--corner", required=True, help="corner the parameters were fitted at")
    parser.add_argument("--record", required=True, help="JSON record to write")
    parser.add_argument("--plot", required=True, help="PNG plot to write")
    parser.add_argument("--ranges", nargs="+", default=list(RANGES),
                        help="any of hg, mid and bin")
    args = parser.parse_args(argv)

    for name in args.ranges:
        range_code(name)
    parameters = load_parameters(args.params)
    stamp = run_stamp(args.params, args.corner, [args.record, args.plot])
    return args, parameters, stamp


def write_record(record, path, picture, draw):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    draw(record, picture)


# ============================================================================
# Measurement
# ============================================================================

def level_statistics(signals):
    """Mean less the dark mean, and variance, of each level's CDS signal."""
    if len(signals) < MINIMUM_LEVELS:
        raise InputError(f"{len(signals)} levels, at least {MINIMUM_LEVELS} needed "
                         "(dark and three lit)")
    levels = [np.asarray(level, dtype=float) for level in signals]
    for number, level in enumerate(levels):
        if level.ndim != 1 or level.size < MINIMUM_ROWS:
            raise InputError(f"level {number}: {level.size} rows, at least {MINIMUM_ROWS} needed")
        if not np.all(np.isfinite(level)):
            raise InputError(f"level {number}: signal is not finite")

    rows = np.array([level.size for level in levels])
    means = np.array([np.mean(level) for level in levels])
    variance = np.array([np.var(level, ddof=1) for level in levels])
    return means - means[0], variance, rows


def full_well_level(variance, rows):
    """Last level before the variance turns down, and whether it does in the sweep.

    A level turns down when it falls below the highest variance before it by
    more than three standard errors of the two, so that scatter in the
    shot-noise region is not taken for the knee.
    """
    error = variance * np.sqrt(2.0 / (rows - 1))
    peak = 0
    for level in range(1, variance.size):
        if variance[peak] - variance[level] > TURN_SIGMAS * np.hypot(error[peak], error[level]):
            return level - 1, True
        if variance[level] > variance[peak]:
            peak = level
    return variance.size - 1, False


def measure(injected_e, signals):
    """Photon-transfer figures from the CDS signal of each exposure level.

    injected_e holds the mean electrons put on the channel at each level,
    dark first, and signals the vr - vs values of that level's rows in V.
    """
    injected_e = np.asarray(injected_e, dtype=float)
    if injected_e.ndim != 1 or injected_e.size != len(signals):
        raise InputError(f"{injected_e.size} exposures for {len(signals)} levels")
    mean, variance, rows = level_statistics(signals)
    if not np.all(np.isfinite(injected_e)):
        raise InputError("exposure is not finite")
    if injected_e[0] != 0:
        raise InputError(f"the first level must be dark, not {injected_e[0]:.4g} e-")
    strictly_rising(injected_e, "exposure", "e-", "level")

    dark = np.asarray(signals[0], dtype=float)
    if np.all(dark == dark[0]):
        raise InputError("the dark level has no variance, so read noise is undefined")
    dark_variance = variance[0]

    # Knee
    top, found = full_well_level(variance, rows)
    if mean[top] <= 0:
        raise InputError(f"mean signal {mean[top]:.4g} V at the full-well level is not "
                         "positive (the signal is vr - vs)")
    strictly_rising(mean[:top + 1], "mean signal", "V", "level")

    # Shot-noise region
    shot = variance - dark_variance
    fit = np.nonzero((shot >= dark_variance) & (mean <= FIT_TOP * mean[top]))[0]
    if fit.size < 3:
        raise InputError(f"{fit.size} levels in the shot-noise region, at least 3 needed")

    # A variance from n rows scatters by sqrt(2 / (n - 1)) of itself, so the
    # low levels of the fit get the most weight.
    weight = (rows[fit] - 1) / (2.0 * variance[fit] ** 2)
    gain = np.sum(weight * mean[fit] * shot[fit]) / np.sum(weight * mean[fit] ** 2)

    # The dark variance is taken from every shot term, so its own scatter
    # moves the whole fit and is added to the error of the slope.
    dark_error = dark_variance * np.sqrt(2.0 / (rows[0] - 1))
    lever = np.sum(weight * mean[fit]) / np.sum(weight * mean[fit] ** 2)
    gain_error = np.sqrt(1.0 / np.sum(weight * mean[fit] ** 2) + (dark_error * lever) ** 2)

    # Mean against charge, up to the top of the fit
    linear = np.nonzero(mean <= mean[fit[-1]])[0]
    charge_gain = np.sum(mean[linear] * injected_e[linear]) / np.sum(injected_e[linear] ** 2)

    read_noise_e = np.sqrt(dark_variance) / gain
    full_well_e = mean[top] / gain
    return {
        "conversion_gain_uv_per_e":  gain * 1e6,
        "gain_error_uv_per_e":       gain_error * 1e6,
        "charge_gain_uv_per_e":      charge_gain * 1e6,
        "read_noise_e":              read_noise_e,
        "full_well_e":               full_well_e,
        "full_well_found":           found,
        "dynamic_range_db":          20 * np.log10(full_well_e / read_noise_e),
        "full_well_level":           top,
        "fit_levels":                fit,
        "mean_v":                    mean,
        "variance_v2":               variance,
        "rows":                      rows,
    }


# ============================================================================
# Sweep on the model
# ============================================================================

def exposures(full_scale_e, log_levels=LOG_LEVELS, over_levels=OVER_LEVELS):
    """Dark, log-spaced levels up to full scale, then linear ones beyond it."""
    fractions = np.concatenate([[0.0], np.geomspace(LOWEST, 1.0, log_levels),
                                np.linspace(1.0, HIGHEST, over_levels + 1)[1:]])
    return fractions * full_scale_e


def sweep(parameters, range_name, levels_e, rows_per_level, seed=SEED):
    """Injected electrons and CDS signal of every row, level by level.

    Each pixel's electron count is drawn from a Poisson law with numpy. The
    model draws its own read noise from its SEED, here seed plus the range code.
    """
    code = range_code(range_name)
    pixels = PIXELS[code]
    levels_e = np.asarray(levels_e, dtype=float)
    if levels_e.size == 0 or not np.all(np.isfinite(levels_e)) or np.any(levels_e < 0):
        raise InputError("exposures must be finite and not negative")
    if rows_per_level < MINIMUM_ROWS:
        raise InputError(f"{rows_per_level} rows a level, at least {MINIMUM_ROWS} needed")

    generator = np.random.default_rng(seed)
    counts = generator.poisson(np.repeat(levels_e / pixels, rows_per_level)[:, None],
                               size=(levels_e.size * rows_per_level, pixels))
    charges = counts * ELECTRON
    rows = [(MASKS[code], code, list(charge) + [0.0] * (4 - pixels)) for charge in charges]

    vr, vs = run_rows(parameters, rows, seed=seed + code)
    injected = counts.sum(axis=1).reshape(levels_e.size, rows_per_level)
    signal = (vr - vs).reshape(levels_e.size, rows_per_level)
    return injected, signal


def range_record(parameters, range_name, rows_per_level, seed):
    code = range_code(range_name)
    full_scale_e = FULL_SCALE[code] / ELECTRON
    levels_e = exposures(full_scale_e)
    injected, signal = sweep(parameters, range_name, levels_e, rows_per_level, seed)
    injected_mean = injected.mean(axis=1)
    figures = measure(injected_mean, list(signal))

    fit = figures["fit_levels"]
    table = [{"exposure_e":   float(levels_e[level]),
              "fraction":     float(levels_e[level] / full_scale_e),
              "injected_e":   float(injected_mean[level]),
              "mean_v":       float(figures["mean_v"][level]),
              "variance_v2":  float(figures["variance_v2"][level]),
              "rows":         int(figures["rows"][level])}
             for level in range(levels_e.size)]
    return {
        "full_scale_e":                 full_scale_e,
        "conversion_gain_uv_per_e":     float(figures["conversion_gain_uv_per_e"]),
        "gain_error_uv_per_e":          float(figures["gain_error_uv_per_e"]),
        "charge_gain_uv_per_e":         float(figures["charge_gain_uv_per_e"]),
        "read_noise_e":                 float(figures["read_noise_e"]),
        "full_well_e":                  float(figures["full_well_e"]),
        "full_well_found":              bool(figures["full_well_found"]),
        "full_well_level":              int(figures["full_well_level"]),
        "dynamic_range_db":             float(figures["dynamic_range_db"]),
        "dynamic_range_full_scale_db":  float(20 * np.log10(full_scale_e
                                                            / figures["read_noise_e"])),
        "fit_levels":                   [int(fit[0]), int(fit[-1])],
        "fit_mean_v":                   [float(figures["mean_v"][fit[0]]),
                                         float(figures["mean_v"][fit[-1]])],
        "model_seed":                   seed + code,
        "levels":                       table,
    }


# ============================================================================
# Record and plot
# ============================================================================

METHOD = (
    "Each range is swept on the real-number model from dark to {highest:.0%} of full scale, "
    "{log_levels} levels log-spaced from {lowest:.0%} to 100% and {over_levels} linear ones "
    "beyond full scale to find the full-well knee, {rows} rows a level. In the middle range "
    "and in binning every figure in electrons is the sum over the two or four pixels read "
    "together. Each pixel's electron "
    "count is a Poisson draw from numpy with the seed below, and the model draws its read "
    "noise from model_seed. The mean signal is vr - vs less the dark mean. The conversion "
    "gain is the slope of the variance less the dark variance against the mean, through the "
    "origin and weighted by the inverse variance of each level's variance, over the levels "
    "whose shot variance is at least the dark variance and whose mean is at most "
    "{fit_top:.0%} of the full-well mean (fit_levels, fit_mean_v). gain_error_uv_per_e is "
    "one standard error of that slope, including the scatter of the dark variance. The read "
    "noise is the dark level's rms over the conversion gain. The full well is the mean of the "
    "last level before the variance turns down, which is a level more than {sigmas:.0f} "
    "standard errors below the highest variance before it. Where the variance never turns "
    "down, the top of the sweep stands and full_well_found is false. The charge gain is the "
    "slope of the mean against the injected electrons, through the origin, up to the top of "
    "the fit. The dynamic range is 20 log10 of the full well over the read noise, and "
    "dynamic_range_full_scale_db uses the full-scale charge instead."
)


def run_label(stamp):
    dirty = " with uncommitted changes" if stamp["dirty"] else ""
    return (f"model, {stamp['parameters']} ({stamp['corner']}), "
            f"commit {stamp['commit']}{dirty}, {stamp['date']}")


def plot(record, output):
    figure, axis = plt.subplots(figsize=(6, 4.2))
    ranges = list(record["ranges"].items())
    floors = [data["levels"][0]["variance_v2"] * 1e6 for _, data in ranges]
    bottom = min(floors) / 10
    for (name, data), colour in zip(ranges, ["C0", "C2", "C1"]):
        mean = np.array([level["mean_v"] for level in data["levels"]]) * 1e3
        variance = np.array([level["variance_v2"] for level in data["levels"]]) * 1e6
        first, last = data["fit_levels"]
        level = np.arange(mean.size)
        lit = (level > 0) & (mean > 0)
        shown = lit & (variance >= bottom)
        fitted = shown & (level >= first) & (level <= last)
        axis.loglog(mean[shown], variance[shown], "o", markersize=4, markerfacecolor="none",
                    color=colour, label=f"{name} levels")
        axis.loglog(mean[fitted], variance[fitted], "o", markersize=4, color=colour,
                    label=f"{name} fit range")

        # Levels past the knee have almost no variance, so they sit on the axis
        low = lit & (variance < bottom)
        axis.loglog(mean[low], np.full(np.count_nonzero(low), bottom * 1.3), "v",
                    markersize=4, color=colour)

        gain = data["conversion_gain_uv_per_e"] * 1e-3
        line = np.geomspace(mean[lit].min(), mean[lit].max(), 50)
        axis.loglog(line, gain * line, "-", color=colour, linewidth=0.8,
                    label=f"{name} shot noise, {data['conversion_gain_uv_per_e']:.3f} uV/e-")
        axis.axhline(variance[0], linestyle="--", color=colour, linewidth=0.8,
                     label=f"{name} read noise, {data['read_noise_e']:.0f} e-")
        axis.axvline(data["full_well_e"] * gain, linestyle=":", color=colour, linewidth=0.8)

    axis.set_ylim(bottom, None)
    axis.set_xlabel("mean signal vr - vs less dark (mV)")
    axis.set_ylabel("variance (mV$^2$)")
    axis.legend(fontsize=6, loc="upper left", ncol=2)
    axis.set_title("Photon transfer, full well dotted, levels past the knee on the axis\n"
                   + run_label(record["run"]), fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def body(argv):
    parser = argparse.ArgumentParser(
        prog="model.ptc", description="Photon-transfer record of the three ranges on the model.")
    args, parameters, stamp = record_arguments(parser, argv)

    record = {
        "generator":         "model/ptc.py (make ptc)",
        "run":               stamp,
        "seed":              SEED,
        "method":            METHOD.format(highest=HIGHEST, log_levels=LOG_LEVELS,
                                           lowest=LOWEST, over_levels=OVER_LEVELS,
                                           rows=ROWS_PER_LEVEL, fit_top=FIT_TOP,
                                           sigmas=TURN_SIGMAS),
        "parameter_values":  {name: parameters[name] for name in PARAMETERS},
        "ranges":            {},
    }
    # Every range at once, one Icarus run each
    with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
        runs = [pool.submit(range_record, parameters, name, ROWS_PER_LEVEL, SEED)
                for name in args.ranges]
        for name, data in zip(args.ranges, runs):
            record["ranges"][name] = data.result()
    for name, data in record["ranges"].items():
        report({f"{name}_{key}": data[key] for key in SUMMARY})

    write_record(record, args.record, args.plot, plot)


def main(argv=None):
    return run("model.ptc", body, argv)


if __name__ == "__main__":
    sys.exit(main())
