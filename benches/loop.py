#!/usr/bin/env python3
"""Model and closed-loop transistor runs of Heimux at one corner (signoff command benches "model" and "loop")."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import bench, characterise, decks, measure, mismatch, model, netlist, ngspice, waves  # noqa: E402
from tb import cases, checks  # noqa: E402
from tb.runner import BenchError as LogicBenchError, LogicBench  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import memory  # noqa: E402
import residue  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
N_DIV = 8
F_TARGET = N_DIV * F_REF
EDGE = 30e-12
TRIM_MID = 32

# run timing, in reference cycles
FIRST_EDGE = 1.0e-9
ALIGN_OFF = 2.0e-9
FIRST_TRACKED = 2
# The pump is enabled at cycle 3, after the first comparison that follows the release from Align, and the
# step comes two cycles later. (Runs that began with IBIAS far from its settled level kicked VCTRL by 2
# to 5 mV at the first comparisons; Design failures, Kick of the first comparisons.)
PUMP_ON_CYCLE = 3
STEP_CYCLE = 5
STEP = 20e-12
# at ff a cycle costs about 2320 accepted time points of 808 devices, so 16 cycles took 30.0 million, at the
# cost row's bound, and 15 take about 28 million
CYCLES = {"a": 15, "b": 15}
# lock is judged over each run's last cycles, from four cycles after the step on; their mean and drift must
# lie within SETTLING_LIMIT of those that the run's own dynamics give from the step
LAST = {"a": 6, "b": 6}
SETTLING_LIMIT = 0.5e-12
SETTLE_CYCLES = 32
# the seeds start once the lock point is known and run at nice 10, so at the end of a whole signoff run
# they were the last runs left; three at a time fill the cores that runs A and B leave idle
RESIDUE_WORKERS = 3
# the memory runs follow the line deck while the other block decks still run
MEMORY_WORKERS = 3

# Run C, the cold acquisition: one cycle of the free ring from Band search ahead of the logic's Align, and
# the reads of 14 cycles of Acquire. Each pin changes LOGIC_DELAY after the reference source's edge, for
# CKREF's delay through refbuf and a kit flop's clock-to-output; the flow allows up to 2 ns.
COLD_FREE = 1
COLD_ACQUIRE = 14
COLD_PARK_OFF = 0.2e-9
LOGIC_DELAY = 100e-12
RTL_OUTPUTS = ("band", "trim", "wide", "pump_en", "preset", "inj_en", "align", "bias_en")

# Maximum step of the loop runs. 2 ps missed the rule against a 1 ps run and 1.5 ps met it (make
# step-compare; Loop bring-up, Maximum step), and CI has the few minutes it adds at ff.
MAX_STEP = 1.5e-12
COST_LIMIT = 30e6

CONTROLS = ["BAND0", "BAND1", "BAND2", "BAND3", "BAND4",
            "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
            "WIDE", "PUMP_EN", "PRESET", "INJ_EN", "ALIGN", "BIAS_EN"]
OUTPUTS = ["CK0", "CK90", "CK180", "CK270", "CKREF", "DIVPH0", "DIVPH1", "DIVPH2", "DIVPH3",
           "EARLY", "OUTWIN", "VCLO", "VCHI", "VCTRL"]
LOGIC_INPUTS = ["v(outwin)", "v(early)", "v(vclo)", "v(vchi)"]

# blocks of the macro kept in the bias settling run, and the pump inputs tied idle there
SETTLE_BLOCKS = {"refbuf", "bias", "cpump"}
SETTLE_TIES = {"UP": "VSS", "UPB": "VDD", "DN": "VSS", "DNB": "VDD"}
SNAPSHOT = ("xdut.xbias.", "xdut.xcp.", "xdut.ibias", "xdut.vmid", "xdut.vlo", "xdut.vhi")


BenchError = bench.BenchError
fail = bench.fail


# sources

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


def ref_source(rises, vdd, stop):
    return [f"vref ref_src 0 pwl({pwl_clock(rises, vdd, stop)})",
            "rref ref_src ref_in {200*rfac}",
            "cref ref_in 0 {5f*cfac}"]


def control_lines(levels, vdd, stop):
    """Each control pin is driven by a kit inverter on the logic supply, fed with its complement."""
    lines = []
    for name in CONTROLS:
        pin = name.lower()
        changes = [(t, 1 - level) for t, level in levels[name]]
        lines.append(f"v{pin}_n {pin}_n 0 pwl({pwl_level(changes, vdd, stop)})")
        lines.append(f"xinv_{pin} 0 vddl {pin}_n {pin} INVx1_ASAP7_75t_R")
    return lines


def static_levels(band, trim, wide, pump_en, inj_en, align, preset=None):
    levels = {f"BAND{bit}": [(0.0, (band >> bit) & 1)] for bit in range(5)}
    levels.update({f"TRIM{bit}": [(0.0, (trim >> bit) & 1)] for bit in range(6)})
    levels.update({"WIDE": wide, "PUMP_EN": pump_en, "PRESET": preset or [(0.0, 0)], "INJ_EN": inj_en,
                   "ALIGN": align, "BIAS_EN": [(0.0, 1)]})
    return levels


# the kit's devices find no operating point below about -35 C, so every run starts from stated
# levels (uic) with the ring parked on REF, and settles before its first comparison
def deck_header(env, analog=True):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    if analog:
        lines += [f".include {ROOT / 'spice' / 'dline.sp'}", f".include {ROOT / 'spice' / 'heimux_analog.sp'}"]
    # At a 2 ps maximum step the free-running runs stopped at the first reference edge with "timestep too
    # small" at REF_IN, at tt and ff; charge and current tolerances scaled to the 0.15 fF wire caps of the
    # stacked nodes let them finish, with about 15% more time points (Design failures, Runs stopped at the
    # reference edge)
    return lines + ["", ".option chgtol=1e-16 abstol=1e-13", "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}", ""]


def port_net(port):
    return {"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower())


def instance_lines():
    pins = ["vdd", "0", "ref_in"] + [c.lower() for c in CONTROLS] + [o.lower() for o in OUTPUTS]
    lines = ["xdut " + " ".join(pins) + " heimux_analog"]
    for name in ["ck0", "ck90", "ck180", "ck270"]:
        lines.append(f"cphy_{name} {name} 0 {{20f*cfac}}")
    return lines


def run_ngspice(folder, deck_text, final_time, nice=None):
    data, elapsed, text = ngspice.run(folder, deck_text, final_time, nice)
    return data, elapsed, ngspice.accepted_points(text)


# bias settled ahead of each run

def settle_subckt():
    """heimux_analog cut down to the blocks that set the bias, with the same instance and net names.

    Returns the subcircuit's lines and its ports, which are those of heimux_analog that the kept
    blocks use."""
    text = (ROOT / "spice" / "heimux_analog.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.split() and not line.lstrip().startswith("*")]
    ports = next(words[2:] for words in lines if words[0].lower() == ".subckt")
    kept = [words for words in lines if words[0].lower().startswith("x") and words[-1].lower() in SETTLE_BLOCKS]
    if {words[-1].lower() for words in kept} != SETTLE_BLOCKS:
        fail(f"heimux_analog lacks one of {', '.join(sorted(SETTLE_BLOCKS))}")
    used = {net.upper() for words in kept for net in words[1:-1]}
    ports = [port for port in ports if port.upper() in used]
    body = [" ".join(words) for words in kept]
    body += [" ".join(words) for words in lines if words[0].lower().startswith("c") and words[1].upper() in used]
    body += [f"r_tie_{net.lower()} {net} {level} 1k" for net, level in SETTLE_TIES.items()]
    return [".subckt heimux_settle " + " ".join(ports), *body, ".ends"], ports


def settle_deck(env, vctrl, trim, wide, preset=0):
    vdd = env["vdd"]
    cycles = SETTLE_CYCLES
    stop = cycles * T_REF
    # the run ends where the loop runs begin, low between two reference edges
    rises = ref_edges(cycles)
    levels = static_levels(0, trim, [(0.0, wide)], [(0.0, 0)], [(0.0, 0)], [(0.0, 1)], [(0.0, preset)])
    lines = [f"bias and pump settling ahead of a loop run at trim code {trim}, wide {wide}, preset {preset}"]
    lines += deck_header(env)
    subckt, ports = settle_subckt()
    lines += subckt
    lines += ref_source(rises, vdd, stop)
    lines += control_lines(levels, vdd, stop)
    lines += ["xdut " + " ".join(port_net(port) for port in ports) + " heimux_settle"]
    # VCTRL is held where the run starts, so that the dump buffer and the pump's legs settle at that level,
    # in the run's own mode and trim code: the cut-down macro has no filter, and VCTRL left free drifted
    # 100 mV away at ss
    lines += [f"vhold vctrl 0 {vctrl:.5f}",
              f".tran 1p {stop:.4e} {stop - 20e-12:.4e} 5p uic",
              ".control", "set filetype=ascii", "run", "write settle.raw", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), stop


def settle(env, name, vctrl, trim, wide, preset=0):
    """Node voltages of the bias and pump at a reference phase that matches t = 0 of the loop runs."""
    text, stop = settle_deck(env, vctrl, trim, wide, preset)
    folder = env["dir"] / f"settle_{name}"
    ngspice.run_deck(folder, text)
    data = waves.read_raw_ascii(folder / "settle.raw")
    if data["time"][-1] < stop * 0.999:
        fail(f"the settling run stopped at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    snapshot = {}
    for name, values in data.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1) and match.group(1).startswith(SNAPSHOT):
            snapshot[match.group(1)] = values[-1]
    if not any(node.startswith("xdut.xbias.") for node in snapshot):
        fail("the settling run holds no node of the bias block")
    return snapshot


def ic_lines(snapshot, vctrl, vdd):
    # Under uic a node left out of .ic starts at 0 V, the supplies too, so without their levels every
    # capacitor to VDD began charged to the supply less its node's level: IBIAS, tied to VDD by 200 fF,
    # rose to 1.17 V at the first step, and in those runs the pump's dump node sat near 0 V until the pump
    # was enabled (Design failures, Kick of the first comparisons)
    lines = [f".ic v(vdd)={vdd:.4f} v(vddl)={vdd:.4f}", f".ic v(vctrl)={vctrl:.5f}"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(snapshot.items())]
    return lines


# free-running line inside the whole macro

def free_run_deck(env, band, vctrl, step, stop=3.0e-9):
    vdd = env["vdd"]
    # parked on REF first, so the operating point has an open ring, then released by one
    # reference edge with injection off, so the ring runs free
    levels = static_levels(band, TRIM_MID, [(0.0, 0)], [(0.0, 0)], [(0.0, 1), (0.25e-9, 0)],
                           [(0.0, 1), (0.2e-9, 0)])
    lines = [f"free-running line, band {band}, vctrl {vctrl:.4f}"]
    lines += deck_header(env)
    lines += [f"vref ref_src 0 pwl(0 0 0.4n 0 {0.4e-9 + EDGE:.4e} {vdd:.4f} {stop:.4e} {vdd:.4f})",
              "rref ref_src ref_in {200*rfac}", "cref ref_in 0 {5f*cfac}"]
    lines += control_lines(levels, vdd, stop)
    lines += instance_lines()
    lines += [f"vforce vctrl 0 {vctrl:.5f}",
              ".save v(ck0) v(ck90) v(ck180) v(ck270)",
              f".tran 1p {stop:.4e} 0 {step:.4e} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt v(ck0) v(ck90) v(ck180) v(ck270)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def free_run(env, band, vctrl, step):
    """Frequency and quadrature spacing error of the free-running line."""
    folder = env["dir"] / f"free_b{band:02d}_v{int(round(vctrl * 1e5)):05d}"
    data, _, _ = run_ngspice(folder, free_run_deck(env, band, vctrl, step), 3.0e-9)
    phases = waves.require(data, ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"])
    edges = [measure.crossings(data["time"], v, env["vdd"] / 2, "rise") for v in phases]
    edges = [e[e > 1.0e-9] for e in edges]
    if len(edges[0]) < 4:
        fail(f"line did not oscillate at band {band}, vctrl {vctrl:.3f} ({len(edges[0])} edges)")
    return 1 / np.mean(np.diff(edges[0])), measure.quadrature_spacing_error(edges)


def lock_point(env, band, vctrl, step, window, pool):
    """VCTRL for 3.2 GHz at this band and step, by secant from two free runs side by side."""
    low, high = window
    points = [vctrl, min(vctrl + 0.01, high)]
    runs = list(pool.map(lambda v: free_run(env, band, v, step), points))
    freqs = [run[0] for run in runs]
    for _ in range(3):
        gain = (freqs[-1] - freqs[-2]) / (points[-1] - points[-2])
        if gain >= 0:
            fail(f"the line's frequency does not fall as VCTRL rises at band {band}")
        guess = points[-1] + (F_TARGET - freqs[-1]) / gain
        if not low <= guess <= high:
            fail(f"3.2 GHz lies at {guess:.3f} V at band {band}, outside the window {low:.3f} to {high:.3f} V")
        points.append(guess)
        runs.append(free_run(env, band, guess, step))
        freqs.append(runs[-1][0])
        if abs(freqs[-1] / F_TARGET - 1) < 2e-4:
            return guess, -gain, runs[-1][1]
    fail(f"no VCTRL within 0.02% of 3.2 GHz at band {band} (last {freqs[-1] / 1e9:.4f} GHz)")


# the two transistor runs

def probe_nodes():
    """The nets of heimux_analog that feed the sampler's reference and feedback inputs."""
    text = (ROOT / "spice" / "heimux_analog.sp").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "phsampler":
            return f"v(xdut.{words[3].lower()})", f"v(xdut.{words[4].lower()})"
    fail("heimux_analog has no phsampler instance")


def loop_deck(env, name, band, vctrl, trim, wide_changes, snapshot, step, cycles=None):
    vdd = env["vdd"]
    cycles = cycles or CYCLES[name]
    stop = cycles * T_REF
    rises = ref_edges(cycles, STEP_CYCLE, step)
    pump_on = FIRST_EDGE + PUMP_ON_CYCLE * T_REF - T_REF / 2
    levels = static_levels(band, trim, wide_changes, [(0.0, 0), (pump_on, 1)], [(0.0, 1)],
                           [(0.0, 1), (ALIGN_OFF, 0)])
    saved = ["v(ck0)", "v(vctrl)", "i(vdd)", "v(ckref)", *LOGIC_INPUTS, *probe_nodes()]
    lines = [f"heimux closed loop, run {name}"]
    lines += deck_header(env)
    lines += ref_source(rises, vdd, stop)
    lines += control_lines(levels, vdd, stop)
    lines += instance_lines()
    lines += ic_lines(snapshot, vctrl, vdd)
    lines += start_hold(vctrl)
    lines += record_lines(saved, stop, env["max_step"])
    return "\n".join(lines), rises


def start_hold(vctrl):
    # The ring's nodes start from 0 V under uic, and as they rise they kick VCTRL through the scaled control
    # pairs' gates by about 6 mV at tt, 18 ps of error at the first comparison. VCTRL is held at the start
    # level until one cycle after the first reference edge, well before the pump is enabled.
    release = FIRST_EDGE + T_REF
    return [f"vvctrl_start vctrl_start 0 {vctrl:.5f}",
            f"vhold_gate hold_gate 0 pwl(0 1 {release:.4e} 1 {release + 20e-12:.4e} 0)",
            "shold vctrl vctrl_start hold_gate 0 hold_switch",
            ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14"]


def record_lines(saved, stop, step):
    return ["* saving every node slows the run and holds gigabytes",
            ".save " + " ".join(saved),
            f".tran 1p {stop:.4e} 0 {step:.4e} uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata waves.txt " + " ".join(saved), "rusage all", ".endc", ".end", ""]


def analyse(env, data, rises):
    waves.require(data, ["v(ck0)", "v(vctrl)", "i(vdd)"])
    t = data["time"]
    edges = measure.crossings(t, data["v(ck0)"], env["vdd"] / 2, "rise")
    # the injected edge reaches CK0 one line period plus the path delay after the reference edge,
    # and the edge it replaces arrives that path delay after it
    latency = T_REF / N_DIV
    tracked = rises[FIRST_TRACKED:]
    kept, _ = measure.injection_edges(edges, tracked, latency)
    errors = measure.phase_errors(edges, tracked, latency)
    return edges, FIRST_TRACKED + kept, np.asarray(errors)


def run_loop(env, name, band, vctrl, trim, wide_changes, snapshot, step):
    deck, rises = loop_deck(env, name, band, vctrl, trim, wide_changes, snapshot, step)
    data, elapsed, points = run_ngspice(env["dir"] / f"run_{name}", deck, CYCLES[name] * T_REF)
    edges, cycles, errors = analyse(env, data, rises)
    libraries = [env["netlist"], ROOT / "spice" / "dline.sp", ROOT / "spice" / "heimux_analog.sp"]
    return {"data": data, "elapsed": elapsed, "points": points, "edges": edges, "cycles": cycles,
            "errors": errors, "rises": rises, "deck": deck, "name": name, "step": step,
            "devices": netlist.count_devices(deck, libraries)}


def segment(run, start_cycle, stop_cycle):
    """Per-cycle errors of reference cycles start_cycle up to stop_cycle."""
    chosen = (run["cycles"] >= start_cycle) & (run["cycles"] < stop_cycle)
    if not np.all(np.diff(run["cycles"][chosen]) == 1) or not np.any(chosen):
        fail(f"run {run['name']}: cycles {start_cycle} to {stop_cycle} have gaps in their phase errors")
    return run["errors"][chosen]


def logic_view(env, run, ends=None):
    """OUTWIN, EARLY, VCLO and VCHI as the logic's flops would take them, one per reference cycle, each
    cycle ending at the next reference edge or at ends."""
    data = run["data"]
    # the sampler retimes on the falling edge of CKREF, so its outputs are read just ahead of the next rise
    times = (run["rises"][1:] if ends is None else ends) - 0.1e-9
    return {name: measure.logic_levels(data["time"], data[name], times, env["vdd"]) for name in LOGIC_INPUTS}


def arbiter_view(env, run):
    """Phase of the sampler's reference input against its feedback input, per cycle, positive when early."""
    ref_node, fb_node = probe_nodes()
    data = run["data"]
    ref = measure.crossings(data["time"], data[ref_node], env["vdd"] / 2, "rise")
    fb = measure.crossings(data["time"], data[fb_node], env["vdd"] / 2, "rise")
    # the feedback replica toggles only once the ring runs, from the first injection on
    ref = ref[ref > run["rises"][FIRST_TRACKED] - T_REF / 4]
    return measure.nearest_leads(ref, fb)


def transistor_run(env, name, band, vctrl, trim, wide, step):
    """One transistor run from the bias and pump settled in its own mode and code."""
    snapshot = settle(env, name, vctrl, trim, wide)
    return run_loop(env, name, band, vctrl, trim, [(0.0, wide)], snapshot, step)


def most_flags(flags, span=16):
    flags = np.asarray(flags, dtype=int)
    if flags.size < span:
        return int(flags.sum())
    return int(np.convolve(flags, np.ones(span, dtype=int), "valid").max())


def cycle_means(run):
    """Mean VCTRL over each reference cycle, from after its comparison and the pump's settling to just
    before the next reference edge."""
    data, rises = run["data"], run["rises"]
    t, vctrl = data["time"], data["v(vctrl)"]
    means = []
    for rise in rises:
        chosen = (t >= rise + 0.6e-9) & (t <= rise + T_REF - 0.1e-9)
        if np.count_nonzero(chosen) < 2:
            fail(f"run {run['name']}: no VCTRL samples in the cycle after {rise:.4e} s")
        means.append(np.trapezoid(vctrl[chosen], t[chosen]) / (t[chosen][-1] - t[chosen][0]))
    return np.array(means)


def control_steps(run, leads):
    """The sampler's view of the error at each comparison that the β fit takes, from leads (arbiter_view),
    and the change of VCTRL that each comparison left, from the mean over the cycle that follows it
    against the cycle before."""
    rises = run["rises"]
    if leads.size != rises.size - FIRST_TRACKED:
        fail(f"run {run['name']}: {leads.size} sampler comparisons in {rises.size - FIRST_TRACKED} tracked cycles")
    means = cycle_means(run)
    # The comparisons between the pump's first and the step count as well, so that a run whose step lands it
    # near its balance at once still spans a few ps (run B at ff moved under 0.8 ps after the step). The
    # pump's first comparison and the step's own, at 20 ps, where the pump is least linear, are left out.
    comparisons = np.concatenate([np.arange(PUMP_ON_CYCLE + 1, STEP_CYCLE), np.arange(STEP_CYCLE + 1, rises.size)])
    return leads[comparisons - FIRST_TRACKED], np.diff(means)[comparisons - 1]


def static_vctrl(figures, gain, count=3):
    """VCTRL at which a run's balance at the sampler would hold still: over its last comparisons, the
    VCTRL of the cycle ahead of each plus the move that the rest of its decay will make, its error's
    distance from the fitted balance over the line's gain (seconds per volt)."""
    run, leads = figures["run"], figures["sampler"]
    means = cycle_means(run)[FIRST_TRACKED - 1:-1]
    if means.size != leads.size or leads.size < count:
        fail(f"run {run['name']}: {leads.size} comparisons against {means.size} cycles of VCTRL")
    return float(np.mean(means[-count:] + (figures["sampler_static"] - leads[-count:]) / gain))


def deadbeat_offset(beta, gamma, step):
    """Offset from its balance at the first tracked comparison that lets a run land on its balance at the
    comparison after the step: the recursion e[k+1] = (1 - b - g) e[k] + g e[k-1], with the pump from
    PUMP_ON_CYCLE on and the step's drive of -step and +step, is linear in the offset, so two passes
    solve it. Returns the offset and the error that the step's own comparison then sees."""
    def errors(offset):
        found = {FIRST_TRACKED - 1: offset, FIRST_TRACKED: offset}
        for k in range(FIRST_TRACKED + 1, STEP_CYCLE + 2):
            pumped = beta if k - 1 >= PUMP_ON_CYCLE else 0.0
            drive = -step if k == STEP_CYCLE else step if k == STEP_CYCLE + 1 else 0.0
            found[k] = (1 - pumped - gamma) * found[k - 1] + gamma * found[k - 2] + drive
        return found

    at_zero = errors(0.0)[STEP_CYCLE + 1]
    slope = errors(1.0)[STEP_CYCLE + 1] - at_zero
    if slope == 0:
        fail("no start offset moves the error after the step")
    offset = -at_zero / slope
    return offset, errors(offset)[STEP_CYCLE]


def deadbeat_start(beta, gamma):
    """Step and start offset of run B: the step goes the size of STEP or less, so that the step's own
    comparison, which the offset pushes beyond the step, sees at most STEP and stays inside OUTWIN's
    window (at ff a 20 ps step with its offset reached 25.8 ps and raised OUTWIN). Both are linear in the
    step, so the step is scaled down until the comparison sees STEP. Returns (step, offset), the step's
    sign that of STEP."""
    offset, seen = deadbeat_offset(beta, gamma, STEP)
    scale = min(1.0, STEP / abs(seen))
    return STEP * scale, offset * scale


def settled_vctrl(run):
    """Mean VCTRL over the cycles in which lock is judged."""
    t, vctrl = run["data"]["time"], run["data"]["v(vctrl)"]
    chosen = t >= (CYCLES[run["name"]] - LAST[run["name"]]) * T_REF + FIRST_EDGE
    if np.count_nonzero(chosen) < 2 or not np.all(np.isfinite(vctrl[chosen])):
        fail(f"run {run['name']}: no settled VCTRL over its last {LAST[run['name']]} cycles")
    return np.trapezoid(vctrl[chosen], t[chosen]) / (t[chosen][-1] - t[chosen][0])


def run_figures(env, run, gain):
    """beta, the line's memory and the settled error from the step response, the lock checks, and whether
    the logic, were it acting, would hold its codes: Track stays at 1x without an OUTWIN flag and leaves
    for Acquire on four in 16 cycles, and any VCLO or VCHI sends it back to band search.

    beta is fitted from the change of VCTRL at each comparison after the step against the error the
    sampler saw there, gain being the line's N T^2 Kvco measured at the lock point. The errors at CK0 from
    the comparison that first sees the step then follow e[k] = (1 - beta - gamma) e[k-1] + gamma e[k-2]
    + beta e_inf, which gives the line's memory gamma and the static error e_inf (Design failures, Settled
    level read through the alternation). The mean of the last six cycles checks e_inf, and a run whose last
    cycles still drift does not count as locked."""
    name = run["name"]
    cycles = CYCLES[name]
    sampler = arbiter_view(env, run)
    fit_leads, fit_steps = control_steps(run, sampler)
    beta, sampler_static = measure.fit_beta_vctrl(fit_leads, fit_steps, gain)
    response = segment(run, STEP_CYCLE, cycles)
    static, gamma_ck0, residual = measure.settled_level(response, beta)
    # the comparisons themselves, where the recursion's error lives, give the line's memory
    seen = sampler[STEP_CYCLE - FIRST_TRACKED:]
    seen_level, gamma, seen_residual = measure.settled_level(seen, beta)
    last = LAST[name]
    edges = run["edges"][run["edges"] > (cycles - last) * T_REF + FIRST_EDGE]
    checks, frequency = measure.lock_checks(segment(run, cycles - last, cycles), edges, F_TARGET,
                                            run["data"]["v(vctrl)"][-1], env["window"])
    settling, tail = measure.settling_checks(response, beta, gamma_ck0, static, last, SETTLING_LIMIT)
    checks.update(settling)
    logic = logic_view(env, run)
    flags = logic["v(outwin)"][FIRST_TRACKED:]
    if name == "b":
        checks["no outwin flag at 1x"] = not np.any(flags)
    else:
        checks["under four outwin flags in 16 cycles"] = most_flags(flags) < 4
    checks["vclo and vchi quiet"] = not np.any(logic["v(vclo)"]) and not np.any(logic["v(vchi)"])
    return {"run": run, "beta": beta, "gamma": gamma, "static": static, "residual": residual, "tail": tail,
            "response": response, "seen": seen, "seen_level": seen_level,
            "seen_residual": seen_residual, "sampler": sampler, "sampler_static": sampler_static,
            "fit_leads": fit_leads,
            "checks": checks, "frequency": frequency, "logic": logic, "flags": int(np.sum(flags))}


# cold acquisition run (run C)

def rtl_pins(trace):
    """Pin levels of each cycle of run C from the RTL's own trace of a cold start, and the state of each.

    The run starts COLD_FREE cycles ahead of the first Align, with the ring free, and follows the trace
    until the first cycle of Acquire. The RTL holds its outputs while it stays in Acquire, so that cycle's
    levels are kept for the rest of the run, which ends with the read of the COLD_ACQUIRE-th cycle of
    Acquire. A cycle here is the span after the CKREF edge at which the logic registers its outputs."""
    states = list(trace["state"])
    align, acquire = checks.state_code("align"), checks.state_code("acquire")
    if align not in states:
        fail("the RTL's cold start never reached Align")
    first = states.index(align)
    if acquire not in states[first:]:
        fail("the RTL's cold start never reached Acquire after Align")
    entry = states.index(acquire, first)
    search = checks.state_code("search")
    if first < COLD_FREE or any(state != search for state in states[first - COLD_FREE:first]):
        fail(f"the RTL's cold start has no {COLD_FREE} cycles of Band search ahead of Align")
    count = entry - first + COLD_FREE + COLD_ACQUIRE
    cycles = []
    for k in range(count):
        index = min(first - COLD_FREE + k, entry)
        levels = {name: int(trace[name][index]) for name in RTL_OUTPUTS}
        cycles.append({"state": checks.STATES[states[index]], **levels})
    return cycles


def pin_level(name, cycle):
    for bus in ("BAND", "TRIM"):
        if name.startswith(bus):
            return (cycle[bus.lower()] >> int(name[len(bus):])) & 1
    return cycle[name.lower()]


def cold_levels(cycles):
    """(time, level) changes of every control pin: the bench's start, parked on REF under ALIGN for the
    operating point and released with injection off by the first reference edge, then each cycle's levels
    LOGIC_DELAY after its reference edge."""
    levels = {}
    for name in CONTROLS:
        start = pin_level(name, cycles[0])
        changes = [(0.0, 1 if name in ("ALIGN", "INJ_EN") else start)]
        if name == "ALIGN":
            changes.append((COLD_PARK_OFF, start))
        if name == "INJ_EN":
            changes.append((COLD_PARK_OFF + EDGE, start))
        for k, cycle in enumerate(cycles[1:], start=1):
            if pin_level(name, cycle) != changes[-1][1]:
                changes.append((FIRST_EDGE + k * T_REF + LOGIC_DELAY, pin_level(name, cycle)))
        levels[name] = changes
    return levels


def cold_deck(env, cycles, snapshot, vctrl, step):
    vdd = env["vdd"]
    stop = FIRST_EDGE + len(cycles) * T_REF
    rises = ref_edges(len(cycles))
    ref_node, fb_node = probe_nodes()
    saved = ["v(ck0)", "v(vctrl)", "v(ckref)", *LOGIC_INPUTS, ref_node, fb_node,
             "v(xdut.up)", "v(xdut.dn)", "v(xdut.fben)"]
    lines = [f"heimux cold acquisition, band {cycles[-1]['band']}"]
    lines += deck_header(env)
    lines += ref_source(rises, vdd, stop)
    lines += control_lines(cold_levels(cycles), vdd, stop)
    lines += instance_lines()
    lines += ic_lines(snapshot, vctrl, vdd)
    # PRESET holds VCTRL once the hold lets go
    lines += start_hold(vctrl)
    lines += record_lines(saved, stop, step)
    return "\n".join(lines), rises, stop


def cold_run(env, cycles):
    """Run C from the bias settled with the pump off and PRESET on, VCTRL starting at VMID."""
    first = cycles[0]
    snapshot = settle(env, "c", env["vmid"], first["trim"], first["wide"], preset=first["preset"])
    vmid = snapshot.get("xdut.vmid")
    if vmid is None:
        fail("the settling run holds no VMID")
    deck, rises, stop = cold_deck(env, cycles, snapshot, vmid, env["max_step"])
    data, elapsed, points = run_ngspice(env["dir"] / "run_c", deck, stop, COLD_NICE)
    libraries = [env["netlist"], ROOT / "spice" / "dline.sp", ROOT / "spice" / "heimux_analog.sp"]
    return {"data": data, "elapsed": elapsed, "points": points, "rises": rises, "stop": stop, "deck": deck,
            "name": "c", "vmid": vmid, "devices": netlist.count_devices(deck, libraries)}


def compared_pairs(env, run):
    """Each feedback edge that FBEN passed to the PFD, with the reference edge nearest it, by cycle: how far
    the feedback edge leads (positive when the recirculated edge comes first) and how long it stays high,
    which bounds DN. None for a cycle whose reference edge met no window."""
    data, level = run["data"], env["vdd"] / 2
    ref_node, fb_node = probe_nodes()
    t = data["time"]
    ref = measure.crossings(t, data[ref_node], level, "rise")
    fb_starts, fb_widths = measure.pulses(t, data[fb_node], level)
    opens, lengths = measure.pulses(t, data["v(xdut.fben)"], level)
    found = [None] * len(run["rises"])
    last = run["rises"][-1] + T_REF / 2
    for opened, length in zip(opens, lengths):
        inside = np.flatnonzero((fb_starts >= opened) & (fb_starts <= opened + length))
        # an edge after the last cycle's middle belongs to a reference edge beyond the run
        if inside.size == 0 or ref.size == 0 or fb_starts[inside[0]] > last:
            continue
        edge = fb_starts[inside[0]]
        nearest = ref[measure.nearest_index(ref, [edge])[0]]
        cycle = int(measure.nearest_index(run["rises"], [nearest])[0])
        found[cycle] = (nearest - edge, fb_widths[inside[0]])
    return found


def per_cycle(rises, starts, widths):
    """Sum of the widths of the pulses that start nearest each reference edge, up to the middle of the
    last cycle."""
    sums = np.zeros(len(rises))
    chosen = np.asarray(starts) <= rises[-1] + T_REF / 2
    if np.any(chosen):
        np.add.at(sums, measure.nearest_index(rises, np.asarray(starts)[chosen]), np.asarray(widths)[chosen])
    return sums


def cold_figures(env, run, cycles):
    """Per cycle: VCTRL, VCLO and VCHI as the logic takes them, OUTWIN, how long UP and DN were high, and
    the window's feedback edge against its reference edge; over Acquire, the cycles with VCLO or VCHI, the
    pumped cycles without a window, and the largest lead of a window edge."""
    data, rises, vdd = run["data"], run["rises"], env["vdd"]
    t = data["time"]
    ends = np.append(rises[1:], run["stop"])
    vctrl = np.interp(ends - 0.1e-9, t, data["v(vctrl)"])
    logic = logic_view(env, run, ends)
    up = per_cycle(rises, *measure.pulses(t, data["v(xdut.up)"], vdd / 2))
    dn = per_cycle(rises, *measure.pulses(t, data["v(xdut.dn)"], vdd / 2))
    pairs = compared_pairs(env, run)

    acquire = [k for k, cycle in enumerate(cycles) if cycle["state"] == "acquire"]
    if len(acquire) < COLD_ACQUIRE:
        fail(f"run C holds {len(acquire)} cycles of Acquire, fewer than {COLD_ACQUIRE}")
    rail = [k for k in acquire if logic["v(vclo)"][k] or logic["v(vchi)"][k]]
    unwindowed = [k for k, cycle in enumerate(cycles) if cycle["pump_en"] and pairs[k] is None]
    compared = [pairs[k] for k in acquire if pairs[k] is not None]
    if not compared:
        fail("run C compared no feedback edge in Acquire")
    lead = max(pair[0] for pair in compared)
    margin = min(pair[1] - pair[0] for pair in compared)

    def row(values, form="{}"):
        return " ".join("-" if value is None else form.format(value) for value in values)

    pins = [f"{c['pump_en']}{c['wide']}{c['preset']}{c['inj_en']}{c['align']}" for c in cycles]
    rails = [f"{int(low)}{int(high)}" for low, high in zip(logic["v(vclo)"], logic["v(vchi)"])]
    leads = [None if pair is None else pair[0] * 1e12 for pair in pairs]
    highs = [None if pair is None else pair[1] * 1e12 for pair in pairs]
    return [f"# run c state: {row([cycle['state'] for cycle in cycles])}",
            f"# run c pins pump_en wide preset inj_en align: {row(pins)}",
            f"# run c vctrl_v: {row(vctrl, '{:.4f}')}",
            f"# run c vclo vchi: {row(rails)}",
            f"# run c outwin: {row(logic['v(outwin)'].astype(int))}",
            f"# run c up_ps: {row(up * 1e12, '{:.1f}')}",
            f"# run c dn_ps: {row(dn * 1e12, '{:.1f}')}",
            f"# run c window edge lead_ps: {row(leads, '{:.1f}')}",
            f"# run c window edge high_ps: {row(highs, '{:.1f}')}",
            f"cold_band = {cycles[-1]['band']}",
            f"cold_vmid_v = {run['vmid']:.5f}",
            f"cold_acquire_first_cycle = {acquire[0]}",
            f"cold_acquire_cycles = {len(acquire)}",
            f"cold_rail_cycles = {len(rail)}",
            f"cold_unwindowed_cycles = {len(unwindowed)}",
            f"cold_vctrl_min_v = {np.min(vctrl[acquire]):.4f}",
            f"cold_vctrl_max_v = {np.max(vctrl[acquire]):.4f}",
            f"cold_vctrl_end_v = {vctrl[-1]:.4f}",
            f"cold_lead_worst_ps = {lead * 1e12:.2f}",
            f"cold_lead_margin_ps = {margin * 1e12:.2f}",
            f"devices_c = {run['devices']}",
            f"cycles_c = {len(cycles)}",
            f"timepoints_c = {run['points']}",
            f"cost_c = {run['devices'] * run['points']}",
            f"runtime_c_s = {run['elapsed']:.0f}"]


# model, fitted from the block decks, with the logic around it

def cold_cases(params, lock_band_position, mode=cases.ADAPTIVE, prefix="cold"):
    """Cold starts from eight divider phases and spread VCTRL starts, at band positions across a gap."""
    base = int(np.floor(lock_band_position))
    positions = [lock_band_position, base + 0.25, base + 0.5, base + 0.75]
    starts = [params.vlo_v, params.vmid_v, params.vhi_v]
    found = []
    for p, position in enumerate(positions):
        scale = checks.band_position_scale(params, position)
        for k in range(8):
            found.append(cases.cold_start(f"{prefix}_{p}_{k}", injection_phase=k + 0.5, vctrl=starts[(k + p) % 3],
                                          freq_scale=scale, mode=mode, state="track"))
    return found


def band_position(params):
    """Fractional band at which the line runs at 3.2 GHz at VMID."""
    target = F_TARGET
    bands = np.asarray(params.band_hz)
    for band in range(len(bands) - 1):
        if bands[band] >= target >= bands[band + 1]:
            return band + np.log(bands[band] / target) / np.log(bands[band] / bands[band + 1])
    fail(f"3.2 GHz lies outside the bands at VMID ({bands.min() / 1e9:.3f} to {bands.max() / 1e9:.3f} GHz)")


def model_part(env, pool, chain=tuple(characterise.DECKS)):
    """The block decks side by side, the line's memory at the line deck's lock band once that deck is in, and
    the model fitted from them. The decks in chain keep the bench's own priority and the others run below it
    (OFF_CHAIN_NICE); the memory runs take ngspice.NICE."""
    jobs = {name: pool.submit(characterise.run_deck, env, name, ROOT, 0 if name in chain else OFF_CHAIN_NICE)
            for name in characterise.DECKS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MEMORY_WORKERS) as own:
        found = memory.measure(env, jobs["line"].result(), own)
    figures = {name: job.result() for name, job in jobs.items()}
    figures["memory"] = found
    params = characterise.fit(figures, env)
    model.save_parameters(params, env["dir"] / "parameters.json")
    return figures, params


def logic_part(env, params, figures=True):
    """The codes the logic reaches from a nominal cold start and, for the model's figures, cold starts in
    both modes and the lock after a 3% reference step in both modes. The loop bench needs only the
    codes, and its chain of runs sets the length of the whole signoff run, so it runs the nominal case
    alone."""
    position = band_position(params)
    nominal = cases.cold_start("nominal", injection_phase=0.5, vctrl=params.vmid_v, state="track")
    chosen = [nominal]
    if figures:
        steps = [cases.frequency_step("step_adaptive", cases.ADAPTIVE, params=params),
                 cases.frequency_step("step_narrow", cases.NARROW, params=params)]
        # the same starts at fixed narrow bandwidth, for the comparison with adaptive bandwidth only
        narrow = cold_cases(params, position, cases.NARROW, "narrow")
        chosen += [*steps, *cold_cases(params, position), *narrow]
    logic = LogicBench(env["dir"] / "tb")
    results = logic.run_cases(params, chosen, trace=True)
    if figures:
        write_trace(env["dir"] / "cold_start_trace.csv", results[0]["trace"])
    return {result["name"]: result for result in results}, position


TRACE_COLUMNS = ("state", "band", "trim", "wide", "injected", "outwin", "vctrl", "error_ps", "line_hz")


def write_trace(path, trace):
    """The nominal cold start cycle by cycle, for the datasheet only; no bench reads it."""
    lengths = {len(trace[name]) for name in TRACE_COLUMNS}
    if len(lengths) != 1:
        fail(f"the cold start trace has columns of unequal length {sorted(lengths)}")
    lines = [",".join(("cycle",) + TRACE_COLUMNS)]
    for cycle, values in enumerate(zip(*(trace[name] for name in TRACE_COLUMNS))):
        lines.append(",".join([str(cycle)] + [f"{value:.6g}" for value in values]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_figures(params, figures, results, position):
    lines = [f"# 3.2 GHz at VMID at band position {position:.2f}"]
    for band, vctrl, gain in characterise.lock_bands(figures):
        rows = model.mode_figures(params, band)
        lines.append(f"# band {band}: 3.2 GHz at {vctrl:.4f} V, gain {gain / 1e9:.3f} GHz/V, "
                     f"beta {rows['beta_narrow']:.4f} and {rows['beta_wide']:.4f}")
        lines += [f"bw_narrow_mhz = {rows['bw_narrow_hz'] / 1e6:.3f}",
                  f"bw_wide_mhz = {rows['bw_wide_hz'] / 1e6:.3f}",
                  f"bw_ratio = {rows['bw_wide_hz'] / rows['bw_narrow_hz']:.4f}",
                  f"peaking_narrow_db = {rows['peaking_narrow_db']:.4f}",
                  f"peaking_wide_db = {rows['peaking_wide_db']:.4f}",
                  f"jtf_peaking_db = {rows['jtf_peaking_db']:.4f}"]
    cold = [result for name, result in results.items() if name.startswith("cold_")]
    for result in cold:
        if not result["passed"]:
            lines.append(f"# {result['name']}: " + "; ".join(result["reasons"]))
    locks = [result["lock_us"] for result in cold]
    if any(lock is None for lock in locks):
        fail(f"{sum(lock is None for lock in locks)} of {len(locks)} cold starts never left Locked "
             f"within {cases.COLD_CYCLES} cycles")
    lines.append(f"cold_lock_us = {max(locks):.4f}")
    lines.append(f"cold_failures = {sum(not result['passed'] for result in cold)}")
    lead, margin = cold_leads(params, cold)
    lines.append(f"cold_lead_worst_ps = {lead * 1e12:.2f}")
    lines.append(f"cold_lead_margin_ps = {margin * 1e12:.2f}")

    # fixed narrow bandwidth, printed for the comparison and judged by no row
    narrow = [result for name, result in results.items() if name.startswith("narrow_")]
    narrow_locks = [result["lock_us"] for result in narrow if result["lock_us"] is not None]
    lines.append(f"# fixed narrow bandwidth: {len(narrow_locks)} of {len(narrow)} cold starts left Locked, "
                 f"{sum(not result['passed'] for result in narrow)} failed their checks")
    if narrow_locks:
        lines.append(f"cold_lock_narrow_us = {max(narrow_locks):.4f}")

    steps = [results[name] for name in ("step_adaptive", "step_narrow")]
    for result in steps:
        if not result["passed"]:
            lines.append(f"# {result['name']}: " + "; ".join(result["reasons"]))
    lines.append(f"step_failures = {sum(not result['passed'] for result in steps)}")
    settle = [result.get("settle_cycles") for result in steps]
    if None in settle:
        fail("the lock after a 3% reference step did not settle within 1 ps in one of the modes")
    lines.append(f"# settling within 1 ps after a 3% step: {settle[0]} cycles adaptive, {settle[1]} fixed narrow")
    lines.append(f"settle_adaptive_us = {settle[0] / params.ref_hz * 1e6:.4f}")
    lines.append(f"settle_narrow_us = {settle[1] / params.ref_hz * 1e6:.4f}")
    lines.append(f"lock_ratio = {settle[0] / settle[1]:.4f}")
    return lines


def cold_leads(params, starts):
    """The most that a window edge led the reference edge at the PFD in any cycle with injection enabled
    of the given cold starts, and the least that FBI's high time, half a line period, exceeded that lead.
    Beyond it the PFD's DN ends with FBI and UP runs until REFI falls."""
    leads, margins = [], []
    for result in starts:
        trace = result["trace"]
        for error_ps, line_hz, inj_en in zip(trace["error_ps"], trace["line_hz"], trace["inj_en"]):
            if inj_en:
                lead = -(error_ps * 1e-12 + params.residue_s)
                leads.append(lead)
                margins.append(0.5 / line_hz - lead)
    if not leads:
        fail("no cold start compared an edge")
    return max(leads), min(margins)


def residue_seeds(env, band, vctrl):
    """The residue that trim cannot see, over the mismatch seeds, at this run's band and VCTRL."""
    cells = pathlib.Path(env["netlist"]).read_text()
    return residue.run(env["header"], cells, env["dir"] / "residue", env["vdd"], workers=RESIDUE_WORKERS,
                       band=band, vctrl=vctrl)


def model_beta(params, curve, wide, figures):
    """The model's beta at the comparisons that the run's own beta fit takes: the pump table's least-squares
    slope at the errors those comparisons saw, each taken about the run's balance at the sampler and placed
    about the table's own balance at mid code, and the line's gain on the band's curve at the run's settled
    VCTRL. Returns (beta, VCTRL, gain)."""
    vctrl = settled_vctrl(figures["run"])
    kvco = characterise.line_gain(*curve, vctrl)
    balance = characterise.balance_point(params, wide, TRIM_MID)
    errors = np.asarray(figures["fit_leads"], dtype=float) - figures["sampler_static"] + balance
    if errors.size < 2 or np.ptp(errors) <= 0:
        fail(f"run {figures['run']['name']}: the beta fit's comparisons span no error")
    charges = np.array([params.pump_charge(error, wide) for error in errors])
    slope = -np.polyfit(errors, charges, 1)[0]
    return model.loop_gain_from_slope(kvco, slope, params.cap_f, params.line_period(), params.ratio), vctrl, kvco


def modelled_response(figures, beta, gamma, step):
    """The model's errors at the sampler from the comparison that first sees the step, driven from the run's
    own two comparisons ahead of it and settling to the level that the run's dynamics give there."""
    seen = figures["sampler"]
    start = STEP_CYCLE - FIRST_TRACKED
    level = figures["seen_level"]
    errors = [seen[start - 2], seen[start - 1]]
    for k in range(figures["seen"].size):
        drive = -step if k == 0 else step if k == 1 else 0.0
        errors.append((1 - beta - gamma) * errors[-1] + gamma * errors[-2] + beta * level + drive)
    return np.array(errors[2:])


def response_error(figures, beta, gamma, step):
    """The model's per-cycle response to the run's step against the run's own at the sampler, where the
    comparisons that the model steps through are made: the worst cycle and the rms, relative to the step."""
    difference = figures["seen"] - modelled_response(figures, beta, gamma, step)
    return float(np.max(np.abs(difference)) / abs(step)), float(np.sqrt(np.mean(difference**2)) / abs(step))


def trim_shift(params):
    """Move of the sampler's balance at 1x for one trim code up, from the model's pump table."""
    return characterise.balance_point(params, False, TRIM_MID + 1) - characterise.balance_point(params, False, TRIM_MID)


def macro_code(params, balance_a):
    """The trim code, unrounded, at which the sampler's balance at 1x meets the arbiter's own null, from run
    A's balance at 2x and mid code, the model's difference between its 1x and 2x balance, and the model's
    shift per code. The logic's trim search closes on that null on the chip."""
    difference = characterise.balance_point(params, False, TRIM_MID) - characterise.balance_point(params, True, TRIM_MID)
    balance = balance_a + difference
    return TRIM_MID + (-params.arbiter_offset_s - balance) / trim_shift(params)


def loop_figures(env, params, line, codes, lock):
    band, model_trim = codes
    vctrl, kvco, quad = lock
    gain = N_DIV * kvco / F_TARGET ** 2

    # Run A at mid code and 2x. Its step moves the reference edge away from the side on which the PFD
    # already sits, so the error it leaves stays inside the OUTWIN window.
    balance_a = characterise.balance_point(params, True, TRIM_MID)
    step_a = STEP if balance_a >= 0 else -STEP
    run_a = transistor_run(env, "a", band, vctrl, TRIM_MID, 1, step_a)
    a = run_figures(env, run_a, gain)

    # Run B at the code that nulls run A's balance at the sampler, as the trim search would on the macro
    code = macro_code(params, a["sampler_static"])
    if not 0 <= round(code) <= 63:
        fail(f"run A's balance at the sampler, {a['sampler_static'] * 1e12:.3f} ps, needs trim code {code:.2f}, "
             "outside the trim range")
    trim = int(round(code))
    shift = trim_shift(params)
    predicted_b = (trim - code) * shift - params.arbiter_offset_s
    # Run B starts from run A's VCTRL, moved to its own balance and then by the offset that the step's
    # overshoot takes back, so that it settles in the cycles after the step (at 1x the overshoot alone
    # decays over about twenty cycles). The error at the step then lies beyond the step on one side, so
    # the step goes to the side of the wider OUTWIN half-window.
    step_b, offset_b = deadbeat_start(params.beta(band, False), params.memory)
    if params.outwin_late_s < params.outwin_early_s:
        step_b, offset_b = -step_b, -offset_b
    vctrl_b = static_vctrl(a, gain) + (predicted_b - a["sampler_static"] + offset_b) / gain
    run_b = transistor_run(env, "b", band, vctrl_b, trim, 0, step_b)
    b = run_figures(env, run_b, gain)
    null_codes = abs(b["sampler_static"] + params.arbiter_offset_s) / abs(shift)

    record = run_b["data"]["time"]
    power_window = measure.recorded_window(record, (CYCLES["b"] - LAST["b"]) * T_REF, CYCLES["b"] * T_REF)
    power = measure.supply_power(record, run_b["data"]["i(vdd)"], env["vdd"], *power_window)
    arbiter = a["sampler"]

    # the line's gain from the line bench's five points where the loop runs at its lock band, and from
    # the band's three points elsewhere (Design failures, Trimmed error and loop gain with the macro's
    # drivers on the pump bench)
    curve = characterise.band_curves(line)
    curve = (curve[0], curve[1][band])
    lock_band, lock_volts, lock_freqs = characterise.lock_band_curve(line)
    if band == lock_band:
        curve = (lock_volts, lock_freqs)
    model_a, vctrl_a, kvco_a = model_beta(params, curve, True, a)
    model_b, vctrl_b, kvco_b = model_beta(params, curve, False, b)
    beta_errors = [100 * abs(a["beta"] / model_a - 1), 100 * abs(b["beta"] / model_b - 1)]
    responses = [response_error(a, model_a, params.memory, step_a), response_error(b, model_b, params.memory, step_b)]
    errors = [max(beta_errors[k], 100 * responses[k][0]) for k in range(2)]
    predicted = balance_a - params.residue_s - params.line_offset_s
    step = params.trim_step(False)

    lines = []
    for name, figures in (("a", a), ("b", b)):
        failed = [k for k, ok in figures["checks"].items() if not ok]
        lines.append(f"# run {name}: lock checks failed: {', '.join(failed) if failed else 'none'}; "
                     f"{figures['flags']} OUTWIN flags after the first comparison")
    for run in (run_a, run_b):
        lines.append(f"# run {run['name']} errors_ps: " + " ".join(f"{e * 1e12:.3f}" for e in run["errors"]))
    for name, figures, beta in (("a", a, model_a), ("b", b, model_b)):
        lines.append(f"# run {name} sampler view_ps: " + " ".join(f"{e * 1e12:.3f}" for e in figures["sampler"]))
        modelled = modelled_response(figures, beta, params.memory, figures["run"]["step"])
        lines.append(f"# run {name} model at the sampler from the step_ps: " + " ".join(f"{e * 1e12:.3f}" for e in modelled))
    lines += [
        f"band = {band}",
        f"trim_code_model = {model_trim}",
        f"trim_code_macro = {code:.3f}",
        f"trim_code = {trim}",
        f"model_code_error = {abs(model_trim - code):.3f}",
        f"trim_null_codes = {null_codes:.3f}",
        f"vctrl_start_v = {vctrl:.5f}",
        f"vctrl_start_b_v = {vctrl_b:.5f}",
        f"start_offset_b_ps = {offset_b * 1e12:.3f}",
        f"kvco_ghz_per_v = {kvco / 1e9:.4f}",
        f"quad_spacing_error_ps = {quad * 1e12:.3f}",
        f"locked = {int(all(a['checks'].values()) and all(b['checks'].values()))}",
        f"phase_error_untrimmed_ps = {abs(a['static']) * 1e12:.3f}",
        f"phase_error_run_b_ps = {b['static'] * 1e12:.3f}",
        f"last_cycles_a_ps = {a['tail']['mean'] * 1e12:.3f}",
        f"last_cycles_b_ps = {b['tail']['mean'] * 1e12:.3f}",
        f"last_cycles_dynamics_a_ps = {a['tail']['expected_mean'] * 1e12:.3f}",
        f"last_cycles_dynamics_b_ps = {b['tail']['expected_mean'] * 1e12:.3f}",
        f"drift_a_ps = {a['tail']['drift'] * 1e12:.3f}",
        f"drift_b_ps = {b['tail']['drift'] * 1e12:.3f}",
        f"drift_dynamics_a_ps = {a['tail']['expected_drift'] * 1e12:.3f}",
        f"drift_dynamics_b_ps = {b['tail']['expected_drift'] * 1e12:.3f}",
        f"power_mw = {power * 1e3:.4f}",
        f"beta_wide_fit = {a['beta']:.4f}",
        f"beta_wide_model = {model_a:.4f}",
        f"beta_narrow_fit = {b['beta']:.4f}",
        f"beta_narrow_model = {model_b:.4f}",
        f"gamma_wide_fit = {a['gamma']:.4f}",
        f"gamma_narrow_fit = {b['gamma']:.4f}",
        f"gamma_model = {params.memory:.4f}",
        f"vctrl_settled_a_v = {vctrl_a:.5f}",
        f"vctrl_settled_b_v = {vctrl_b:.5f}",
        f"kvco_model_a_ghz_per_v = {kvco_a / 1e9:.4f}",
        f"kvco_model_b_ghz_per_v = {kvco_b / 1e9:.4f}",
        f"kvco_model_points = {len(curve[0])}",
        f"sampler_static_a_ps = {a['sampler_static'] * 1e12:.3f}",
        f"sampler_static_b_ps = {b['sampler_static'] * 1e12:.3f}",
        f"settle_fit_residual_a_ps = {a['residual'] * 1e12:.3f}",
        f"settle_fit_residual_b_ps = {b['residual'] * 1e12:.3f}",
        f"sampler_level_a_ps = {a['seen_level'] * 1e12:.3f}",
        f"sampler_level_b_ps = {b['seen_level'] * 1e12:.3f}",
        f"sampler_fit_residual_a_ps = {a['seen_residual'] * 1e12:.3f}",
        f"sampler_fit_residual_b_ps = {b['seen_residual'] * 1e12:.3f}",
        f"model_beta_error_wide_pct = {beta_errors[0]:.3f}",
        f"model_beta_error_narrow_pct = {beta_errors[1]:.3f}",
        f"model_response_error_wide_pct = {100 * responses[0][0]:.3f}",
        f"model_response_error_narrow_pct = {100 * responses[1][0]:.3f}",
        f"model_response_rms_wide_pct = {100 * responses[0][1]:.3f}",
        f"model_response_rms_narrow_pct = {100 * responses[1][1]:.3f}",
        f"model_error_wide_pct = {errors[0]:.3f}",
        f"model_error_narrow_pct = {errors[1]:.3f}",
        f"model_error_pct = {max(errors):.3f}",
        f"untrimmed_run_a_ps = {a['static'] * 1e12:.3f}",
        f"untrimmed_model_ps = {predicted * 1e12:.3f}",
        f"sampler_view_a_ps = {np.mean(arbiter[-LAST['a']:]) * 1e12:.3f}",
        f"trim_step_ps = {step * 1e12:.4f}",
        f"untrimmed_model_error_steps = {abs(predicted - a['static']) / step:.3f}",
    ]
    for run in (run_a, run_b):
        name = run["name"]
        lines += [f"devices_{name} = {run['devices']}", f"cycles_{name} = {len(run['rises'])}",
                  f"timepoints_{name} = {run['points']}", f"cost_{name} = {run['devices'] * run['points']}",
                  f"runtime_{name}_s = {run['elapsed']:.0f}"]
    return lines, b["static"]


def block_lines(figures):
    """Every figure that the decks of characterise.ROW_DECKS printed in this run, under the deck's name, but
    their cost lines, which the bench's own covers."""
    lines = []
    for deck in characterise.ROW_DECKS:
        lines += [f"{deck}_{name} = {value:.10g}" for name, value in figures[deck].items() if name != "cost_core_s"]
    return lines


def memory_lines(figures):
    """The line's memory of the injected edge, beside the line's gain where it was measured."""
    return memory.figure_lines(figures["memory"])


def trimmed_error(static_b, results):
    """The trimmed error over the seeds: run B's settled error plus each seed's residue less the residue of
    the same copies without mismatch, which run B already holds. Returns (worst, its seed)."""
    nominal, *seeds = results
    errors = [abs(static_b + seed["residue"] - nominal["residue"]) for seed in seeds]
    worst = int(np.argmax(errors))
    return errors[worst], seeds[worst]["seed"]


# The loop bench's chain of runs (block decks, free runs, run A, then run B) at each corner sets the length of the
# whole signoff run, so it runs well above the rest in priority where the system allows it: in clean-clone CI
# runs at nice 0 to 5 its chains waited for cores behind the other runs and ended last, and at nice -5 its six
# block-deck chains each had about half a core beside some twenty runs at nice 0 (Design failures, Loop bench
# waiting for a free slot). Where it is not allowed the bench runs at nice 0 and says so; no figure depends on
# it. The residue seeds, which nothing waits for, run ten steps below it.
CHAIN_PRIORITY = -15
# Run C, beside the chain, runs fifteen steps below it, at the level of the block decks of the other benches: at
# the chain's level the three corners' runs C left the div8 decks without a core until their 30-minute limit in a
# clean-clone CI run (Design failures, Pump on before the divider's first window).
COLD_NICE = 15
# The cpump deck (about 640 core-seconds) and the line deck with the memory runs after it (about 600) are the
# block decks' two chains. In the clean-clone CI run of commit e8a0ffc the cpump deck of the loop bench at ff
# took 1293 s, sharing the cores with every block deck of the three loop benches at the same priority, so the
# four short decks now run below the chains. Under a planted pump fault the model bench reruns at every corner
# and its cpump deck alone sets the length of the faults, so there the line deck and the memory runs stand
# below it too.
OFF_CHAIN_NICE = 5
LOOP_CHAINS = ("cpump", "line")
MODEL_CHAINS = ("cpump",)


def raise_priority(level):
    try:
        os.nice(level)
    except PermissionError:
        print(f"# the loop bench could not raise its priority by {-level}; it runs at nice {os.nice(0)}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop"])
    args = parser.parse_args()
    env = bench.environment(("HEADER", "NETLIST", "DIR", "VDD", "CFAC"), numbers=("VDD", "CFAC"))
    # the step comparison (make step-compare) sets max_step through signoff sim --at; every row is judged at
    # MAX_STEP
    env["max_step"] = float(os.environ.get("SIGNOFF_MAX_STEP") or MAX_STEP)
    # the loop bench's chains set the length of the whole signoff run (CHAIN_PRIORITY)
    if args.bench == "loop":
        raise_priority(CHAIN_PRIORITY)
    else:
        ngspice.NICE = OFF_CHAIN_NICE
    residue.NICE = 10

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        figures, params = model_part(env, pool, LOOP_CHAINS if args.bench == "loop" else MODEL_CHAINS)
        results, position = logic_part(env, params, figures=args.bench == "model")
        if args.bench == "model":
            print("\n".join(block_lines(figures) + memory_lines(figures)
                            + model_figures(params, figures, results, position)))
            return 0

        nominal = results["nominal"]
        if not nominal["passed"]:
            fail("the logic did not reach Track around the model: " + "; ".join(nominal["reasons"]))
        band = nominal["band"]
        env["window"] = (params.vlo_v, params.vhi_v)
        env["vmid"] = params.vmid_v
        cold_cycles = rtl_pins(nominal["trace"])
        cold = pool.submit(cold_run, env, cold_cycles)
        guess = params.vmid_v + (params.band_hz[band] - F_TARGET) / params.kvco_hz_per_v[band]
        lock = lock_point(env, band, guess, env["max_step"], env["window"], pool)

        # the seeds run at the measured lock point, beside runs A and B
        seeds = pool.submit(residue_seeds, env, band, lock[0])
        lines, static_b = loop_figures(env, params, figures["line"], (band, nominal["trim"]), lock)
        results, residues = seeds.result()
        lines += cold_figures(env, cold.result(), cold_cycles)
    trimmed, worst_seed = trimmed_error(static_b, results)
    print("\n".join(memory_lines(figures) + lines))
    for name in ("residue_worst_ps", "residue_sigma_ps", "residue_mean_ps", "residue_nominal_ps",
                 "residue_deviation_worst_ps", "seeds", "worst_seed", "runs_per_seed", "flip_spread_worst_ps"):
        print(f"{name} = {residues[name]:.4g}")
    print(f"residue_runtime_s = {residues['runtime_s']:.0f}")
    print("# the trimmed error is the worst over the seeds of run B's settled error plus the seed's residue less "
          "the nominal residue; the seeds draw mismatch in mux A, replicas R and F, their receivers, the "
          "reference buffer, the PFD and the sampler, and the line's own share of the injected edge is in run B")
    print(f"trimmed_worst_seed = {worst_seed}")
    print(f"phase_error_trimmed_ps = {trimmed * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    bench.run_main(main, "loop", (LogicBenchError,))
