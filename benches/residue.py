#!/usr/bin/env python3
"""Static phase error that the pump trim cannot see, over mismatch seeds (signoff command bench "residue")."""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import measure, mismatch, ngspice, waves  # noqa: E402

SEEDS = range(1, 21)
WORKERS = 2
RUNS = 8
SEARCH = 24e-12
MAX_STEP = 1e-12

PERIOD = 312.5e-12
EDGE = 30e-12
FIRST_FALL = 20e-12
REF_DELAY = 20e-12
SEL_DELAY = -40e-12
STOP_DELAY = 132e-12

COPIES = [("refbuf", "refbuf_m"), ("injmux", "injmux_a"), ("injmux", "injmux_r"),
          ("injmux", "injmux_f"), ("pfd", "pfd_m"), ("phsampler", "phsampler_m")]
PROBES = ["v(refp)", "v(fb_in)", "v(ap)", "v(refi)", "v(fbi)", "v(xph.xr)", "v(xph.xf)", "v(d1p)", "v(d1n)"]


class BenchError(RuntimeError):
    pass


def fail(message):
    raise BenchError(message)


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def timing(with_ring_edge):
    """Source times of a run, all from the rise of the FB source that meets the reference.

    The FB source falls once before each rise it makes, so that dcell4 and the muxes leave their
    operating point before the measured edges.
    """
    rises = 2 if with_ring_edge else 1
    window = FIRST_FALL + (rises - 0.5) * PERIOD
    return {"fb": [window - k * PERIOD for k in reversed(range(rises))], "window": window,
            "ref": window + REF_DELAY, "sel": window + SEL_DELAY, "stop": window + STOP_DELAY}


def clock_points(rises, vdd, inverted, stop):
    def level(high):
        return vdd * (high != inverted)

    points = [(0.0, level(True))]
    for rise in rises:
        for when, high in ((rise - PERIOD / 2, False), (rise, True)):
            points += [(when, level(not high)), (when + EDGE, level(high))]
    points.append((stop, level(True)))
    return points


def deck(env, netlist, lead, times):
    vdd = env["vdd"]
    ref = times["ref"] - lead
    stop = times["stop"]
    sel = times["sel"]
    lines = [
        f"residue, reference lead {lead * 1e12:+.4f} ps",
        f".include {env['header']}",
        f".include {netlist}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* reference through the real refbuf",
        f"vref refs 0 pwl({pwl([(0, 0), (ref, 0), (ref + EDGE, vdd), (stop, vdd)])})",
        "rref refs ref_in {200*rfac}",
        "cref ref_in 0 {5f*cfac}",
        "xrefbuf vdd 0 ref_in refp refn reft ckref refbuf_m",
        "cw_refp refp 0 {1f*wl}",
        "cw_refn refn 0 {1f*wl}",
        "cw_reft reft 0 {1f*wl}",
        "cw_ckref ckref 0 {5f*wl}",
        "",
        "* ring feedback at 3.2 GHz from a dcell4, t4n rising at the window edge",
        f"vfb fbs 0 pwl({pwl(clock_points(times['fb'], vdd, False, stop))})",
        f"vfbb fbbs 0 pwl({pwl(clock_points(times['fb'], vdd, True, stop))})",
        "rfb fbs fb_in {200*rfac}",
        "cfb fb_in 0 {5f*cfac}",
        "rfbb fbbs fbb_in {200*rfac}",
        "cfbb fbb_in 0 {5f*cfac}",
        "xd3p 0 vdd fb_in d3p INVx1_ASAP7_75t_R",
        "xd3n 0 vdd fbb_in d3n INVx1_ASAP7_75t_R",
        "xd4 vdd 0 d3p d3n t4p t4n vctrl b0 b0 b0 b0 b4 dcell",
        "cw_d3p d3p 0 {1f*wl}",
        "cw_d3n d3n 0 {1f*wl}",
        "cw_t4p t4p 0 {1f*wl}",
        "cw_t4n t4n 0 {1f*wl}",
        "",
        "* mid window and band 16, the bits through kit inverters",
        "vctrl vctrl 0 {vdd/2}",
        "xb0 0 vdd vdd b0 INVx1_ASAP7_75t_R",
        "xb4 0 vdd 0 b4 INVx1_ASAP7_75t_R",
        "cw_b0 b0 0 {1f*wl}",
        "cw_b4 b4 0 {1f*wl}",
        "cw_vctrl vctrl 0 {1f*wl}",
        "",
        "* output and divider clock buffers on dcell4",
        "xq0 vdd 0 t4n t4p ck0 qbuf",
        "xq180 vdd 0 t4p t4n ck180 qbuf",
        "xqd vdd 0 t4p t4n dckp qbuf",
        "xqdb vdd 0 t4n t4p dckn qbuf",
        "cl_ck0 ck0 0 {20f*cfac}",
        "cl_ck180 ck180 0 {20f*cfac}",
        "cw_ck0 ck0 0 {1f*wl}",
        "cw_ck180 ck180 0 {1f*wl}",
        "cw_dckp dckp 0 {1f*wl}",
        "cw_dckn dckn 0 {1f*wl}",
        "",
        "* select and fben window opening, through kit inverters from the complement",
        f"vsels sels 0 pwl({pwl([(0, vdd), (sel, vdd), (sel + EDGE, 0), (stop, 0)])})",
        f"vselbs selbs 0 pwl({pwl([(0, 0), (sel, 0), (sel + EDGE, vdd), (stop, vdd)])})",
        "xsel 0 vdd sels sel INVx1_ASAP7_75t_R",
        "xselb 0 vdd selbs selb INVx1_ASAP7_75t_R",
        "xfben 0 vdd sels fben INVx1_ASAP7_75t_R",
        "cw_sel sel 0 {1f*wl}",
        "cw_selb selb 0 {1f*wl}",
        "cw_fben fben 0 {1f*wl}",
        "",
        "* mux A and its replicas, each with its own draw",
        "xa vdd 0 refp refn t4n t4p sel selb ap an injmux_a",
        "xr vdd 0 refp refn 0 vdd vdd 0 refi refin injmux_r",
        "xf vdd 0 0 vdd t4n t4p 0 vdd fbi fbin injmux_f",
        "cw_ap ap 0 {1f*wl}",
        "cw_an an 0 {1f*wl}",
        "cw_refi refi 0 {1f*wl}",
        "cw_refin refin 0 {1f*wl}",
        "cw_fbi fbi 0 {1f*wl}",
        "cw_fbin fbin 0 {1f*wl}",
        "",
        "* dcell1 as the load of A",
        "xd1 vdd 0 ap an d1p d1n vctrl b0 b0 b0 b0 b4 dcell",
        "cw_d1p d1p 0 {1f*wl}",
        "cw_d1n d1n 0 {1f*wl}",
        "",
        "* phase detection on refi and fbi",
        "xpfd vdd 0 refi fbi fben up upb dn dnb pfd_m",
        "cw_up up 0 {1f*wl}",
        "cw_upb upb 0 {1f*wl}",
        "cw_dn dn 0 {1f*wl}",
        "cw_dnb dnb 0 {1f*wl}",
        "xph vdd 0 refi fbi fben ckref early outwin phsampler_m",
        "cw_early early 0 {1f*wl}",
        "cw_outwin outwin 0 {1f*wl}",
        "",
        "* refbuf and pfd find no operating point at ff without shunts",
        "* gmin stepping is kept although it usually fails first, because some seeds need it",
        ".option rshunt=1e9",
        "",
        f".tran 0.25p {stop:.4e} 0 {env['max_step']:.4e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(PROBES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(folder, text, stop):
    data, _, _ = ngspice.run(folder, text, stop)
    waves.require(data, PROBES)
    return data


def first_rise(data, probe, after, vdd, reference=None):
    signal = data[probe] - (data[reference] if reference else vdd / 2)
    edges = measure.crossings(data["time"], signal, 0.0, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        fail(f"no rising edge of {probe} after {after * 1e12:.0f} ps")
    return edges[0]


def evaluate(env, folder, netlist, lead, with_ring_edge=False):
    vdd = env["vdd"]
    times = timing(with_ring_edge)
    data = run_ngspice(folder, deck(env, netlist, lead, times), times["stop"])

    # window edges, SEL high
    after = times["sel"] + EDGE
    refp = first_rise(data, "v(refp)", after, vdd)
    fb_window = first_rise(data, "v(fb_in)", after, vdd)
    refi = first_rise(data, "v(refi)", after, vdd)
    fbi = first_rise(data, "v(fbi)", after, vdd)
    lags = {"R": refi - refp, "F": fbi - fb_window}

    # ring edge through A one cycle earlier, SEL low
    if with_ring_edge:
        fb_before = first_rise(data, "v(fb_in)", 0.0, vdd)
        ap_before = first_rise(data, "v(ap)", fb_before - 5e-12, vdd)
        ap_ref = first_rise(data, "v(ap)", after, vdd)
        lags["A from REF"] = ap_ref - refp
        lags["A from FB"] = ap_before - fb_before
        if ap_before > times["sel"]:
            fail(f"{folder}: the ring edge through A comes after SEL rises")
    for name, lag in lags.items():
        if not 0 < lag < 80e-12:
            fail(f"{folder}: lag of {name} is {lag * 1e12:.1f} ps, outside 0 to 80 ps")

    # the same two edges of A at the differential output of dcell1
    if with_ring_edge:
        lags["dcell1 from REF"] = first_rise(data, "v(d1p)", after, vdd, "v(d1n)") - refp
        lags["dcell1 from FB"] = first_rise(data, "v(d1p)", fb_before, vdd, "v(d1n)") - fb_before
        for name in ("dcell1 from REF", "dcell1 from FB"):
            if not 0 < lags[name] < 150e-12:
                fail(f"{folder}: lag of {name} is {lags[name] * 1e12:.1f} ps, outside 0 to 150 ps")

    # arbiter decision, xr falls when refi wins
    # near the flip the latch can still be regenerating at the end of the run, and the sign of xr - xf
    # already fixes its outcome, so only a pair that never left precharge is an error
    xr = data["v(xph.xr)"][-1]
    xf = data["v(xph.xf)"][-1]
    if min(xr, xf) > 0.9 * vdd:
        fail(f"{folder}: arbiter did not evaluate (xr {xr:.3f} V, xf {xf:.3f} V)")
    result = {"lead": lead, "phase": refi - fbi, "early": xr < xf, "balanced": abs(xr - xf) < 0.01 * vdd}
    if with_ring_edge:
        result["injection"] = (lags["A from REF"] - lags["R"]) - (lags["A from FB"] - lags["F"])
        result["injection_d1"] = (lags["dcell1 from REF"] - lags["R"]) - (lags["dcell1 from FB"] - lags["F"])
    return result


def run_seed(env, seed):
    folder = env["dir"] / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = mismatch.mismatched_netlist(env["cells"], COPIES, seed)
    netlist = folder / "cells_mismatch.sp"
    netlist.write_text(text)

    # injection offset, and the lead at which refi and fbi cross together
    result = evaluate(env, folder / "run_0", netlist, 0.0, with_ring_edge=True)
    injection = result["injection"]
    injection_d1 = result["injection_d1"]
    lower = result["phase"] - SEARCH
    upper = result["phase"] + SEARCH

    # bisection of the reference lead for the flip of EARLY
    low = high = None
    for step in range(1, RUNS):
        result = evaluate(env, folder / f"run_{step}", netlist, (lower + upper) / 2)
        if result["balanced"]:
            low = high = result
            break
        if result["early"]:
            upper, high = result["lead"], result
        else:
            lower, low = result["lead"], result
    if low is None or high is None:
        fail(f"seed {seed}: EARLY did not flip within {SEARCH * 1e12:.0f} ps of refi and fbi crossing together")

    arbiter = (low["phase"] + high["phase"]) / 2
    return {"seed": seed, "injection": injection, "arbiter": arbiter, "residue": injection + arbiter,
            "residue_d1": injection_d1 + arbiter, "bracket": abs(low["phase"] - high["phase"])}


def main():
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "dir": os.environ.get("SIGNOFF_DIR"), "vdd": os.environ.get("SIGNOFF_VDD")}
    missing = [key for key, value in env.items() if not value]
    if missing:
        fail("not run by signoff: missing SIGNOFF_" + ", SIGNOFF_".join(m.upper() for m in missing))
    env["dir"] = pathlib.Path(env["dir"]).resolve()
    env["vdd"] = float(env["vdd"])
    env["header"] = str(pathlib.Path(env["header"]).resolve())
    env["cells"] = pathlib.Path(env["netlist"]).read_text()
    env["max_step"] = float(os.environ.get("RESIDUE_MAX_STEP", MAX_STEP))
    seeds = [int(s) for s in os.environ.get("RESIDUE_SEEDS", "").split()] or list(SEEDS)

    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    futures = [pool.submit(run_seed, env, seed) for seed in seeds]
    try:
        results = [future.result() for future in futures]
    finally:
        pool.shutdown(cancel_futures=True)
    elapsed = time.monotonic() - start

    columns = ["injection", "arbiter", "residue", "residue_d1", "bracket"]
    table = ["seed " + " ".join(f"{name}_ps" for name in columns)]
    for result in results:
        table.append(f"{result['seed']} " + " ".join(f"{result[name] * 1e12:.3f}" for name in columns))
    (env["dir"] / "residue_seeds.txt").write_text("\n".join(table) + "\n")

    residues = np.array([result["residue"] for result in results])
    worst = int(np.argmax(np.abs(residues)))
    at_dcell1 = np.array([result["residue_d1"] for result in results])
    print(f"residue_worst_ps = {abs(residues[worst]) * 1e12:.3f}")
    print(f"residue_sigma_ps = {np.std(residues, ddof=1) * 1e12:.3f}")
    print(f"residue_mean_ps = {np.mean(residues) * 1e12:.3f}")
    print(f"seeds = {len(results)}")
    print(f"worst_seed = {results[worst]['seed']}")
    print(f"residue_dcell1_worst_ps = {np.max(np.abs(at_dcell1)) * 1e12:.3f}")
    print(f"residue_dcell1_sigma_ps = {np.std(at_dcell1, ddof=1) * 1e12:.3f}")
    print(f"runtime_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, mismatch.MismatchError, ValueError, KeyError,
            FileNotFoundError) as error:
        print(f"residue bench failed: {error}", file=sys.stderr)
        sys.exit(1)
