# ----------------------------------------------------------------------------
# noise.py  Input-referred noise estimate, high gain
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import constants

from measure.rows import InputError, quantity, read_wrdata, report, resolve, run, strictly_rising

MINIMUM_POINTS = 10
ZERO_CELSIUS   = 273.15


# ============================================================================
# CDS-weighted output noise
# ============================================================================

def cds_variance(frequency, density, interval):
    """Integral of S_out(f) * 4 sin^2(pi f T) over the simulated band, in V^2.

    S_out is taken as linear between the given points, as the trapezoid rule
    does, but the weighting is integrated exactly over each segment. Its period
    in f is 1/T (476 kHz for 2.1 us), far finer than a log-spaced .noise grid
    at MHz, so sampling it at the grid points would alias.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    omega = 2.0 * math.pi * interval

    start, stop = frequency[:-1], frequency[1:]
    low, high = power[:-1], power[1:]
    slope = (high - low) / (stop - start)

    flat = 0.5 * (low + high) * (stop - start)
    cosine = ((high * np.sin(omega * stop) - low * np.sin(omega * start)) / omega
              + slope * (np.cos(omega * stop) - np.cos(omega * start)) / omega**2)
    return float(np.sum(2.0 * flat - 2.0 * cosine))


def band_variance(frequency, density):
    """Integral of S(f) over the simulated band, in V^2, S linear between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    return float(np.sum(0.5 * (power[:-1] + power[1:]) * np.diff(frequency)))


def check_spectrum(frequency, density):
    if frequency.size < MINIMUM_POINTS:
        raise InputError(f"{frequency.size} points, at least {MINIMUM_POINTS} needed")
    if np.any(frequency < 0):
        raise InputError(f"negative frequency {frequency[frequency < 0][0]:.4g} Hz")
    strictly_rising(frequency, "frequency", "Hz")
    if np.any(density < 0):
        raise InputError(
            f"negative noise density {density[density < 0][0]:.4g} V/sqrt(Hz)")


# ============================================================================
# Device spectra from an ngspice raw file
# ============================================================================

def read_raw(path):
    """Names and values of the first real plot of an ngspice raw file, binary or ASCII.

    Returns (names, values) with one column of values a variable.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    data = path.read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise InputError(f"{path}: no Binary: or Values: section")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0") or 0)
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise InputError(f"{path}: unreadable variable line '{' '.join(words)}'")
                names.append(words[1])
            continue
        if line in ("Binary:", "Values:"):
            kind = line
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if header.get("Flags", "").split()[:1] != ["real"]:
        raise InputError(f"{path}: the plot is not real ({header.get('Flags', 'no flags')})")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: no variable or point count") from None
    if variables != len(names) or variables < 2 or points < 1:
        raise InputError(f"{path}: {len(names)} variables named for {variables}")

    if kind == "Binary:":
        size = variables * points * 8
        if len(data) - offset < size:
            raise InputError(f"{path}: {len(data) - offset} bytes of values for {size}")
        values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=offset)
    else:
        words = data[offset:].decode("latin-1").split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}: a value is no number") from None
        if len(numbers) != points * (variables + 1):
            raise InputError(f"{path}: {len(numbers)} numbers for {points} points")
        values = np.array(numbers).reshape(points, variables + 1)[:, 1:]
    values = np.array(values, dtype=float).reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: NaN or infinite value")
    return names, values


def instance_density(names, values, instance):
    """Frequency and the quadrature sum of every device's output noise inside an instance.

    ngspice names a device's total output density onoise_n.PATH.nMODEL and its
    parts onoise_n.PATH.nMODEL_PART. Device names inside an extracted cell are
    renumbered, so devices are found by the instance path, not by name.
    """
    if not names or names[0].lower() != "frequency":
        raise InputError("the raw file's first variable is not frequency")
    prefix = f"onoise_n.{instance.lower()}."
    groups = {}
    for column, name in enumerate(names):
        lower = name.lower()
        if lower.startswith(prefix):
            device, _, source = lower.rpartition(".")
            groups.setdefault(device, []).append((source, column))
    if not groups:
        raise InputError(f"no device noise inside {instance}")

    power = np.zeros(values.shape[0])
    for device, sources in sorted(groups.items()):
        total, column = min(sources, key=lambda item: len(item[0]))
        if not all(source.startswith(total) for source, _ in sources):
            raise InputError(f"{device}: no total among {', '.join(sorted(s for s, _ in sources))}")
        power += values[:, column] ** 2
    return values[:, 0], np.sqrt(power), sorted(groups)


# ============================================================================
# Breakdown by device
# ============================================================================

# Groups of the amplifier-output noise, by the instance path of each device.
# Every device must fall in one group, so that a new block cannot go
# uncounted.
GROUPS = [
    ("ota",    "OTA, reset switch and feedback bank",    ("onoise_n.xcsa.", "onoise_r.xcsa.")),
    ("bias",   "Bias mirror",                            ("onoise_n.xbias.", "onoise_r.xbias.")),
    ("bus",    "Bus wire resistor",                      ("onoise_n.xrbus.",)),
    ("vref",   "vref source, 1 kohm (bench)",            ("onoise_rvref",)),
    ("pixel",  "Photodiodes and address switches",       ("onoise_d.xpd", "onoise_n.xcolumn.")),
    ("hold",   "Hold switches and capacitors",           ("onoise_n.xcds.", "onoise_r.xcds.")),
    ("buf",    "Followers and their loads",              ("onoise_n.xbuf.", "onoise_r.xbuf.")),
    ("adc",    "ADC model",                              ("onoise_n.xradc_", "onoise_r.xcadc_")),
    ("clocks", "Clock sources, 1 kohm each (bench)",     ("onoise_rrst", "onoise_rshr", "onoise_rshs",
                                                          "onoise_rbin", "onoise_rrow")),
    ("probes", "Capacitance probe (bench)",              ("onoise_d.xpd_probe",)),
]
FLICKER_PARTS = ("flicker", "1overf")
SUMMARY_NAMES = ("frequency", "onoise_spectrum", "inoise_spectrum")


def device_spectra(names, values):
    """Frequency, and each device's flicker and white power density in V^2/Hz.

    ngspice names a device's total output density onoise_X.PATH and its parts
    onoise_X.PATH_PART. A part is told from a device by a listed name that
    it extends with an underscore. Flicker names repeat in a real file, and
    every repeat is a part of its own.
    """
    if not names or names[0].lower() != "frequency":
        raise InputError("the raw file's first variable is not frequency")
    lower = [name.lower() for name in names]
    listed = set(lower)
    totals, parts = {}, {}
    for column, name in enumerate(lower):
        if name in SUMMARY_NAMES:
            continue
        owner = None
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] == "_" and name[:cut] in listed and name[:cut] not in SUMMARY_NAMES:
                owner = name[:cut]
                break
        if owner is None:
            if name in totals:
                raise InputError(f"device {name} is listed twice")
            totals[name] = column
        else:
            parts.setdefault(owner, []).append((name[len(owner) + 1:], column))
    if not totals:
        raise InputError("no device noise in the raw file")

    spectra = {}
    for device, column in totals.items():
        if device not in parts:
            raise InputError(f"{device}: no noise parts listed")
        flicker = np.zeros(values.shape[0])
        white = np.zeros(values.shape[0])
        for part, part_column in parts[device]:
            if part in FLICKER_PARTS:
                flicker += values[:, part_column] ** 2
            else:
                white += values[:, part_column] ** 2
        total = values[:, column] ** 2
        if not np.allclose(flicker + white, total, rtol=1e-6, atol=1e-40):
            raise InputError(f"{device}: the parts do not add up to the device's total")
        spectra[device] = (flicker, white)
    return values[:, 0], spectra


def group_of(device):
    for name, _, prefixes in GROUPS:
        if device.startswith(prefixes):
            return name
    raise InputError(f"{device}: in no group of the breakdown")


def breakdown(frequency, spectra, weight):
    """Variance of each group in V^2, flicker and white apart.

    `weight(frequency, power)` turns a power density into a variance, with
    or without the CDS weighting.
    """
    check_spectrum(frequency, np.zeros_like(frequency))
    power = {name: [np.zeros_like(frequency), np.zeros_like(frequency)] for name, _, _ in GROUPS}
    for device, (flicker, white) in spectra.items():
        group = power[group_of(device)]
        group[0] += flicker
        group[1] += white
    return {name: (weight(frequency, np.sqrt(flicker)), weight(frequency, np.sqrt(white)))
            for name, (flicker, white) in power.items()}


def group_density(names, values, group):
    """Frequency and the output density of one group of the breakdown"""
    frequency, spectra = device_spectra(names, values)
    power = np.zeros_like(frequency)
    for device, (flicker, white) in spectra.items():
        if group_of(device) == group:
            power += flicker + white
    if not np.any(power > 0):
        raise InputError(f"no device noise in the group {group}")
    return frequency, np.sqrt(power)


# ============================================================================
# Budget
# ============================================================================

def ktc_electrons(temp_c, c_feedback, c_hold, c_photodiode):
    """kT/C terms in electrons rms, the holds' referred through Cf.

    The photodiode's kT/C is frozen once a read, when the row switch opens,
    and is counted once. Its noise while the switch is on is part of the
    .noise run.
    """
    c_reset, c_signal = c_hold
    for name, value in [("Cf", c_feedback), ("reset hold", c_reset), ("signal hold", c_signal),
                        ("C_pd", c_photodiode)]:
        if not (np.isfinite(value) and value > 0):
            raise InputError(f"{name} {value:g} must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise InputError(f"temperature {temp_c:g} C is below absolute zero")

    kt = constants.k * kelvin
    electrons = c_feedback / constants.e
    return {
        "qn_hold_e": math.sqrt(kt / c_reset + kt / c_signal) * electrons,
        "qn_pd_e":   math.sqrt(kt * c_photodiode) / constants.e,
    }


def estimate(frequency, density, followers, adc, temp_c=27.0, interval=2.1e-6,
             c_feedback=0.2e-12, c_hold=(1e-12, 1e-12), c_photodiode=0.15e-12, gain=1.0):
    """Noise terms in electrons rms, output terms referred through Cf.

    `followers` and `adc` are the frequency and density of the followers
    with their loads, and of the ADC model's resistors, across the two ADC
    inputs with both holds open. The ADC samples both inputs at once after
    the holds have opened, so these terms take no CDS weighting. Together
    they are the noise frozen on the ADC capacitors, so no kT/C term of those
    capacitors is added. Both sit behind the followers and are divided by
    the follower gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    behind = {}
    for name, spectrum in (("follower", followers), ("ADC", adc)):
        vectors = tuple(np.asarray(vector, dtype=float) for vector in spectrum)
        try:
            check_spectrum(*vectors)
        except InputError as error:
            raise InputError(f"{name} spectrum: {error}") from None
        behind[name] = vectors
    if not (np.isfinite(interval) and interval > 0):
        raise InputError(f"interval {interval:g} must be positive")
    if not (np.isfinite(gain) and gain > 0):
        raise InputError(f"gain {gain:g} must be positive")

    terms = ktc_electrons(temp_c, c_feedback, tuple(c_hold), c_photodiode)
    electrons = c_feedback / constants.e
    amplifier = math.sqrt(cds_variance(frequency, density, interval)) * electrons
    follower = math.sqrt(band_variance(*behind["follower"])) * electrons / gain
    converter = math.sqrt(band_variance(*behind["ADC"])) * electrons / gain
    total = math.sqrt(amplifier**2 + follower**2 + converter**2
                      + sum(term**2 for term in terms.values()))

    return {
        "qn_e":          total,
        "qn_amp_e":      amplifier,
        "qn_follower_e": follower,
        "qn_hold_e":     terms["qn_hold_e"],
        "qn_adc_e":      converter,
        "qn_pd_e":       terms["qn_pd_e"],
    }


def breakdown_electrons(amplifier_raw, follower_raw, interval, c_feedback, gain):
    """Each group's term in electrons rms, flicker and thermal apart.

    Groups at the amplifier output take the CDS weighting. Of the followers'
    run, across the ADC inputs with both holds open and not weighted, only
    the followers and their loads are taken, as in the estimate; the holds
    and the ADC model there are its kT/C terms.
    """
    electrons = c_feedback / constants.e
    figures = {}
    frequency, spectra = device_spectra(*amplifier_raw)
    weighted = breakdown(frequency, spectra, lambda f, d: cds_variance(f, d, interval))
    for name, (flicker, white) in weighted.items():
        if flicker + white == 0.0:
            continue
        figures[f"qn_amp_{name}_e"] = math.sqrt(flicker + white) * electrons
        figures[f"qn_amp_{name}_flicker_e"] = math.sqrt(flicker) * electrons
        figures[f"qn_amp_{name}_thermal_e"] = math.sqrt(white) * electrons

    frequency, spectra = device_spectra(*follower_raw)
    flicker, white = breakdown(frequency, spectra, band_variance)["buf"]
    figures["qn_follower_flicker_e"] = math.sqrt(flicker) * electrons / gain
    figures["qn_follower_thermal_e"] = math.sqrt(white) * electrons / gain
    return figures


# ============================================================================
# Command line
# ============================================================================

def default_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        return 27.0
    try:
        return quantity(text)
    except InputError:
        raise InputError(f"SIGNOFF_TEMP='{text}' is not a temperature") from None


CAPACITANCES = {
    "cf":       "feedback capacitance seen by the signal charge",
    "c_hold_r": "reset hold node with its switch open",
    "c_hold_s": "signal hold node with its switch open",
    "c_pd":     "photodiode at the reference level",
    "fol_gain": "follower gain, signal side",
}


def read_capacitances(path):
    """The noise deck's measurements at its corner, one name and value a line"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in CAPACITANCES:
            raise InputError(f"{path}: line {number} is not a known name and a value: '{line}'")
        if words[0] in values:
            raise InputError(f"{path}: {words[0]} given twice")
        values[words[0]] = quantity(words[1])
    missing = [name for name in CAPACITANCES if name not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return values


def channel_estimate(spectrum_path, follower_raw_path, temp_c, capacitances,
                     amplifier_raw_path=None, instance="xbuf", interval=2.1e-6):
    """The estimate of the channel noise deck from its files, with the breakdown
    when the amplifier run's raw file is given."""
    frequency, (density,) = read_wrdata(spectrum_path, 1)
    follower_raw = read_raw(follower_raw_path)
    frequency_f, density_f, _ = instance_density(*follower_raw, instance)
    figures = estimate(frequency, density, (frequency_f, density_f),
                       group_density(*follower_raw, "adc"), temp_c=temp_c,
                       interval=interval, c_feedback=capacitances["cf"],
                       c_hold=(capacitances["c_hold_r"], capacitances["c_hold_s"]),
                       c_photodiode=capacitances["c_pd"], gain=capacitances["fol_gain"])
    if amplifier_raw_path is not None:
        parts = breakdown_electrons(read_raw(amplifier_raw_path), follower_raw, interval,
                                    capacitances["cf"], capacitances["fol_gain"])
        groups = [value for name, value in parts.items()
                  if name.startswith("qn_amp_") and name.count("_") == 3]
        summed = math.sqrt(sum(value**2 for value in groups))
        if not math.isclose(summed, figures["qn_amp_e"], rel_tol=0.01):
            raise InputError(f"the devices of the amplifier run add to {summed:.4g} e-, "
                             f"not to its spectrum's {figures['qn_amp_e']:.4g} e-")
        followers = math.hypot(parts["qn_follower_flicker_e"], parts["qn_follower_thermal_e"])
        if not math.isclose(followers, figures["qn_follower_e"], rel_tol=1e-6):
            raise InputError(f"the followers' parts add to {followers:.4g} e-, "
                             f"not to their term's {figures['qn_follower_e']:.4g} e-")
        figures.update(parts)
    figures.update({f"{name}_ff" if name != "fol_gain" else name:
                    (1e15 * value if name != "fol_gain" else value)
                    for name, value in capacitances.items()})
    return figures


def body(argv):
    parser = argparse.ArgumentParser(
        prog="measure.noise",
        description="Input-referred noise estimate from a .noise output density "
                    "with CDS weighting, the followers' density at the ADC inputs and "
                    "the kT/C sampling terms.")
    parser.add_argument("file", help="wrdata file: frequency, output density in V/sqrt(Hz)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--followers",
                        help="wrdata file: frequency, density of the followers and their "
                             "loads across the ADC inputs in V/sqrt(Hz)")
    source.add_argument("--followers-raw",
                        help="ngspice raw file of the noise plot across the ADC inputs, "
                             "whose device spectra inside --instance are summed")
    parser.add_argument("--adc",
                        help="wrdata file: frequency, density of the ADC model's resistors "
                             "across the ADC inputs in V/sqrt(Hz), with --followers")
    parser.add_argument("--amplifier-raw",
                        help="ngspice raw file of the amplifier-output noise plot with every "
                             "device's spectrum, for the breakdown by group")
    parser.add_argument("--capacitances",
                        help="the deck's measured Cf, holds, photodiode and "
                             "follower gain, one name and value a line; replaces the options")
    parser.add_argument("--instance", default="xbuf",
                        help="instance that holds the followers and loads (xbuf)")
    parser.add_argument("--temp", type=quantity,
                        help="temperature in C (default SIGNOFF_TEMP, else 27)")
    parser.add_argument("--cds-time", type=quantity, default=2.1e-6,
                        help="reset sample end to signal sample end in s (2.1u)")
    parser.add_argument("--cf", type=quantity, help="feedback capacitor (0.2p)")
    parser.add_argument("--c-hold", type=quantity,
                        help="each hold capacitor, both alike (1p)")
    parser.add_argument("--c-pd", type=quantity,
                        help="photodiode capacitance at the reference level (0.15p)")
    parser.add_argument("--gain", type=quantity,
                        help="source-follower gain, refers the ADC term back (1)")
    args = parser.parse_args(argv)

    options = {"cf": args.cf, "c_hold": args.c_hold, "c_pd": args.c_pd, "fol_gain": args.gain}
    if args.capacitances is not None:
        given = [name for name, value in options.items() if value is not None]
        if given:
            raise InputError(f"--capacitances replaces {', '.join(given)}; give one or the other")
        capacitances = read_capacitances(resolve(args.capacitances))
    else:
        defaults = {"cf": 0.2e-12, "c_hold": 1e-12, "c_pd": 0.15e-12, "fol_gain": 1.0}
        values = {name: defaults[name] if value is None else value
                  for name, value in options.items()}
        hold = values.pop("c_hold")
        capacitances = dict(values, c_hold_r=hold, c_hold_s=hold)
    if args.adc is not None and args.followers_raw is not None:
        raise InputError("--followers-raw holds the ADC model's density; --adc goes with --followers")
    if args.amplifier_raw is not None and args.followers_raw is None:
        raise InputError("--amplifier-raw needs --followers-raw for the followers' breakdown")

    temp_c = args.temp if args.temp is not None else default_temp()
    if args.followers_raw is not None:
        figures = channel_estimate(resolve(args.file), resolve(args.followers_raw), temp_c,
                                   capacitances, amplifier_raw_path=(
                                       None if args.amplifier_raw is None
                                       else resolve(args.amplifier_raw)),
                                   instance=args.instance, interval=args.cds_time)
    else:
        frequency, (density,) = read_wrdata(resolve(args.file), 1)
        if args.adc is None:
            raise InputError("--followers needs --adc, the ADC model's density beside it")
        followers = read_wrdata(resolve(args.followers), 1)
        adc = read_wrdata(resolve(args.adc), 1)
        figures = estimate(frequency, density, (followers[0], followers[1][0]),
                           (adc[0], adc[1][0]), temp_c=temp_c,
                           interval=args.cds_time, c_feedback=capacitances["cf"],
                           c_hold=(capacitances["c_hold_r"], capacitances["c_hold_s"]),
                           c_photodiode=capacitances["c_pd"], gain=capacitances["fol_gain"])

    print(f"# estimate at {temp_c:g} C from .noise with CDS weighting, the followers "
          "at the ADC inputs and kT/C sampling terms, not a periodic noise analysis")
    report(figures)


def main(argv=None):
    return run("measure.noise", body, argv)


if __name__ == "__main__":
    sys.exit(main())
