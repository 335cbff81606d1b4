#!/usr/bin/env python3
"""Static phase error that the pump trim cannot see, over mismatch seeds (signoff command bench "residue").

Another command bench runs the seeds beside its own transistor runs through run(), from the
benches folder on its path:

    import residue
    results, figures = residue.run(header, cells, folder, vdd, seeds=residue.SEEDS, workers=2,
                                   band=band, vctrl=vctrl)

Run by hand with the same SIGNOFF_* variables and --budget, it prints what a one-sigma threshold
shift of each device adds to the residue.
"""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from heimux import bench, measure, mismatch, ngspice, waves  # noqa: E402
from heimux.bench import pwl  # noqa: E402

SEEDS = tuple(range(1, 21))
WORKERS = 3
MAX_STEP = 1e-12
# scheduling priority of the seeds' runs (ngspice.run_deck); the loop bench lowers it beside its own runs
NICE = None
# the flip is interpolated from two runs in the arbiter's linear range
NUDGE = 0.1e-12
DECIDED = 0.06

BAND = 16
INJECTION_COPIES = ("refbuf_m", "injmux_a", "injmux_r", "injmux_f")

PERIOD = 312.5e-12
EDGE = 30e-12
# kit inverters in parallel in each stand-in driver, one for each step of the core's scaling, so the scaled
# dcell4 and select gates see edges of their former speed
STANDIN = 4


def standin(name, source, net):
    """One stand-in driver: STANDIN kit inverters in parallel from source onto net."""
    return [f"x{name}{k} 0 vdd {source} {net} INVx1_ASAP7_75t_R" for k in range(STANDIN)]
FIRST_FALL = 20e-12
REF_DELAY = 20e-12
SEL_DELAY = 0.0
RING_STOP_DELAY = 260e-12
STOP_DELAY = 160e-12
ARBITER_TIME = 50e-12
LINEAR = 0.15
SLOPE = 0.18e12

COPIES = [("refbuf", "refbuf_m"), ("injmux", "injmux_a"), ("injmux", "injmux_r"),
          ("injmux", "injmux_f"), ("receiver", "receiver_r"), ("receiver", "receiver_f"),
          ("pfd", "pfd_m"), ("phsampler", "phsampler_m")]
PROBES = ["v(refp)", "v(refn)", "v(t4p)", "v(t4n)", "v(ap)", "v(an)", "v(refip)", "v(refin)",
          "v(fbip)", "v(fbin)", "v(refi)", "v(fbi)", "v(d1p)", "v(d1n)", "v(xph.xr)", "v(xph.xf)"]


# REF low, FB high with A parked on it, so t4n, ap, d1p and d2p are high
START = {"ref_in": 0, "fb_in": 1, "fbb_in": 0, "sel": 0, "selb": 1, "fben": 0, "blo": 0, "bhi": 1,
         "refp": 0, "refn": 1, "d3p": 0, "d3n": 1, "d4p": 0, "d4n": 1, "t4p": 0, "t4n": 1,
         "ap": 1, "an": 0, "d1p": 1, "d1n": 0, "d2p": 1, "d2n": 0, "refip": 0, "refin": 1,
         "fbip": 1, "fbin": 0, "refi": 0, "fbi": 1, "ck0": 1, "ck180": 0, "dckp": 0, "dckn": 1}


BenchError = bench.BenchError
fail = bench.fail


def timing(with_ring_edge, settle=STOP_DELAY):
    """Source times of a run, all from the rise of the FB source that meets the reference.

    The FB source falls once before each rise it makes, so that dcell4 and the muxes leave their
    starting state before the measured edges.
    """
    rises = 2 if with_ring_edge else 1
    window = FIRST_FALL + (rises - 0.5) * PERIOD
    return {"fb": [window - k * PERIOD for k in reversed(range(rises))], "window": window,
            "ref": window + REF_DELAY, "sel": window + SEL_DELAY, "stop": window + settle}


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
    bits = " ".join("bhi" if (env["band"] >> bit) & 1 else "blo" for bit in range(5))
    ref = times["ref"] - lead
    stop = times["stop"]
    sel = times["sel"]
    lines = [
        f"residue, reference lead {lead * 1e12:+.4f} ps",
        f".include {env['header']}",
        f".include {netlist}",
        "",
        "* with the scaled core the run at ff stopped at the reference edge with \"timestep too small\" at",
        "* ref_in; the loop decks' charge and current tolerances carry it through",
        ".option chgtol=1e-16 abstol=1e-13",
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
        *standin("d3p", "fb_in", "d3p"),
        *standin("d3n", "fbb_in", "d3n"),
        f"xd4 vdd 0 d3p d3n d4p d4n vctrl {bits} dcell",
        "xt4 vdd 0 d4p d4n t4p t4n tapbuf",
        "cw_d3p d3p 0 {1f*wl}",
        "cw_d3n d3n 0 {1f*wl}",
        "cw_d4p d4p 0 {1f*wl}",
        "cw_d4n d4n 0 {1f*wl}",
        "cw_t4p t4p 0 {1f*wl}",
        "cw_t4n t4n 0 {1f*wl}",
        "",
        f"* band {env['band']}, the bits through kit inverters",
        f"vctrl vctrl 0 {env['vctrl']:.4f}",
        "xblo 0 vdd vdd blo INVx1_ASAP7_75t_R",
        "xbhi 0 vdd 0 bhi INVx1_ASAP7_75t_R",
        "cw_blo blo 0 {1f*wl}",
        "cw_bhi bhi 0 {1f*wl}",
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
        *standin("sel", "sels", "sel"),
        *standin("selb", "selbs", "selb"),
        "xfben 0 vdd sels fben INVx1_ASAP7_75t_R",
        "cw_sel sel 0 {1f*wl}",
        "cw_selb selb 0 {1f*wl}",
        "cw_fben fben 0 {1f*wl}",
        "",
        "* mux A and its replicas, each with its own draw",
        "xa vdd 0 refp refn t4n t4p sel selb ap an injmux_a",
        "xr vdd 0 refp refn 0 vdd vdd 0 refip refin injmux_r",
        "xf vdd 0 0 vdd t4n t4p 0 vdd fbip fbin injmux_f",
        "cw_ap ap 0 {1f*wl}",
        "cw_an an 0 {1f*wl}",
        "cw_refip refip 0 {1f*wl}",
        "cw_refin refin 0 {1f*wl}",
        "cw_fbip fbip 0 {1f*wl}",
        "cw_fbin fbin 0 {1f*wl}",
        "",
        "* dcell1 as the load of A, with dcell2 behind it",
        f"xd1 vdd 0 ap an d1p d1n vctrl {bits} dcell",
        f"xd2 vdd 0 d1p d1n d2p d2n vctrl {bits} dcell",
        "cw_d1p d1p 0 {1f*wl}",
        "cw_d1n d1n 0 {1f*wl}",
        "cw_d2p d2p 0 {1f*wl}",
        "cw_d2n d2n 0 {1f*wl}",
        "",
        "* receivers as the loads of R and F",
        "xrr vdd 0 refip refin refi receiver_r",
        "xrf vdd 0 fbip fbin fbi receiver_f",
        "cw_refi refi 0 {1f*wl}",
        "cw_fbi fbi 0 {1f*wl}",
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
        "* start from these levels without an operating point, which fails at -40 C in every form that",
        "* ngspice offers; the runs settle within one ring period of the start, well before the window",
        ".ic " + " ".join(f"v({node})={vdd * level:.4f}" for node, level in START.items()),
        "",
        f".tran 0.25p {stop:.4e} 0 {env['max_step']:.4e} uic",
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


def crossing(data, plus, minus, after, edge="rise"):
    """First crossing of two probes after a time, so the edge that a differential pair acts on."""
    edges = measure.crossings(data["time"], data[plus] - data[minus], 0.0, edge)
    edges = edges[edges > after]
    if edges.size == 0:
        fail(f"no {edge} of {plus} over {minus} after {after * 1e12:.0f} ps")
    return edges[0]


def level_rise(data, probe, after, level):
    edges = measure.crossings(data["time"], data[probe], level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        fail(f"no rise of {probe} after {after * 1e12:.0f} ps")
    return edges[0]


def evaluate(env, folder, netlist, lead, with_ring_edge=False, settle=STOP_DELAY):
    """One run: the lags of A, R and F, the decision of the arbiter and its imbalance.

    Every lag runs from the edge at the input pair to the edge at the output pair, and the edge of
    A that counts is the one that dcell1 acts on, the crossing of AP and AN.
    """
    times = timing(with_ring_edge, settle)
    data, _, _ = ngspice.run(folder, deck(env, netlist, lead, times), times["stop"], nice=NICE)
    waves.require(data, PROBES)
    vdd = env["vdd"]

    # injected cycle, SEL high, REF through A and R, FB through F
    after = times["sel"] + EDGE
    refp = crossing(data, "v(refp)", "v(refn)", after)
    fb_window = crossing(data, "v(t4n)", "v(t4p)", after)
    refip = crossing(data, "v(refip)", "v(refin)", after)
    fbip = crossing(data, "v(fbip)", "v(fbin)", after)
    lags = {"R": refip - refp, "F": fbip - fb_window,
            "A from REF": crossing(data, "v(ap)", "v(an)", after) - refp,
            "dcell1 from REF": crossing(data, "v(d1p)", "v(d1n)", after) - refp}

    # ring edge through A one cycle earlier, SEL low
    if with_ring_edge:
        fb_before = crossing(data, "v(t4n)", "v(t4p)", 0.0)
        ap_before = crossing(data, "v(ap)", "v(an)", fb_before - 5e-12)
        if ap_before > times["sel"]:
            fail(f"{folder}: the ring edge through A comes after SEL rises")
        lags["A from FB"] = ap_before - fb_before
        lags["dcell1 from FB"] = crossing(data, "v(d1p)", "v(d1n)", fb_before) - fb_before
    for name, lag in lags.items():
        limit = 150e-12 if name.startswith("dcell1") else 80e-12
        if not 0 < lag < limit:
            fail(f"{folder}: lag of {name} is {lag * 1e12:.1f} ps, outside 0 to {limit * 1e12:.0f} ps")

    # arbiter decision, xr falls when refi wins
    # near the flip the latch can still be regenerating at the end of the run, and the sign of xr - xf
    # already fixes its outcome, so only a pair that never left precharge is an error
    xr = data["v(xph.xr)"]
    xf = data["v(xph.xf)"]
    if min(xr[-1], xf[-1]) > 0.9 * vdd:
        fail(f"{folder}: arbiter did not decide within {times['stop'] * 1e12:.0f} ps "
             f"(xr {xr[-1]:.3f} V, xf {xf[-1]:.3f} V)")
    refi, fbi = level_rise(data, "v(refi)", after, vdd / 2), level_rise(data, "v(fbi)", after, vdd / 2)
    return {"lead": lead, "phase": refip - fbip, "early": bool(xr[-1] < xf[-1]), "lags": lags,
            "imbalance": imbalance(data["time"], xr, xf, vdd, after), "arrival": max(refi, fbi) - times["window"],
            "skew": refi - fbi}


def imbalance(t, xr, xf, vdd, after):
    """xf - xr as a share of VDD where the pair's mean falls through 0.6 VDD, or None.

    Near the flip this grows in proportion to the lead beyond the flip, positive where refi wins,
    so it serves the search as a slope.
    """
    mean = (xr + xf) / 2 - 0.6 * vdd
    falls = np.flatnonzero((t[1:] > after) & (mean[:-1] >= 0) & (mean[1:] < 0))
    if falls.size == 0:
        return None
    k = falls[0]
    share = mean[k] / (mean[k] - mean[k + 1])
    difference = xf - xr
    return float(difference[k] + share * (difference[k + 1] - difference[k])) / vdd


def flip(env, folder, netlist, first):
    """The phase at the arbiter's inputs at which EARLY flips, from three runs.

    The first run takes the lead at which the replica outputs cross together in the ring run, and its skew
    between REFI and FBI puts the second run within a few tenths of a ps of the flip, where the arbiter's
    imbalance is linear in the lead. The third run takes the lead that the imbalance's nominal slope puts at
    the flip, and the flip is interpolated between the second and third. Returns the flip's phase, the two
    runs it was interpolated from and the number of runs.
    """
    settle = short_settle(first)
    runs = []

    def one(lead):
        result = evaluate(env, folder / f"run_{len(runs) + 1}", netlist, lead, settle=settle)
        if result["imbalance"] is not None and abs(result["imbalance"]) > DECIDED and \
                (result["imbalance"] > 0) != result["early"]:
            fail(f"{folder}: EARLY is {int(result['early'])} while the arbiter leans the other way "
                 f"(imbalance {result['imbalance']:+.3f} at {result['lead'] * 1e12:+.3f} ps)")
        runs.append(result)
        return result

    start = one(first["phase"])
    near = one(start["lead"] + start["skew"])
    if near["imbalance"] is None or abs(near["imbalance"]) >= LINEAR:
        fail(f"{folder}: the arbiter's imbalance is {near['imbalance']} with REFI and FBI crossing together, "
             "outside its linear range")
    # a run that sits on the flip still needs a second point for the slope
    step = -near["imbalance"] / SLOPE
    other = one(near["lead"] + (step if abs(step) >= NUDGE else NUDGE))
    pair = [near, other]
    if other["imbalance"] is None or abs(other["imbalance"]) >= LINEAR or near["imbalance"] == other["imbalance"]:
        fail(f"{folder}: the third run's imbalance, {other['imbalance']}, leaves no pair in the arbiter's "
             "linear range")
    return interpolate(pair, "phase"), pair, len(runs)


def interpolate(pair, key):
    """pair's key where the imbalance is zero, on the line through the two runs."""
    a, b = pair
    if a["imbalance"] == b["imbalance"]:
        return None
    return a[key] - a["imbalance"] * (b[key] - a[key]) / (b["imbalance"] - a["imbalance"])


def short_settle(first):
    """Run length after the window for runs without the ring edge, from the arrival at the arbiter."""
    return first["arrival"] + max(ARBITER_TIME, 0.5 * first["arrival"])


def run_seed(env, seed):
    """One seed's residue; seed None runs the same copies without mismatch."""
    start = time.monotonic()
    folder = env["dir"] / ("nominal" if seed is None else f"seed_{seed:02d}")
    folder.mkdir(parents=True, exist_ok=True)
    if seed is None:
        text, _ = mismatch.shifted_netlist(env["cells"], COPIES, {})
    else:
        text, _ = mismatch.mismatched_netlist(env["cells"], COPIES, seed)
    netlist = folder / "cells_mismatch.sp"
    netlist.write_text(text)

    # the ring edge through A, once, then the flip of EARLY with the lags of the injected cycle
    first = evaluate(env, folder / "run_0", netlist, 0.0, with_ring_edge=True, settle=RING_STOP_DELAY)
    arbiter, pair, count = flip(env, folder, netlist, first)

    def offset(stage):
        return np.mean([(r["lags"][stage + " from REF"] - r["lags"]["R"])
                        - (first["lags"][stage + " from FB"] - r["lags"]["F"]) for r in pair])

    injection = offset("A")
    return {"seed": seed, "injection": injection, "arbiter": arbiter, "residue": injection + arbiter,
            "residue_d1": offset("dcell1") + arbiter, "spread": abs(pair[0]["phase"] - pair[1]["phase"]),
            "runs": count + 1, "seconds": time.monotonic() - start}


def corner_env(header, cells, folder, vdd, max_step=MAX_STEP, band=BAND, vctrl=None):
    vdd = float(vdd)
    return {"header": str(pathlib.Path(header).resolve()), "cells": cells,
            "dir": pathlib.Path(folder).resolve(), "vdd": vdd, "max_step": float(max_step),
            "band": int(band), "vctrl": vdd / 2 if vctrl is None else float(vctrl)}


def run(header, cells, folder, vdd, seeds=SEEDS, workers=WORKERS, max_step=MAX_STEP, band=BAND, vctrl=None):
    """Residue of each seed at one corner, and the bench's figures.

    header and folder are paths, cells is the text of a netlist that holds every cell of COPIES,
    dcell, tapbuf, qbuf and the kit inverter. The delay cells run at band and vctrl (mid window by
    default), so a loop bench can pass its own lock point. Returns the per-seed results in the
    order of seeds and a dict of figures in ps and s. The same copies without mismatch run beside the
    seeds, and each seed's deviation from them is printed as well.
    """
    env = corner_env(header, cells, folder, vdd, max_step, band, vctrl)
    seeds = list(seeds)
    if not seeds or None in seeds:
        fail("no seeds to run")
    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers)))
    futures = [pool.submit(run_seed, env, seed) for seed in [None, *seeds]]
    try:
        nominal, *results = [future.result() for future in futures]
    finally:
        pool.shutdown(cancel_futures=True)
    elapsed = time.monotonic() - start

    residues = np.array([result["residue"] for result in results])
    at_dcell1 = np.array([result["residue_d1"] for result in results])
    worst = int(np.argmax(np.abs(residues)))
    spread = (lambda values: float(np.std(values, ddof=1))) if len(results) > 1 else (lambda values: 0.0)
    deviations = residues - nominal["residue"]
    figures = {
        "residue_worst_ps": abs(residues[worst]) * 1e12,
        "residue_nominal_ps": nominal["residue"] * 1e12,
        "residue_deviation_worst_ps": float(np.max(np.abs(deviations))) * 1e12,
        "residue_sigma_ps": spread(residues) * 1e12,
        "residue_mean_ps": float(np.mean(residues)) * 1e12,
        "seeds": len(results),
        "worst_seed": results[worst]["seed"],
        "residue_dcell1_worst_ps": float(np.max(np.abs(at_dcell1))) * 1e12,
        "residue_dcell1_sigma_ps": spread(at_dcell1) * 1e12,
        "injection_sigma_ps": spread([r["injection"] for r in results]) * 1e12,
        "arbiter_sigma_ps": spread([r["arbiter"] for r in results]) * 1e12,
        "flip_spread_worst_ps": max(r["spread"] for r in results) * 1e12,
        "runs_per_seed": float(np.mean([r["runs"] for r in results])),
        "seed_time_s": float(np.mean([r["seconds"] for r in results])),
        "runtime_s": elapsed,
    }
    return [nominal, *results], figures


def budget(header, cells, folder, vdd, workers=WORKERS, max_step=MAX_STEP, band=BAND, vctrl=None):
    """Residue in ps from a one-sigma threshold shift on each device of COPIES, one at a time.

    A device of the reference buffer or of a mux moves the injection offset of a ring run at the
    lead of the nominal flip. Any other device moves the flip, read from the arbiter's imbalance
    against its slope there. Returns rows of (copy, device, nfin, L, sigma in V, ps).
    """
    env = corner_env(header, cells, folder, vdd, max_step, band, vctrl)
    env["dir"].mkdir(parents=True, exist_ok=True)

    def netlist(name, shifts):
        text, draws = mismatch.shifted_netlist(cells, COPIES, shifts)
        path = env["dir"] / f"{name}.sp"
        path.write_text(text)
        return path, draws

    def ring_injection(result):
        lags = result["lags"]
        return (lags["A from REF"] - lags["R"]) - (lags["A from FB"] - lags["F"])

    # nominal flip, the imbalance's slope there, and the ring run at the flip
    nominal, draws = netlist("nominal", {})
    first = evaluate(env, env["dir"] / "nominal_0", nominal, 0.0, with_ring_edge=True, settle=RING_STOP_DELAY)
    _, pair, _ = flip(env, env["dir"] / "nominal", nominal, first)
    lead = interpolate(pair, "lead")
    settle = short_settle(first)
    before = evaluate(env, env["dir"] / "slope_low", nominal, lead - 0.1e-12, settle=settle)
    after = evaluate(env, env["dir"] / "slope_high", nominal, lead + 0.1e-12, settle=settle)
    if before["imbalance"] is None or after["imbalance"] is None or after["imbalance"] == before["imbalance"]:
        fail("no imbalance slope at the nominal flip")
    slope = (after["imbalance"] - before["imbalance"]) / 0.2e-12
    centre = (after["imbalance"] + before["imbalance"]) / 2
    ring = ring_injection(evaluate(env, env["dir"] / "nominal_ring", nominal, lead, with_ring_edge=True,
                                   settle=RING_STOP_DELAY))

    def contribution(job):
        copy, device = job
        path, _ = netlist(f"{copy}_{device}", {copy: {device: 1.0}})
        folder = env["dir"] / f"{copy}_{device}"
        if copy in INJECTION_COPIES:
            result = evaluate(env, folder, path, lead, with_ring_edge=True, settle=RING_STOP_DELAY)
            return ring_injection(result) - ring
        result = evaluate(env, folder, path, lead, settle=settle)
        if result["imbalance"] is None:
            fail(f"{folder}: no imbalance at the nominal flip")
        return -(result["imbalance"] - centre) / slope

    jobs = [(copy, draw[0]) for _, copy in COPIES for draw in draws[copy]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        values = list(pool.map(contribution, jobs))
    geometry = {(copy, draw[0]): draw[1:4] for copy in draws for draw in draws[copy]}
    return [(copy, device) + tuple(geometry[(copy, device)]) + (value,)
            for (copy, device), value in zip(jobs, values)]


def write_table(path, results):
    columns = ["injection", "arbiter", "residue", "residue_d1", "spread"]
    table = ["seed " + " ".join(f"{name}_ps" for name in columns) + " runs seconds"]
    for result in results:
        table.append(f"{result['seed'] or 'nominal'} " + " ".join(f"{result[name] * 1e12:.3f}" for name in columns)
                     + f" {result['runs']} {result['seconds']:.1f}")
    pathlib.Path(path).write_text("\n".join(table) + "\n")


def main():
    values = bench.environment()
    seeds = [int(s) for s in os.environ.get("RESIDUE_SEEDS", "").split()] or list(SEEDS)
    max_step = float(os.environ.get("RESIDUE_MAX_STEP", MAX_STEP))
    cells = pathlib.Path(values["netlist"]).read_text()

    # the budget is a design aid run by hand on a corner's run folder, and no bench figure
    if "--budget" in sys.argv[1:]:
        rows = budget(values["header"], cells, pathlib.Path(values["dir"]) / "budget", values["vdd"],
                      WORKERS, max_step)
        totals = {}
        print("copy device nfin L_nm sigma_mv residue_ps")
        for copy, device, nfin, length, sigma, value in rows:
            print(f"{copy} {device} {nfin} {length * 1e9:.0f} {sigma * 1e3:.1f} {value * 1e12:+.3f}")
            totals[copy] = totals.get(copy, 0.0) + value ** 2
        for copy, total in totals.items():
            print(f"{copy} {np.sqrt(total) * 1e12:.3f}")
        print(f"sigma {np.sqrt(sum(totals.values())) * 1e12:.3f}")
        return 0

    results, figures = run(values["header"], cells, values["dir"], values["vdd"], seeds, WORKERS, max_step)
    write_table(pathlib.Path(values["dir"]) / "residue_seeds.txt", results)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    bench.run_main(main, "residue")
