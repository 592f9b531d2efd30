# ----------------------------------------------------------------------------
# test_netlists.py  Gate lengths of the built leaf-cell netlists
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ["pixsel", "csa", "bias", "cds", "buf"]
SCALES  = {"u": 1e-6, "n": 1e-9, "": 1.0}

# The kit rates sg13_hv gates for the full 3.6 V supply only from these
# lengths. Every device in the leaf cells is held to them.
MINIMUM = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}


def length(word):
    match = re.fullmatch(r"l=([0-9.]+(?:e[-+]?\d+)?)([un]?)", word.lower())
    if not match:
        raise ValueError(f"unreadable length '{word}'")
    return float(match[1]) * SCALES[match[2]]


def short_gates(text):
    """(instance, model, length) of every hv device below its minimum length."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("xm"):
            continue
        model = next((word for word in words if word in MINIMUM), None)
        if model is None:
            continue
        given = [word for word in words if word.lower().startswith("l=")]
        if len(given) != 1:
            raise ValueError(f"{words[0]} gives its length {len(given)} times")
        value = length(given[0])
        if value < MINIMUM[model] * (1 - 1e-9):
            found.append((words[0], model, value))
    return found


# ============================================================================
# Known answers
# ============================================================================

def test_short_devices_are_found_in_either_order():
    text = ("XM1 d g s b sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n"
            "XM2 d g s b sg13_hv_pmos w=1u l=0.5u ng=1 m=1\n"
            "XM3 d g s b sg13_hv_pmos w=1u l=0.4u ng=1 m=1\n")
    assert short_gates(text) == [("XM1", "sg13_hv_nmos", pytest.approx(0.45e-6)),
                                 ("XM3", "sg13_hv_pmos", pytest.approx(0.4e-6))]
    reversed_text = "\n".join(reversed(text.splitlines()))
    assert [name for name, *_ in short_gates(reversed_text)] == ["XM3", "XM1"]


def test_nmos_at_pmos_minimum_is_short():
    assert short_gates("XM1 d g s b sg13_hv_nmos w=1u l=0.5u ng=1 m=1") != []
    assert short_gates("XM1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1 m=1") == []


@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sg13_hv_nmos w=1u l=0.6x m=1", "unreadable length"),
    ("XM1 d g s b sg13_hv_nmos w=1u m=1",        "0 times"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(ValueError, match=message):
        short_gates(line)


# ============================================================================
# Built netlists
# ============================================================================

@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_gate_lengths(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists first"
    text = path.read_text()
    assert re.search(r"sg13_hv_(n|p)mos", text), f"{cell} has no hv device"
    assert short_gates(text) == []
