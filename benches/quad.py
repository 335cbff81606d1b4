#!/usr/bin/env python3
"""Quadrature spacing and duty cycle of the loaded, free-running line over mismatch seeds
(signoff command benches "quad" and "duty")."""

import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import bench, measure, mismatch, ngspice, waves  # noqa: E402
from heimux.bench import pwl  # noqa: E402

F_TARGET = 3.2e9
SEEDS = tuple(range(1, 21))
WORKERS = 3
# no other run waits for these benches, while the loop bench's chain at ff sets the length of the signoff run
NICE = 10

# the loop and line decks' step: at 2 ps the band-14 search run at ff stopped with a timestep too small at the
# REFP driver in a clean-clone CI run (Design failures, Duty bench at ff)
MAX_STEP = 1.5e-12
CHECK_STEP = 1e-12
RELEASE = 0.2e-9
EDGE = 30e-12
SETTLE_PERIODS = 2
MEASURE_PERIODS = 3
PERIOD_AGREEMENT = 2e-3
FREQUENCY_TOLERANCE = 5e-4
# the search bands run down to about 1.6 GHz at ss, so their runs are longer and settle for 0.7 ns
SEARCH_BANDS = (6, 14, 22)
SEARCH_STOP = 3.0e-9
SEARCH_SETTLE = 0.7e-9
BANDS = 32

PHASES = ["ck0", "ck90", "ck180", "ck270"]
PROBES = [f"v({name})" for name in PHASES]

# the loads of T2 and T4 outside the line, as heimux_analog places them
LOADS = [
    ("xf", ["vdd", "0", "0", "vdd", "t4n", "t4p", "0", "vdd", "fbip", "fbin"], "injmux"),
    ("xrf", ["vdd", "0", "fbip", "fbin", "fbi"], "receiver"),
    ("xq0", ["vdd", "0", "t4n", "t4p", "ck0"], "qbuf"),
    ("xq90", ["vdd", "0", "t2p", "t2n", "ck90"], "qbuf"),
    ("xq180", ["vdd", "0", "t4p", "t4n", "ck180"], "qbuf"),
    ("xq270", ["vdd", "0", "t2n", "t2p", "ck270"], "qbuf"),
    ("xqd", ["vdd", "0", "t4p", "t4n", "dckp"], "qbuf"),
    ("xqdb", ["vdd", "0", "t4n", "t4p", "dckn"], "qbuf"),
    # last, so that the draws of every other block stay those of earlier runs
    ("xdiv", ["vdd", "0", "dckp", "dckn", "reft", "inj_en", "align", "div_sel", "div_selb", "fben",
              "divph0", "divph1", "divph2", "divph3"], "div8"),
]
WIRES = ["refp", "refn", "sel", "selb", "t2p", "t2n", "t4p", "t4n", "fbip", "fbin", "fbi", "dckp", "dckn",
         "ck0", "ck90", "ck180", "ck270", "vctrl", "reft", "div_sel", "div_selb", "fben"]


BenchError = bench.BenchError
fail = bench.fail


def line_instances():
    """Instances and wire capacitors of spice/dline.sp, with its ports as the bench's own net names."""
    text = (ROOT / "spice" / "dline.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.split() and not line.lstrip().startswith("*")]
    header = next(words for words in lines if words[0].lower() == ".subckt")
    ports = {port.upper(): {"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower()) for port in header[2:]}

    def net(name):
        return ports.get(name.upper(), "line_" + name.lower())

    instances, capacitors = [], []
    for words in lines:
        first = words[0].lower()
        if first.startswith("x"):
            instances.append(("xline_" + first[1:], [net(n) for n in words[1:-1]], words[-1].lower()))
        elif first.startswith("c"):
            capacitors.append(f"{first}_line {net(words[1])} {net(words[2])} {' '.join(words[3:])}")
    if not instances:
        fail("spice/dline.sp holds no instance")
    return instances, capacitors


def copies(instances):
    """(cell, copy) for every block instance, in the order of the draws."""
    return [(cell, f"{cell}_{name}") for name, _, cell in instances]


def netlists(env, seed):
    """The cells with a copy of each block for every instance, drawn for a seed, or all at zero for None."""
    instances = env["instances"]
    if seed is None:
        text, _ = mismatch.shifted_netlist(env["cells"], copies(instances), {})
    else:
        text, _ = mismatch.mismatched_netlist(env["cells"], copies(instances), seed)
    return text


STOP = RELEASE + (SETTLE_PERIODS + MEASURE_PERIODS + 1) / F_TARGET
SETTLE = SETTLE_PERIODS / F_TARGET


def deck(env, netlist, band, vctrl, step, stop):
    vdd = env["vdd"]
    ramp = [(0.0, 0.0), (50e-12, vdd), (stop, vdd)]
    low = [(0.0, 0.0), (stop, 0.0)]
    release = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, vdd), (stop, vdd)]
    held = [(0.0, 0.0), (50e-12, vdd), (RELEASE, vdd), (RELEASE + EDGE, 0.0), (stop, 0.0)]
    lines = [f"loaded line free-running at band {band}, vctrl {vctrl:.5f}",
             f".include {env['header']}",
             f".include {netlist}",
             "",
             ".option chgtol=1e-16 abstol=1e-13",
             f"vdd vdd 0 pwl({pwl(ramp)})",
             "",
             "* reference static, ring parked on it until the release",
             f"vrefpi refpi 0 pwl({pwl(low)})",
             f"vrefni refni 0 pwl({pwl(ramp)})",
             "xirefp 0 vdd refpi refp INVx1_ASAP7_75t_R",
             "xirefn 0 vdd refni refn INVx1_ASAP7_75t_R",
             f"vseli seli 0 pwl({pwl(release)})",
             f"vselbi selbi 0 pwl({pwl(held)})",
             "xisel 0 vdd seli sel INVx1_ASAP7_75t_R",
             "xiselb 0 vdd selbi selb INVx1_ASAP7_75t_R",
             "",
             "* divider released by one reference edge, its select outputs left on their wires",
             f"vrefti refti 0 pwl({pwl(held)})",
             "xireft 0 vdd refti reft INVx1_ASAP7_75t_R",
             f"vinji inji 0 pwl({pwl(low)})",
             "xiinj 0 vdd inji inj_en INVx1_ASAP7_75t_R",
             f"valigni aligni 0 pwl({pwl(ramp)})",
             "xialign 0 vdd aligni align INVx1_ASAP7_75t_R",
             "",
             f"* band {band}, the bits through kit inverters"]
    for bit in range(5):
        level = ramp if not (band >> bit) & 1 else low
        lines += [f"vbi{bit} bi{bit} 0 pwl({pwl(level)})",
                  f"xib{bit} 0 vdd bi{bit} b{bit} INVx1_ASAP7_75t_R"]
    lines += ["", f"vctl vctrl 0 {vctrl:.5f}", "", "* line, each block its own copy"]
    for name, nets, cell in env["instances"]:
        lines.append(f"{name} {' '.join(nets)} {cell}_{name}")
    lines += env["line_caps"]
    lines += ["", "* phy pins"]
    lines += ["cphy_ck0 ck0 0 {20f*cfac}", "cphy_ck90 ck90 0 {20f*cfac}", "cphy_ck180 ck180 0 {20f*cfac}",
              "cphy_ck270 ck270 0 {20f*cfac}"]
    lines += [f"cw_{net} {net} 0 {{1f*wl}}" for net in WIRES]
    lines += ["",
              ".save " + " ".join(PROBES),
              f".tran 0.5p {stop:.4e} 0 {step:.4e} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(PROBES), "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def edges_of(data, probe, vdd, edge):
    return measure.crossings(data["time"], data[probe], vdd / 2, edge)


def analyse(data, vdd, folder, settle):
    """Period, spacing error and duty of each phase over the measured periods of one run."""
    waves.require(data, PROBES)
    start = RELEASE + settle
    rises = [edges_of(data, p, vdd, "rise") for p in PROBES]
    falls = [edges_of(data, p, vdd, "fall") for p in PROBES]
    ck0 = rises[0][rises[0] > start]
    if ck0.size < 3:
        fail(f"{folder}: {ck0.size} rising edges of CK0 after {start * 1e9:.2f} ns, the line did not run")
    periods = np.diff(ck0)
    period = float(np.mean(periods))
    if np.max(np.abs(periods / period - 1)) > PERIOD_AGREEMENT:
        fail(f"{folder}: the periods after {start * 1e9:.2f} ns spread by "
             f"{np.ptp(periods) * 1e12:.2f} ps, the line has not settled")
    spacing = measure.quadrature_spacing_error([r[r >= ck0[0]] for r in rises])
    duty = []
    for rise, fall in zip(rises, falls):
        rise = rise[rise > start]
        highs = []
        for first, second in zip(rise[:-1], rise[1:]):
            inside = fall[(fall > first) & (fall < second)]
            if inside.size != 1:
                fail(f"{folder}: {inside.size} falling edges within one period of an output")
            highs.append((inside[0] - first) / (second - first))
        if not highs:
            fail(f"{folder}: no whole period of an output after {start * 1e9:.2f} ns")
        duty.append(100 * float(np.mean(highs)))
    return {"frequency": 1 / period, "period": period, "spacing": spacing, "duty": duty}


def free_run(env, tag, band, vctrl, seed=None, step=MAX_STEP, stop=STOP, settle=SETTLE):
    folder = env["dir"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_mismatch.sp"
    netlist.write_text(netlists(env, seed))
    data, _, _ = ngspice.run(folder, deck(env, netlist, band, vctrl, step, stop), stop, nice=NICE)
    return analyse(data, env["vdd"], folder, settle)


def nominal(env, band, vctrl, step=MAX_STEP, search=False):
    tag = f"nominal_b{band:02d}_v{int(round(vctrl * 1e5)):05d}_s{step * 1e13:.0f}"
    if search:
        return free_run(env, tag + "_search", band, vctrl, step=step, stop=SEARCH_STOP, settle=SEARCH_SETTLE)
    return free_run(env, tag, band, vctrl, step=step)


def nearest_band(found):
    """The band nearest 3.2 GHz from {band: frequency} of searched bands, interpolated on a log scale."""
    ordered = sorted(found.items())
    if any(f2 >= f1 for (_, f1), (_, f2) in zip(ordered[:-1], ordered[1:])):
        fail("the line's frequency at mid supply does not fall with the band code: " +
             ", ".join(f"{b} {f / 1e9:.3f} GHz" for b, f in ordered))
    # between two searched bands, or beyond the outer ones on the nearest pair's slope
    pairs = list(zip(ordered[:-1], ordered[1:]))
    inside = [pair for pair in pairs if pair[1][1] <= F_TARGET <= pair[0][1]]
    (b1, f1), (b2, f2) = inside[0] if inside else (pairs[0] if F_TARGET > ordered[0][1] else pairs[-1])
    guess = b1 + (b2 - b1) * math.log(f1 / F_TARGET) / math.log(f1 / f2)
    return min(max(int(round(guess)), 0), BANDS - 1)


def choose_band(env, pool):
    """The band nearest 3.2 GHz at mid supply, and its frequency there."""
    vmid = env["vdd"] / 2
    found = dict(zip(SEARCH_BANDS, pool.map(lambda b: nominal(env, b, vmid, search=True)["frequency"],
                                            SEARCH_BANDS)))
    band = nearest_band(found)
    return band, found[band] if band in found else nominal(env, band, vmid)["frequency"]


def lock_point(env, band, f_mid):
    """VCTRL for 3.2 GHz at the band, by secant from mid supply."""
    points = [env["vdd"] / 2, env["vdd"] / 2 + 0.01]
    freqs = [f_mid, nominal(env, band, points[1])["frequency"]]
    for _ in range(4):
        gain = (freqs[-1] - freqs[-2]) / (points[-1] - points[-2])
        if gain >= 0:
            fail(f"the line's frequency does not fall as VCTRL rises at band {band}")
        points.append(points[-1] + (F_TARGET - freqs[-1]) / gain)
        run = nominal(env, band, points[-1])
        freqs.append(run["frequency"])
        if abs(freqs[-1] / F_TARGET - 1) < FREQUENCY_TOLERANCE:
            return points[-1], run
    fail(f"no VCTRL within {FREQUENCY_TOLERANCE:.2%} of 3.2 GHz at band {band} (last {freqs[-1] / 1e9:.4f} GHz)")


def duty_error(run):
    return max(abs(d - 50) for d in run["duty"])


def environment():
    env = bench.environment()
    env["cells"] = pathlib.Path(env["netlist"]).read_text()
    instances, env["line_caps"] = line_instances()
    env["instances"] = instances + LOADS
    return env


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["quad", "duty"])
    args = parser.parse_args()
    env = environment()

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        band, f_mid = choose_band(env, pool)
        vctrl, centre = lock_point(env, band, f_mid)
        check = pool.submit(nominal, env, band, vctrl, CHECK_STEP)
        seeds = list(pool.map(lambda s: free_run(env, f"seed_{s:02d}", band, vctrl, seed=s), SEEDS))
        fine = check.result()

    lines = [f"band = {band}", f"vctrl_v = {vctrl:.5f}", f"frequency_ghz = {centre['frequency'] / 1e9:.5f}",
             f"seeds = {len(seeds)}", f"avt_mv_um = {mismatch.AVT * 1e9:.2f}"]
    if args.bench == "quad":
        worst = max(range(len(seeds)), key=lambda k: seeds[k]["spacing"])
        spread = [s["frequency"] / centre["frequency"] - 1 for s in seeds]
        lines += [f"spacing_nominal_ps = {centre['spacing'] * 1e12:.3f}",
                  f"spacing_step_check_ps = {abs(fine['spacing'] - centre['spacing']) * 1e12:.3f}",
                  f"spacing_sigma_ps = {np.std([s['spacing'] for s in seeds]) * 1e12:.3f}",
                  f"frequency_spread_pct = {100 * (max(spread) - min(spread)):.3f}",
                  f"worst_seed = {SEEDS[worst]}",
                  f"spacing_error_ps = {seeds[worst]['spacing'] * 1e12:.3f}"]
    else:
        worst = max(range(len(seeds)), key=lambda k: duty_error(seeds[k]))
        lines += [f"duty_nominal_pct = {duty_error(centre):.3f}",
                  f"duty_step_check_pct = {abs(duty_error(fine) - duty_error(centre)):.3f}",
                  f"duty_sigma_pct = {np.std([d for s in seeds for d in s['duty']]):.3f}",
                  f"worst_seed = {SEEDS[worst]}",
                  f"duty_error_pct = {duty_error(seeds[worst]):.3f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    bench.run_main(main, sys.argv[1] if len(sys.argv) > 1 else "quad")
