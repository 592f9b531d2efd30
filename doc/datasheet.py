# ----------------------------------------------------------------------------
# datasheet.py  Writes doc/datasheet.rst from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
import table    # noqa: E402

CORNERS     = table.CORNERS
NOT_HELD    = "n/a"
FIGURE      = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?")
PLACEHOLDER = re.compile(r"\{\{\s*(\w+)\s*\}\}")
SUBCIRCUIT  = re.compile(r"^\.subckt\s+(\w+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SCALES      = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# Rows of the range tables, by row name or by bench figure. Every other row
# of the configuration goes to the common table.
HIGH_GAIN = ["transfer_hg", "transfer_hg_stretch", "settle_hg", "inl_hg", "pm_hg",
             "model.gain_hg_tr_uv_e", "model.gain_hg_model_uv_e", "model.noise_hg_e",
             "dr_hg_stretch"]
MIDDLE    = ["transfer_mid", "transfer_mid_stretch", "settle_mid", "inl_mid", "pm_mid",
             "channel_mid_tt", "channel_mid", "range_ratio_mid",
             "model.gain_mid_tr_uv_e", "model.gain_mid_model_uv_e", "model.noise_mid_e"]
BINNING   = ["transfer_bin", "transfer_bin_stretch", "settle_bin", "inl_bin", "pm_bin",
             "model.gain_bin_tr_uv_e", "model.gain_bin_model_uv_e", "model.noise_bin_e"]
AREA      = ".area_um2"
RANGES    = [("hg", "High gain"), ("mid", "Middle range"), ("bin", "Binning")]

# Bench figures with no row of their own
PRINTED = {
    "model.gain_hg_tr_uv_e":     ("Conversion gain on transistors, high gain", "uV/e-"),
    "model.gain_hg_model_uv_e":  ("Conversion gain of the model, high gain", "uV/e-"),
    "model.gain_mid_tr_uv_e":    ("Conversion gain on transistors, middle range", "uV/e-"),
    "model.gain_mid_model_uv_e": ("Conversion gain of the model, middle range", "uV/e-"),
    "model.gain_bin_tr_uv_e":    ("Conversion gain on transistors, binning", "uV/e-"),
    "model.gain_bin_model_uv_e": ("Conversion gain of the model, binning", "uV/e-"),
    "model.noise_hg_e":          ("Noise estimate of the model bench, high gain", "e- rms"),
    "model.noise_mid_e":         ("Noise estimate of the model bench, middle range", "e- rms"),
    "model.noise_bin_e":         ("Noise estimate of the model bench, binning", "e- rms"),
}

NOISE_BENCH = "noise"
NOISE_TERMS = [
    ("qn_amp_e",      "Amplifier output, every device in .noise with CDS weighting"),
    ("qn_follower_e", "Source followers and their loads, both holds open"),
    ("qn_hold_e",     "Hold capacitors, kT/C of the two measured holds"),
    ("qn_adc_e",      "ADC model resistors, both holds open"),
    ("qn_pd_e",       "Photodiode, kT/C frozen as the row switch opens"),
]
NOISE_GROUPS = [
    ("qn_amp_ota",   "OTA, reset switch and feedback bank"),
    ("qn_amp_bias",  "Bias mirror"),
    ("qn_amp_bus",   "Bus wire resistor"),
    ("qn_amp_vref",  "vref source, 1 kohm (bench)"),
    ("qn_amp_pixel", "Photodiodes and address switches"),
    ("qn_amp_hold",  "Hold switches and capacitors"),
    ("qn_amp_buf",   "Followers, at the amplifier output"),
    ("qn_amp_adc",   "ADC model, at the amplifier output"),
    ("qn_amp_clocks", "Clock sources, 1 kohm each (bench)"),
    ("qn_follower",  "Followers and their loads, at the ADC inputs"),
]
NOISE_BREAKDOWN_CORNERS = ["tt", "ss_hot"]
NOISE_MEASURED = [
    ("cf_ff",       "Feedback capacitance seen by the signal charge", "fF"),
    ("c_hold_r_ff", "Reset hold node, switch open",                    "fF"),
    ("c_hold_s_ff", "Signal hold node, switch open",                   "fF"),
    ("c_pd_ff",     "Photodiode at the reference level",               "fF"),
    ("fol_gain",    "Follower gain, signal side",                      ""),
]

CHANNEL_PINS = {
    "in":   ("inout",  "Summing node, joined to the column bus"),
    "vref": ("input",  "Reference and bus level"),
    "iref": ("input",  "Bias current into the bias mirror"),
    "rst":  ("input",  "Reset, high closes the feedback reset switch"),
    "bin":  ("input",  "Range, high selects binning. Change it only while rst is high"),
    "bin2": ("input",  "Range, high with bin low selects the middle range. Change it only "
                       "while rst is high"),
    "shr":  ("input",  "Reset sample, high tracks"),
    "shs":  ("input",  "Signal sample, high tracks"),
    "vr":   ("output", "Reset level, buffered"),
    "vs":   ("output", "Signal level, buffered"),
    "vdd":  ("supply", "Supply"),
    "vss":  ("supply", "Ground"),
}
COLUMN_PINS = {
    "pd":  ("inout",  "Pixel node, the photodiode anode"),
    "row": ("input",  "Row address line, high connects its pixel to col"),
    "col": ("inout",  "Column line, to the bus and the channel input"),
    "vss": ("supply", "Ground and the switches' body"),
}

RECORDS = {"ptc": "photon-transfer", "linearity64": "64-row linearity"}


class DatasheetError(Exception):
    pass


# ============================================================================
# Sign-off run
# ============================================================================

def read_report(path):
    """The parts of signoff's report.json that the datasheet uses."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no report, run signoff on the configuration first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: the report has no {key}")
    if not isinstance(report["figures"], dict):
        raise DatasheetError(f"{path}: the report's figures are not a table")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: the report has no spec check")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: unreadable spec item {item}")
        items[item["name"]] = item
    return {"verdict": report["verdict"], "figures": report["figures"], "items": items,
            "notes": [note for note in spec.get("notes", []) if isinstance(note, str)]}


def bench_figures(folder):
    """Figures printed by one run of a bench, each name with its values in order."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log")
            if (folder / name).is_file()]
    if not logs:
        return None
    found = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.fullmatch(line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
    return found


def expected_corners(row):
    if "corners" in row:
        return row["corners"]
    return [CORNERS[0]] if "samples" in row else CORNERS


class Run:
    """One sign-off run: its report, values by corner and bench logs."""

    def __init__(self, report, configuration):
        self.report_path = Path(report)
        self.report = read_report(report)
        self.spec = self.report_path.parent / "spec"
        self.configuration = configuration
        self.rows = table.spec_rows(configuration)
        self.sources = table.sources(configuration)
        for name in ("values.csv", "table.md"):
            if not (self.spec / name).is_file():
                raise DatasheetError(f"{self.spec / name}: missing from the run")
        try:
            self.worst = table.worst_values(self.rows, self.spec / "values.csv")
            self.status = table.statuses(self.spec / "table.md")
        except (KeyError, ValueError) as error:
            raise DatasheetError(str(error)) from None
        for row in self.rows:
            if row.get("about", row["name"]) not in self.status:
                raise DatasheetError(f"row {row['name']} is not in {self.spec / 'table.md'}")
        self.check_figures()

    def check_figures(self):
        """Each limited row's worst value must be the report's figure."""
        for row in self.rows:
            if "min" not in row and "max" not in row:
                continue
            values = [value for (name, _), (value, _) in self.worst.items() if name == row["name"]]
            given = self.report["figures"].get(f"spec.{row['name']}")
            if not values or given is None:
                continue
            if not isinstance(given, (int, float)):
                raise DatasheetError(f"report figure spec.{row['name']} is not a number: {given}")
            worst = min(values, key=lambda value: table.margin(row, value))
            if not math.isclose(worst, given, rel_tol=1e-6, abs_tol=1e-12):
                raise DatasheetError(f"row {row['name']}: the report gives {given}, but the "
                                     f"worst in values.csv is {worst}")

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise DatasheetError(f"row {name} is not in the configuration")

    def row_status(self, row):
        return self.status[row.get("about", row["name"])]

    def reason(self, row):
        """What the report says of a row that has no figure."""
        item = self.report["items"].get(row["name"])
        if item is not None:
            return item.get("text", item["status"])
        # A stretch row's note reads "stretch row NAME, STATUS: TEXT"
        prefix = f"stretch row {row['name']}, "
        for note in self.report["notes"]:
            if note.startswith(prefix):
                return note[len(prefix):].partition(": ")[2] or note[len(prefix):]
        return self.row_status(row)

    def value(self, row, corner):
        return self.worst.get((row["name"], corner))

    def printed(self, bench, corner):
        return bench_figures(self.spec / bench / corner)


# ============================================================================
# RST helpers
# ============================================================================

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            wrapped = textwrap.wrap(str(cell), width=78, initial_indent=lead,
                                    subsequent_indent=" " * 7, break_on_hyphens=False)
            lines += wrapped or [lead.rstrip()]
    return "\n".join(lines)


def paragraph(text):
    return records.paragraph(text)


def microseconds(seconds):
    text = f"{seconds * 1e6:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def quantity(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", word.lower())
    if not match:
        raise DatasheetError(f"unreadable time '{word}'")
    return float(match[1]) * SCALES[match[2]]


# ============================================================================
# Pins and timing
# ============================================================================

def ports(netlist, name):
    for found, words in SUBCIRCUIT.findall(Path(netlist).read_text()):
        if found == name:
            return words.split()
    raise DatasheetError(f"{netlist}: no subcircuit {name}")


def pin_table(pins, functions):
    """Pins in netlist order, numbered groups such as pd0 to pd3 on one line."""
    groups = []
    for pin in pins:
        base = pin if pin in functions else re.sub(r"\d+$", "", pin)
        if base not in functions:
            raise DatasheetError(f"pin {pin} has no description")
        if groups and groups[-1][0] == base and base != pin:
            groups[-1][1].append(pin)
        else:
            groups.append((base, [pin]))
    unused = set(functions) - {base for base, _ in groups}
    if unused:
        raise DatasheetError(f"described pins {', '.join(sorted(unused))} are not in the netlist")
    body = []
    for base, members in groups:
        name = members[0] if len(members) == 1 else f"{members[0]} to {members[-1]}"
        body.append([f"``{name}``", *functions[base]])
    return list_table(["Pin", "Direction", "Function"], body, [12, 12, 76])


def deck_lines(path):
    """Lines of a deck with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def source_arguments(lines, name, kind):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name:
            match = re.search(rf"{kind}\(([^)]*)\)", line, re.IGNORECASE)
            if match:
                return match[1].split()
    raise DatasheetError(f"no {kind} source {name}")


def pulse_window(lines, name):
    """High window of a pulse clock within its period, with its period and edge."""
    words = source_arguments(lines, name, "pulse")
    if len(words) != 7:
        raise DatasheetError(f"{name}: pulse with {len(words)} values")
    first, _ = words[:2]
    delay, rise, fall, width, period = (quantity(word) for word in words[2:])
    if re.fullmatch(r"0(\.0*)?", first):
        start, end = delay, delay + rise + width
    else:
        start, end = delay + rise + width - period, delay
    return start, end, period, rise


def pwl_window(lines, name, period):
    """First high window of a row line after the clearing read, within its period."""
    words = source_arguments(lines, name, "pwl")
    if len(words) % 2:
        raise DatasheetError(f"{name}: pwl with an odd number of values")
    points = [(quantity(words[index]), words[index + 1] == "{vrowh}")
              for index in range(0, len(words), 2)]
    steps = list(zip(points, points[1:]))
    rises = [time for (time, high), (_, next_high) in steps if not high and next_high]
    falls = [time for (time, high), (_, next_high) in steps if high and not next_high]
    start = next((time for time in rises if time >= period), None)
    if start is None:
        raise DatasheetError(f"{name}: no row read after the first period")
    end = next((time for time in falls if time > start), None)
    if end is None:
        raise DatasheetError(f"{name}: the row line never falls after {start:g} s")
    offset = math.floor(start / period) * period
    return start - offset, end - offset


def timing(rows_deck, row_deck):
    """Row sequence from the clock sources of the decks."""
    lines = deck_lines(rows_deck)
    reset = pulse_window(lines, "vrst")
    sample_reset = pulse_window(lines, "vshr")
    sample_signal = pulse_window(lines, "vshs")
    period, edge = reset[2], reset[3]
    if {sample_reset[2], sample_signal[2]} != {period}:
        raise DatasheetError(f"{rows_deck}: clocks with different periods")
    address = pwl_window(deck_lines(row_deck), "vrow0", period)
    if not math.isclose(address[0], sample_signal[0], abs_tol=1e-9):
        raise DatasheetError("the signal sample no longer starts at the address edge")
    if address[1] <= sample_signal[1]:
        raise DatasheetError("the row line opens before the signal is held")
    phases = [
        ("Reset", "``rst`` high", reset),
        ("Reset sample", "``shr`` high", sample_reset),
        ("Transfer, from the address edge",
         "``row`` high, two rows in the middle range and four in binning", address),
        ("Signal sample", "``shs`` high", sample_signal),
        ("ADC conversion", "both outputs held",
         (sample_signal[1], sample_reset[0] + period)),
    ]
    body = [[phase, signal, microseconds(window[0]), microseconds(window[1])]
            for phase, signal, window in phases]
    return {"timing": list_table(["Phase", "Signal", "From (us)", "To (us)"], body,
                                 [30, 40, 15, 15]),
            "row_period_us": microseconds(period),
            "edge_ns": f"{edge * 1e9:g}",
            "sample_after_edge_us": microseconds(sample_signal[1] - address[0])}


# ============================================================================
# Electrical characteristics
# ============================================================================

def corner_table(configuration):
    corners = records.load_configuration(configuration).get("corner", [])
    names = [corner["name"] for corner in corners]
    if names != CORNERS:
        raise DatasheetError(f"the tables are laid out for corners {' '.join(CORNERS)}, "
                             f"the configuration has {' '.join(names) or 'none'}")
    parameters = []
    for corner in corners:
        parameters += [key for key in corner.get("params", {}) if key not in parameters]
    header = ["Corner", "Process", "vdd (V)", "Temp (C)", "res", "cap"]
    header += [f"{key} (V)" for key in parameters]
    body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typ"), corner.get("cap", "typ")]
            + [f"{corner['params'][key]:g}" for key in parameters] for corner in corners]
    return list_table(header, body)


def in_words(netlist):
    """What a bench simulated, as a phrase for prose."""
    if netlist == "schematic":
        return "every block from its schematic"
    if netlist.endswith(" extracted, rest schematic"):
        return (f"the extracted layout of {netlist.split(' extracted')[0]} and the other "
                "blocks from their schematics")
    if netlist.endswith(" extracted"):
        return f"the extracted layouts of {netlist.split(' extracted')[0]}"
    return netlist


def figure_source(run, figure):
    bench, name = figure.split(".", 1)
    if bench == "model":
        blocks = (run.sources.get(bench) or NOT_HELD).replace("model and transistors, ", "")
        if name.endswith("_err_pct"):
            return "model against transistors"
        if "_model_" in name or name.startswith(("dr_", "range_ratio")):
            return "real-number model"
        if name.startswith("noise_"):
            return f"block benches, {blocks}"
        return f"transistors, {blocks}"
    return run.sources.get(bench) or NOT_HELD


def row_line(run, row):
    cells, status = [], run.row_status(row)
    measured = status.startswith(("met", "measured"))
    for corner in CORNERS:
        found = run.value(row, corner)
        if found is not None:
            cells.append(table.number(found[0]))
        elif corner not in expected_corners(row):
            cells.append(NOT_HELD)
        elif measured:
            raise DatasheetError(f"row {row['name']} is {status} but has no value at {corner}")
        else:
            cells.append("not measured")
    if status.startswith("not measured") and run.reason(row) != status:
        status = f"{status}: {run.reason(row)}"
    return [row.get("about", row["name"]), table.limit_text(row), row.get("unit", ""), *cells,
            status, figure_source(run, row["figure"])]


def printed_line(run, figure):
    """A bench figure with no row, one value at each corner, or not measured."""
    about, unit = PRINTED[figure]
    bench, name = figure.split(".", 1)
    cells = []
    for corner in CORNERS:
        found = run.printed(bench, corner)
        values = (found or {}).get(name, [])
        if len(values) > 1:
            raise DatasheetError(f"{bench} printed {name} {len(values)} times at {corner}")
        cells.append(table.number(values[0]) if values else "not measured")
    if "not measured" in cells:
        reasons = [run.reason(row) for row in run.rows if row["figure"].startswith(bench + ".")]
        status = "not measured" + (f": {reasons[0]}" if reasons else "")
    else:
        status = "measured, printed only"
    return [about, "printed only", unit, *cells, status, figure_source(run, figure)]


def placed_line(run, entry):
    if "." not in entry:
        return row_line(run, run.row(entry))
    rows = [row for row in run.rows if row["figure"] == entry]
    return row_line(run, rows[0]) if rows else printed_line(run, entry)


def characteristics(run):
    placed = set()
    for entry in HIGH_GAIN + MIDDLE + BINNING:
        if "." in entry:
            placed |= {row["name"] for row in run.rows if row["figure"] == entry}
        else:
            placed.add(run.row(entry)["name"])
    placed |= {row["name"] for row in run.rows if row["figure"].endswith(AREA)}
    header = ["Parameter", "Limit", "Unit", *CORNERS, "Status", "Netlist"]
    widths = [26, 9, 6, 7, 7, 7, 7, 15, 16]
    tables = {}
    for key, entries in (("high_gain", HIGH_GAIN), ("middle", MIDDLE), ("binning", BINNING)):
        tables[key] = list_table(header, [placed_line(run, entry) for entry in entries], widths)
    common = [row_line(run, row) for row in run.rows if row["name"] not in placed]
    tables["common"] = list_table(header, common, widths)
    return tables


def open_items(run):
    pending = [(name, item["pending"]) for name, item in run.report["items"].items()
               if item.get("pending")]
    text = f"The verdict of the run was SIGNOFF {run.report['verdict']}."
    if pending:
        text += (" The rows open in it, with their reasons, were: "
                 + "; ".join(f"{name} ({reason})" for name, reason in pending) + ".")
    return paragraph(text)


# ============================================================================
# Noise, layout and power
# ============================================================================

def single_figure(found, name, bench, corner):
    values = found.get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"the {bench} bench printed {name} {len(values)} times at {corner}")
    return values[0]


def noise(run):
    names = [name for name, _ in NOISE_TERMS] + ["qn_e"] + [name for name, _, _ in NOISE_MEASURED]
    columns, printed = {}, {}
    for corner in CORNERS:
        found = run.printed(NOISE_BENCH, corner)
        if found is None:
            raise DatasheetError(f"no log of the {NOISE_BENCH} bench at {corner}")
        printed[corner] = found
        terms = {name: single_figure(found, name, NOISE_BENCH, corner) for name in names}
        total = math.sqrt(sum(terms[name] ** 2 for name, _ in NOISE_TERMS))
        if not math.isclose(total, terms["qn_e"], rel_tol=1e-4):
            raise DatasheetError(f"the noise terms at {corner} add to {total:.6g} e-, "
                                 f"not to qn_e = {terms['qn_e']:.6g} e-")
        rows = [row for row in run.rows if row["figure"] == f"{NOISE_BENCH}.qn_e"]
        for row in rows:
            found_row = run.value(row, corner)
            if found_row and not math.isclose(found_row[0], terms["qn_e"], rel_tol=1e-4):
                raise DatasheetError(f"qn_e at {corner} is {terms['qn_e']:.6g} in the bench log "
                                     f"and {found_row[0]:.6g} in values.csv")
        columns[corner] = terms
    body = [[about, *(table.number(columns[corner][name]) for corner in CORNERS)]
            for name, about in NOISE_TERMS]
    body.append(["Total, in quadrature", *(table.number(columns[corner]["qn_e"])
                                           for corner in CORNERS)])
    measured = [[about, unit, *(table.number(columns[corner][name]) for corner in CORNERS)]
                for name, about, unit in NOISE_MEASURED]

    groups = []
    for name, about in NOISE_GROUPS:
        cells = []
        for corner in NOISE_BREAKDOWN_CORNERS:
            found = printed[corner]
            if name != "qn_follower" and f"{name}_e" not in found:
                cells += ["0", "0", "0"]
                continue
            for part in ("flicker", "thermal"):
                cells.append(table.number(single_figure(found, f"{name}_{part}_e", NOISE_BENCH,
                                                        corner)))
            cells.append(table.number(single_figure(found, f"{name}_e", NOISE_BENCH, corner)))
        groups.append([about, *cells])
    header = ["Source (e- rms)"] + [f"{corner} {part}" for corner in NOISE_BREAKDOWN_CORNERS
                                    for part in ("flicker", "thermal", "total")]

    ranges = []
    for corner in CORNERS:
        found = run.printed("model", corner)
        if found is None:
            ranges.append([corner, *["not measured"] * len(RANGES)])
            continue
        ranges.append([corner, *(table.number(single_figure(found, f"noise_{key}_e", "model",
                                                            corner))
                                 for key, _ in RANGES)])

    worst = max(CORNERS, key=lambda corner: columns[corner]["qn_e"])
    return {"noise": list_table(["Term (e- rms)", *CORNERS], body, [44, 14, 14, 14, 14]),
            "noise_measured": list_table(["Quantity", "Unit", *CORNERS], measured,
                                         [40, 6, 12, 12, 12, 12]),
            "noise_groups": list_table(header, groups, [34, 9, 9, 9, 9, 9, 9]),
            "noise_ranges": list_table(["Corner (e- rms)", *[title for _, title in RANGES]],
                                       ranges, [25, 25, 25, 25]),
            "noise_worst_corner": worst,
            "noise_worst_e": table.number(columns[worst]["qn_e"]),
            "noise_source": in_words(figure_source(run, f"{NOISE_BENCH}.qn_e"))}


def layout(run, output):
    """Area of every drawn cell from the run, and the picture of the layouts"""
    drawn = sorted(name for name, source in run.sources.items() if source == "layout")
    if not drawn:
        raise DatasheetError("no cell of the configuration has a layout")
    body, total = [], 0.0
    for cell in drawn:
        rows = [row for row in run.rows if row["figure"] == cell + AREA]
        if not rows:
            raise DatasheetError(f"no row of the configuration gives {cell}{AREA}")
        found = run.value(rows[0], CORNERS[0])
        if found is None:
            raise DatasheetError(f"the run gives no {cell}{AREA}")
        body.append([f"``{cell}``", f"{found[0]:,.0f}"])
        total += found[0]
    body.append(["Sum", f"{total:,.0f}"])
    picture = output.parent / "layout.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing, run make layout-plot")
    return {"areas": list_table(["Cell", "Bounding box (um2)"], body, [40, 60]),
            "layout_picture": picture.name}


def power(run):
    rows = [row for row in run.rows if row["figure"] == "power.p_mw"]
    if not rows:
        raise DatasheetError("no row of the configuration gives power.p_mw")
    row = rows[0]
    typical = run.printed("power", CORNERS[0])
    if typical is None or not typical.get("supply_a") or not typical.get("p_mw"):
        raise DatasheetError(f"no supply current in the log of the power bench at {CORNERS[0]}")
    logged, found = typical["p_mw"][0], run.value(row, CORNERS[0])
    if found is None or not math.isclose(logged, found[0], rel_tol=1e-6):
        raise DatasheetError("the power in the bench log is not the power in values.csv")

    reset, bias = [], []
    for corner in CORNERS:
        start = run.printed("startup", corner)
        if start is None or len(start.get("supply_ua", [])) != 1 or \
                len(start.get("iref_ua", [])) != 1:
            raise DatasheetError(f"no supply and bench current in the startup log at {corner}")
        reset.append(table.number(start["supply_ua"][0]))
        bias.append(table.number(start["iref_ua"][0]))
    unheld = [NOT_HELD] * (len(CORNERS) - 1)
    body = [
        ["Supply current over a half-scale row", "uA",
         table.number(-typical["supply_a"][0] * 1e6), *unheld],
        ["Supply current in reset after power-up", "uA", *reset],
        ["Bench current into iref, part of the above", "uA", *bias],
    ]
    return {"power": list_table(["Quantity", "Unit", *CORNERS], body, [44, 8, 12, 12, 12, 12]),
            "power_source": in_words(figure_source(run, "power.p_mw"))}


# ============================================================================
# Supply rejection
# ============================================================================

SUPPLY = [
    ("supply_step", "step_pct",         "Step of the CDS output, dark row",        "% FS"),
    ("supply_step", "step_out_mv",      "Amplifier output at the signal sample",   "mV"),
    ("supply_step", "step_outr_mv",     "Held reset level",                        "mV"),
    ("supply_step", "step_outs_mv",     "Held signal level",                       "mV"),
    ("psrr",        "psrr_10k_db",      "Rejection at the CDS output, 10 kHz",     "dB"),
    ("psrr",        "psrr_1m_db",       "Rejection at the CDS output, 1 MHz",      "dB"),
    ("psrr",        "psrr_out_10k_db",  "Rejection at the amplifier output, 10 kHz", "dB"),
    ("psrr",        "psrr_out_1m_db",   "Rejection at the amplifier output, 1 MHz",  "dB"),
]


def supply(run):
    body = []
    for bench, name, about, unit in SUPPLY:
        cells = []
        for corner in CORNERS:
            found = run.printed(bench, corner)
            if found is None:
                raise DatasheetError(f"no log of the {bench} bench at {corner}")
            cells.append(table.number(single_figure(found, name, bench, corner)))
        body.append([about, unit, *cells])
    return {"supply": list_table(["Quantity", "Unit", *CORNERS], body, [44, 6, 12, 12, 12, 12]),
            "supply_source": in_words(run.sources.get("supply_step") or NOT_HELD)}


# ============================================================================
# Records
# ============================================================================

# Figures of each record, in the order of its table
RECORD_FIGURES = {
    "ptc": [
        ("conversion_gain_uv_per_e",    "Conversion gain, variance against mean", "uV/e-"),
        ("gain_error_uv_per_e",         "Its standard error", "uV/e-"),
        ("charge_gain_uv_per_e",        "Conversion gain, mean against charge", "uV/e-"),
        ("read_noise_e",                "Read noise", "e- rms"),
        ("full_well_e",                 "Full well, extrapolated", "e-"),
        ("dynamic_range_db",            "Dynamic range, full well over read noise", "dB"),
        ("dynamic_range_full_scale_db", "Dynamic range, full scale over read noise", "dB"),
    ],
    "linearity64": [
        ("inl_pct",           "INL over 10 to 90% of the swing", "% FS"),
        ("worst_residual_mv", "Worst residual from the best-fit line", "mV"),
        ("slope_v_per_pc",    "Slope of the best-fit line", "V/pC"),
        ("offset_v",          "Offset of the best-fit line", "V"),
        ("window_points",     "Rows inside the window", ""),
    ],
}

# Figures that lie past full scale, where the model's gain law is extrapolated
# and no transistor run checks it, are given to two digits only.
EXTRAPOLATED = {"full_well_e"}


def two_digits(value):
    mantissa, exponent = f"{value:.1e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def read_record(folder, name):
    """A record's run, its figures in every range, and its plot one folder up.

    The file holds {"run": {"commit", "dirty", "date", "corner", ...},
    "ranges": {"hg": {NAME: number, ...}, "mid": {...}, "bin": {...}}}, as model/ptc.py
    and model/linearity64.py write it.
    """
    path = folder / f"{name}.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the {RECORDS[name]} record has not been "
                             f"made (make {name})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a record")
    run = data.get("run")
    if not isinstance(run, dict):
        raise DatasheetError(f"{path}: no run")
    for key in ("commit", "date", "corner"):
        if not isinstance(run.get(key), str) or not run[key].strip():
            raise DatasheetError(f"{path}: the run has no {key}")
    if not isinstance(run.get("dirty"), bool):
        raise DatasheetError(f"{path}: the run does not say whether its tree was clean")
    ranges = data.get("ranges")
    if not isinstance(ranges, dict) or not ranges:
        raise DatasheetError(f"{path}: no figures")
    body = []
    for key, about, unit in RECORD_FIGURES[name]:
        cells = [about]
        for range_name, _ in RANGES:
            value = ranges.get(range_name, {}).get(key) if isinstance(
                ranges.get(range_name), dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DatasheetError(f"{path}: figure {key} has no finite value in {range_name}")
            cells.append(two_digits(value) if key in EXTRAPOLATED else table.number(value))
        body.append(cells + [unit])
    plot = folder.parent / f"{name}.png"
    if not plot.is_file():
        raise DatasheetError(f"{plot} is missing: the {RECORDS[name]} record has no plot")
    return data, body, plot


def record_method(name, data):
    """How the record was made, from its own fields"""
    hg = data["ranges"].get("hg", {})
    try:
        if name == "ptc":
            levels = hg["levels"]
            top = max(level["fraction"] for level in levels)
            rows = {level["rows"] for level in levels}
            first, last = hg["fit_levels"]
            low, high = hg["fit_mean_v"]
            return (f"Each range was swept in {len(levels)} levels from dark to "
                    f"{100 * top:.0f}% of full scale, past full scale to find the knee of "
                    f"the full well, with {min(rows)} rows a level and Poisson shot noise on "
                    f"each pixel's electron count from seed {data['seed']}. The conversion "
                    f"gain is the slope of the variance less the dark variance against the "
                    f"mean signal, fitted in high gain over levels {first} to {last} "
                    f"({low:.2f} to {high:.2f} V). The read noise is the dark rms over that "
                    f"gain, and the full well is the mean of the last level before the "
                    f"variance turns down. That level lies past full scale, where the model's "
                    f"gain law is extrapolated beyond the block benches that it was fitted "
                    f"on and no transistor run checks it, so the full well is an "
                    f"extrapolation and is given to two digits. In the middle range and in "
                    f"binning the electrons are summed over the two and the four pixels.")
        low, high = hg["window_v"]
        return (f"Each range was read in {len(hg['rows'])} rows of equally spaced charge "
                f"from dark to full scale, with the model's noise set to zero. The INL is "
                f"the largest residual from the least-squares line over the rows whose step "
                f"lies from {low:.2f} to {high:.2f} V, as a share of the 1.2 V swing.")
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"the {RECORDS[name]} record lacks its method fields ({error})") \
            from None


def record_block(folder, name, output):
    data, body, plot = read_record(folder, name)
    run = data["run"]
    tree = ("with uncommitted changes in its tree" if run["dirty"]
            else "on a clean tree")
    text = paragraph(f"The {RECORDS[name]} record was made by ``make {name}`` on commit "
                     f"{run['commit'].strip()} {tree}, on {run['date'].strip()}, with the "
                     f"real-number model fitted by the model bench at "
                     f"{run['corner'].strip()}. The table gives its figures in every range.")
    text += "\n\n" + paragraph(record_method(name, data))
    picture = os.path.relpath(plot, output.parent)
    return "\n\n".join([text, list_table(["Figure", *[title for _, title in RANGES], "Unit"],
                                          body, [40, 15, 15, 15, 15]),
                         f".. image:: {picture}\n   :width: 80%"])


# ============================================================================
# Template
# ============================================================================

def banner(run_name):
    rule = ".. " + "-" * 76
    note = textwrap.wrap(f"Generated by doc/datasheet.py from doc/datasheet.tmpl.rst with the "
                         f"figures of one sign-off run ({run_name}). Do not edit by hand.",
                         width=78, initial_indent=".. ", subsequent_indent=".. ")
    return "\n".join([rule, ".. datasheet.rst  Invicol column readout channel datasheet", rule,
                      "", *note, ""])


def prose(block):
    lines = block.splitlines()
    return bool(lines) and (lines[0][:1].isalnum() or lines[0][:1] in "`(") and \
        not any(line[:1].isspace() for line in lines)


def fill(template, values):
    """The template with every placeholder filled and every value placed."""
    lines = template.splitlines()
    while lines and (lines[0].startswith("..") or not lines[0].strip()):
        lines.pop(0)
    text = "\n".join(lines)
    used = set(PLACEHOLDER.findall(text))
    missing = sorted(used - set(values))
    if missing:
        raise DatasheetError(f"the template asks for {', '.join(missing)}, which the "
                             "generator does not give")
    unused = sorted(set(values) - used)
    if unused:
        raise DatasheetError(f"the template has no place for {', '.join(unused)}")

    # Prose that takes a value is wrapped again
    blocks = []
    for block in text.split("\n\n"):
        filled = PLACEHOLDER.sub(lambda match: values[match[1]], block)
        if filled != block and prose(block) and not PLACEHOLDER.fullmatch(block.strip()):
            filled = paragraph(" ".join(filled.split()))
        blocks.append(filled)
    return "\n\n".join(blocks) + "\n"


def generate(args):
    if not args.run or not args.run.strip():
        raise DatasheetError("--run must name the run that made the report")
    if args.records is None:
        raise DatasheetError("section 6 needs the records: give --records DIR, the folder "
                             "with ptc.json and linearity64.json")
    run = Run(args.report, args.config)
    values = {"run": args.run.strip()}
    values["channel_pins"] = pin_table(ports(args.netlist / "channel.spice", "channel"),
                                       CHANNEL_PINS)
    values["column_pins"] = pin_table(ports(args.netlist / "column.spice", "column"),
                                      COLUMN_PINS)
    values.update(timing(args.bench / "rows.inc", args.bench / "channel.sp"))
    values["corners"] = corner_table(args.config)
    values.update(characteristics(run))
    values["open_items"] = open_items(run)
    values.update(noise(run))
    for name in RECORDS:
        values[f"record_{name}"] = record_block(args.records, name, args.output)
    values.update(layout(run, args.output))
    values.update(power(run))
    values.update(supply(run))
    return banner(args.run.strip()) + "\n" + fill(args.template.read_text(), values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from a sign-off run and the records.")
    parser.add_argument("--report", type=Path, required=True, help="signoff's report.json")
    parser.add_argument("--run", required=True,
                        help='the run that made the report, e.g. "CI run of abc1234, 2026-12-23"')
    parser.add_argument("--records", type=Path,
                        help="folder with ptc.json and linearity64.json, plots one folder up")
    parser.add_argument("--config", default="signoff/invicol.toml")
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.tmpl.rst"))
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.rst"))
    parser.add_argument("--netlist", type=Path, default=Path("netlist"))
    parser.add_argument("--bench", type=Path, default=Path("bench"))
    args = parser.parse_args(argv)
    try:
        text = generate(args)
    except (OSError, KeyError, ValueError, DatasheetError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"datasheet.py: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
