# ----------------------------------------------------------------------------
# plots.py  Transfer and linearity plots from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
EDGE    = 32.8e-6
CENTRE  = 44.6e-6


def transfer(spec, label, output):
    """CSA output after the full-scale address edge, against its settling band."""
    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(spec / "transfer_hg" / corner / "transfer.txt")
        time, voltage = data[:, 0], data[:, 2]
        shown = (time > EDGE - 0.2e-6) & (time < CENTRE)
        after = (time[shown] - EDGE) * 1e6
        whole.plot(after, voltage[shown], label=corner)
        final = np.interp(CENTRE, time, voltage)
        step = final - voltage[np.searchsorted(time, EDGE) - 1]
        close.plot(after, (voltage[shown] - final) / abs(step) * 100, label=corner)
    whole.set_xlabel("time after address edge (us)")
    whole.set_ylabel("CSA output (V)")
    whole.set_xlim(-0.2, 3)
    close.axhspan(-0.1, 0.1, color="0.85")
    close.set_ylim(-0.5, 0.5)
    close.set_xlim(0, 12)
    close.set_xlabel("time after address edge (us)")
    close.set_ylabel("error from value at 11.8 us (% of step)")
    close.legend(fontsize=8)
    figure.suptitle(f"Full-scale transfer, high gain ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def linearity(spec, label, output):
    """Residual from the best line of each nine-row record."""
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for bench, style in (("linearity_hg", "-o"), ("linearity_bin", "--s")):
        for corner in CORNERS:
            table = np.loadtxt(spec / bench / corner / "steps.txt")
            charge, step = table[:, 0], table[:, 1]
            fit = np.polyval(np.polyfit(charge, step, 1), charge)
            axis.plot(step, (step - fit) / 1.2 * 100, style, markersize=3,
                      label=f"{bench.split('_')[1]} {corner}")
    axis.set_xlabel("CDS output step (V)")
    axis.set_ylabel("residual (% of 1.2 V)")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"Linearity, both ranges ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots from a sign-off run's bench folders.")
    parser.add_argument("--spec", default="build/signoff/invicol/spec")
    parser.add_argument("--label", required=True, help="the run that made the data, for the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    try:
        transfer(spec, args.label, out / "transfer_hg.png")
        linearity(spec, args.label, out / "linearity.png")
    except (OSError, ValueError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
