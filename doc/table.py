# ----------------------------------------------------------------------------
# table.py  Results table by corner from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def load(configuration):
    """A configuration merged with the files that it includes, rows and benches in order."""
    data = tomllib.loads(Path(configuration).read_text())
    merged = {"spec": [], "bench": [], "cell": []}
    library = {}
    if "include" in data:
        merged = load(Path(data["include"]))
        library = merged.pop("library")
    for key in merged:
        merged[key] = merged[key] + data.get(key, [])
    merged["library"] = {**library, **data.get("library", {})}
    return merged


def spec_rows(configuration):
    return load(configuration)["spec"]


def netlist_text(deck, seen=None):
    """Subcircuit bodies and top-level instances of a deck and the files it includes.

    Returns ({subcircuit: set of instantiated names}, set of top-level names).
    """
    seen = set() if seen is None else seen
    deck = Path(deck).resolve()
    bodies, top = {}, set()
    if deck in seen:
        return bodies, top
    seen.add(deck)
    text = deck.read_text()
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies.setdefault(current, set())
        elif keyword == ".ends":
            current = None
        elif keyword == ".include" and len(words) > 1:
            inner_bodies, inner_top = netlist_text(deck.parent / words[1].strip("\"'"), seen)
            for name, names in inner_bodies.items():
                bodies.setdefault(name, set()).update(names)
            top |= inner_top
        elif keyword.startswith("x"):
            # The subcircuit is the last word that is no parameter
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) >= 2:
                (top if current is None else bodies[current]).add(plain[-1].lower())
    return bodies, top


def subcircuits(deck):
    """Names of the subcircuits that a deck instantiates, directly or inside another."""
    bodies, names = netlist_text(deck)
    waiting = list(names)
    while waiting:
        for inner in bodies.get(waiting.pop(), set()):
            if inner not in names:
                names.add(inner)
                waiting.append(inner)
    return names


def sources(configuration):
    """What each bench simulates: drawn cells extracted, the rest from schematics."""
    data = load(configuration)
    drawn = {cell["name"] for cell in data["cell"] if cell.get("layout")}
    listed = data["library"].get("cells", [])
    found = {}
    for bench in data["bench"]:
        if "deck" in bench:
            names = subcircuits(bench["deck"])
            kind = ""
        else:
            # A command bench names its blocks in cell. The project's one is
            # the model bench, whose figures come from the model fitted on
            # those blocks and from the transistor channel beside it.
            cells = bench.get("cell", [])
            names = {cells} if isinstance(cells, str) else set(cells)
            kind = "model and transistors, "
        if "channel" in names:
            names.add("csa")
        extracted = sorted(drawn & names)
        if not extracted:
            label = "schematic"
        elif listed and set(listed) & names <= drawn:
            label = ", ".join(extracted) + " extracted"
        else:
            label = ", ".join(extracted) + " extracted, rest schematic"
        found[bench["name"]] = kind + label
    for cell in drawn:
        found[cell] = "layout"
    return found


def margin(row, value):
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0.0)


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit_text(row):
    parts = [f"{word} {row[key]:g}" for word, key in (("min", "min"), ("max", "max")) if key in row]
    return ", ".join(parts) or "printed only"


def statuses(table):
    """Status of each row of signoff's table.md, by its about text."""
    found = {}
    for line in Path(table).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise ValueError(f"{table}: unreadable line '{line}'")
        found[cells[0]] = cells[7]
    return found


def worst_values(rows, values):
    """Worst value of each row at each corner of values.csv, with its netlist label."""
    by_name = {row["name"]: row for row in rows}
    worst = {}
    with open(values, newline="") as stream:
        for record in csv.DictReader(stream):
            if None in record or None in record.values() or not record.get("where"):
                raise ValueError(f"{values}: unreadable record {record}")
            corner = record["where"].split(",")[0].split()[0]
            # A layout figure such as the area has no corner
            if corner not in CORNERS and record["netlist"] == "configured":
                corner = CORNERS[0]
            key = (record["row"], corner)
            if record["row"] not in by_name:
                raise ValueError(f"{values}: row {record['row']} is not in the configuration")
            row = by_name[record["row"]]
            try:
                value = float(record["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{values}: unreadable value in {record}")
            if key not in worst or margin(row, value) < margin(row, worst[key][0]):
                worst[key] = (value, record["netlist"])
    return worst


def build(configuration, values, table):
    rows = spec_rows(configuration)
    status = statuses(table)
    netlist = sources(configuration)
    worst = worst_values(rows, values)

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status | Netlist |",
             "|---|---|---|" + "---:|" * len(CORNERS) + "---|---|"]
    for row in rows:
        about = row.get("about", row["name"])
        if about not in status:
            raise ValueError(f"row {row['name']} is not in {table}")
        cells = [number(worst[(row["name"], corner)][0]) if (row["name"], corner) in worst else ""
                 for corner in CORNERS]
        source = netlist.get(row["figure"].split(".")[0], "")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status[about]} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table by corner from a sign-off run.")
    parser.add_argument("--config", default="signoff/invicol.toml")
    parser.add_argument("--spec", default="build/signoff/invicol/spec",
                        help="folder with the run's values.csv and table.md")
    args = parser.parse_args(argv)
    folder = Path(args.spec)
    try:
        print(build(args.config, folder / "values.csv", folder / "table.md"))
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"table.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
