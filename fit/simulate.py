# ----------------------------------------------------------------------------
# simulate.py  Rows through the real-number channel model
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from measure.rows import InputError, read_table

ROOT       = Path(__file__).resolve().parent.parent
MODEL      = ROOT / "model" / "invicol_channel.sv"
TESTBENCH  = ROOT / "model" / "invicol_rows_tb.sv"
ELECTRON   = 1.602176634e-19

# Ranges
# A row's range code is the pin pair bin2 bin read as a number, so that 0 and
# 1 keep their meaning from before the middle range.
HIGH_GAIN  = 0
BINNING    = 1
MIDDLE     = 2
RANGES     = {"hg": HIGH_GAIN, "mid": MIDDLE, "bin": BINNING}
PIXELS     = {HIGH_GAIN: 1, MIDDLE: 2, BINNING: 4}
MASKS      = {HIGH_GAIN: 0b0001, MIDDLE: 0b0011, BINNING: 0b1111}
FULL_SCALE = {HIGH_GAIN: 0.24e-12, MIDDLE: 0.48e-12, BINNING: 0.96e-12}

# Every parameter of the model, none left at its default
PARAMETERS = [
    "VREF", "CF_HG", "CF_MID", "CF_BIN", "C_IN_HG", "C_IN_MID", "C_IN_BIN", "C_BUS", "C_PD",
    "A_PEAK", "V_PEAK", "V_SPAN", "V_KNEE_LOW", "W_KNEE_LOW", "V_KNEE_HIGH", "W_KNEE_HIGH",
    "V_OUT_MIN", "V_OUT_MAX", "TAU_NS_HG", "TAU_NS_MID", "TAU_NS_BIN", "SLEW_V_US",
    "V_RESET_PED", "Q_ROW", "PD_SHARE", "HOLD_GAIN_R", "HOLD_OFFSET_R", "HOLD_GAIN_S",
    "HOLD_OFFSET_S", "FOL_SHIFT", "FOL_GAIN", "FOL_CURV", "NOISE_E_HG", "NOISE_E_MID",
    "NOISE_E_BIN",
]


# ============================================================================
# Parameters
# ============================================================================

def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a parameter file")
    check_parameters(data)
    return data


def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise InputError(f"model parameters missing: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise InputError(f"unknown model parameters: {', '.join(unknown)}")
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise InputError(f"model parameter {name} = {value!r} is not a finite number")
    for name in ["CF_HG", "CF_MID", "CF_BIN", "C_BUS", "C_PD", "A_PEAK", "V_SPAN", "W_KNEE_LOW",
                 "W_KNEE_HIGH", "TAU_NS_HG", "TAU_NS_MID", "TAU_NS_BIN", "SLEW_V_US", "FOL_GAIN"]:
        if parameters[name] <= 0:
            raise InputError(f"model parameter {name} = {parameters[name]:g} must be positive")
    for name in ["C_IN_HG", "C_IN_MID", "C_IN_BIN", "NOISE_E_HG", "NOISE_E_MID", "NOISE_E_BIN"]:
        if parameters[name] < 0:
            raise InputError(f"model parameter {name} = {parameters[name]:g} must not be negative")
    if not 0.0 <= parameters["PD_SHARE"] < 0.1:
        raise InputError(f"model parameter PD_SHARE = {parameters['PD_SHARE']:g} must lie in "
                         "0 to 0.1")
    if parameters["V_OUT_MIN"] >= parameters["V_OUT_MAX"]:
        raise InputError("model parameter V_OUT_MIN must lie below V_OUT_MAX")


def without_noise(parameters):
    """The parameters with the read noise of every range set to zero"""
    return dict(parameters, **{f"NOISE_E_{name.upper()}": 0.0 for name in RANGES})


def parameter_lines(parameters, seed):
    lines = [f"    .{name}({float(parameters[name])!r})," for name in PARAMETERS]
    lines.append(f"    .SEED({int(seed)})")
    return "\n".join(lines) + "\n"


# ============================================================================
# Rows
# ============================================================================

def row_lines(rows):
    """Lines of the row file: mask of addressed rows, range code, four charges in C."""
    lines = []
    for number, (mask, code, charges) in enumerate(rows):
        charges = list(charges)
        if len(charges) != 4:
            raise InputError(f"row {number}: {len(charges)} charges, 4 needed")
        if not 1 <= mask <= 15:
            raise InputError(f"row {number}: mask {mask} addresses no row")
        if code not in FULL_SCALE:
            raise InputError(f"row {number}: range {code} is none of 0 (high gain), "
                             "1 (binning) and 2 (middle)")
        if code == BINNING and mask != MASKS[BINNING]:
            raise InputError(f"row {number}: binning reads all four rows")
        if code == MIDDLE and mask != MASKS[MIDDLE]:
            raise InputError(f"row {number}: the middle range reads rows 0 and 1")
        if not all(np.isfinite(charges)):
            raise InputError(f"row {number}: charge is not finite")
        lines.append(f"{mask:x} {code} " + " ".join(f"{value:.9e}" for value in charges))
    if not lines:
        raise InputError("no rows to simulate")
    return "\n".join(lines) + "\n"


def single_rows(charges, code):
    """Rows with an equal charge on each pixel that the range reads."""
    if code not in FULL_SCALE:
        raise InputError(f"range {code} is none of 0 (high gain), 1 (binning) and 2 (middle)")
    pixels = PIXELS[code]
    return [(MASKS[code], code, [charge] * pixels + [0.0] * (4 - pixels)) for charge in charges]


# ============================================================================
# Icarus Verilog run
# ============================================================================

def run_model(parameters, rows, seed=1, workdir=None, trace=False):
    """Each row's buffered outputs vr and vs in V, read in its ADC window, and
    the charge that crossed from the bus at its transfer in C. With trace, also
    the amplifier output every 5 ns from each address edge to the end of the
    signal sample, as row numbers, times in s and levels in V.
    """
    check_parameters(parameters)
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise InputError(f"{tool} is not on PATH")

    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        folder = Path(folder)
        (folder / "params.svh").write_text(parameter_lines(parameters, seed))
        (folder / "rows.txt").write_text(row_lines(rows))

        build = subprocess.run(
            ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "sim"),
             str(TESTBENCH), str(MODEL)],
            capture_output=True, text=True)
        if build.returncode != 0:
            raise InputError(f"iverilog failed: {build.stderr.strip()}")

        command = ["vvp", "-n", str(folder / "sim"), f"+rows={folder / 'rows.txt'}",
                   f"+out={folder / 'out.txt'}"]
        if trace:
            command.append(f"+trace={folder / 'trace.txt'}")
        sim = subprocess.run(command, capture_output=True, text=True)
        if sim.returncode != 0 or "FATAL" in sim.stdout + sim.stderr:
            raise InputError(f"vvp failed: {(sim.stdout + sim.stderr).strip()}")

        table = read_table(folder / "out.txt", {4})
        traced = read_table(folder / "trace.txt", {3}) if trace else None
    if table.shape[0] != len(rows):
        raise InputError(f"the model gave {table.shape[0]} rows for {len(rows)}")
    if not np.array_equal(table[:, 0], np.arange(len(rows))):
        raise InputError("the model's rows are out of order")
    result = {"vr": table[:, 1], "vs": table[:, 2], "moved": table[:, 3]}
    if trace:
        result["trace"] = (traced[:, 0].astype(int), traced[:, 1] * 1e-9, traced[:, 2])
    return result


def run_rows(parameters, rows, seed=1, workdir=None):
    """Buffered outputs vr and vs of each row, in V, read in its ADC window."""
    result = run_model(parameters, rows, seed=seed, workdir=workdir)
    return result["vr"], result["vs"]
