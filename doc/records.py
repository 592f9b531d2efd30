# ----------------------------------------------------------------------------
# records.py  Crossing and mismatch records from signoff runs
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

GENERATED = {"crossings": "doc/crossings.rst", "mismatch": "doc/mismatch.rst"}

# Why each bench stands for its blocks at the crossings
REASONS = {
    "transfer_hg": "``transfer_hg`` moves full-scale charge through pixsel, csa, cds and buf "
                   "and times its settling",
    "transfer_mid": "``transfer_mid`` moves the middle range's full-scale charge through two "
                    "address switches and the B1 bank",
    "loop":        "``loop`` gives the phase margin of the csa in every range and in reset",
    "swing":       "``swing`` gives the open-loop gain of the OTA down to the bottom of the swing",
    "channel":     "``channel`` covers both banks and the range decode, the reset pedestal "
                   "and the gain of the whole channel in every range",
    "hold":        "``hold`` gives the pedestals and droop of cds and buf",
    "startup":     "``startup`` shows that the bias block and the channel come up",
    "power":       "``power`` gives the supply power",
    "offset":      "``offset`` gives the CDS offset of a dark row, here without mismatch",
}


class RecordError(Exception):
    pass


# ============================================================================
# Reading configurations and runs
# ============================================================================

def merge(into, data):
    for key, value in data.items():
        if key == "include":
            continue
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def load_configuration(path, root=Path(".")):
    """A configuration with its included files merged in, includes first."""
    data = tomllib.loads((root / path).read_text())
    merged = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_configuration(include, root))
    merge(merged, data)
    return merged


def read_table(path):
    """Rows of signoff's table.md, keyed by their about text."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise RecordError(f"{path}: not a signoff table")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise RecordError(f"{path}: unreadable line '{line}'")
        about, limit, worst, unit, where, least, greatest, status = cells
        try:
            rows[about] = {"limit": limit, "worst": float(worst), "unit": unit, "where": where,
                           "least": float(least), "greatest": float(greatest), "status": status}
        except ValueError:
            raise RecordError(f"{path}: unreadable figure in '{line}'") from None
    return rows


def read_values(path):
    with open(path, newline="") as stream:
        records = list(csv.DictReader(stream))
    for record in records:
        if set(record) != {"row", "where", "value", "unit", "netlist"} or None in record.values():
            raise RecordError(f"{path}: unreadable record {record}")
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise RecordError(f"{path}: unreadable value in {record}") from None
    return records


def layout_cells(configuration):
    cells = [cell["name"] for cell in configuration.get("cell", []) if "layout" in cell]
    library = configuration.get("library", {})
    if "layout" in library:
        cells += [cell for cell in library.get("cells", [])
                  if Path(library["layout"].replace("{cell}", cell)).exists()]
    return cells


# ============================================================================
# Run stamp
# ============================================================================

def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def write_stamp(path):
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if line[3:] not in GENERATED.values()]
    stamp = {"commit": git("rev-parse", "--short", "HEAD").strip(),
             "commit_date": git("log", "-1", "--format=%cs").strip(),
             "run_date": datetime.date.today().isoformat(),
             "run_start": datetime.datetime.now().isoformat(timespec="seconds"),
             "changed": changed}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(stamp, indent=1) + "\n")


def run_sentence(stamp, configuration, runs, labels, jobs):
    changed = stamp["changed"]
    if not changed:
        state = "with a clean tree"
    elif len(changed) <= 3:
        state = "with uncommitted changes in " + ", ".join(f"``{name}``" for name in changed)
    else:
        state = f"with uncommitted changes in {len(changed)} files"
    drawn = layout_cells(configuration)
    listed = configuration.get("library", {}).get("cells", [])
    if drawn and set(listed) <= set(drawn):
        netlists = "from the extracted layout of " + ", ".join(sorted(drawn))
    elif drawn:
        netlists = ("from the layout of " + ", ".join(drawn) + " and the schematics of the rest")
    else:
        netlists = "from its schematic, since no block has a layout key"
    newest = max(path.stat().st_mtime for path in runs.rglob("*") if path.is_file())
    minutes = (newest - datetime.datetime.fromisoformat(stamp["run_start"]).timestamp()) / 60
    return (f"The runs were made on {stamp['run_date']} from commit {stamp['commit']} "
            f"({stamp['commit_date']}) {state}, and took {minutes:.0f} minutes with {jobs} "
            f"ngspice runs at a time. Every block was simulated {netlists}. Figures are "
            f"labelled {' and '.join(sorted(labels))} by signoff.")


# ============================================================================
# RST helpers
# ============================================================================

def simple_table(header, body):
    rows = header + body
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, *map(line, header), rule, *map(line, body), rule])


def paragraph(text):
    return textwrap.fill(text, width=78, break_on_hyphens=False)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def banner(name, description, command):
    rule = ".. " + "-" * 76
    return "\n".join([rule, f".. {name}  {description}", rule, "",
                      f".. Generated by doc/records.py ({command}). Do not edit by hand.", ""])


def figure_text(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = [f"{word} {row[key]:g}" for word, key in (("min", "min"), ("max", "max")) if key in row]
    return " ".join(parts) or "none"


# ============================================================================
# Crossings
# ============================================================================

def columns(rows, benches):
    """One column a figure: the row held at every corner, else a row held at
    some corners (shown only), else a printed-only row."""
    chosen = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches or "samples" in row:
            continue
        limited = "min" in row or "max" in row
        if row.get("stretch") and limited:
            continue
        rank = 0 if limited and "corners" not in row else 1 if limited else 2
        if row["figure"] not in chosen or rank < chosen[row["figure"]][0]:
            chosen[row["figure"]] = (rank, row)
    order = {bench: index for index, bench in enumerate(benches)}
    picked = [row for _, row in chosen.values()]
    return sorted(picked, key=lambda row: order[row["figure"].split(".")[0]])


def collect(runs, corners, benches):
    """Table rows and values.csv records of every run, with runs that gave none."""
    tables, netlists, broken = {}, set(), []
    for corner in corners:
        for bench in benches:
            folder = runs / corner / bench / "spec"
            code = runs / corner / f"{bench}.rc"
            if not (folder / "table.md").exists():
                status = code.read_text().strip() if code.exists() else "none"
                broken.append((corner, bench, f"no result (exit status {status}), "
                                              f"see {runs / corner / bench}.log"))
                continue
            tables[(corner, bench)] = read_table(folder / "table.md")
            netlists |= {record["netlist"] for record in read_values(folder / "values.csv")}
    return tables, netlists, broken


def crossings(args):
    configuration = load_configuration(args.config)
    own = tomllib.loads(Path(args.config).read_text())
    corners = own.get("corner", [])
    benches = args.benches.split()
    if not corners or not benches:
        raise RecordError("no crossing corners or no benches")
    unknown = [bench for bench in benches if bench not in REASONS]
    if unknown:
        raise RecordError(f"no reason written for bench {', '.join(unknown)}")
    stamp = json.loads((args.runs / "stamp.json").read_text())
    names = [corner["name"] for corner in corners]
    tables, netlists, broken = collect(args.runs, names, benches)
    shown = columns(configuration["spec"], benches)

    cells, misses = {}, list(broken)
    for corner in names:
        for row in shown:
            bench = row["figure"].split(".")[0]
            table = tables.get((corner, bench))
            if table is None:
                cells[(corner, row["name"])] = "--"
                continue
            found = table.get(row.get("about", row["name"]))
            if found is None:
                cells[(corner, row["name"])] = "--"
                misses.append((corner, bench, f"no figure for {row['name']}"))
                continue
            text = figure_text(found["worst"])
            judged = "corners" not in row and ("min" in row or "max" in row)
            if judged and not found["status"].startswith("met"):
                text = f"**{text}**"
                misses.append((corner, bench, f"{row['name']} {found['status']}: "
                                              f"{figure_text(found['worst'])} {row.get('unit', '')}"
                                              f" against {limit_text(row)}"))
            cells[(corner, row["name"])] = text

    if not netlists:
        raise RecordError("no run labelled its netlists")

    out = [banner("crossings.rst", "Invicol block benches at the crossing corners",
                  "make crossings"),
           heading("Invicol crossing corners", "="), ""]
    out += [paragraph("Each block's shortest bench was run once at every crossing corner that "
                      "the specification's ranges allow, outside CI, by ``make crossings`` with "
                      "the configuration ``crossings/invicol.toml``. That configuration includes "
                      "the sign-off configuration whole and adds the corners below. "
                      + run_sentence(stamp, configuration, args.runs, netlists, args.jobs)), ""]

    out += [heading("1 Benches", "="), "",
            paragraph("Each bench is the shortest one that exercises its blocks: "
                      + ", ".join(REASONS[bench] for bench in benches[:-1])
                      + f", and {REASONS[benches[-1]]}. Charge transfer in binning and "
                      "linearity are left to the CI corners, since ``channel`` already runs "
                      "both banks in every range."), ""]

    points = {(corner["process"], corner["vdd"], corner["temp"]) for corner in corners}
    out += [heading("2 Corners", "="), "",
            paragraph(f"The {len(corners)} corners hold {len(points)} corners of the "
                      "transistors, each against both extremes of the resistors and of the MIM "
                      "capacitors. The transistor corners are slow and cold at the low supply, "
                      "slow and hot, fast and hot at both supplies, fast and cold at the high "
                      "supply, both skewed corners at both ends of the temperature range at the "
                      "low supply, and typical. The table below lists them. The bus "
                      "capacitance stays at 4 pF at every cap corner."), ""]
    header = [["Corner", "Process", "vdd", "Temp", "res", "cap"], ["", "", "V", "C", "", ""]]
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
             corner.get("res", "typ"), corner.get("cap", "typ")] for corner in corners]
    out += [simple_table(header, body), ""]

    results = ("The tables below give the worst figure of each run, with the limit that CI "
               "holds at every corner. A figure in bold misses its limit. A dash marks a run "
               "that gave no figure.")
    restricted = [row for row in configuration["spec"]
                  if "corners" in row and row["figure"].split(".")[0] in benches
                  and "samples" not in row and not row.get("stretch")]
    if restricted:
        results += (" Rows that CI holds at some corners only are shown for information and are "
                    "not judged here: " + ", ".join(
                        f"{row['name']} ({limit_text(row)} at {', '.join(row['corners'])})"
                        for row in restricted) + ".")
    out += [heading("3 Results", "="), "", paragraph(results), ""]
    for start in range(0, len(shown), 7):
        part = shown[start:start + 7]
        header = [["Corner"] + [row["name"] for row in part],
                  [""] + [row.get("unit", "") for row in part]]
        body = [["Limit"] + [f"({limit_text(row)})" if "corners" in row else limit_text(row)
                             for row in part]]
        body += [[corner] + [cells[(corner, row["name"])] for row in part] for corner in names]
        out += [paragraph(f"Table {start // 7 + 1} gives "
                          + ", ".join(row["name"] for row in part[:-1])
                          + f" and {part[-1]['name']}."), "", simple_table(header, body), ""]

    out += [heading("4 Misses", "="), ""]
    if misses:
        out += [paragraph("The runs below missed a limit or gave no figure."), ""]
        header = [["Corner", "Bench", "Result"]]
        out += [simple_table(header, [list(miss) for miss in misses]), ""]
    else:
        out += [paragraph("Every judged figure met its limit, and every run gave its figures."), ""]
    return "\n".join(out)


# ============================================================================
# Mismatch
# ============================================================================

def worst_sample(samples, mean):
    """The sample farthest from the mean, as (number, value)."""
    if not samples:
        raise RecordError("no samples")
    return max(samples, key=lambda sample: abs(sample[1] - mean))


def sample_run(folder, rows):
    """Sigma, mean and samples of one mismatch run of the offset bench."""
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    by_name = {row["name"]: row for row in rows}
    sigma = table[by_name["offset"]["about"]]
    mean = table[by_name["offset_mean"]["about"]]["worst"]
    samples = []
    for record in values:
        if record["row"] == "offset_sample":
            where = record["where"].split()
            if len(where) != 3 or where[1] != "sample":
                raise RecordError(f"{folder}: unreadable sample '{record['where']}'")
            samples.append((int(where[2]), record["value"]))
    count = int(sigma["where"].split("sigma of")[1].split()[0])
    if len(samples) != count:
        raise RecordError(f"{folder}: {len(samples)} samples listed for a sigma of {count}")
    netlists = {record["netlist"] for record in values}
    return {"sigma": sigma["worst"], "status": sigma["status"], "mean": mean, "samples": samples,
            "netlists": netlists}


def mismatch(args):
    configuration = load_configuration(args.config)
    rows = configuration["spec"]
    limit = next(row for row in rows if row["name"] == "offset")
    stamp = json.loads((args.runs / "stamp.json").read_text())
    runs = [(count, sample_run(args.runs / f"samples{count}" / "spec", rows))
            for count in args.counts]
    netlists = set().union(*(run["netlists"] for _, run in runs))

    out = [banner("mismatch.rst", "Invicol offset over a long mismatch run", "make offset100"),
           heading("Invicol offset mismatch", "="), ""]
    out += [paragraph("The ``offset`` bench reads the CDS output of one dark row. CI holds "
                      f"the sigma of {limit['samples']} fixed-seed mismatch samples at tt to "
                      f"{limit_text(limit)} {limit['unit']}. ``make offset100`` repeats the bench "
                      "with " + " and ".join(str(count) for count, _ in runs)
                      + " samples at tt, with the configuration ``crossings/invicol.toml``, "
                      "whose printed-only rows list every sample. Sample n uses seed n, so the "
                      "shorter run's samples are the first of the longer one. "
                      + run_sentence(stamp, configuration, args.runs, netlists, args.jobs)), ""]
    out += [heading("1 Results", "="), "",
            paragraph("The table gives the sigma that signoff judges, the mean, and the sample "
                      "farthest from the mean."), ""]
    header = [["Samples", "Sigma", "Mean", "Least", "Greatest", "Worst sample", "From mean",
               "Status"],
              ["", "mV", "mV", "mV", "mV", "", "sigma", ""]]
    body = []
    for count, run in runs:
        number, value = worst_sample(run["samples"], run["mean"])
        values = [sample[1] for sample in run["samples"]]
        body.append([str(count), figure_text(run["sigma"]), figure_text(run["mean"]),
                     figure_text(min(values)), figure_text(max(values)),
                     f"{number} ({figure_text(value)} mV)",
                     f"{(value - run['mean']) / run['sigma']:+.2f}", run["status"]])
    out += [simple_table(header, body), ""]
    out += [paragraph("The mean is the systematic CDS offset of a dark row. It is the same in "
                      "every column, so the specification's column-to-column row does not bound "
                      "it."), ""]
    return "\n".join(out)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing and mismatch records from signoff runs.")
    commands = parser.add_subparsers(dest="command", required=True)

    stamp = commands.add_parser("stamp", help="record the commit before the runs")
    stamp.add_argument("file", type=Path)

    cross = commands.add_parser("crossings", help="write the crossing record")
    cross.add_argument("--config", default="crossings/invicol.toml")
    cross.add_argument("--runs", type=Path, default=Path("build/crossings"))
    cross.add_argument("--benches", required=True, help="bench names, in table order")
    cross.add_argument("--output", type=Path, default=Path(GENERATED["crossings"]))
    cross.add_argument("--jobs", type=int, required=True, help="ngspice runs at a time")

    spread = commands.add_parser("mismatch", help="write the mismatch record")
    spread.add_argument("--config", default="crossings/invicol.toml")
    spread.add_argument("--runs", type=Path, default=Path("build/offset100"))
    spread.add_argument("--counts", type=int, nargs="+", default=[30, 100])
    spread.add_argument("--output", type=Path, default=Path(GENERATED["mismatch"]))
    spread.add_argument("--jobs", type=int, required=True, help="ngspice runs at a time")

    args = parser.parse_args(argv)
    try:
        if args.command == "stamp":
            write_stamp(args.file)
            return 0
        text = crossings(args) if args.command == "crossings" else mismatch(args)
    except (OSError, KeyError, ValueError, StopIteration, RecordError) as error:
        print(f"records.py: error: {error!r}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"records.py: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
