# ----------------------------------------------------------------------------
# rows.py  Shared input reading for the post scripts
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

SCALES = {
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
    "t":   1e12,
}

NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
    re.IGNORECASE,
)


class InputError(ValueError):
    pass


# ============================================================================
# Paths and numbers
# ============================================================================

def resolve(name):
    base = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return Path(base) / name


def quantity(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not np.isfinite(value):
        raise InputError(f"'{text}' is not a finite number")
    return value


# ============================================================================
# Text tables
# ============================================================================

def read_table(path, columns):
    """Rows of finite numbers, each with a column count from `columns`."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) not in columns:
            wanted = " or ".join(str(count) for count in sorted(columns))
            raise InputError(
                f"{path}:{number}: {len(fields)} columns, expected {wanted}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: '{text}'") from None
        if not all(np.isfinite(values)):
            raise InputError(f"{path}:{number}: NaN or infinite value: '{text}'")
        if rows and len(values) != len(rows[0]):
            raise InputError(
                f"{path}:{number}: {len(values)} columns, earlier rows have {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise InputError(f"{path}: no data rows")
    return np.array(rows, dtype=float)


def strictly_rising(values, what, unit, place="point"):
    """Fail at the first value that does not exceed the one before it."""
    stalled = np.nonzero(np.diff(values) <= 0)[0]
    if stalled.size:
        row = stalled[0] + 1
        raise InputError(
            f"{what} must rise strictly: {place} {row + 1} ({values[row]:.4g} {unit}) "
            f"follows {values[row - 1]:.4g} {unit}")


def read_wrdata(path, vectors):
    """Scale and vectors from ngspice wrdata, with or without wr_singlescale.

    Plain wrdata repeats the scale before every vector (x v1 x v2 ...), which
    is checked so that a file written from the wrong plot is caught.
    """
    table = read_table(path, {2 * vectors, vectors + 1})
    scale = table[:, 0]
    if table.shape[1] == vectors + 1:
        return scale, [table[:, column] for column in range(1, vectors + 1)]

    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], scale):
            raise InputError(
                f"{path}: column {column + 1} should repeat the scale in column 1")
    return scale, [table[:, column] for column in range(1, 2 * vectors, 2)]


# ============================================================================
# Output
# ============================================================================

def report(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}", file=stream)
        else:
            print(f"{name} = {value:.6g}", file=stream)


def run(program, body, argv=None):
    try:
        body(argv)
    except InputError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
