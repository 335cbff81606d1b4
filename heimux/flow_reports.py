import re

from .bench import fail

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Sections of the flow's own timing report by name. The report is written by flow/timing.tcl,
    and one without its closing section was cut short."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                fail(f"section '{name}' appears twice in the timing report")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        fail("the timing report has no closing section (cut short)")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(found, name):
    if name not in found:
        fail(f"the timing report has no section '{name}'")
    return found[name]


def path_slack(text):
    """Worst slack in ps of the paths that report_checks printed, one for each path group (the clock's
    own paths, and the recovery or removal paths of the reset)."""
    if "No paths found" in text:
        fail("no constrained path was found")
    lines = [line for line in text.splitlines() if re.search(r"\bslack \(", line)]
    slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.MULTILINE)
    starts = re.findall(r"^Startpoint: \S", text, re.MULTILINE)
    if not slacks or len(slacks) != len(lines) or len(slacks) != len(starts):
        fail(f"expected one path slack for each path, found {len(slacks)} readable slacks in {len(lines)} slack "
             f"lines for {len(starts)} paths")
    return min(float(value) for value in slacks)


def worst(values):
    """The corner and value of the smallest of a {corner: value} map."""
    if not values:
        fail("no corner to compare")
    corner = min(values, key=lambda key: values[key])
    return corner, values[corner]


def total_power_w(text):
    """Total power in W from the Total row of report_power."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        fail(f"expected one Total row in the power report, found {len(rows)}")
    fields = rows[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        fail(f"unreadable Total row in the power report: {' '.join(fields)}")
    try:
        internal, switching, leakage, total = (float(value) for value in fields[1:5])
    except ValueError:
        fail(f"unreadable Total row in the power report: {' '.join(fields)}")
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        fail(f"the power report's total {total:g} W is not the sum of its parts")
    return total


def route_violations(log):
    """Detailed-route violations after the last routing pass, and antenna net violations of the
    final check, from the detailed-route log."""
    if not re.search(r"^Elapsed time: ", log, re.MULTILINE):
        fail("the detailed-route log has no closing line (cut short)")
    done = [match.end() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", log)]
    if not done:
        fail("the detailed-route log does not show routing complete")
    routed = log[:done[-1]]
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", routed)
    if not counts:
        fail("the detailed-route log gives no violation count")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log[done[-1]:])
    if not antenna:
        fail("the detailed-route log has no antenna check after routing")
    return int(counts[-1]), int(antenna[-1])


def cell_usage(log):
    """{cell type: (count, area in um2)} from report_cell_usage in the final report's log."""
    start = log.find("Cell type report:")
    if start < 0:
        fail("the final report's log has no cell usage")
    usage = {}
    for line in log[start:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", line)
        if not match:
            break
        usage[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in usage:
        fail("the cell usage in the final report's log has no Total row")
    count = sum(number for name, (number, _) in usage.items() if name != "Total")
    if count != usage["Total"][0]:
        fail("the cell usage rows do not add up to its Total (cut short)")
    return usage


def logic_cells(usage):
    """Cells of the design less fill and tap cells."""
    physical = sum(usage.get(name, (0, 0.0))[0] for name in ("Fill cell", "Tap cell"))
    return usage["Total"][0] - physical


def design_area(log):
    """Design area in um2 and utilisation in percent from the final report's log."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", log, re.MULTILINE)
    if not found:
        fail("the final report's log has no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def derates(sdc):
    """Early and late derates that apply to every cell and net, from the SDC that the flow wrote."""
    found = {}
    for kind, value in re.findall(rf"^set_timing_derate -(early|late) ({NUMBER})\s*$", sdc, re.MULTILINE):
        if kind in found:
            fail(f"two global {kind} derates in the SDC")
        found[kind] = float(value)
    if set(found) != {"early", "late"}:
        fail("the SDC lacks a global early or late derate")
    return found["early"], found["late"]


def clock_period(sdc, clock):
    """Period of one clock in the SDC's time unit."""
    periods = re.findall(rf"^create_clock -name {re.escape(clock)} -period ({NUMBER}) ", sdc, re.MULTILINE)
    if len(periods) != 1:
        fail(f"expected one clock {clock} in the SDC, found {len(periods)}")
    return float(periods[0])
