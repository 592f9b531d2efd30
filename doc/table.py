# ----------------------------------------------------------------------------
# table.py  Results table by corner from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def spec_rows(configuration):
    """The [[spec]] rows of a configuration and the files that it includes, in order."""
    data = tomllib.loads(Path(configuration).read_text())
    rows = []
    if "include" in data:
        rows += spec_rows(Path(data["include"]))
    return rows + data.get("spec", [])


def margin(row, value):
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0.0)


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


def build(configuration, values, table):
    rows = spec_rows(configuration)
    status = statuses(table)
    worst = {}
    with open(values, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split(",")[0].split()[0]
            key = (record["row"], corner)
            row = next(row for row in rows if row["name"] == record["row"])
            value = float(record["value"])
            if key not in worst or margin(row, value) < margin(row, worst[key][0]):
                worst[key] = (value, record["netlist"])

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|---|" + "---:|" * len(CORNERS) + "---|"]
    for row in rows:
        about = row.get("about", row["name"])
        if about not in status:
            raise ValueError(f"row {row['name']} is not in {table}")
        cells = [f"{worst[(row['name'], corner)][0]:.4g}" if (row["name"], corner) in worst else ""
                 for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status[about]} |")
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
