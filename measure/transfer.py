# ----------------------------------------------------------------------------
# transfer.py  Charge transfer and settling from a transient
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.rows import InputError, quantity, read_wrdata, report, resolve, run

TRANSFER_RANGE = (0.0, 105.0)

# A step under 1 uV would put the band below the solver's own noise, so it is
# treated as no step at all.
MINIMUM_STEP   = 1e-6


# ============================================================================
# Charge through the probe
# ============================================================================

# The bench copies the probe current into a capacitor, so that ngspice
# integrates it with its own method. A trapezoid over the written points of
# the current read 0.5% low across the address edge, which is half the
# margin of the transfer row.

def window_charge(time, meter, start, stop, farads):
    """Charge through the probe between two times, from the meter's voltage."""
    if not start < stop:
        raise InputError(f"window {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise InputError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    if not farads > 0:
        raise InputError(f"meter capacitance {farads:.4g} F must be positive")
    return farads * (np.interp(stop, time, meter) - np.interp(start, time, meter))


def transfer_pct(q_dark, q_signal, q_photodiode):
    if not q_photodiode > 0:
        raise InputError(f"photodiode charge {q_photodiode:.4g} C must be positive")
    percent = 100.0 * (q_signal - q_dark) / q_photodiode
    low, high = TRANSFER_RANGE
    if not low <= percent <= high:
        raise InputError(
            f"charge transfer {percent:.4g}% is outside {low:g} to {high:g}% "
            "(probe reversed, windows swapped or wrong photodiode charge)")
    return percent


# ============================================================================
# Settling
# ============================================================================

def settling(time, voltage, edge, centre, band):
    """Time after the edge of the last exit from the band, and the step.

    The band is centred on v(centre) and is band * |step| wide on each side,
    with the step taken from the last point before the edge.
    """
    if not 0 < band < 1:
        raise InputError(f"band {band:g} must lie between 0 and 1")
    if not edge < centre:
        raise InputError(f"centre {centre:.4g} s must follow the edge {edge:.4g} s")
    if not (time[0] < edge and centre <= time[-1]):
        raise InputError(
            f"edge {edge:.4g} s and centre {centre:.4g} s must lie inside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    before = np.searchsorted(time, edge, side="left") - 1
    final = np.interp(centre, time, voltage)
    step = final - voltage[before]
    if not abs(step) >= MINIMUM_STEP:
        raise InputError(
            f"output step {step:.3g} V is below {MINIMUM_STEP:g} V, so no band can be set")

    inside = (time > time[before]) & (time < centre)
    times = np.concatenate([[time[before]], time[inside], [centre]])
    values = np.concatenate([[voltage[before]], voltage[inside], [final]])
    half_width = band * abs(step)

    # Last point outside and its crossing back in
    outside = np.nonzero(np.abs(values - final) > half_width)[0]
    last = outside[-1]
    boundary = final + np.copysign(half_width, values[last] - final)
    fraction = (boundary - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return max(crossing - edge, 0.0), step


# ============================================================================
# Command line
# ============================================================================

def body(argv):
    parser = argparse.ArgumentParser(
        prog="measure.transfer",
        description="Charge transfer and settling from wrdata of v(out) and the probe charge meter.")
    parser.add_argument("file", help="wrdata file: time, v(out), time, v(meter)")
    parser.add_argument("--dark", type=quantity, nargs=2, required=True,
                        metavar=("T0", "T1"), help="dark-row window in s")
    parser.add_argument("--signal", type=quantity, nargs=2, required=True,
                        metavar=("T0", "T1"), help="signal-row window in s")
    parser.add_argument("--charge", type=quantity, required=True,
                        help="photodiode charge of the signal row in C")
    parser.add_argument("--meter", type=quantity, required=True,
                        help="capacitance of the probe charge meter in F")
    parser.add_argument("--edge", type=quantity, help="address edge in s")
    parser.add_argument("--centre", type=quantity, help="time of the settled value in s")
    parser.add_argument("--band", type=quantity, default=0.001,
                        help="half-width of the band as a fraction of the step (0.001)")
    args = parser.parse_args(argv)
    if (args.edge is None) != (args.centre is None):
        parser.error("--edge and --centre go together")

    time, (voltage, meter) = read_wrdata(resolve(args.file), 2)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise InputError(f"{args.file}: time must rise over at least two points")

    q_dark = window_charge(time, meter, *args.dark, args.meter)
    q_signal = window_charge(time, meter, *args.signal, args.meter)
    figures = {"ct_pct": transfer_pct(q_dark, q_signal, args.charge)}
    if args.edge is not None:
        t_settle, step = settling(time, voltage, args.edge, args.centre, args.band)
        figures["t_settle_us"] = t_settle * 1e6
        figures["step_v"] = step
    figures["q_dark_pc"] = q_dark * 1e12
    figures["q_signal_pc"] = q_signal * 1e12
    report(figures)


def main(argv=None):
    return run("measure.transfer", body, argv)


if __name__ == "__main__":
    sys.exit(main())
