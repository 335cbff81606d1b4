"""Writes doc/wireload.rst and doc/crossings.rst from the recorded runs of make wireload and make crossings, and the
table of the memory bench at the crossings from make crossings-memory."""

import argparse
import concurrent.futures
import csv
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

from heimux import characterise, decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "heimux.toml"

# the blocks that set each bench's figures
BLOCKS = {
    "line": "delay line (dcell, injmux, tapbuf)",
    "quad": "delay line and qbuf",
    "duty": "qbuf behind the delay line",
    "model": "loop model, from the block benches",
    "loop": "closed loop on transistors",
}

CROSSINGS = [
    ("ss_cold", "ss at -40 C", "ss", ["temp=-40"]),
    ("ff_hot_low", "ff at 125 C and 0.665 V", "ff", ["temp=125", "vdd=0.665"]),
    ("ss_fast_passives", "ss with rfac and cfac at 0.8", "ss", ["rfac=0.8", "cfac=0.8"]),
    ("ff_slow_passives", "ff with rfac and cfac at 1.2", "ff", ["rfac=1.2", "cfac=1.2"]),
]

# the crossings of passives against transistors, where the switched-capacitor bias moves the pump
# current with cfac by design; the loop model runs there as well
MODEL_CROSSINGS = ["ss_fast_passives", "ff_slow_passives"]

# the memory bench at every end of supply, temperature and passives, for each process
MEMORY_PROCESSES = ("tt", "ss", "ff")
MEMORY_SUPPLIES = (0.665, 0.735)
MEMORY_TEMPERATURES = (-40, 125)
MEMORY_PASSIVES = (0.8, 1.2)
MEMORY_FIGURES = ("gamma", "mux_slope", "line_offset_ps", "memory_kvco_ghz_per_v", "memory_band", "memory_vctrl_v",
                  "memory_devices_points")

# every bench with corners, and the loop
WIRELOAD_BENCHES = ["line", "dcell", "injmux", "refbuf", "qbuf", "div8", "pfd", "phsampler", "cpump", "bias",
                    "vcwin", "quad", "duty", "model", "loop"]
# each block's shortest bench; the receiver and tapbuf have none of their own, and lfilt is one capacitor
BLOCK_BENCHES = ["line", "dcell", "injmux", "refbuf", "qbuf", "div8", "pfd", "phsampler", "cpump", "bias",
                 "vcwin"]


class StudyError(RuntimeError):
    pass


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its included files, in order."""
    found = []

    def read(path):
        data = tomllib.loads(path.read_text())
        for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(ROOT / name)
        found.extend(data.get("spec", []))

    read(config)
    return found


def deck_figure(row):
    """(deck, figure) of a row that the model bench prints for one of the decks it runs (characterise.ROW_DECKS),
    or None."""
    bench, name = row["figure"].split(".", 1)
    if bench == "model":
        for deck in characterise.ROW_DECKS:
            if name.startswith(deck + "_"):
                return deck, name[len(deck) + 1:]
    return None


def bench_of(row):
    """The bench that simulates a row's block: for a row that the model bench prints from a block deck, that deck's."""
    found = deck_figure(row)
    return found[0] if found else row["figure"].split(".")[0]


def deck_values(folder, row):
    """A deck row's values as the deck's own bench printed them in one block run, where no row reads that bench."""
    deck, name = deck_figure(row)
    logs = sorted((pathlib.Path(folder) / "sim" / "spec" / deck).glob("*/run.log"))
    return [(None, {}, value, "log") for log in logs for value in printed_values(log.read_text(errors="replace"), name)]


def printed_values(text, name):
    """Every number that a log printed under name, as 'name = number'."""
    found = []
    for match in map(decks.FIGURE.match, text.splitlines()):
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                continue
    return found


def parse_where(where):
    words = where.split()
    return words[0], dict(word.split("=", 1) for word in words[1:])


def record_run(folder, command):
    """Run one signoff sim into folder/sim, keeping its log and a record of the run beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    started = datetime.datetime.now(datetime.timezone.utc)
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command + ["--out", str(folder / "sim")], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    ended = datetime.datetime.now(datetime.timezone.utc)
    lines = [f"commit: {commit or 'unknown'}", f"tree: {'clean' if not dirty.strip() else 'modified'}",
             f"command: {' '.join(command)}", f"started: {started:%Y-%m-%d %H:%M} UTC",
             f"ended: {ended:%Y-%m-%d %H:%M} UTC", f"status: {status}"]
    (folder / "run.txt").write_text("\n".join(lines) + "\n")
    return status


def run_wireload(folder):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *WIRELOAD_BENCHES, "--corner", "tt,ss,ff",
               "--at", "wl=1,2", "-j", "8"]
    record_run(folder, command)


def model_folder(name):
    return f"{name}_model"


def crossing_command(name, benches, jobs):
    corner, settings = next((corner, settings) for key, _, corner, settings in CROSSINGS if key == name)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", corner, "-j", str(jobs)]
    for setting in settings:
        command += ["--at", setting]
    return command


def run_crossings(folder):
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        list(pool.map(lambda name: record_run(folder / name, crossing_command(name, BLOCK_BENCHES, 2)),
                      [name for name, *_ in CROSSINGS]))

    run_memory_crossings(folder / "memory")

    # the model bench starts up to three ngspice runs of its own, so it waits for the block benches
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(MODEL_CROSSINGS)) as pool:
        list(pool.map(lambda name: record_run(folder / model_folder(name), crossing_command(name, ["model"], 1)),
                      MODEL_CROSSINGS))


def memory_crossings():
    """(name, process, supply, temperature, passives) of every crossing of the memory study."""
    found = []
    for process in MEMORY_PROCESSES:
        for vdd in MEMORY_SUPPLIES:
            for temp in MEMORY_TEMPERATURES:
                for passives in MEMORY_PASSIVES:
                    found.append((f"{process}_{vdd:g}v_{temp}c_{passives:g}", process, vdd, temp, passives))
    return found


def memory_command(process, vdd, temp, passives):
    # the bench makes one ngspice run at a time, so three crossings side by side hold three processes
    return ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "memory", "--corner", process, "-j", "1",
            "--at", f"vdd={vdd:g}", "--at", f"temp={temp}", "--at", f"rfac={passives:g}", "--at", f"cfac={passives:g}"]


def run_memory_crossings(folder, jobs=3):
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda crossing: record_run(folder / crossing[0], memory_command(*crossing[1:])),
                      memory_crossings()))


def memory_figures(folder):
    """The memory bench's figures as its own log printed them in one run, or {} where it printed none."""
    logs = sorted((pathlib.Path(folder) / "sim" / "spec" / "memory").glob("*/command.log"))
    if len(logs) > 1:
        raise StudyError(f"{folder} holds {len(logs)} runs of the memory bench, expected one")
    if not logs:
        return {}
    found = decks.figures(logs[0].read_text(errors="replace"), source=str(logs[0]))
    return {name: found[name] for name in MEMORY_FIGURES if name in found}


def memory_rows(folder):
    """The table of the memory study's runs in folder, and a sentence on each run that printed nothing."""
    folder = pathlib.Path(folder)
    body, absent, worst = [], [], None
    for name, process, vdd, temp, passives in memory_crossings():
        read_run(folder / name)
        figures = memory_figures(folder / name)
        cells = [name, process, f"{vdd:g}", f"{temp}", f"{passives:g}"]
        if set(MEMORY_FIGURES) - set(figures):
            absent.append(name)
            body.append(cells + ["none"] * 6)
            continue
        if worst is None or figures["gamma"] > worst[1]:
            worst = (name, figures["gamma"])
        body.append(cells + [number(figures["gamma"]), number(figures["mux_slope"]), number(figures["line_offset_ps"]),
                             number(figures["memory_kvco_ghz_per_v"]), f"{figures['memory_band']:g}",
                             number(figures["memory_vctrl_v"])])
    lines = table(["Crossing", "Process", "VDD (V)", "Temp (C)", "Passives", "gamma", "Mux slope", "Line offset (ps)",
                   "Line gain (GHz/V)", "Band", "VCTRL (V)"], body)
    if worst:
        lines += ["", f"The largest gamma is {number(worst[1])}, at {worst[0]}."]
    if absent:
        lines += ["", "These crossings printed no memory figures: " + ", ".join(absent) + ". The runs' logs say:", ""]
        for name in absent:
            lines += [f"- {name}: ``{line}``" for line in failures(folder / name)]
    return lines


def memory_text(folder, target):
    record = combined([read_run(pathlib.Path(folder) / name) for name, *_ in memory_crossings()])
    return ["The memory bench was run at every end of supply, temperature and passives (rfac and cfac",
            f"together) for each process, in {run_text(record, target)}. gamma is the share of",
            "a ring edge's lateness at mux A that the line carries into the next cycle, and the line's gain",
            "is taken at the lock band and VCTRL that the line bench found in the same run. Every figure is",
            "from the schematic.", ""] + memory_rows(folder)


def memory_study(folder):
    lines = ["Line memory at the crossings", "============================", ""] + memory_text(folder, "crossings-memory")
    return "\n".join(lines) + "\n"


def read_values(folder):
    path = pathlib.Path(folder) / "sim" / "spec" / "values.csv"
    if not path.exists():
        raise StudyError(f"{path} is missing: the run did not finish")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            corner, params = parse_where(line["where"])
            values.setdefault(line["row"], []).append((corner, params, float(line["value"]), line["netlist"]))
    return values


def read_run(folder):
    """The run's own record: commit, tree state, command, start and end, exit status."""
    path = pathlib.Path(folder) / "run.txt"
    if not path.exists():
        raise StudyError(f"{path} is missing: the run was not made by its make target")
    record = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(": ")
        record[key.strip()] = value.strip()
    for key in ("commit", "tree", "command", "started", "ended", "status"):
        if key not in record:
            raise StudyError(f"{path} has no {key}")
    return record


def failures(folder):
    """Lines of the run's log that say a bench gave no figure."""
    path = pathlib.Path(folder) / "sim.log"
    if not path.exists():
        raise StudyError(f"{path} is missing")
    return [line.strip() for line in path.read_text().splitlines()
            if re.search(r"exited with|not measured|gave no value|timed out|failed|\berror:", line, re.IGNORECASE)
            and not line.startswith("row ")]


def logged_figure(folder, row, where):
    """A row's figure as its bench printed it in one run's own log, the worst of the values printed.

    signoff gives a row no value where any run of it failed, so the runs that did finish are read here.
    """
    bench, name = row["figure"].split(".", 1)
    run = pathlib.Path(folder) / "sim" / "spec" / bench / where
    for log in ("command.log", "run.log"):
        if (run / log).exists():
            text = (run / log).read_text(errors="replace")
            break
    else:
        return None
    found = printed_values(text, name)
    return worst(row, found) if found else None


def worst(row, values):
    """The value nearest a limit or beyond it, as signoff judges every value printed under a name; the
    last one for a row that is only reported."""
    if "min" in row or "max" in row:
        return min(values, key=lambda value: margin(row, value))
    return values[-1]


def margin(row, value):
    """Distance to the nearer limit, or None for a row that is only reported."""
    edges = []
    if "min" in row:
        edges.append(value - row["min"])
    if "max" in row:
        edges.append(row["max"] - value)
    return min(edges) if edges else None


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f">= {row['min']:g}"
    elif "max" in row:
        text = f"<= {row['max']:g}"
    else:
        return "reported"
    return f"{text} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def shown(figure):
    """A figure of the table, starred where it was read from the run's own log."""
    value, source = figure
    return number(value) + ("*" if source == "log" else "")


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def section(title, items, empty):
    return ["", title, "-" * len(title), ""] + (items or [empty])


def combined(records):
    """One record for runs that must share a commit: the earliest start, the latest end, the worst status."""
    commits = {record["commit"] for record in records}
    if len(commits) != 1:
        raise StudyError("the runs come from different commits: " + ", ".join(sorted(commits)))
    statuses = [int(record["status"]) for record in records]
    return {"commit": commits.pop(),
            "tree": "clean" if all(record["tree"] == "clean" for record in records) else "modified",
            "started": min(record["started"] for record in records),
            "ended": max(record["ended"] for record in records),
            "status": str(max(statuses, key=lambda status: (status != 0, abs(status))))}


def run_text(record, target):
    state = "a clean tree" if record["tree"] == "clean" else "a tree with uncommitted changes"
    return (f"the run of ``make {target}`` at commit {record['commit'][:12]} ({state}), "
            f"{record['started']} to {record['ended']}, exit status {record['status']}")


def wireload(folder, note=None):
    record = read_run(folder)
    values = read_values(folder)
    corners = ["tt", "ss", "ff"]
    body, missed, missed_one, halved, absent = [], [], [], [], []
    for row in rows():
        bench = bench_of(row)
        found = values.get(row["name"], [])
        for corner in row.get("corners", corners):
            printed = {}
            for where, params, value, netlist in found:
                if where == corner and set(params) == {"wl"}:
                    printed.setdefault(float(params["wl"]), []).append((value, netlist))
            pair = {wl: (worst(row, [v for v, _ in figures]), figures[0][1]) for wl, figures in printed.items()}
            if not pair and bench == "logic":
                continue
            for wl in (1.0, 2.0):
                if wl not in pair:
                    value = logged_figure(folder, row, f"{corner}_wl_{wl:.1f}")
                    if value is not None:
                        pair[wl] = (value, "log")
            one, two = pair.get(1.0), pair.get(2.0)
            if one is None or two is None:
                absent.append(f"{row['name']} at {corner}")
                body.append([row["name"], corner, limit_text(row), shown(one) if one else "none",
                             shown(two) if two else "none", "", "", "", BLOCKS.get(bench, bench)])
                continue
            m1, m2 = margin(row, one[0]), margin(row, two[0])
            mark = " (stretch)" if row.get("stretch") else ""
            if m1 is None:
                body.append([row["name"] + mark, corner, limit_text(row), shown(one), shown(two),
                             "", "", "", BLOCKS.get(bench, bench)])
                continue
            kept = f"{100 * m2 / m1:.0f}%" if m1 > 0 else ""
            body.append([row["name"] + mark, corner, limit_text(row), shown(one), shown(two),
                         number(m1), number(m2), kept, BLOCKS.get(bench, bench)])
            if row.get("stretch"):
                continue
            if m1 < 0:
                missed_one.append((row, corner, one[0], two[0], bench))
            if m2 < 0:
                missed.append((row, corner, one[0], two[0], bench))
            elif m1 > 0 and m2 < m1 / 2:
                halved.append((row, corner, m1, m2, bench))

    lines = ["Wire-load study", "===============", "",
             "This file is generated by ``heimux/studies.py`` (``make wireload``) and is not edited by hand.", "",
             "ASAP7 has no analog layout here, so every bench and the closed loop were run with every stated",
             "wire load doubled (wl = 2) beside the same benches at wl = 1, at tt, ss and ff, in one",
             f"run: {run_text(record, 'wireload')}. The command was ``{record['command']}``. Each figure",
             "comes from the schematic, the model or the transistor loop as its row says, and random jitter is",
             "not part of the study.", "",
             "Margin is the distance to the nearer limit, in the row's unit, and a negative margin is a miss.",
             "Kept is the margin at wl = 2 as a share of the margin at wl = 1. A starred figure was read from",
             "the bench's own log of that run, because signoff gives a row no value where another run of the",
             "same row failed, and it is the worst of the values that the run printed for the row.", ""]
    if note:
        lines += ["The design of that commit differs from the release that carries this file:", ""]
        lines += note.strip().splitlines() + [""]
    lines += table(["Row", "Corner", "Limit", "wl = 1", "wl = 2", "Margin 1", "Margin 2", "Kept", "Set by"], body)
    lines += section("Missed at wl = 1",
                     [f"- {row['name']} at {corner}: {number(one)} against {limit_text(row)}, set by the "
                      f"{BLOCKS.get(bench, bench)}." for row, corner, one, two, bench in missed_one],
                     "Every row with a figure at both loads meets its limit at wl = 1.")
    lines += section("Missed at wl = 2",
                     [f"- {row['name']} at {corner}: {number(one)} at wl = 1 and {number(two)} at wl = 2 "
                      f"against {limit_text(row)}, set by the {BLOCKS.get(bench, bench)}."
                      for row, corner, one, two, bench in missed],
                     "Every row with a figure at both loads meets its limit at wl = 2.")
    lines += section("More than half the margin lost",
                     [f"- {row['name']} at {corner}: margin {number(m1)} at wl = 1 and {number(m2)} at "
                      f"wl = 2, set by the {BLOCKS.get(bench, bench)}." for row, corner, m1, m2, bench in halved],
                     "No row that meets its limit at wl = 2 lost more than half its margin.")
    absent_text = []
    if absent:
        absent_text = ["These rows have no figure at one load or both: " + ", ".join(absent) + ".", "",
                       "The run's log says:", ""] + [f"- ``{line}``" for line in failures(folder)]
    lines += section("Without a figure", absent_text, "Every row has a figure at both loads.")
    return "\n".join(lines) + "\n"


def crossings(folder, note=None):
    folder = pathlib.Path(folder)
    records, values = {}, {}
    for name, *_ in CROSSINGS:
        records[name] = read_run(folder / name)
        values[name] = read_values(folder / name)
    model_records, model_values = {}, {}
    for name in MODEL_CROSSINGS:
        model_records[name] = read_run(folder / model_folder(name))
        model_values[name] = read_values(folder / model_folder(name))
    record = combined(list(records.values()) + list(model_records.values()))

    benches = set(BLOCK_BENCHES) | {"model"}
    body, missed, absent = [], [], []
    bases = {corner for _, _, corner, _ in CROSSINGS}
    # the loop's rows after the blocks
    for row in sorted(rows(), key=lambda row: bench_of(row) == "model"):
        bench = bench_of(row)
        if bench not in benches or not bases & set(row.get("corners", bases)):
            continue
        cells = []
        for name, _, corner, _ in CROSSINGS:
            if corner not in row.get("corners", [corner]) or (bench == "model" and name not in MODEL_CROSSINGS):
                cells.append("")
                continue
            found = (model_values if bench == "model" else values)[name].get(row["name"], [])
            if not found and deck_figure(row):
                found = deck_values(folder / name, row)
            if not found:
                cells.append("none")
                absent.append(f"{row['name']} ({name})")
                continue
            value = worst(row, [v for _, _, v, _ in found])
            if margin(row, value) is not None and margin(row, value) < 0 and not row.get("stretch"):
                cells.append(f"{number(value)} missed")
                missed.append((row, name, value))
            else:
                cells.append(number(value))
        mark = " (stretch)" if row.get("stretch") else ""
        body.append([row["name"] + mark, limit_text(row)] + cells)

    texts = {name: text for name, text, *_ in CROSSINGS}
    lines = ["Crossings", "=========", "",
             "This file is generated by ``heimux/studies.py`` (``make crossings``) and is not edited by hand.", "",
             "Each block's shortest bench was run once at the crossings of process, supply, temperature and",
             "passives that the specification's ranges allow, beyond the tt, ss and ff corners that CI runs.",
             "The switched-capacitor bias sets the pump current in proportion to cfac, so at the two crossings",
             "of passives against transistors the pump current leaves its row by design and the loop gain",
             "follows the ratio of pump current to filter capacitance. The model bench was run at those two",
             "crossings as well, after the block benches, to show what this does to the rows of the loop.",
             f"The figures come from {run_text(record, 'crossings')}, one signoff sim for each crossing and",
             "one for each model run:", ""]
    lines += [f"- {name}, {text}: ``{records[name]['command']}``" for name, text, *_ in CROSSINGS]
    lines += [f"- {name}, the model bench: ``{model_records[name]['command']}``" for name in MODEL_CROSSINGS]
    lines += ["", "Every figure of a block bench is from the schematic. Every figure of the model bench is from",
              "the loop model fitted at that crossing from the block benches that its own run made, with the",
              "logic around it for the cold starts and lock times.", ""]
    if note:
        lines += ["The design of that commit differs from the release that carries this file:", ""]
        lines += note.strip().splitlines() + [""]
    lines += table(["Row", "Limit"] + [name for name, *_ in CROSSINGS], body)
    lines += section("Missed at a crossing",
                     [f"- {row['name']} at {texts[name]}: {number(value)} against {limit_text(row)}."
                      for row, name, value in missed],
                     "Every row with a figure meets its limit at every crossing.")
    logged = []
    for name, *_ in CROSSINGS:
        logged += [f"- {name}: ``{line}``" for line in failures(folder / name)]
    for name in MODEL_CROSSINGS:
        logged += [f"- {name}, model: ``{line}``" for line in failures(folder / model_folder(name))]
    absent_text = []
    if absent:
        absent_text = ["These rows have no figure: " + ", ".join(absent) + ". The runs' logs say:", ""] + logged
    lines += section("Without a figure", absent_text, "Every row has a figure at every crossing.")
    memory = folder / "memory"
    lines += section("Line memory", memory_text(memory, "crossings") if memory.exists() else [],
                     "The memory bench was not run in the study that this file records.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["wireload", "crossings", "crossings-memory"])
    parser.add_argument("--run", required=True, help="folder of the recorded run")
    parser.add_argument("--doc", required=True, help="document to write")
    parser.add_argument("--recorded", action="store_true", help="write the document from the run already there")
    parser.add_argument("--note", help="a file of sentences on how the run's commit differs from the release")
    args = parser.parse_args()
    runs = {"wireload": run_wireload, "crossings": run_crossings, "crossings-memory": run_memory_crossings}
    if not args.recorded:
        runs[args.study](args.run)
    try:
        note = pathlib.Path(args.note).read_text() if args.note else None
        if args.study == "crossings-memory":
            text = memory_study(args.run)
        else:
            text = wireload(args.run, note) if args.study == "wireload" else crossings(args.run, note)
    except (StudyError, KeyError, ValueError, decks.DeckError, tomllib.TOMLDecodeError) as error:
        print(f"studies: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.doc).write_text(text)
    print(f"wrote {args.doc} from the run in {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
