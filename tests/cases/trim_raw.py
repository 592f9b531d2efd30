# ----------------------------------------------------------------------------
# trim_raw.py  Trimmed copy of a noise bench raw file for the test cases
# ----------------------------------------------------------------------------

"""Writes noise_amplifier_trimmed.raw from the amplifier.raw of a noise bench
run, for example

    signoff sim signoff/invicol.toml noise --corner tt --out build/sim/noise
    .venv/bin/python tests/cases/trim_raw.py \\
        build/sim/noise/spec/noise/tt/amplifier.raw tests/cases/noise_amplifier_trimmed.raw

It keeps the header lines as ngspice wrote them, every fourth frequency, and
the summary vectors with a few devices of each kind and all their parts,
repeated flicker names included.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

KEEP = re.compile(r"^(frequency|onoise_spectrum|inoise_spectrum"
                  r"|onoise_n\.xcsa\.x0\.nsg13_hv_nmos(_.*)?"
                  r"|onoise_n\.xbias\.x1\.nsg13_hv_pmos(_.*)?"
                  r"|onoise_n\.xcolumn\.xpix0\.x0\.nsg13_hv_nmos(_.*)?"
                  r"|onoise_d\.xpd0\.d1(_.*)?"
                  r"|onoise_n\.xrbus\.nr1(_.*)?"
                  r"|onoise_rvref(_.*)?"
                  r"|onoise_rrow0(_.*)?)$", re.IGNORECASE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)

    data = Path(args.source).read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:start].decode("latin-1").splitlines()
    variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[first:first + variables]]
    values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=start)
    values = values.reshape(points, variables)

    keep = [index for index, name in enumerate(names) if KEEP.match(name)]
    rows = values[::4][:, keep]
    header = [line for line in lines[:first - 1]
              if not line.startswith(("No. Variables:", "No. Points:"))]
    header += [f"No. Variables: {len(keep)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{names[index]}\t{'frequency grid=3' if number == 0 else 'voltage-density'}"
               for number, index in enumerate(keep)]
    Path(args.target).write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                                  + rows.astype("<f8").tobytes())
    print(f"{len(keep)} of {variables} vectors, {rows.shape[0]} of {points} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
