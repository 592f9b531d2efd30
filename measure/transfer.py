# ----------------------------------------------------------------------------
# transfer.py  Charge transfer and settling from a transient
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.rows import InputError, quantity, read_wrdata, report, resolve, run

# The method can overstate transfer by the charge that passes the probe and
# stays on the amplifier's input capacitance, under 0.6 pF (input gate of
# 100 um2 at 4.65 fF/um2, reset switch, bank switch and wire). With at least
# 70 dB of open-loop gain and a 1.34 V step the input moves by at most
# 0.42 mV, so that charge is under 0.25 fC, 0.11% of 0.24 pC (0.03% of
# 0.96 pC). The meter adds its reltol of 1e-4, 0.01%. A reading above 100.2%
# is a bench error, not a channel that gains charge.
TRANSFER_RANGE = (0.0, 100.2)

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

def settling(time, voltage, edge, centre, band, full_scale=None):
    """Time after the edge of the last exit from the band, and the step.

    The band is centred on v(centre). Its half-width is band * |full_scale|,
    or band * |step| when no full-scale step is given, with the step taken
    from the last point before the edge.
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
    reference = step if full_scale is None else full_scale
    if not abs(reference) >= MINIMUM_STEP:
        raise InputError(
            f"output step {reference:.3g} V is below {MINIMUM_STEP:g} V, so no band can be set")

    inside = (time > time[before]) & (time < centre)
    times = np.concatenate([[time[before]], time[inside], [centre]])
    values = np.concatenate([[voltage[before]], voltage[inside], [final]])
    half_width = band * abs(reference)

    # Last point outside and its crossing back in
    outside = np.nonzero(np.abs(values - final) > half_width)[0]
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    boundary = final + np.copysign(half_width, values[last] - final)
    fraction = (boundary - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return max(crossing - edge, 0.0), step


def row_settling(time, nodes, full_edge, dark_edge, final_after, band):
    """Settling of each node over a full-scale row and the dark row after it.

    Both rows use a band of band * |step| of the node's full-scale row, so
    that the return to dark is held to the same 0.1% as the step out.
    Returns {node: (worst time, time full, time dark, full-scale step)}.
    """
    if not final_after > 0:
        raise InputError(f"settled value {final_after:.4g} s after the edge must be positive")
    if not full_edge + final_after <= dark_edge:
        raise InputError(
            f"dark row edge {dark_edge:.4g} s must follow the full-scale row's settled "
            f"value at {full_edge + final_after:.4g} s")

    results = {}
    for name, voltage in nodes.items():
        t_full, step = settling(time, voltage, full_edge, full_edge + final_after, band)
        t_dark, _ = settling(time, voltage, dark_edge, dark_edge + final_after, band,
                             full_scale=step)
        results[name] = (max(t_full, t_dark), t_full, t_dark, step)
    return results


# ============================================================================
# Command line
# ============================================================================

NODES = ("out", "hold", "adc")


def body(argv):
    parser = argparse.ArgumentParser(
        prog="measure.transfer",
        description="Charge transfer from the probe charge meter, and settling of the "
                    "amplifier output, the signal hold node and the signal ADC input.")
    parser.add_argument("file", help="wrdata file: time, v(meter), v(out), v(outs), v(adc_s)")
    parser.add_argument("--dark", type=quantity, nargs=2, required=True,
                        metavar=("T0", "T1"), help="dark-row window in s")
    parser.add_argument("--signal", type=quantity, nargs=2, required=True,
                        metavar=("T0", "T1"), help="signal-row window in s")
    parser.add_argument("--charge", type=quantity, required=True,
                        help="photodiode charge of the signal row in C")
    parser.add_argument("--meter", type=quantity, required=True,
                        help="capacitance of the probe charge meter in F")
    parser.add_argument("--edges", type=quantity, nargs=2, metavar=("FULL", "DARK"),
                        help="address edges of the full-scale row and the dark row after it in s")
    parser.add_argument("--final-after", type=quantity,
                        help="time after each edge of the settled value in s")
    parser.add_argument("--band", type=quantity, default=0.001,
                        help="half-width of the band as a fraction of the full-scale step (0.001)")
    args = parser.parse_args(argv)
    if (args.edges is None) != (args.final_after is None):
        parser.error("--edges and --final-after go together")

    time, vectors = read_wrdata(resolve(args.file), 1 + len(NODES))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise InputError(f"{args.file}: time must rise over at least two points")
    meter = vectors[0]

    q_dark = window_charge(time, meter, *args.dark, args.meter)
    q_signal = window_charge(time, meter, *args.signal, args.meter)
    figures = {"ct_pct": transfer_pct(q_dark, q_signal, args.charge)}
    if args.edges is not None:
        nodes = dict(zip(NODES, vectors[1:]))
        results = row_settling(time, nodes, *args.edges, args.final_after, args.band)
        figures["t_settle_us"] = max(worst for worst, *_ in results.values()) * 1e6
        for name, (_, t_full, t_dark, _) in results.items():
            figures[f"t_{name}_full_us"] = t_full * 1e6
            figures[f"t_{name}_dark_us"] = t_dark * 1e6
        figures["step_v"] = results["out"][3]
    figures["q_dark_pc"] = q_dark * 1e12
    figures["q_signal_pc"] = q_signal * 1e12
    report(figures)


def main(argv=None):
    return run("measure.transfer", body, argv)


if __name__ == "__main__":
    sys.exit(main())
