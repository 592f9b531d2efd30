# ----------------------------------------------------------------------------
# helpers.py  Running a measurement module as the post script does
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, *args, folder, temp=None):
    """Run MODULE (for example measure.inl) in SIGNOFF_DIR=folder; return the result and its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result, figures
