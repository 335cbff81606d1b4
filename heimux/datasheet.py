import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

from heimux import decks

ROOT = pathlib.Path(__file__).resolve().parent.parent

# analog macro pins, in groups: names, direction, meaning
ANALOG_PINS = [
    (["VDD", "VSS"], "supply", "supply (0.7 V at tt) and ground"),
    (["REF_IN"], "in", "400 MHz CMOS reference clock"),
    ([f"BAND{i}" for i in range(5)], "in", "capacitor band of the delay line, from the logic"),
    ([f"TRIM{i}" for i in range(6)], "in", "balance code of the charge pump, from the logic"),
    (["WIDE"], "in", "pump at 2x current"),
    (["PUMP_EN"], "in", "pump enabled"),
    (["PRESET"], "in", "VCTRL held at VMID"),
    (["INJ_EN"], "in", "reference injection enabled"),
    (["ALIGN"], "in", "mux select parked on the reference and the divider held"),
    (["BIAS_EN"], "in", "bias enabled"),
    (["CK0", "CK90", "CK180", "CK270"], "out", "quadrature clocks at 3.2 GHz, each into 20 fF of PHY load"),
    (["CKREF"], "out", "buffered reference, the clock of the logic"),
    ([f"DIVPH{i}" for i in range(4)], "out", "Johnson phase of the divide-by-8, asynchronous to CKREF"),
    (["EARLY"], "out", "arbiter decision, high when the recirculated edge comes after the reference, retimed to CKREF"),
    (["OUTWIN"], "out", "phase error beyond the lock window (at least 20 ps), retimed to CKREF"),
    (["VCLO", "VCHI"], "out", "VCTRL below VLO or above VHI, clocked by CKREF"),
    (["VCTRL"], "analog", "control voltage of the line on the loop filter"),
]

LOGIC_PORTS = [
    (["ckref"], "clock of the logic, CKREF of the macro"),
    (["rst_n"], "asynchronous reset, active low"),
    (["divph"], "from DIVPH0 to DIVPH3, passes a two-flop synchroniser"),
    (["early", "outwin", "vclo", "vchi"], "from the pins of the same name"),
    (["band", "trim"], "to BAND0 to BAND4 and TRIM0 to TRIM5"),
    (["wide", "pump_en", "preset", "inj_en", "align", "bias_en"], "to the pins of the same name in upper case"),
    (["addr", "wdata", "we", "rdata"], "register port, synchronous to ckref, rdata one cycle after addr"),
]

SOURCE_WORDS = ("model", "schematic", "layout", "rtl")


class DatasheetError(RuntimeError):
    pass


# run files

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_report(run):
    path = pathlib.Path(run) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    for key in ("verdict",):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def read_values(run):
    """{row: {corner: [every value printed]}} from the run's spec/values.csv."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields")
        name, where, value, _, _ = fields
        words = where.split()
        if len(words) != 1:
            raise DatasheetError(f"{path}: line {number} is at '{where}', not at a plain corner")
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: '{value}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: {value} is not finite")
        values.setdefault(name, {}).setdefault(words[0], []).append(value)
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_table(run):
    """signoff's own status of each row in spec/table.md, by the row's about text."""
    path = pathlib.Path(run) / "spec" / "table.md"
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: header {header} has no Row or Status")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells against {len(header)}: {line}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def log_figures(text, source):
    """{name: [values]} of every 'name = number' line; a bench may print a name more than once."""
    found = {}
    for line in text.splitlines():
        match = decks.FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{source}: '{line.strip()}' is not a figure") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: '{line.strip()}' is not finite")
        found.setdefault(match.group(1).lower(), []).append(value)
    return found


def bench_log(run, bench, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name, read_text(folder / name)
    raise DatasheetError(f"{folder} holds no log of the {bench} bench")


def loop_errors(text, source):
    """Per-cycle errors in ps of the transistor loop runs, {run: array}, from the loop bench's log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^# run (\w+) errors_ps:(.*)$", line)
        if not match:
            continue
        try:
            values = np.array([float(word) for word in match.group(2).split()])
        except ValueError:
            raise DatasheetError(f"{source}: '{line.strip()[:60]}' holds a word that is not a number") from None
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise DatasheetError(f"{source}: run {match.group(1)} has {values.size} errors or one not finite")
        found[match.group(1)] = values
    return found


def read_columns(path, delimiter=None):
    """{column: array} of a file with a header line and numbers below it."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} has {max(len(lines) - 1, 0)} data lines, at least 2 are needed")
    split = (lambda line: line.split(delimiter)) if delimiter else str.split
    names = [name.strip() for name in split(lines[0])]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: repeated column names in {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = split(line)
        if len(fields) != len(names):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a field that is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_tuning(path):
    columns = read_columns(path)
    if list(columns) != ["band", "vctrl_v", "freq_ghz"]:
        raise DatasheetError(f"{path}: columns {list(columns)} are not band vctrl_v freq_ghz")
    points = np.column_stack([columns["band"], columns["vctrl_v"], columns["freq_ghz"]])
    if np.any(points[:, 2] <= 0) or np.any(points[:, 0] != np.round(points[:, 0])):
        raise DatasheetError(f"{path}: a band that is not whole or a frequency that is not positive")
    return points


TRACE_COLUMNS = ["cycle", "state", "band", "trim", "wide", "injected", "outwin", "vctrl", "error_ps", "line_hz"]


def read_trace(path):
    columns = read_columns(path, ",")
    missing = [name for name in TRACE_COLUMNS if name not in columns]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    if np.any(np.diff(columns["cycle"]) != 1):
        raise DatasheetError(f"{path}: cycles do not follow one another")
    return columns


def read_spectrum(path):
    columns = read_columns(path, ",")
    names = list(columns)
    frequency = columns[names[0]]
    if "hz" not in names[0].lower() and "freq" not in names[0].lower():
        raise DatasheetError(f"{path}: the first column, {names[0]}, is not a frequency")
    if len(names) < 2:
        raise DatasheetError(f"{path} has no source column")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequencies are not positive and rising")
    return frequency, {name: columns[name] for name in names[1:]}


# rows

def config_rows(config):
    """[[spec]] rows and [[goal]] entries of a configuration and the files it includes, and its corners."""
    config = pathlib.Path(config)
    rows, goals, corners = [], [], []

    def read(path):
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(config.parent.parent / name)
        for row in data.get("spec", []):
            rows.append({**row, "file": path.name})
        goals.extend(data.get("goal", []))
        corners.extend(data.get("corner", []))

    read(config)
    return rows, goals, corners


def report_items(report, check):
    """{item name: item} of one check of the report; a check the run did not make is an error."""
    entry = report.get("checks", {}).get(check)
    if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
        raise DatasheetError(f"the report has no {check} check with items")
    items = {}
    for item in entry["items"]:
        if not isinstance(item, dict) or not {"name", "status"} <= set(item):
            raise DatasheetError(f"the report's {check} check holds an item without name or status: {item}")
        items[item["name"]] = item
    return items


def margin(row, value):
    """Distance to the nearer limit in the row's unit, negative beyond it; None for a row only reported."""
    edges = []
    if "min" in row:
        edges.append(value - row["min"])
    if "max" in row:
        edges.append(row["max"] - value)
    return min(edges) if edges else None


def worst(row, values):
    """The printed value that signoff judges: the one nearest a limit or beyond it."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value to judge")
    if "min" in row or "max" in row:
        return min(values, key=lambda value: margin(row, value))
    return values[-1]


def source_of(row):
    """The source that the row's about text names in its closing parentheses."""
    match = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    if not match or not any(word in match.group(1).lower() for word in SOURCE_WORDS):
        raise DatasheetError(f"row {row['name']}: its about text does not say whether it comes from the model, "
                             "the schematic or the layout of the logic")
    return match.group(1)


def judge(row, corners, values, item):
    """One row at every corner it holds at: figure and margin at each corner, and its status. item is
    signoff's own judgement of the row in the report; a stretch row has none."""
    cells = {}
    for corner in row.get("corners", corners):
        printed = values.get(corner, [])
        if printed:
            value = worst(row, printed)
            cells[corner] = {"value": value, "least": min(printed), "greatest": max(printed),
                             "margin": margin(row, value)}
        else:
            cells[corner] = None
    missing = [corner for corner, cell in cells.items() if cell is None]
    missed = [corner for corner, cell in cells.items() if cell and cell["margin"] is not None and cell["margin"] < 0]
    limited = "min" in row or "max" in row
    pending = None if item is None else item.get("pending")
    name = row["name"]

    if row.get("stretch"):
        if missing:
            status = "stretch, no figure" if limited else "reported, no figure"
        else:
            status = "reported" if not limited else ("stretch, missed" if missed else "stretch, met")
    elif item is None:
        raise DatasheetError(f"the report holds no judgement of row {name}")
    elif missing and pending is None:
        raise DatasheetError(f"row {name} has no figure at {', '.join(missing)} and is not on the pending list "
                             f"(signoff: {item.get('text', item['status'])})")
    elif item["status"] == "pass" and (missing or missed):
        raise DatasheetError(f"signoff passed row {name}, but its values in the run miss at "
                             f"{', '.join(missing + missed)}")
    elif item["status"] != "pass" and not (missing or missed) and pending is None:
        raise DatasheetError(f"signoff did not pass row {name} ({item.get('text', '')}), but its values meet it")
    elif pending is not None:
        status = "unmet (pending)"
    else:
        status = "unmet" if missed else "met"
    return {"row": row, "cells": cells, "status": status, "pending": pending, "missed": missed, "missing": missing,
            "text": None if item is None else item.get("text", "")}


# text

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e5:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    else:
        return "reported"
    return f"{text} {unit}".strip()


def cell_text(row, cell):
    if cell is None:
        return "no figure"
    if cell["margin"] is None:
        if cell["least"] != cell["greatest"]:
            return f"{number(cell['least'])} to {number(cell['greatest'])}"
        return number(cell["value"])
    return f"{number(cell['value'])} ({number(cell['margin'])})"


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for line in [header] + body:
        for k, cell in enumerate(line):
            lines.append((("   * - " if k == 0 else "     - ") + str(cell)).rstrip())
    return lines + [""]


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def paragraph(text):
    return wrap(text) + [""]


def wrap(text, width=100, indent=""):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def rst_section(path, title):
    """The first list-table under a section heading of an rst document, as its lines."""
    lines = read_text(path).splitlines()
    for k in range(len(lines) - 1):
        if lines[k].strip() == title and re.fullmatch(r"-{3,}", lines[k + 1].strip()):
            break
    else:
        raise DatasheetError(f"{path} has no section {title}")
    start = next((n for n in range(k + 2, len(lines)) if lines[n].startswith(".. list-table::")), None)
    if start is None:
        raise DatasheetError(f"{path}: section {title} has no list-table")
    end = start + 1
    while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
        end += 1
    table = lines[start:end]
    while table and not table[-1].strip():
        table.pop()
    return table + [""]


def subckt_pins(path, name):
    lines = read_text(path).splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return pins
    raise DatasheetError(f"{path} has no subcircuit {name}")


def module_ports(path):
    """(name, direction, width) of every port of the module in a SystemVerilog file."""
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", read_text(path), re.MULTILINE)
    if not ports:
        raise DatasheetError(f"{path} declares no port")
    return [(name, direction, width or "") for direction, width, name in ports]


def pin_tables(root):
    pins = subckt_pins(root / "spice" / "heimux_analog.sp", "heimux_analog")
    described = [name for names, _, _ in ANALOG_PINS for name in names]
    if sorted(pins) != sorted(described):
        extra = sorted(set(pins) - set(described))
        gone = sorted(set(described) - set(pins))
        raise DatasheetError(f"pins of heimux_analog and their descriptions differ: undescribed {extra}, "
                             f"described but absent {gone}")
    analog = [[", ".join(names) if len(names) <= 4 else f"{names[0]} to {names[-1]}", direction, text]
              for names, direction, text in ANALOG_PINS]

    ports = module_ports(root / "rtl" / "heimux_logic.sv")
    described = [name for names, _ in LOGIC_PORTS for name in names]
    if sorted(name for name, _, _ in ports) != sorted(described):
        raise DatasheetError("ports of heimux_logic and their descriptions differ: "
                             f"{sorted(name for name, _, _ in ports)} against {sorted(described)}")
    kinds = {name: (direction, width) for name, direction, width in ports}
    logic = []
    for names, text in LOGIC_PORTS:
        shown = ", ".join(name + kinds[name][1] for name in names)
        directions = sorted({kinds[name][0].removesuffix("put") for name in names})
        logic.append([shown, ", ".join(directions), text])
    return analog, logic


def wireload_table(path):
    """The study's run sentence, and its rows as dicts of the table's columns."""
    text = read_text(path)
    run = re.search(r"the run of ``make wireload`` at commit (\w+) \(([^)]*)\),\s+(.+?UTC) to (.+?UTC)", text)
    if not run:
        raise DatasheetError(f"{path} does not name its run")
    lines = text.splitlines()
    rules = [k for k, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line.strip())]
    if len(rules) < 3:
        raise DatasheetError(f"{path} holds no table")
    spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]

    def cells(line):
        return [line[start:(spans[k + 1][0] if k + 1 < len(spans) else len(line))].strip()
                for k, (start, _) in enumerate(spans)]

    header = cells(lines[rules[0] + 1])
    expected = ["Row", "Corner", "Limit", "wl = 1", "wl = 2", "Margin 1", "Margin 2", "Kept", "Set by"]
    if header != expected:
        raise DatasheetError(f"{path}: table header {header} is not {expected}")
    found = []
    for line in lines[rules[1] + 1:rules[2]]:
        entry = dict(zip(header, cells(line)))
        for key in ("Margin 1", "Margin 2"):
            try:
                entry[key] = float(entry[key]) if entry[key] else None
            except ValueError:
                raise DatasheetError(f"{path}: margin '{entry[key]}' of {entry['Row']} is not a number") from None
        found.append(entry)
    if not found:
        raise DatasheetError(f"{path}: the table has no row")
    return {"commit": run.group(1), "tree": run.group(2), "started": run.group(3), "ended": run.group(4)}, found


# the run

def git(folder, *args):
    result = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def run_record(run):
    """Date of the run's report, and commit and tree state of the git checkout that holds the run folder."""
    folder = pathlib.Path(run).resolve()
    commit = git(folder, "rev-parse", "HEAD")
    if not commit:
        raise DatasheetError(f"{run} lies in no git checkout, so the commit of its run is unknown")
    # the report holds no date, so its file's time is taken
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    date = f"{stamp:%Y-%m-%d %H:%M} UTC"
    status = git(folder, "status", "--porcelain", "--untracked-files=no")
    tree = "unknown" if status is None else ("clean" if not status else "modified")
    return {"commit": commit, "date": date, "tree": tree}


def run_project(run):
    """The checkout whose signoff run made the folder: build/signoff/NAME lies three levels below it."""
    folder = pathlib.Path(run).resolve()
    project = folder.parents[2] if len(folder.parents) > 2 else folder
    if not (project / "signoff" / f"{folder.name}.toml").is_file():
        raise DatasheetError(f"{run} is not build/signoff/NAME of a checkout with signoff/{folder.name}.toml; "
                             "give the configuration")
    return project


def gather(run, root=ROOT, config=None):
    """Everything the datasheet prints. Figures, rows and pending items are those of the run and of the
    checkout that made it; pins, states and registers are those of the checkout at root."""
    run = pathlib.Path(run)
    name = run.resolve().name
    config = pathlib.Path(config) if config else run_project(run) / "signoff" / f"{name}.toml"
    report = read_report(run)
    values = read_values(run)
    table = read_table(run)
    rows, goals, corner_entries = config_rows(config)
    corners = [entry["name"] for entry in corner_entries]
    if not corners:
        raise DatasheetError(f"{config} and its includes name no corner")
    items = report_items(report, "spec")

    # the configuration read here must be the one the run judged
    judged = []
    for row in rows:
        if row.get("about", "") not in table:
            raise DatasheetError(f"row {row['name']} of {config} is not in the run's table: the configuration "
                                 "differs from the one the run used")
        entry = judge(row, corners, values.get(row["name"], {}), items.get(row["name"]))
        entry["source"] = source_of(row)
        judged.append(entry)
    unknown = sorted((set(values) | set(items)) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"the run holds rows that {config} does not have: {', '.join(unknown)}")

    logs = {}
    for bench in ("model", "noise", "loop", "line"):
        for corner in corners:
            folder = run / "spec" / bench / corner
            logs[bench, corner] = bench_log(run, bench, corner) if folder.is_dir() else None
    return {"run": run, "report": report, "record": run_record(run), "rows": judged, "goals": goals,
            "goal_items": report_items(report, "goals") if goals else {}, "corners": corner_entries,
            "corner_names": corners, "name": name, "logs": logs, "root": pathlib.Path(root), "config": config}


# model comparison

def printed(figures, corner, name):
    """Values a bench printed under a name at a corner, or None where the run printed none."""
    if figures.get(corner) is None:
        return None
    return figures[corner].get(name)


def figure_cell(values, pick, unit=""):
    if not values:
        return None
    if pick is None:
        low, high = min(values), max(values)
        text = number(low) if low == high else f"{number(low)} to {number(high)}"
    else:
        text = number(pick(values))
    return f"{text} {unit}".strip()


# name of the row, mode, bench, figure, how several values are shown, unit, corners (None for every corner)
COMPARISON = [
    ("Cold start to lock, worst of 32 starts", "adaptive", "model", "cold_lock_us", max, "µs", None),
    ("", "fixed narrow", "model", "cold_lock_narrow_us", max, "µs", None),
    ("Lock after a 3% reference step", "adaptive", "model", "settle_adaptive_us", max, "µs", None),
    ("", "fixed narrow", "model", "settle_narrow_us", max, "µs", None),
    ("", "ratio", "model", "lock_ratio", max, "", None),
    ("Closed-loop bandwidth", "1x", "model", "bw_narrow_mhz", None, "MHz", None),
    ("", "2x", "model", "bw_wide_mhz", None, "MHz", None),
    ("Closed-loop peaking", "1x", "model", "peaking_narrow_db", max, "dB", None),
    ("", "2x", "model", "peaking_wide_db", max, "dB", None),
    ("Jitter transfer peaking", "1x", "model", "jtf_peaking_db", max, "dB", None),
    ("Line memory of the injected edge", "", "model", "gamma", max, "", None),
    ("Random jitter, 10 kHz to 200 MHz", "1x", "noise", "jitter_ps", max, "ps rms", ["tt"]),
    ("", "2x", "noise", "jitter_wide_ps", max, "ps rms", ["tt"]),
]


def comparison(data):
    """Body of the comparison table and the names the run did not print, {name: [corners]}."""
    figures = {bench: {corner: None if data["logs"].get((bench, corner)) is None
                       else log_figures(data["logs"][(bench, corner)][1], data["logs"][(bench, corner)][0])
                       for corner in data["corner_names"]}
               for bench in ("model", "noise")}
    body, absent = [], {}
    for title, mode, bench, name, pick, unit, only in COMPARISON:
        line = [title, mode]
        for corner in data["corner_names"]:
            if only and corner not in only:
                line.append("")
                continue
            cell = figure_cell(printed(figures[bench], corner, name), pick, unit)
            if cell is None:
                absent.setdefault(name, []).append(corner)
            line.append(cell or "not in the run")
        body.append(line)
    return body, absent


# document

def run_paragraph(data):
    record, report = data["record"], data["report"]
    tree = {"clean": "a clean tree", "modified": "a tree with uncommitted changes"}.get(record["tree"],
                                                                                        "a tree of unknown state")
    text = (f"Every figure comes from one run of ``signoff run signoff/{data['name']}.toml``, whose report in "
            f"build/signoff/{data['name']} is dated {record['date']}, at commit {record['commit'][:12]} ({tree}). "
            f"Its verdict was SIGNOFF {report['verdict']}.")
    head = git(data["root"], "rev-parse", "HEAD")
    if head and head != record["commit"]:
        text += (f" This document was generated in a checkout at commit {head[:12]}, whose pins, states and "
                 "registers it describes, while the rows, limits and pending list are those of the run's commit.")
    return paragraph(text)


def corner_table(data):
    body = []
    for entry in data["corners"]:
        params = entry.get("params", {})
        passives = ", ".join(f"{key} {params[key]:g}" for key in ("rfac", "cfac") if key in params)
        body.append([entry["name"], entry.get("process", ""), f"{entry['vdd']:g} V", f"{entry['temp']:g} C",
                     passives or "", f"{params['wl']:g}" if "wl" in params else ""])
    return list_table(["Corner", "Process", "Supply", "Temperature", "Passives", "Wire load"], body)


def short_about(row):
    about = re.sub(r"\s*\([^()]*\)\s*$", "", row.get("about", "")).strip()
    return about.split(";")[0].strip()


def rows_table(data, judged):
    corners = data["corner_names"]
    body = []
    for entry in judged:
        row = entry["row"]
        bench = row["figure"].split(".")[0]
        cells = [cell_text(row, entry["cells"][corner]) if corner in entry["cells"] else "" for corner in corners]
        body.append([f"{row['name']}: {short_about(row)}", limit_text(row), *cells, entry["status"],
                     entry["source"], bench])
    return list_table(["Row", "Limit", *corners, "Status", "Source", "Bench"], body,
                      [28, 10] + [9] * len(corners) + [9, 16, 7])


def unmet_lines(judged):
    lines = []
    for entry in judged:
        row = entry["row"]
        if row.get("stretch") or entry["status"] == "met":
            continue
        found = [f"{number(cell['value'])} {row.get('unit', '')}".strip() + f" at {corner}"
                 for corner, cell in entry["cells"].items() if cell and corner in entry["missed"]]
        parts = []
        if found:
            parts.append(", ".join(found) + f" against {limit_text(row)}")
        if entry["missing"]:
            parts.append("no figure at " + ", ".join(entry["missing"]) + f" (signoff: {entry['text']})")
        if not parts:
            parts.append(f"met at every corner of this run ({limit_text(row)})")
        text = f"- {row['name']}: " + ", and ".join(parts)
        text += "." if entry["pending"] is None else ", on the pending list."
        lines += wrap(text, indent="  ")
    return lines


def row_value(data, name, corner):
    entry = next((entry for entry in data["rows"] if entry["row"]["name"] == name), None)
    if entry is None:
        return None
    cell = entry["cells"].get(corner)
    return None if cell is None else cell["value"]


def power_lines(data):
    analog = row_value(data, "power", "tt")
    logic = row_value(data, "logic_power", "tt")
    goal = next((goal for goal in data["goals"] if goal.get("figure") == "total_power_mw"), {})
    item = data["goal_items"].get("total_power_mw", {})
    judged = data["report"].get("figures", {}).get("total_power_mw")
    if isinstance(judged, dict):
        total = judged.get("value")
    else:
        total = analog + logic if analog is not None and logic is not None else None
    status = {"pass": "met"}.get(item.get("status"), "unmet")
    if item.get("pending") is not None:
        status = "unmet (pending)"

    def shown(value):
        return f"{number(value)} mW" if value is not None else "no figure"

    limit = f"at most {number(goal['max'])} mW" if "max" in goal else ""
    body = [["Analog macro, in lock at 3.2 GHz", shown(analog), "", "", "schematic, loop bench run B"],
            ["Logic at 400 MHz", shown(logic), "", "", "layout of the logic, flow bench"],
            ["Total", shown(total), limit, status if goal else "", "sum of the two"]]
    lines = list_table(["Part", "Power at tt", "Limit", "Status", "Source"], body)
    if total is None:
        lines += paragraph("The total has no figure, because this run gave no figure for "
                           + " or ".join(part for part, value in (("the analog macro", analog), ("the logic", logic))
                                         if value is None) + ".")
    return lines


def plot_caption(path, doc, caption):
    relative = os.path.relpath(path, pathlib.Path(doc).parent)
    return [f".. figure:: {relative}", "   :width: 100%", ""] + ["   " + line for line in wrap(caption, 96)] + [""]


def make_plots(data, folder, doc, staging=None):
    """Write every plot that the run holds data for into staging (or folder), and return {name: rst lines}
    that show it from folder, or a sentence where the run has no data for it."""
    from heimux import plots

    folder = pathlib.Path(folder)
    staging = pathlib.Path(staging or folder)
    staging.mkdir(parents=True, exist_ok=True)
    run = data["run"]
    made = {}

    curves, absent = {}, []
    for corner in data["corner_names"]:
        path = run / "spec" / "line" / corner / "tuning.txt"
        entry = data["logs"].get(("line", corner))
        if not path.is_file() or entry is None:
            absent.append(corner)
            continue
        figures = log_figures(entry[1], entry[0])
        window = [figures.get(name, [None])[-1] for name in ("vlo_v", "vhi_v")]
        if None in window:
            raise DatasheetError(f"{entry[0]} prints no vlo_v or vhi_v")
        curves[corner] = (read_tuning(path), tuple(window))
    if curves:
        plots.tuning(curves, staging / "tuning.png")
        made["tuning"] = plot_caption(folder / "tuning.png", doc,
                                      "Frequency of every band against VCTRL at " + ", ".join(curves)
                                      + " (schematic, line bench of the run above, spec/line/CORNER/tuning.txt). "
                                      "The shaded span is the window from VLO to VHI that the bias block makes, "
                                      "the dashed lines are 2.4 and 4.0 GHz and the dotted line 3.2 GHz.")
    if absent:
        made["tuning"] = made.get("tuning", []) + paragraph(
            "The line bench of this run wrote no sweep (tuning.txt) at " + ", ".join(absent)
            + ", so the tuning curves there are not plotted.")

    path = run / "spec" / "model" / "tt" / "cold_start_trace.csv"
    if path.is_file():
        plots.lock_model(read_trace(path), staging / "lock_model.png")
        made["lock_model"] = plot_caption(folder / "lock_model.png", doc,
                                          "Nominal cold start at tt in adaptive mode, VCTRL and the error at CK0 "
                                          "of each injected cycle, with the logic's states (model with the logic, "
                                          "model bench of the run above, spec/model/tt/cold_start_trace.csv).")
    else:
        made["lock_model"] = paragraph("The model bench of this run wrote no cold start trace "
                                       "(cold_start_trace.csv) at tt, so the model's lock transient is not plotted.")

    errors = {}
    for corner in data["corner_names"]:
        entry = data["logs"].get(("loop", corner))
        if entry is not None:
            found = loop_errors(entry[1], entry[0])
            if found:
                errors[corner] = found
    if errors:
        plots.lock_loop(errors, staging / "lock_loop.png")
        made["lock_loop"] = plot_caption(folder / "lock_loop.png", doc,
                                         "Error at CK0 in each tracked reference cycle of the transistor loop runs "
                                         "A (2x, mid trim code) and B (1x, the logic's trim code), each with a 20 ps "
                                         "reference phase step, at " + ", ".join(errors)
                                         + " (schematic, loop bench of the run above).")
    missing = [corner for corner in data["corner_names"] if corner not in errors]
    if missing:
        made["lock_loop"] = made.get("lock_loop", []) + paragraph(
            "The loop bench of this run printed no per-cycle errors at " + ", ".join(missing) + ".")

    path = run / "spec" / "noise" / "tt" / "jitter_spectrum.csv"
    if path.is_file():
        plots.phase_noise(*read_spectrum(path), staging / "phase_noise.png")
        made["phase_noise"] = plot_caption(folder / "phase_noise.png", doc,
                                           "Estimated phase noise at 3.2 GHz by source, narrow mode at tt, with the "
                                           "integration band of 10 kHz to 200 MHz shaded (estimate from the "
                                           "schematic's sensitivities and device noise through the model, noise "
                                           "bench of the run above, spec/noise/tt/jitter_spectrum.csv).")
    else:
        made["phase_noise"] = paragraph("The noise bench of this run wrote no phase-noise spectrum "
                                        "(jitter_spectrum.csv) at tt, so it is not plotted.")
    return made


def wireload_lines(root):
    path = pathlib.Path(root) / "doc" / "wireload.rst"
    run, entries = wireload_table(path)
    tree = "a clean tree" if run["tree"] == "a clean tree" else run["tree"]
    body, kept, without = [], 0, 0
    for entry in entries:
        if "(stretch)" in entry["Row"] or entry["Limit"] == "reported":
            continue
        first, second = entry["Margin 1"], entry["Margin 2"]
        if first is None or second is None:
            without += 1
            continue
        if second < 0 or (first > 0 and second < first / 2):
            limit = entry["Limit"].replace("<= ", "at most ").replace(">= ", "at least ")
            body.append([entry["Row"], entry["Corner"], limit, entry["wl = 1"], entry["wl = 2"],
                         number(first), number(second)])
        else:
            kept += 1
    lines = paragraph(
        "ASAP7 has no analog layout here, so the benches were run with every stated wire load doubled (wl = 2) "
        "beside the same benches at wl = 1, as a stand-in for extraction. The margins below come from the "
        f"Wire-load study, which was made by the run of ``make wireload`` at commit {run['commit']} ({tree}), "
        f"{run['started']} to {run['ended']}, and not by the run above. That study says how its commit differs "
        "from this release and gives every row at both loads.")
    lines += paragraph("The rows below miss their limit at wl = 2 or keep less than half their margin there. "
                       "A negative margin is a miss, and a starred figure was read from the bench's own log of "
                       "that run, as the study explains.")
    lines += list_table(["Row", "Corner", "Limit", "wl = 1", "wl = 2", "Margin at wl = 1", "Margin at wl = 2"], body)
    lines += paragraph(f"The other {kept} rows and corners with a limit keep at least half their margin at "
                       f"wl = 2, and {without} have no figure at one load or both in that study.")
    return lines


DESCRIPTION = (
    "Heimux is a multiplying delay-locked loop (MDLL) that clocks the write path and read-strobe timing of a DRAM "
    "PHY. It takes a 400 MHz reference, multiplies it by 8 to 3.2 GHz and delivers four quadrature phases, on "
    "ASAP7 FinFETs at 0.7 V. A reference edge is injected into a recirculating differential delay line once every "
    "eight line cycles, so the line's phase is reset every reference period and the loop is first order. A charge "
    "pump on one capacitor trims the line delay until the recirculated edge arrives together with the reference "
    "edge, and a 6-bit trim of the pump's up/down balance removes the static offset of the injected edge. The pump "
    "runs at twice its tracking current while the loop acquires, which is the adaptive bandwidth of the design.")

MODES = (
    "The MODE register selects the pump current. In adaptive mode (0, or 3) the pump runs at 2x in Acquire and, in "
    "Track, from the first OUTWIN flag until 16 cycles without one, and at 1x otherwise. In fixed narrow mode (1) it "
    "stays at 1x in every state and in fixed wide mode (2) at 2x. A write to MODE takes effect on the next cycle, "
    "and a write with bit 7 set restarts calibration.")

SOURCES = (
    "Each figure names its source. The model is the sampled loop model fitted at that corner from the block "
    "benches of the same run, with the RTL around it in cocotb where the logic acts. The schematic is a transistor "
    "simulation of the pre-layout netlists with stated wire loads, since no analog layout is extracted. The layout "
    "of the logic is the routed logic from the OpenROAD flow.")

RESULTS = (
    "Each corner's cell gives the figure that signoff judges (the value nearest a limit where a bench printed "
    "several) and, in parentheses, its margin, which is the distance to the nearer limit in the row's unit and is "
    "negative beyond it. A reported row with several values gives their range. A row on the pending list is shown "
    "as unmet whatever its figures, and a stretch row gates nothing. The logs of a figure are in "
    "spec/BENCH/CORNER under the run's folder.")


def document(data, plots_made):
    lines = ["Heimux datasheet", "================", ""]
    lines += paragraph("This file and its plots are generated by ``heimux/datasheet.py`` (``make datasheet``) from "
                       "one recorded sign-off run and are not edited by hand.")
    lines += run_paragraph(data)
    lines += corner_table(data)
    lines += paragraph(SOURCES)

    lines += heading("Description")
    lines += paragraph(DESCRIPTION)

    analog, logic = pin_tables(data["root"])
    lines += heading("Pins")
    lines += paragraph("The analog macro (heimux_analog) holds every analog block. Its digital inputs come from the "
                       "logic's flip-flops.")
    lines += list_table(["Pin", "Direction", "Function"], analog, [20, 10, 70])
    lines += paragraph("The logic (heimux_logic) runs on CKREF at 400 MHz and calibrates and watches the macro.")
    lines += list_table(["Port", "Direction", "Function"], logic, [30, 10, 60])

    logic_doc = data["root"] / "doc" / "logic.rst"
    lines += heading("Modes")
    lines += paragraph(MODES)
    lines += heading("States")
    lines += paragraph("The state code is read in STATUS[2:0]. Cycles are CKREF cycles.")
    lines += rst_section(logic_doc, "States")
    lines += heading("Registers")
    lines += paragraph("The registers are eight bits wide on the synchronous port of the logic. Every register "
                       "resets to 0 except the override codes (band 16, trim 32), and writes to read-only addresses "
                       "are ignored.")
    lines += rst_section(logic_doc, "Registers")

    limits = [entry for entry in data["rows"] if entry["row"]["file"] != data["config"].name]
    own = [entry for entry in data["rows"] if entry["row"]["file"] == data["config"].name]
    lines += heading("Results")
    lines += paragraph(RESULTS)
    lines += heading("Rows of the specification", "~")
    lines += rows_table(data, limits)
    lines += heading("Rows of the project", "~")
    lines += paragraph("The project holds each block figure that a later stage relies on to a row of its own.")
    lines += rows_table(data, own)
    lines += heading("Unmet rows", "~")
    unmet = unmet_lines(data["rows"])
    lines += (unmet + [""]) if unmet else paragraph("Every binding row is met at every corner.")
    lines += heading("Tuning", "~")
    lines += plots_made["tuning"]

    lines += heading("Power")
    lines += power_lines(data)

    body, absent = comparison(data)
    lines += heading("Adaptive against fixed narrow bandwidth")
    lines += paragraph(
        "The comparison comes from the model bench at each corner, which runs the RTL in cocotb around the model "
        "fitted at that corner. Each mode gets 32 cold starts, eight divider phases at each of four band "
        "positions with VCTRL starting at VLO, VMID or VHI, and the worst time to the end of Locked is given. "
        "The step case locks, moves the reference frequency by 3% and counts the time until the error stays "
        "within 1 ps. Bandwidth and peaking are taken at the 3.2 GHz point of every band that has one inside the "
        "window, and the range or the worst is given.")
    lines += list_table(["Figure", "Pump", *data["corner_names"]], body, [34, 16] + [16] * len(data["corner_names"]))
    if absent:
        lines += paragraph("The run printed no " + ", ".join(f"{name} at {', '.join(corners)}"
                                                              for name, corners in absent.items())
                           + ", so those cells read not in the run.")
    lines += paragraph(
        "Random jitter is an estimate, not a measurement. ngspice has no periodic noise analysis and its devices are "
        "silent in a transient, so the figure comes from the impulse sensitivity of the line's stages and the "
        "device noise of the schematic at its bias points, fed through the model's transfers, at tt only. "
        "In adaptive mode a locked loop runs at 1x, so its jitter is that of fixed narrow bandwidth, and the 2x "
        "figure is that of a loop held at wide bandwidth.")
    lines += plots_made["phase_noise"]
    lines += plots_made["lock_model"]
    lines += plots_made["lock_loop"]

    lines += heading("Wire loads")
    lines += wireload_lines(data["root"])
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="folder of a signoff run, e.g. build/signoff/heimux")
    parser.add_argument("--doc", required=True, help="document to write")
    parser.add_argument("--plots", required=True, help="folder of the plots")
    parser.add_argument("--config", help="the run's configuration, where the run folder is not in its checkout")
    args = parser.parse_args(argv)
    # plots are kept apart until the document is complete, so a failed run leaves doc/ as it was
    with tempfile.TemporaryDirectory() as staging:
        try:
            data = gather(args.run, config=args.config)
            text = document(data, make_plots(data, args.plots, args.doc, staging))
        except (DatasheetError, decks.DeckError, KeyError, ValueError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        pathlib.Path(args.plots).mkdir(parents=True, exist_ok=True)
        for made in sorted(pathlib.Path(staging).glob("*.png")):
            shutil.copyfile(made, pathlib.Path(args.plots) / made.name)
    pathlib.Path(args.doc).write_text(text)
    print(f"wrote {args.doc} from the run in {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
