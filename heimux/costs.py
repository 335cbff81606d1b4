"""The cost of every bench run of one signoff run, from the run's own logs, as a table for the README.

Each bench run leaves in its folder the command line that started it (run.log.cmd or command.log.cmd),
written when it got a core, and its log, written until it ended; the log's last cost_core_s line is the
CPU time of its simulators and scripts. Planted faults rerun their benches in faults/NAME/run/spec."""

import argparse
import datetime
import pathlib
import re
import sys

COST = re.compile(r"^cost_core_s = ([0-9.]+)\s*$", re.MULTILINE)
BEGIN = "<!-- cost table: begin -->"
END = "<!-- cost table: end -->"


class CostError(RuntimeError):
    pass


def bench_runs(run):
    """[(part, bench, corner, folder)] of every bench run under a signoff run folder."""
    run = pathlib.Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise CostError(f"{run} holds no spec folder, so it is not a signoff run")
    found = [("spec", bench.name, corner.name, corner) for bench in sorted(spec.iterdir()) if bench.is_dir()
             for corner in sorted(bench.iterdir()) if corner.is_dir()]
    for fault in sorted((run / "faults").glob("*/run/spec")):
        name = fault.parent.parent.name
        found += [(f"fault {name}", bench.name, corner.name, corner) for bench in sorted(fault.iterdir())
                  if bench.is_dir() for corner in sorted(bench.iterdir()) if corner.is_dir()]
    if not found:
        raise CostError(f"{run} holds no bench run")
    return found


def one(folder):
    """(start, end, core-seconds) of one bench run; the cost is None where the log has no cost line, because
    the run failed or was stopped."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.is_file():
            break
    else:
        raise CostError(f"{folder} holds no log of a bench run")
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        raise CostError(f"{folder} has no record of when its run started")
    costs = COST.findall(log.read_text(errors="replace"))
    return started.stat().st_mtime, log.stat().st_mtime, float(costs[-1]) if costs else None


def table(run):
    """Rows of (part, bench, corner, start s, end s, core-seconds), in the order the runs started, with
    times from the start of the first one."""
    rows = [(part, bench, corner, *one(folder)) for part, bench, corner, folder in bench_runs(run)]
    origin = min(row[3] for row in rows)
    rows = [(part, bench, corner, start - origin, end - origin, cost) for part, bench, corner, start, end, cost in rows]
    return sorted(rows, key=lambda row: (row[3], row[0], row[1], row[2]))


def markdown(rows, source):
    lines = [f"Written by `python3 -m heimux.costs` from {source}. Start and end are seconds from the first bench "
             "run's start; the cost is the CPU time of the run's simulators and scripts, in core-seconds.", "",
             "| Part | Bench | Corner | Start, s | End, s | Cost, core-s |", "|---|---|---|---|---|---|"]
    lines += [f"| {part} | {bench} | {corner} | {start:.0f} | {end:.0f} | "
              f"{'no cost line: the run did not end' if cost is None else f'{cost:.0f}'} |"
              for part, bench, corner, start, end, cost in rows]
    total = sum(row[5] for row in rows if row[5] is not None)
    spec = sum(row[5] for row in rows if row[0] == "spec" and row[5] is not None)
    lines += ["", f"Total {total:.0f} core-seconds ({spec:.0f} in the spec check), over {max(row[4] for row in rows):.0f} s."]
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CostError("the README has no single cost table section between its markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/heimux")
    parser.add_argument("--readme", help="write the table into this README between its markers")
    parser.add_argument("--source", default="the run folder named by --run")
    args = parser.parse_args(argv)
    try:
        rows = table(args.run)
        section = markdown(rows, args.source)
        unended = [f"{row[1]} at {row[2]} ({row[0]})" for row in rows if row[5] is None]
        if args.readme:
            path = pathlib.Path(args.readme)
            path.write_text(replace_section(path.read_text(), section))
        else:
            print(section)
        if unended:
            raise CostError(f"{len(unended)} runs have no cost line: {', '.join(unended)}")
    except CostError as error:
        print(f"cost table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
