#!/usr/bin/env python3
"""Line memory of the injected edge at one corner (signoff command bench "memory")."""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import bench, characterise, decks, netlist, ngspice  # noqa: E402
from heimux import measure as timing  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
N_DIV = 8
T_LINE = T_REF / N_DIV
EDGE = 30e-12
MAX_STEP = 1.5e-12

# run timing
# ALIGN falls while REF is still low, so the first REF edge releases the divider and starts the ring.
# Comparison 1 lets the ring leave its parked state, the step comes at comparison 2, and comparison 3
# shows what the line carried over.
ALIGN_OFF = 0.15e-9
RELEASE = 0.45e-9
STEP_COMPARISON = 2
COMPARISONS = 3
TAIL = 0.1e-9

# REF is moved this far either way from the step on. Two runs keep the bench near 8 million
# device-points at ff, where a third run at zero shift took it to 12 million.
SHIFT = 5e-12
SHIFTS = (-SHIFT, SHIFT)
# the step must move the skew at mux A by the shift to this share, or the runs measured something else
SHIFT_TOLERANCE = 0.1

# blocks of the macro kept in the runs: the ring, what loads T4 and REFP, and what makes SEL
# The pump, pfd, sampler, window comparator, bias and filter are left out, with VCTRL held by a source, so
# the receivers drive only their wires.
KEPT = {"refbuf", "dline", "injmux", "receiver", "qbuf", "div8"}
CONTROLS = ["BAND0", "BAND1", "BAND2", "BAND3", "BAND4", "INJ_EN", "ALIGN"]
PHY_LOADS = ["CK0", "CK90", "CK180", "CK270"]

# single-ended nodes read at half the supply, rising edges
EDGES = {"ref": "v(xdut.refp)", "ring": "v(xdut.t4n)", "mux": "v(xdut.xline.ap)", "ck0": "v(ck0)"}

BenchError = bench.BenchError
fail = bench.fail


# deck

def line_subckt():
    """heimux_analog cut down to KEPT, with the same instance and net names. Returns the subcircuit's
    lines and its ports, which are those of heimux_analog that the kept blocks use."""
    text = (ROOT / "spice" / "heimux_analog.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.split() and not line.lstrip().startswith("*")]
    ports = next(words[2:] for words in lines if words[0].lower() == ".subckt")
    kept = [words for words in lines if words[0].lower().startswith("x") and words[-1].lower() in KEPT]
    if {words[-1].lower() for words in kept} != KEPT:
        fail(f"heimux_analog lacks one of {', '.join(sorted(KEPT))}")
    used = {net.upper() for words in kept for net in words[1:-1]}
    ports = [port for port in ports if port.upper() in used]
    body = [" ".join(words) for words in kept]
    body += [" ".join(words) for words in lines if words[0].lower().startswith("c") and words[1].upper() in used]
    return [".subckt heimux_line " + " ".join(ports), *body, ".ends"], ports


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def ref_rises(shift, comparisons=COMPARISONS):
    rises = RELEASE + T_REF * np.arange(comparisons + 1)
    rises[STEP_COMPARISON:] += shift
    return rises


def ref_points(rises, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    kept = [point for point in points if point[0] < stop]
    return kept + [(stop, kept[-1][1])]


def control_points(name, band, vdd, stop):
    """Input of the kit inverter that drives a control pin, so the complement of the pin's level."""
    if name.startswith("BAND"):
        level = (band >> int(name[4:])) & 1
        return [(0.0, vdd * (1 - level)), (stop, vdd * (1 - level))]
    if name == "INJ_EN":
        return [(0.0, 0.0), (stop, 0.0)]
    return [(0.0, 0.0), (ALIGN_OFF, 0.0), (ALIGN_OFF + EDGE, vdd), (stop, vdd)]


def deck(env, subckt, band, vctrl, shift, saved=(), comparisons=COMPARISONS):
    """The ring at the lock band with VCTRL held and no pump, injected at every REF edge; REF moves by
    shift from the step comparison on. subckt: the file of line_subckt() and its ports. Returns the
    deck, the REF rises and the stop time."""
    vdd = env["vdd"]
    path, ports = subckt
    rises = ref_rises(shift, comparisons)
    stop = rises[-1] + T_LINE + TAIL
    lines = [f"line memory of the injected edge, band {band}, vctrl {vctrl:.5f}, REF moved {shift * 1e12:+.2f} ps",
             f".include {env['header']}", f".include {env['netlist']}", f".include {ROOT / 'spice' / 'dline.sp'}",
             f".include {path}", ""]
    # the loop decks' tolerances, scaled to the 0.15 fF wire caps of the stacked nodes
    lines += [".option chgtol=1e-16 abstol=1e-13", "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}", ""]
    lines += [f"vref ref_src 0 pwl({pwl(ref_points(rises, vdd, stop))})",
              "rref ref_src ref_in {200*rfac}", "cref ref_in 0 {5f*cfac}"]
    for name in CONTROLS:
        pin = name.lower()
        lines.append(f"v{pin}_n {pin}_n 0 pwl({pwl(control_points(name, band, vdd, stop))})")
        lines.append(f"xinv_{pin} 0 vddl {pin}_n {pin} INVx1_ASAP7_75t_R")
    nets = {"VDD": "vdd", "VSS": "0"}
    lines.append("xdut " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + " heimux_line")
    lines += [f"cphy_{name.lower()} {name.lower()} 0 {{20f*cfac}}" for name in PHY_LOADS]
    saved = list(dict.fromkeys([*EDGES.values(), *saved]))
    # the kit finds no operating point below about -35 C, so the run starts from stated levels with the
    # ring parked on REF
    lines += [f"vforce vctrl 0 {vctrl:.5f}",
              f".ic v(vdd)={vdd:.4f} v(vddl)={vdd:.4f} v(vctrl)={vctrl:.5f}",
              ".save " + " ".join(saved),
              f".tran 1p {stop:.4e} 0 {env['max_step']:.4e} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(saved), "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), rises, stop


def run(env, folder, band, vctrl, shift, saved=(), comparisons=COMPARISONS):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, ports = line_subckt()
    path = folder / "heimux_line.sp"
    path.write_text("\n".join(lines) + "\n")
    text, rises, stop = deck(env, (path, ports), band, vctrl, shift, saved, comparisons)
    data, elapsed, log = ngspice.run(folder, text, stop)
    devices = netlist.count_devices(text, [env["netlist"], ROOT / "spice" / "dline.sp", path])
    return {"data": data, "rises": rises, "shift": shift, "elapsed": elapsed, "devices": devices,
            "points": ngspice.accepted_points(log)}


# measurement

def rising_edges(data, vdd):
    """Rising edges of REFP, T4N, mux A's output AP and CK0 in one run."""
    if "time" not in data:
        raise ValueError("the run has no time axis")
    missing = [vector for vector in EDGES.values() if vector not in data]
    if missing:
        raise ValueError(f"the run saved no {', '.join(missing)}")
    return {name: timing.crossings(data["time"], data[vector], vdd / 2, "rise") for name, vector in EDGES.items()}


def following(edges, times, least, most, what):
    """For each time, the first edge that comes between least and most after it."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for time in np.atleast_1d(times):
        inside = edges[(edges >= time + least) & (edges <= time + most)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} {what} edges {least * 1e12:.0f} to {most * 1e12:.0f} ps after "
                             f"{time:.6e} s, expected 1")
        found.append(inside[0])
    return np.array(found)


def comparisons(edges, count=COMPARISONS):
    """Per comparison k = 1..count: the skew at mux A (ring edge less REF edge, positive when the ring's
    edge is late), mux A's injected edge, the per-cycle error at CK0 as the loop reads it, and the
    delays that split the injected edge's offset between mux A and the line."""
    ref, ring, mux, ck0 = (np.asarray(edges[name], dtype=float) for name in ("ref", "ring", "mux", "ck0"))
    if ref.size != count + 1:
        raise ValueError(f"{ref.size} REF edges, expected {count + 1}")
    compared = ref[1:]
    skew = timing.nearest_leads(compared, ring, limit=T_LINE / 4)
    replaced = compared + skew

    # the injected edge is the first rise of AP after REF: the ring's own edge is not selected there
    injected = following(mux, compared, 0.0, T_LINE / 2, "AP")
    errors = timing.phase_errors(ck0, compared, T_LINE)
    if errors.size != count:
        raise ValueError(f"{errors.size} per-cycle errors at CK0 for {count} comparisons")

    # each rise of AP reaches CK0 one line period and mux A's delay on, less, after it
    def to_ck0(times):
        return following(ck0, times, T_LINE / 2, 3 * T_LINE / 2, "CK0")

    line, mux_term = [], []
    for k in range(count):
        # the ring's own edges since the previous injection, each with the T4N edge it came from
        own = mux[(mux > injected[k] - T_REF + T_LINE / 2) & (mux < compared[k] - T_LINE / 2)]
        if own.size != N_DIV - 1:
            raise ValueError(f"{own.size} ring edges at AP ahead of comparison {k + 1}, expected {N_DIV - 1}")
        before = np.searchsorted(ring, own) - 1
        if np.any(before < 0):
            raise ValueError(f"a ring edge at AP ahead of comparison {k + 1} has no T4N edge before it")
        sources = ring[before]
        line.append((to_ck0(injected[k])[0] - injected[k]) - np.mean(to_ck0(own) - own))
        mux_term.append((injected[k] - compared[k]) - np.mean(own - sources))
    return {"ref": compared, "skew": skew, "replaced": replaced, "injected": injected, "errors": errors,
            "line": np.array(line), "mux": np.array(mux_term)}


def memory(runs, step=STEP_COMPARISON):
    """gamma, mux A's slope and the static offsets from runs that moved REF by different amounts from
    comparison step on. runs: {shift: comparisons()}. gamma is read from the skew at mux A one
    comparison after the step, against the skew at the step: the ring edge's lateness that the line
    carried over, for each unit of lateness at the injection."""
    shifts = sorted(runs)
    if len(shifts) < 2:
        raise ValueError("the memory needs runs at two shifts at least")
    k = step - 1
    first, last = runs[shifts[0]], runs[shifts[-1]]
    for shift in shifts:
        if runs[shift]["skew"].size < step + 1:
            raise ValueError(f"the run at {shift * 1e12:+.2f} ps ends before comparison {step + 1}")
    moved = shifts[-1] - shifts[0]

    # ahead of the step every run must be the same, and at the step REF alone has moved
    ahead = max(abs(runs[shift]["skew"][k - 1] - first["skew"][k - 1]) for shift in shifts) if k > 0 else 0.0
    if ahead > SHIFT_TOLERANCE * moved:
        raise ValueError(f"the runs differ by {ahead * 1e12:.2f} ps ahead of the step")
    change = last["skew"][k] - first["skew"][k]
    if abs(change + moved) > SHIFT_TOLERANCE * moved:
        raise ValueError(f"moving REF by {moved * 1e12:+.2f} ps moved the skew at mux A by {change * 1e12:+.2f} ps")

    carried = last["skew"][k + 1] - first["skew"][k + 1]
    gamma = -carried / change
    gamma_ck0 = -(last["errors"][k + 1] - first["errors"][k + 1]) / (last["errors"][k] - first["errors"][k])
    mux_slope = (last["injected"][k] - first["injected"][k]) / (last["ref"][k] - first["ref"][k])

    # the offsets where the ring's edge meets REF, from a line through every run
    skews = np.array([runs[shift]["skew"][k] for shift in shifts])
    line_offset = np.polyval(np.polyfit(skews, [runs[shift]["line"][k] for shift in shifts], 1), 0.0)
    mux_offset = np.polyval(np.polyfit(skews, [runs[shift]["mux"][k] for shift in shifts], 1), 0.0)
    result = {"gamma": float(gamma), "gamma_ck0": float(gamma_ck0), "mux_slope": float(mux_slope),
              "line_offset_s": float(line_offset), "mux_offset_s": float(mux_offset),
              "skew_s": float(runs[0.0]["skew"][k]) if 0.0 in runs else float(np.mean(skews))}

    # each side of the middle run on its own, as a check of linearity
    if 0.0 in runs and shifts[0] < 0 < shifts[-1]:
        middle = runs[0.0]
        result["gamma_low"] = float(-(middle["skew"][k + 1] - first["skew"][k + 1]) /
                                    (middle["skew"][k] - first["skew"][k]))
        result["gamma_high"] = float(-(last["skew"][k + 1] - middle["skew"][k + 1]) /
                                     (last["skew"][k] - middle["skew"][k]))
    return result


# bench

def lock_point(line):
    band, vctrl = decks.require(line, ["lock_band", "lock_vctrl_v"], "line")
    if band != int(band) or not 0 <= band < characterise.BANDS:
        raise ValueError(f"the line's lock band {band} is not a band")
    _, volts, freqs = characterise.lock_band_curve(line)
    return int(band), vctrl, characterise.line_gain(volts, freqs, vctrl)


def measure_memory(env, line, pool, shifts=SHIFTS, saved=()):
    band, vctrl, kvco = lock_point(line)
    folder = pathlib.Path(env["dir"]) / "memory"

    def one(shift):
        return run(env, folder / f"shift_{shift * 1e12:+06.2f}ps", band, vctrl, shift, saved)

    start = time.monotonic()
    runs = list(pool.map(one, shifts))
    elapsed = time.monotonic() - start
    found = {run["shift"]: comparisons(rising_edges(run["data"], env["vdd"])) for run in runs}
    result = memory(found)
    result.update({"band": band, "vctrl": vctrl, "kvco_hz_per_v": kvco,
                   "devices_points": sum(run["devices"] * run["points"] for run in runs),
                   "devices": runs[0]["devices"], "points": [run["points"] for run in runs],
                   "elapsed_s": elapsed, "runs": runs, "comparisons": found})
    return result


def measure(env, line, pool):
    """The line's memory of the injected edge at the line bench's lock band and VCTRL. env: header, netlist,
    dir, vdd, cfac and max_step; line: the line bench's figures; pool: an executor for the two runs.

    line_offset_s is the delay from mux A's output to CK0 of the injected edge less that of the ring's own
    edges, where the ring's edge reaches mux A together with REF: positive when the injected edge reaches
    CK0 late, which lowers the error at CK0 by as much."""
    result = measure_memory(env, line, pool)
    return {key: value for key, value in result.items() if key not in ("runs", "comparisons")}


def figure_lines(result):
    return [f"gamma = {result['gamma']:.4f}",
            f"gamma_ck0 = {result['gamma_ck0']:.4f}",
            f"mux_slope = {result['mux_slope']:.4f}",
            f"line_offset_ps = {result['line_offset_s'] * 1e12:.3f}",
            f"mux_offset_ps = {result['mux_offset_s'] * 1e12:.3f}",
            f"memory_skew_ps = {result['skew_s'] * 1e12:.3f}",
            f"memory_band = {result['band']}",
            f"memory_vctrl_v = {result['vctrl']:.5f}",
            f"memory_kvco_ghz_per_v = {result['kvco_hz_per_v'] / 1e9:.4f}",
            f"memory_devices_points = {result['devices_points']}"]


def main():
    env = bench.environment(("HEADER", "NETLIST", "DIR", "VDD", "CFAC"), numbers=("VDD", "CFAC"))
    env["max_step"] = float(os.environ.get("SIGNOFF_MAX_STEP") or MAX_STEP)
    text = decks.compose(ROOT / "benches" / "line.sp", env["header"], env["netlist"], ROOT)
    line = decks.run(env["dir"] / "line", text)
    # one run at a time, so that three corners or crossings of this bench run side by side in three
    # ngspice processes; the loop bench passes its own pool
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        result = measure(env, line, pool)
    print("\n".join(figure_lines(result)))
    print(f"memory_runtime_s = {result['elapsed_s']:.0f}")
    return 0


if __name__ == "__main__":
    bench.run_main(main, "memory")
