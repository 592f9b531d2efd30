# ----------------------------------------------------------------------------
# test_table.py  Cases for the netlist column of the results table
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
spec = importlib.util.spec_from_file_location("table", ROOT / "doc" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_only_instantiated_subcircuits_count(tmp_path):
    write(tmp_path, "level.spice", ".subckt channel a b\nxcore a b csa\nxhold a b cds\n.ends\n"
                                   ".subckt wires a b\nxw a b cparasitic c=5f\n.ends\n")
    deck = write(tmp_path, "hold.sp", "* hold\n.include level.spice\nxcds in out cds\n"
                                      "xwire out 0 wires\n.end\n")
    assert table.subcircuits(deck) == {"cds", "wires", "cparasitic"}


def test_nested_subcircuits_count(tmp_path):
    write(tmp_path, "level.spice", ".subckt channel a b\nxcore a b csa\nxhold a b cds\n.ends\n")
    deck = write(tmp_path, "bench.sp", "* bench\n.include level.spice\nxchan in out channel\n.end\n")
    assert table.subcircuits(deck) == {"channel", "csa", "cds"}


def config(tmp_path, drawn):
    deck = write(tmp_path, "bench.sp", "* bench\nxa a b csa\nxb a b cds\n.end\n")
    cells = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "{cell}.gds"\n' for cell in drawn)
    return write(tmp_path, "config.toml",
                 f'[library]\ncells = ["csa", "cds", "buf"]\n{cells}'
                 f'[[bench]]\nname = "one"\ndeck = "{deck}"\n')


def test_every_cell_of_a_bench_drawn(tmp_path):
    assert table.sources(config(tmp_path, ["csa", "cds"]))["one"] == "cds, csa extracted"


def test_one_cell_of_a_bench_drawn(tmp_path):
    assert table.sources(config(tmp_path, ["csa"]))["one"] == "csa extracted, rest schematic"


def test_no_cell_of_a_bench_drawn(tmp_path):
    assert table.sources(config(tmp_path, ["buf"]))["one"] == "schematic"
