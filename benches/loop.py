#!/usr/bin/env python3
"""Closed-loop transistor runs of Heimux at one corner (signoff command bench "loop")."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import measure, netlist, ngspice, waves  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
N_DIV = 8
F_TARGET = N_DIV * F_REF
CYCLES = 48
MAX_STEP = 1e-12
FIRST_EDGE = 1.0e-9
EDGE = 30e-12
STEP_CYCLE = 12
STEP = 20e-12
WIDE_OFF_CYCLE = 24
ALIGN_OFF = 2.0e-9
PUMP_ON_CYCLE = 3
FIRST_TRACKED = 2
TRIM_MID = 32
LAST = 16

CONTROLS = ["BAND0", "BAND1", "BAND2", "BAND3", "BAND4",
            "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
            "WIDE", "PUMP_EN", "PRESET", "INJ_EN", "ALIGN", "BIAS_EN"]
OUTPUTS = ["CK0", "CK90", "CK180", "CK270", "CKREF", "DIVPH0", "DIVPH1", "DIVPH2", "DIVPH3",
           "EARLY", "OUTWIN", "VCLO", "VCHI", "VCTRL"]


class BenchError(RuntimeError):
    pass


def fail(message):
    raise BenchError(message)


def ref_edges(cycles, step_cycle=None, step=0.0):
    rise = FIRST_EDGE + T_REF * np.arange(cycles)
    if step_cycle is not None:
        rise[step_cycle:] += step
    return rise


def pwl_clock(rises, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def pwl_level(changes, vdd, stop):
    """changes: list of (time, level 0/1); the first one is at t = 0."""
    points = []
    for when, level in changes:
        value = vdd * level
        if points:
            points.append((when, points[-1][1]))
            points.append((when + EDGE, value))
        else:
            points.append((0.0, value))
    points.append((stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck_header(env):
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'dline.sp'}",
        f".include {ROOT / 'spice' / 'heimux_analog.sp'}",
        "",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        "* the dynamic nodes of the divider and samplers float at the operating point without a shunt",
        ".option rshunt=1e9",
    ]


def instance_lines():
    pins = ["vdd", "0", "ref_in"] + [c.lower() for c in CONTROLS] + [o.lower() for o in OUTPUTS]
    lines = ["xdut " + " ".join(pins) + " heimux_analog"]
    for name in ["ck0", "ck90", "ck180", "ck270"]:
        lines.append(f"cphy_{name} {name} 0 20f")
    return lines


def control_lines(levels, vdd, stop):
    """Each control pin is driven by a kit inverter on the logic supply, fed with its complement."""
    lines = []
    for name in CONTROLS:
        pin = name.lower()
        changes = [(t, 1 - level) for t, level in levels[name]]
        lines.append(f"v{pin}_n {pin}_n 0 pwl({pwl_level(changes, vdd, stop)})")
        lines.append(f"xinv_{pin} 0 vddl {pin}_n {pin} INVx1_ASAP7_75t_R")
    return lines


def ref_source(rises, vdd, stop):
    return [f"vref ref_src 0 pwl({pwl_clock(rises, vdd, stop)})",
            "rref ref_src ref_in 200",
            "cref ref_in 0 5f"]


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def static_levels(band, trim, wide, pump_en, inj_en, align_changes):
    levels = {}
    for bit, value in enumerate(band_bits(band)):
        levels[f"BAND{bit}"] = [(0.0, value)]
    for bit in range(6):
        levels[f"TRIM{bit}"] = [(0.0, (trim >> bit) & 1)]
    levels["WIDE"] = wide
    levels["PUMP_EN"] = pump_en
    levels["PRESET"] = [(0.0, 0)]
    levels["INJ_EN"] = inj_en
    levels["ALIGN"] = align_changes
    levels["BIAS_EN"] = [(0.0, 1)]
    return levels


def run_ngspice(folder, deck_text, final_time):
    data, elapsed, text = ngspice.run(folder, deck_text, final_time)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    return data, elapsed, int(points.group(1)) if points else None


# free-running line inside the whole macro, to find the band and VCTRL for 3.2 GHz

def free_run_deck(env, band, vctrl, stop=3.0e-9, step=5e-12):
    vdd = env["vdd"]
    # parked on REF first, so the operating point has an open ring, then released by one
    # reference edge with injection off, so the ring runs free
    levels = static_levels(band, TRIM_MID, [(0.0, 0)], [(0.0, 0)], [(0.0, 1), (0.25e-9, 0)],
                           [(0.0, 1), (0.2e-9, 0)])
    lines = [f"free-running line, band {band}, vctrl {vctrl:.4f}"]
    lines += deck_header(env)
    lines += ref_source([0.4e-9], vdd, stop)
    lines += control_lines(levels, vdd, stop)
    lines += instance_lines()
    lines += [f"vforce vctrl 0 {vctrl:.5f}",
              ".save v(ck0) v(ck90) v(ck180) v(ck270)",
              f".tran 1p {stop:.4e} 0 {step:.4e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt v(ck0) v(ck90) v(ck180) v(ck270)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def free_run(env, band, vctrl):
    """Frequency and quadrature spacing error of the free-running line."""
    folder = env["dir"] / f"free_b{band:02d}_v{int(round(vctrl * 1e4)):04d}"
    data, _, _ = run_ngspice(folder, free_run_deck(env, band, vctrl), 3.0e-9)
    phases = waves.require(data, ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"])
    edges = [measure.crossings(data["time"], v, env["vdd"] / 2, "rise") for v in phases]
    edges = [e[e > 1.0e-9] for e in edges]
    if len(edges[0]) < 4:
        fail(f"line did not oscillate at band {band}, vctrl {vctrl:.3f} ({len(edges[0])} edges)")
    return 1 / np.mean(np.diff(edges[0])), measure.quadrature_spacing_error(edges)


def free_run_frequency(env, band, vctrl):
    return free_run(env, band, vctrl)[0]


def find_lock_point(env):
    """Binary search of the band at mid window, then a secant search of VCTRL."""
    vdd = env["vdd"]
    vmid = vdd / 2
    low, high = 0, 31
    tried = {}
    while low <= high:
        band = (low + high) // 2
        tried[band] = free_run_frequency(env, band, vmid)
        if tried[band] > F_TARGET:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda b: abs(tried[b] - F_TARGET))
    # secant on VCTRL inside the window
    v0, v1 = vmid, vmid + 0.04
    f0, f1 = tried[band], free_run_frequency(env, band, v1)
    for _ in range(4):
        if abs(f1 - F_TARGET) < 0.002 * F_TARGET or f1 == f0:
            break
        v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.25), vdd - 0.25)
        v0, f0 = v1, f1
        v1, f1 = v2, free_run_frequency(env, band, v2)
    kvco = abs((f1 - f0) / (v1 - v0)) if v1 != v0 else float("nan")
    if abs(f1 - F_TARGET) > 0.01 * F_TARGET:
        fail(f"no VCTRL in the window gives 3.2 GHz at band {band} (best {f1 / 1e9:.3f} GHz)")
    for b in sorted(tried):
        print(f"# band {b} at {vmid:.3f} V: {tried[b] / 1e9:.3f} GHz")
    _, quad = free_run(env, band, v1)
    return band, v1, kvco, quad


# the two transistor runs

def loop_deck(env, name, band, vctrl, wide_changes, step_cycle):
    max_step = env.get("max_step", MAX_STEP)
    vdd = env["vdd"]
    cycles = env.get("cycles", CYCLES)
    stop = cycles * T_REF
    rises = ref_edges(cycles, step_cycle, STEP)
    pump_on = FIRST_EDGE + PUMP_ON_CYCLE * T_REF - T_REF / 2
    levels = static_levels(band, TRIM_MID, wide_changes, [(0.0, 0), (pump_on, 1)],
                           [(0.0, 1)], [(0.0, 1), (ALIGN_OFF, 0)])
    lines = [f"heimux closed loop, run {name}"]
    lines += deck_header(env)
    lines += ref_source(rises, vdd, stop)
    lines += control_lines(levels, vdd, stop)
    lines += instance_lines()
    lines += [f".ic v(vctrl)={vctrl:.5f}",
              "* saving every node slows the run and holds gigabytes",
              ".save v(ck0) v(vctrl) i(vdd)",
              f".tran 1p {stop:.4e} 0 {max_step:.4e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt v(ck0) v(vctrl) i(vdd)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), rises


def analyse(env, data, rises):
    waves.require(data, ["v(ck0)", "v(vctrl)", "i(vdd)"])
    t = data["time"]
    edges = measure.crossings(t, data["v(ck0)"], env["vdd"] / 2, "rise")
    # the ring runs from its first injection on, one cycle after ALIGN falls
    # the injected edge reaches CK0 one line period after the reference edge plus the path delay,
    # and the edge it replaces arrives that path delay after the reference edge
    latency = T_REF / N_DIV
    tracked = rises[FIRST_TRACKED:]
    kept, _ = measure.injection_edges(edges, tracked, latency)
    errors = measure.phase_errors(edges, tracked, latency)
    return edges, FIRST_TRACKED + kept, np.asarray(errors)


def run_loop(env, name, band, vctrl, wide_changes):
    deck, rises = loop_deck(env, name, band, vctrl, wide_changes, STEP_CYCLE)
    data, elapsed, points = run_ngspice(env["dir"] / f"run_{name}", deck,
                                        env.get("cycles", CYCLES) * T_REF)
    edges, cycles, errors = analyse(env, data, rises)
    return {"data": data, "elapsed": elapsed, "points": points, "edges": edges,
            "cycles": cycles, "errors": errors, "rises": rises, "deck": deck}


def segment(run, start_cycle, stop_cycle):
    """Per-cycle errors of reference cycles start_cycle up to stop_cycle."""
    chosen = (run["cycles"] >= start_cycle) & (run["cycles"] < stop_cycle)
    if not np.all(np.diff(run["cycles"][chosen]) == 1):
        fail(f"cycles {start_cycle} to {stop_cycle} have gaps in their phase errors")
    return run["errors"][chosen]


def lock_verdict(env, run):
    """Frequency within 0.1%, phase inside the sampler window, no wander, VCTRL in the window."""
    t_end = CYCLES * T_REF
    edges = run["edges"][run["edges"] > t_end - LAST * T_REF]
    checks, frequency = measure.lock_checks(segment(run, CYCLES - LAST, CYCLES), edges, F_TARGET,
                                            run["data"]["v(vctrl)"][-1],
                                            (0.25, env["vdd"] - 0.25))
    return all(checks.values()), checks, frequency


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--vctrl", type=float, help="skip the VCTRL search")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="trial runs only; the bench's figures are taken at 1 ps")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="trial runs only; the bench's figures are taken over 48 cycles")
    args = parser.parse_args()

    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "dir": os.environ.get("SIGNOFF_DIR"), "vdd": os.environ.get("SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        fail("not run by signoff: missing SIGNOFF_" + ", SIGNOFF_".join(m.upper() for m in missing))
    env["dir"] = pathlib.Path(env["dir"])
    env["vdd"] = float(env["vdd"])
    env["max_step"] = args.max_step
    env["cycles"] = args.cycles

    if args.band is not None and args.vctrl is not None:
        band, vctrl = args.band, args.vctrl
        kvco, quad = float("nan"), free_run(env, band, vctrl)[1]
    else:
        band, vctrl, kvco, quad = find_lock_point(env)

    wide_a = [(0.0, 1), (FIRST_EDGE + WIDE_OFF_CYCLE * T_REF - T_REF / 2, 0)]
    wide_b = [(0.0, 0)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        future_a = pool.submit(run_loop, env, "a", band, vctrl, wide_a)
        future_b = pool.submit(run_loop, env, "b", band, vctrl, wide_b)
        run_a, run_b = future_a.result(), future_b.result()

    # injection takes the reference step at once, so the error is one cycle of -STEP and then a
    # relaxation of beta * STEP, which is the segment fitted
    beta_wide, _ = measure.fit_beta(segment(run_a, STEP_CYCLE + 1, WIDE_OFF_CYCLE))
    beta_narrow, _ = measure.fit_beta(segment(run_b, STEP_CYCLE + 1, CYCLES))
    untrimmed = measure.static_phase_error(segment(run_a, CYCLES - LAST, CYCLES), last=LAST)
    locked_a, checks_a, freq_a = lock_verdict(env, run_a)
    locked_b, checks_b, freq_b = lock_verdict(env, run_b)
    t_stop = run_b["data"]["time"][-1]
    power = measure.supply_power(run_b["data"]["time"], run_b["data"]["i(vdd)"], env["vdd"],
                                 t_stop - LAST * T_REF, t_stop)
    libraries = [env["netlist"], ROOT / "spice" / "dline.sp", ROOT / "spice" / "heimux_analog.sp"]
    for run in (run_a, run_b):
        run["devices"] = netlist.count_devices(run["deck"], libraries)

    for name, checks in (("a", checks_a), ("b", checks_b)):
        failed = [k for k, ok in checks.items() if not ok]
        print(f"# run {name}: lock checks failed: {', '.join(failed) if failed else 'none'}")
    for name, run in (("a", run_a), ("b", run_b)):
        print(f"# run {name} errors_ps: " + " ".join(f"{e * 1e12:.2f}" for e in run["errors"]))

    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    if np.isfinite(kvco):
        print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"quad_spacing_error_ps = {quad * 1e12:.3f}")
    print(f"locked = {int(locked_a and locked_b)}")
    print(f"phase_error_untrimmed_ps = {untrimmed * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"beta_wide = {beta_wide:.4f}")
    print(f"beta_narrow = {beta_narrow:.4f}")
    print(f"beta_ratio = {beta_wide / beta_narrow:.3f}")
    print(f"frequency_a_ghz = {freq_a / 1e9:.5f}")
    print(f"frequency_b_ghz = {freq_b / 1e9:.5f}")
    for name, run in (("a", run_a), ("b", run_b)):
        print(f"devices_{name} = {run['devices']}")
        print(f"cycles_{name} = {len(run['rises'])}")
        print(f"runtime_{name}_s = {run['elapsed']:.0f}")
        if run["points"]:
            print(f"timepoints_{name} = {run['points']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
