# ----------------------------------------------------------------------------
# test_symbols.py  Leaf-cell symbols against schematics and netlists
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "symbols"
CELLS = ["pixsel", "csa", "bias", "cds", "buf"]

DIRECTIONS    = {"ipin": "in", "opin": "out", "iopin": "inout"}
PIN_RECORD    = re.compile(r"B\s+5\s+(?:-?[0-9.]+\s+){4}\{([^{}]*)\}\s*")
SCHEMATIC_PIN = re.compile(r"C\s+\{(?:\S*/)?(ipin|opin|iopin)\.sym\}.*\{([^{}]*)\}\s*")
ATTRIBUTE     = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")

PIXSEL_PORTS = ["pd", "col", "row", "vss"]


class SymbolError(Exception):
    pass


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def symbol_pins(path):
    """(name, direction) of every pin box of a symbol, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no symbol {path}")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"B\s+5\b", line):
            continue
        match = PIN_RECORD.fullmatch(line)
        if not match:
            raise SymbolError(f"{path.name} line {number}: unreadable pin record '{line}'")
        found = attributes(match[1])
        if "name" not in found:
            raise SymbolError(f"{path.name} line {number}: pin with no name")
        if found.get("dir") not in DIRECTIONS.values():
            raise SymbolError(f"{path.name} line {number}: pin {found['name']} has no "
                              f"direction in, out or inout")
        pins.append((found["name"], found["dir"]))
    if not pins:
        raise SymbolError(f"{path.name}: no pins")
    names = [name for name, _ in pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SymbolError(f"{path.name}: pin {', '.join(repeated)} given twice")
    return pins


def subcircuit_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path} is missing: run make netlists first")
    match = re.search(rf"^\*\*\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.MULTILINE)
    if not match:
        raise SymbolError(f"{path}: no '**.subckt {cell}' line")
    return match[1].split()


def schematic_pins(path):
    """(label, direction) of the ipin, opin and iopin instances, in file order."""
    pins = []
    for line in Path(path).read_text().splitlines():
        match = SCHEMATIC_PIN.fullmatch(line)
        if match:
            pins.append((attributes(match[2])["lab"], DIRECTIONS[match[1]]))
    return pins


def compare(pins, expected, source):
    """Fail unless the pins are exactly the expected ones, in order."""
    names = [name for name, _ in pins]
    wanted = [name for name, _ in expected]
    missing = [name for name in wanted if name not in names]
    extra = [name for name in names if name not in wanted]
    if missing or extra:
        raise SymbolError(f"against {source}: missing pin {' '.join(missing) or '-'}, "
                          f"extra pin {' '.join(extra) or '-'}")
    for index, (pin, port) in enumerate(zip(pins, expected), 1):
        if pin[0] != port[0]:
            raise SymbolError(f"against {source}: pin {index} is {pin[0]} where it should be "
                              f"{port[0]}")
        if port[1] is not None and pin[1] != port[1]:
            raise SymbolError(f"against {source}: pin {pin[0]} has direction {pin[1]} where "
                              f"it should be {port[1]}")


def check_symbol(symbol, ports, source="the netlist"):
    compare(symbol_pins(symbol), [(port, None) for port in ports], source)


# ============================================================================
# Known answers
# ============================================================================

def test_pixsel_symbol_read():
    assert symbol_pins(ROOT / "xschem" / "pixsel.sym") == [
        ("pd", "inout"), ("col", "inout"), ("row", "in"), ("vss", "inout")]


def test_pixsel_schematic_pins_read():
    assert schematic_pins(ROOT / "xschem" / "pixsel.sch") == [
        ("pd", "inout"), ("col", "inout"), ("row", "in"), ("vss", "inout")]


def test_subcircuit_line_read(tmp_path):
    netlist = tmp_path / "pixsel.spice"
    netlist.write_text("** sch_path: pixsel.sch\n**.subckt pixsel pd col row vss\n**.ends\n")
    assert subcircuit_ports(netlist, "pixsel") == PIXSEL_PORTS


def test_symbol_of_another_cell_is_rejected():
    with pytest.raises(SymbolError, match="missing pin pd col row, extra pin inr ins vr vs vbp vdd"):
        check_symbol(ROOT / "xschem" / "buf.sym", PIXSEL_PORTS)


# ============================================================================
# Broken symbols
# ============================================================================

@pytest.mark.parametrize("case, message", [
    ("missing_pin.sym",     "missing pin vss, extra pin -"),
    ("extra_pin.sym",       "missing pin -, extra pin nwell"),
    ("swapped_pins.sym",    "pin 2 is row where it should be col"),
    ("garbled_pin.sym",     "line 14: unreadable pin record"),
    ("unnamed_pin.sym",     "line 14: pin with no name"),
    ("no_pins.sym",         "no pins"),
    ("absent.sym",          "no symbol"),
])
def test_broken_symbol_fails(case, message):
    with pytest.raises(SymbolError, match=re.escape(message)):
        check_symbol(CASES / case, PIXSEL_PORTS)


def test_wrong_direction_fails():
    expected = schematic_pins(ROOT / "xschem" / "pixsel.sch")
    with pytest.raises(SymbolError, match="pin row has direction out where it should be in"):
        compare(symbol_pins(CASES / "wrong_direction.sym"), expected, "pixsel.sch")


def test_netlist_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "pixsel.spice"
    netlist.write_text("** sch_path: pixsel.sch\n.end\n")
    with pytest.raises(SymbolError, match=r"no '\*\*\.subckt pixsel' line"):
        subcircuit_ports(netlist, "pixsel")


# ============================================================================
# Leaf cells
# ============================================================================

# xschem orders a cell's ports by its symbol once one exists, so the netlist
# alone cannot catch a reordered symbol. The schematic's pins are the second
# reference.

@pytest.mark.parametrize("cell", CELLS)
def test_symbol_matches_netlist(cell):
    ports = subcircuit_ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell)
    check_symbol(ROOT / "xschem" / f"{cell}.sym", ports, f"build/netlist/{cell}.spice")


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_matches_schematic_pins(cell):
    expected = schematic_pins(ROOT / "xschem" / f"{cell}.sch")
    assert expected, f"{cell}.sch has no pins"
    compare(symbol_pins(ROOT / "xschem" / f"{cell}.sym"), expected, f"xschem/{cell}.sch")
