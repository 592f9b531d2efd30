# ----------------------------------------------------------------------------
# decks.py  Block decks run at the sign-off corner
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from measure.rows import InputError

ROOT    = Path(__file__).resolve().parent.parent
DECKS   = ROOT / "bench" / "model"
INCLUDE = re.compile(r"^(\.include\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
FIGURE  = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# Files that signoff writes into the run folder
RUN_FILES = {"header.spice", "cells.spice"}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set: the model bench runs under signoff")
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def signoff_files(folder):
    """Copy the corner's header and cells into the run folder, where the decks read them."""
    for variable, name in [("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")]:
        path = os.environ.get(variable)
        if not path:
            raise InputError(f"{variable} is not set: the model bench runs under signoff")
        source = Path(path)
        if not source.is_file():
            raise InputError(f"{variable} {source} is not a file")
        target = folder / name
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)


def localise(text, source_folder, run_folder):
    """Deck text with the project's includes made absolute and the run's files kept local."""
    def replace(match):
        name = match.group(2).strip("\"'")
        if name in RUN_FILES or name == "rows_stimulus.inc":
            if name != "rows_stimulus.inc" and not (run_folder / name).is_file():
                raise InputError(f"{run_folder / name}: no such file")
            return match.group(0)
        path = (source_folder / name).resolve()
        if not path.is_file():
            raise InputError(f"{source_folder / name}: included file missing")
        return f"{match.group(1)}{path}{match.group(3)}"
    return INCLUDE.sub(replace, text)


def parse_figures(text):
    """Lines 'name = number' from an ngspice log, by name.

    A line of that form whose value is not a finite number is a garbled
    figure and fails, so that a figure is never silently dropped.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise InputError(f"garbled figure line: '{line.strip()}'")
        figures[match.group(1).lower()] = value
    return figures


def run_deck(name, folder, expect=(), files=()):
    """Run bench/model/NAME.sp in the folder; return its printed figures.

    Every name in `expect` must be printed and every file in `files` written,
    or the run fails.
    """
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise InputError(f"{source}: no such deck")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")

    deck = folder / f"{name}.sp"
    deck.write_text(localise(source.read_text(), source.parent, folder))
    for file in files:
        (folder / file).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise InputError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") and "no compatibility mode" not in line.lower()]
    if errors:
        raise InputError(f"{name}: {errors[0].strip()} (see {name}.log)")

    figures = parse_figures(result.stdout)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise InputError(f"{name}: no figure {', '.join(missing)} (see {name}.log)")
    for file in files:
        if not (folder / file).is_file():
            raise InputError(f"{name}: wrote no {file} (see {name}.log)")
    return figures
