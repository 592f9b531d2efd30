# ----------------------------------------------------------------------------
# inl.py  Integral nonlinearity of a linearity sweep
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.rows import InputError, quantity, read_table, report, resolve, run, strictly_rising

MINIMUM_POINTS = 3


def measure(charge, step, full_scale):
    charge = np.asarray(charge, dtype=float)
    step = np.asarray(step, dtype=float)

    # Checks
    if charge.size < MINIMUM_POINTS:
        raise InputError(f"{charge.size} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(step))):
        raise InputError("charge and step must be finite")
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise InputError(f"full scale {full_scale} V must be positive")
    if np.any(charge < 0):
        raise InputError(f"negative charge {charge[charge < 0][0]:.4g} C")
    strictly_rising(charge, "charge", "C", "row")
    wrong = np.nonzero((charge > 0) & (step <= 0))[0]
    if wrong.size:
        row = wrong[0]
        raise InputError(
            f"step {step[row]:.4g} V at {charge[row]:.4g} C is not positive "
            "(step is the reset level less the signal level)")

    # Best straight line
    picocoulomb = charge * 1e12
    design = np.column_stack([picocoulomb, np.ones_like(picocoulomb)])
    (slope, offset), *_ = np.linalg.lstsq(design, step, rcond=None)
    residual = step - (slope * picocoulomb + offset)
    worst = np.argmax(np.abs(residual))

    return {
        "inl_pct":       100.0 * abs(residual[worst]) / full_scale,
        "gain_v_per_pc": slope,
        "points":        int(charge.size),
    }


def body(argv):
    parser = argparse.ArgumentParser(
        prog="measure.inl",
        description="Integral nonlinearity from rows of charge (C) and output step (V).")
    parser.add_argument("file", help="rows of 'charge_C step_V'")
    parser.add_argument("--full-scale", type=quantity, default=1.2,
                        help="full-scale output step in V (default 1.2)")
    args = parser.parse_args(argv)

    table = read_table(resolve(args.file), {2})
    report(measure(table[:, 0], table[:, 1], args.full_scale))


def main(argv=None):
    return run("measure.inl", body, argv)


if __name__ == "__main__":
    sys.exit(main())
