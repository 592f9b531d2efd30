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
# Budget
# ============================================================================

def estimate(frequency, density, followers, temp_c=27.0, interval=2.1e-6,
             c_feedback=0.2e-12, c_hold=1e-12, c_adc=2e-12, c_photodiode=0.15e-12,
             c_sample=None, gain=1.0):
    """Noise terms in electrons rms, output terms referred through Cf.

    `followers` is the frequency and density of the followers and their loads
    across the two ADC inputs. The ADC samples both inputs at once after the
    holds have opened, so that term takes no CDS weighting. It and the ADC
    capacitors sit behind the followers, so only those two terms are divided
    by the follower gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    follower_frequency, follower_density = (np.asarray(vector, dtype=float)
                                            for vector in followers)
    try:
        check_spectrum(follower_frequency, follower_density)
    except InputError as error:
        raise InputError(f"follower spectrum: {error}") from None

    if c_sample is None:
        c_sample = c_photodiode
    for name, value in [("interval", interval), ("Cf", c_feedback), ("C_hold", c_hold),
                        ("C_adc", c_adc), ("C_pd", c_photodiode),
                        ("C_pd at the sample", c_sample), ("gain", gain)]:
        if not (np.isfinite(value) and value > 0):
            raise InputError(f"{name} {value:g} must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise InputError(f"temperature {temp_c:g} C is below absolute zero")

    kt = constants.k * kelvin
    q = constants.e
    electrons = c_feedback / q

    ota = math.sqrt(cds_variance(frequency, density, interval)) * electrons
    follower = math.sqrt(band_variance(follower_frequency, follower_density)) * electrons / gain
    hold = math.sqrt(2.0 * kt / c_hold) * electrons
    adc = math.sqrt(2.0 * kt / c_adc) * electrons / gain
    reset = math.sqrt(kt * c_photodiode) / q
    sample = math.sqrt(kt * c_sample) / q
    total = math.sqrt(ota**2 + follower**2 + hold**2 + adc**2 + reset**2 + sample**2)

    return {
        "qn_e":           total,
        "qn_ota_e":       ota,
        "qn_follower_e":  follower,
        "qn_hold_e":      hold,
        "qn_adc_e":       adc,
        "qn_pd_reset_e":  reset,
        "qn_pd_sample_e": sample,
    }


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
    parser.add_argument("--instance", default="xbuf",
                        help="instance that holds the followers and loads (xbuf)")
    parser.add_argument("--temp", type=quantity,
                        help="temperature in C (default SIGNOFF_TEMP, else 27)")
    parser.add_argument("--cds-time", type=quantity, default=2.1e-6,
                        help="reset sample end to signal sample end in s (2.1u)")
    parser.add_argument("--cf", type=quantity, default=0.2e-12, help="feedback capacitor (0.2p)")
    parser.add_argument("--c-hold", type=quantity, default=1e-12, help="each hold capacitor (1p)")
    parser.add_argument("--c-adc", type=quantity, default=2e-12,
                        help="each ADC model capacitor (2p)")
    parser.add_argument("--c-pd", type=quantity, default=0.15e-12,
                        help="photodiode capacitance at reset (0.15p)")
    parser.add_argument("--c-pd-sample", type=quantity,
                        help="photodiode capacitance at the signal sample (default --c-pd)")
    parser.add_argument("--gain", type=quantity, default=1.0,
                        help="source-follower gain, refers the ADC term back (1)")
    args = parser.parse_args(argv)

    temp_c = args.temp if args.temp is not None else default_temp()
    frequency, (density,) = read_wrdata(resolve(args.file), 1)
    if args.followers_raw is not None:
        names, values = read_raw(resolve(args.followers_raw))
        frequency_f, density_f, devices = instance_density(names, values, args.instance)
        followers = (frequency_f, density_f)
        print(f"# followers: {len(devices)} devices inside {args.instance}")
    else:
        followers = read_wrdata(resolve(args.followers), 1)
        followers = (followers[0], followers[1][0])
    figures = estimate(frequency, density, followers, temp_c=temp_c, interval=args.cds_time,
                       c_feedback=args.cf, c_hold=args.c_hold, c_adc=args.c_adc,
                       c_photodiode=args.c_pd, c_sample=args.c_pd_sample, gain=args.gain)

    print(f"# estimate at {temp_c:g} C from .noise with CDS weighting, the followers "
          "at the ADC inputs and kT/C sampling terms, not a periodic noise analysis")
    report(figures)


def main(argv=None):
    return run("measure.noise", body, argv)


if __name__ == "__main__":
    sys.exit(main())
