#!/usr/bin/env python3
"""Random jitter of Heimux estimated from impulse sensitivity and device noise, through the loop model fitted in
the same run (signoff command bench "noise", at tt; by hand with --check for the recorded check of the kicks)."""

import concurrent.futures
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from heimux import bench, jitter, measure, mismatch, model, ngspice, waves  # noqa: E402
from heimux.bench import pwl  # noqa: E402
import loop  # noqa: E402
import quad  # noqa: E402
import residue  # noqa: E402

F_REF = 400e6
N_DIV = 8
F_TARGET = N_DIV * F_REF
PERIOD = 1 / F_TARGET
T_REF = 1 / F_REF
WORKERS = 4
NICE = 0

EDGE = 30e-12
RELEASE = 0.2e-9
SETTLE_PERIODS = 3

# band search at the coarse step, then VCTRL at the kick runs' own step
SEARCH_BANDS = (6, 14, 22)
SEARCH_STEP = 2e-12
SEARCH_STOP = 2.5e-9
SEARCH_SETTLE = 0.7e-9
SECANT_PERIODS = 5
FREQUENCY_TOLERANCE = 1e-3

# kicked runs
# At 1 ps the cycle integrals of dcell2's h are within 2.1% of a 0.5 ps run, once the reference run carries
# the same pulses at zero charge (Jitter estimate, Check of the kicks)
KICK_STEP = 1e-12
KICKS = 20
KICK_WIDTH = 2e-12
DENSE_KICKS = 8
MIN_WINDOW = 16e-12
# charge of one kick, a few percent of the swing charge of the smallest kicked node
KICK_CHARGE = {"fb_inverter": 100e-18, "select_latch": 100e-18, "mux_output": 100e-18, "dcell1": 100e-18,
               "dcell2": 100e-18, "tap_inverter": 100e-18, "tap_output": 100e-18}

# kicked nodes of the first half, each with its partner of the other polarity
RING_NODES = {
    "fb_inverter": ("line_a_fpb", "line_a_fnb"),
    "select_latch": ("line_a_sp", "line_a_sn"),
    "mux_output": ("line_ap", "line_an"),
    "dcell1": ("line_d1p", "line_d1n"),
    "dcell2": ("line_d2p", "line_d2n"),
    "tap_inverter": ("line_t2_xn", "line_t2_xp"),
    "tap_output": ("t2p", "t2n"),
}
SECOND_HALF = ["line_b_fpb", "line_b_fnb", "line_b_sp", "line_b_sn", "line_bp", "line_bn", "line_d3p", "line_d3n",
               "line_d4p", "line_d4n", "line_t4_xn", "line_t4_xp", "t4p", "t4n"]
FIRST_HALF = [node for pair in RING_NODES.values() for node in pair]
HELD = FIRST_HALF + SECOND_HALF
TAPS = ["v(t2p)", "v(t2n)", "v(t4p)", "v(t4n)"]
DIVIDER_NETS = {"reft", "div_sel", "div_selb", "fben"}
SAVED = TAPS + [f"v({node})" for node in HELD if node not in ("t2p", "t2n", "t4p", "t4n")]

# internal nodes brought out as ports, by instance of the loaded line
PROBED = {"xline_a": ("injmux", ["FPB", "FNB", "SP", "SN"]), "xline_b": ("injmux", ["FPB", "FNB", "SP", "SN"]),
          "xline_t2": ("tapbuf", ["XN", "XP"]), "xline_t4": ("tapbuf", ["XN", "XP"])}

# bias points and noise
NOISE_RUNS = 4
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_PER_DECADE = 4

BAND_LOW = 10e3
BAND_HIGH = 200e6
PER_DECADE = 50
CHECK_PER_DECADE = 200

BenchError = bench.BenchError
fail = bench.fail


# netlist

def probe_cell(cells, cell, nodes):
    """A copy of a cell named cell_probe, with internal nodes added to its ports."""
    body = mismatch.subckt_body(cells, cell)
    header = body[0].split()
    ports = {port.upper() for port in header[2:]}
    inside = {word.upper() for line in body[1:-1] for word in line.split("$")[0].split()[1:]}
    missing = [node for node in nodes if node.upper() not in inside or node.upper() in ports]
    if missing:
        fail(f"{cell} has no internal node {', '.join(missing)}")
    return "\n".join([" ".join(header[:2]).replace(cell, f"{cell}_probe", 1) + " " + " ".join(header[2:] + nodes),
                      *body[1:-1], ".ends"]) + "\n"


def probe_cells(cells, wanted):
    found = {}
    for cell, nodes in wanted.values():
        if cell in found and found[cell] != nodes:
            fail(f"two probe lists for {cell}")
        found[cell] = nodes
    return "\n".join(probe_cell(cells, cell, nodes) for cell, nodes in found.items())


def ring_instances(held=False):
    """Instances of the loaded line with the probed ones on their probe cells.

    The divider is left to its clock-pin capacitors, since these decks drive none of its other inputs. In
    the held decks of .noise every tap is held, so the qbufs behind the taps are left out as well: their
    latches have three operating points once a held tap sits between the rails, and one bias point found
    none."""
    instances, capacitors = quad.line_instances()
    lines = []
    for name, nets, cell in instances + quad.LOADS:
        if cell == "div8" or (held and cell == "qbuf"):
            continue
        if name in PROBED:
            _, nodes = PROBED[name]
            prefix = "line_" + name[len("xline_"):] + "_"
            lines.append(f"{name} {' '.join(nets + [prefix + node.lower() for node in nodes])} {cell}_probe")
        else:
            lines.append(f"{name} {' '.join(nets)} {cell}")
    return lines, capacitors


def device_count(cells, lines):
    counts = {}

    def count(cell):
        if cell not in counts:
            body = mismatch.subckt_body(cells, cell)
            total = 0
            for line in body[1:-1]:
                words = line.split()
                if words and words[0][0].lower() == "n":
                    total += 1
                elif words and words[0][0].lower() == "x":
                    total += count(words[-1].lower())
            counts[cell] = total
        return counts[cell]

    total = 0
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "x":
            total += count(words[-1].lower().replace("_probe", ""))
        elif words and words[0][0].lower() == "n":
            total += 1
    return total


# the loaded line

def ring_deck(env, band, vctrl, step, stop, kicks=(), saved=TAPS, transient=True, holds=None):
    """The loaded line of the quad bench, free-running from its release, or held for .noise.

    kicks: (node, [(start, charge)]) for one current source of short pulses. holds: {node: volts} for
    every held node, each through a zero-volt sense source."""
    vdd = env["vdd"]
    instances, capacitors = ring_instances(held=not transient)
    lines = [f"loaded line at band {band}, vctrl {vctrl:.5f}",
             f".include {env['header']}", f".include {env['netlist']}", "", env["probes"], "",
             ".option chgtol=1e-16 abstol=1e-13"]
    if transient:
        ramp = [(0.0, 0.0), (50e-12, vdd), (stop, vdd)]
        low = [(0.0, 0.0), (stop, 0.0)]
        release = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, vdd), (stop, vdd)]
        held = [(0.0, 0.0), (50e-12, vdd), (RELEASE, vdd), (RELEASE + EDGE, 0.0), (stop, 0.0)]
        lines += [f"vdd vdd 0 pwl({pwl(ramp)})",
                  f"vrefpi refpi 0 pwl({pwl(low)})", f"vrefni refni 0 pwl({pwl(ramp)})",
                  f"vseli seli 0 pwl({pwl(release)})", f"vselbi selbi 0 pwl({pwl(held)})"]
        for bit in range(5):
            level = ramp if not (band >> bit) & 1 else low
            lines.append(f"vbi{bit} bi{bit} 0 pwl({pwl(level)})")
    else:
        lines += ["vdd vdd 0 {vdd}", "vrefpi refpi 0 0", "vrefni refni 0 {vdd}", "vseli seli 0 {vdd}",
                  "vselbi selbi 0 0"]
        lines += [f"vbi{bit} bi{bit} 0 {0 if (band >> bit) & 1 else vdd:.4f}" for bit in range(5)]
    for source, net in (("refpi", "refp"), ("refni", "refn"), ("seli", "sel"), ("selbi", "selb")):
        lines += residue.standin(f"i{net}", source, net)
    lines += [f"xib{bit} 0 vdd bi{bit} b{bit} INVx1_ASAP7_75t_R" for bit in range(5)]
    lines += ["", f"vctl vctrl 0 {vctrl:.5f}", ""]
    lines += instances + capacitors
    # the divider's clock gates, about 6.6 fF behind its scaled select window
    lines += ["cphy_ck0 ck0 0 {20f*cfac}", "cphy_ck90 ck90 0 {20f*cfac}", "cphy_ck180 ck180 0 {20f*cfac}",
              "cphy_ck270 ck270 0 {20f*cfac}", "cdivp dckp 0 {6.6f*cfac}", "cdivn dckn 0 {6.6f*cfac}"]
    # the divider's own nets have no divider here
    lines += [f"cw_{net} {net} 0 {{1f*wl}}" for net in quad.WIRES if net not in DIVIDER_NETS]
    for node, pulses in kicks:
        points = [(0.0, 0.0)]
        for start, charge in pulses:
            peak = 2 * charge / KICK_WIDTH
            points += [(start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
        points.append((stop, 0.0))
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(f'{t:.6e} {i:.6e}' for t, i in points)})")
    for node, volts in (holds or {}).items():
        lines += [f"vs_{node} {node} h_{node} 0", f"vh_{node} h_{node} 0 {volts:.6f}"]
    lines.append("")
    if transient:
        lines += [".save " + " ".join(saved),
                  f".tran 0.25p {stop:.4e} 0 {step:.4e} uic",
                  ".control", "run", "set wr_singlescale", "set wr_vecnames",
                  "wrdata waves.txt " + " ".join(saved), "rusage all", ".endc", ".end", ""]
        return lines
    return without_floating_capacitors(lines)


def without_floating_capacitors(lines):
    """The deck without capacitors on nets that nothing else touches, such as the outputs of the loads left
    out of a held deck: the operating point of .noise finds such a net singular."""
    touched = set()
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() in "xvibrhe":
            touched.update(word.lower() for word in words[1:] if "=" not in word and not word.startswith("{"))
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c" and not {words[1].lower(), words[2].lower()} - {"0"} <= touched:
            continue
        kept.append(line)
    return kept


class Cost:
    """Device-points, runs and .noise analyses of the jitter estimate, shared by its threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.points = 0
        self.runs = 0
        self.analyses = 0

    def transient(self, devices, text):
        with self.lock:
            self.points += devices * ngspice.accepted_points(text)
            self.runs += 1

    def noise(self, count):
        with self.lock:
            self.analyses += count
            self.runs += 1


def run_ring(env, tag, band, vctrl, step, stop, kicks=(), saved=TAPS):
    folder = env["dir"] / tag
    lines = ring_deck(env, band, vctrl, step, stop, kicks, saved)
    data, _, text = ngspice.run(folder, "\n".join(lines), stop, nice=NICE)
    env["cost"].transient(env["ring_devices"], text)
    waves.require(data, saved)
    return data


def tap_events(data):
    """Crossings of both taps' differential pairs, in both directions, in time order."""
    t = data["time"]
    events = []
    for plus, minus in (("v(t2p)", "v(t2n)"), ("v(t4p)", "v(t4n)")):
        difference = data[plus] - data[minus]
        for edge in ("rise", "fall"):
            events.append(measure.crossings(t, difference, 0.0, edge))
    return np.sort(np.concatenate(events))


def ck0_edges(data):
    return measure.crossings(data["time"], data["v(t4n)"] - data["v(t4p)"], 0.0, "rise")


def running_period(data, start):
    edges = ck0_edges(data)
    edges = edges[edges > start]
    if edges.size < 3:
        fail(f"the line did not run ({edges.size} edges after {start * 1e9:.2f} ns)")
    periods = np.diff(edges)
    if np.ptp(periods) > 2e-3 * np.mean(periods):
        fail(f"the line's periods after {start * 1e9:.2f} ns spread by {np.ptp(periods) * 1e12:.2f} ps")
    return float(np.mean(periods))


# 3.2 GHz point

def choose_band(env, pool):
    vmid = env["vdd"] / 2

    def searched(band):
        data = run_ring(env, f"search_b{band:02d}", band, vmid, SEARCH_STEP, SEARCH_STOP)
        return 1 / running_period(data, RELEASE + SEARCH_SETTLE)

    return quad.nearest_band(dict(zip(SEARCH_BANDS, pool.map(searched, SEARCH_BANDS))))


def lock_point(env, band, pool):
    """VCTRL for 3.2 GHz at the band, by secant at the kick runs' step, and the last run's waves."""
    stop = RELEASE + (SETTLE_PERIODS + SECANT_PERIODS) * PERIOD
    start = RELEASE + (SETTLE_PERIODS - 0.5) * PERIOD

    def measured(vctrl):
        tag = f"secant_b{band:02d}_v{int(round(vctrl * 1e5)):05d}"
        data = run_ring(env, tag, band, vctrl, env["step"], stop, saved=SAVED)
        return 1 / running_period(data, start), data

    points = [env["vdd"] / 2, env["vdd"] / 2 + 0.01]
    runs = list(pool.map(measured, points))
    for _ in range(5):
        gain = (runs[-1][0] - runs[-2][0]) / (points[-1] - points[-2])
        if gain >= 0:
            fail(f"the line's frequency does not fall as VCTRL rises at band {band}")
        points.append(points[-1] + (F_TARGET - runs[-1][0]) / gain)
        runs.append(measured(points[-1]))
        if abs(runs[-1][0] / F_TARGET - 1) < FREQUENCY_TOLERANCE:
            return points[-1], runs[-1][1]
    fail(f"no VCTRL within {FREQUENCY_TOLERANCE:.1%} of 3.2 GHz at band {band} (last {runs[-1][0] / 1e9:.4f} GHz)")


# kick schedule

def first_edge(data):
    """The CK0 edge from which kicks and bias points are timed, settled after the release."""
    edges = ck0_edges(data)
    edges = edges[edges > RELEASE + SETTLE_PERIODS * PERIOD - PERIOD / 2]
    if edges.size < 2:
        fail("no settled CK0 edge to time the kicks from")
    return float(edges[0])


def transitions(data, node, start, period):
    """The node's rising and falling transitions in one period after start, each as the phase of its 20%
    and 80% crossings."""
    t, v = data["time"], data[f"v({node})"]
    inside = (t >= start) & (t <= start + period)
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    if high - low < 0.3 * np.max(v):
        fail(f"{node} swings only {1e3 * (high - low):.0f} mV")
    found = []
    for edge in ("rise", "fall"):
        levels = [low + share * (high - low) for share in ((0.2, 0.8) if edge == "rise" else (0.8, 0.2))]
        times = [measure.crossings(t, v, level, edge) for level in levels]
        first = times[0][(times[0] >= start) & (times[0] < start + period)]
        if first.size != 1:
            fail(f"{node} has {first.size} {edge} transitions in one period")
        later = times[1][times[1] > first[0]]
        if later.size == 0:
            fail(f"{node} does not finish its {edge} transition")
        found.append((first[0] - start, later[0] - start))
    return found


def kick_phases(found, period, count=KICKS):
    """Phases for count kicks: DENSE_KICKS over each of the node's two transitions, and the rest spread over
    the time between them, where the sensitivity is small. The window of a transition opens well before
    the node moves, because a charge put on it while its driver turns off already counts."""
    windows = []
    for begin, end in sorted(found):
        span = end - begin
        low, high = begin - 1.5 * span, end + 0.5 * span
        if high - low < MIN_WINDOW:
            low, high = (low + high - MIN_WINDOW) / 2, (low + high + MIN_WINDOW) / 2
        windows.append((low, high))
    phases = []
    for low, high in windows:
        phases += list(np.linspace(low, high, DENSE_KICKS))
    spread = (count - 2 * DENSE_KICKS) // 2
    (low1, high1), (low2, high2) = windows
    for low, high in ((high1, low2), (high2, low1 + period)):
        if high <= low:
            fail("the transitions of a node overlap within one period")
        phases += list(low + (high - low) * (np.arange(1, spread + 1) / (spread + 1)))
    phases = np.sort(np.mod(phases, period))
    if phases.size != count or np.min(np.diff(np.append(phases, phases[0] + period))) < 0.5e-12:
        fail("the kick phases of a node collide")
    return phases


def schedule(data, period):
    """Kick times of every kicked node: kick k lands k periods after the first CK0 edge at the node's
    phase k, so kicks are a little over a period apart."""
    start = first_edge(data)
    times = {}
    for name, (node, _) in RING_NODES.items():
        phases = kick_phases(transitions(data, node, start, period), period)
        times[name] = start + period * np.arange(phases.size) + phases
    stop = start + (KICKS + 1.25) * period
    return times, stop


def kick_sources(times, kicked=None, charge=0.0):
    """One current source per node: every run carries every node's pulses, at zero charge on all but
    the kicked node, so that all runs share the time points that the pulses' corners force."""
    return [(RING_NODES[name][0], [(start, charge if name == kicked else 0.0) for start in starts])
            for name, starts in times.items()]


def shifts(kicked, reference, times, stop):
    """Shift of the tap events after each kick against the reference run, read from half a period after
    the kick to the next one, and before the first kick as the baseline."""
    events = tap_events(reference)
    events = events[(events > times[0] - PERIOD) & (events < stop - PERIOD / 4)]
    moved = tap_events(kicked)
    first = int(np.argmin(np.abs(moved - events[0])))
    if moved.size < first + events.size:
        fail(f"the kicked run has {moved.size - first} tap events where the reference run has {events.size}")
    delta = moved[first:first + events.size] - events
    if np.max(np.abs(delta)) > PERIOD / 8:
        fail(f"a kick moved the taps by {np.max(np.abs(delta)) * 1e12:.1f} ps, it is not small")
    ends = list(times[1:]) + [stop]
    bounds = [(times[0] - PERIOD / 2, times[0])] + [(start + PERIOD / 2, end) for start, end in zip(times, ends)]
    values = []
    for low, high in bounds:
        inside = (events >= low) & (events < high)
        if not np.any(inside):
            fail(f"no tap event between {low * 1e12:.1f} and {high * 1e12:.1f} ps to read a kick from")
        values.append(float(np.mean(delta[inside])))
    return np.array(values)


def sensitivity(kicked, reference, charge, times, stop):
    """h at each kick, the edge shift per unit charge (s/C)."""
    return np.diff(shifts(kicked, reference, times, stop)) / charge


def kick_run(env, point, times, stop, kicked, charge, tag=None):
    band, vctrl = point
    return run_ring(env, tag or f"kick_{kicked}", band, vctrl, env["step"], stop,
                    kicks=kick_sources(times, kicked, charge))


# bias points and device noise

def noise_deck(env, band, vctrl, points):
    """One deck that holds the ring at each point's levels in turn and reads the point's output node."""
    lines = ring_deck(env, band, vctrl, 0, 0, transient=False, holds=points[0][0])
    lines[0] = f"loaded line held at {len(points)} bias points, band {band}, vctrl {vctrl:.5f}"
    outputs = sorted({output for _, output in points})
    lines += [f"hn_{node} n_{node} 0 vs_{node} 1" for node in outputs]
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k", "", ".options sparse", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    for index, (levels, output) in enumerate(points):
        lines += [f"alter vh_{node} dc = {volts:.6f}" for node, volts in levels.items()]
        lines += [f"noise v(n_{output}) vin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1", f"wrdata noise_{index:03d}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(path):
    data = waves.read_wrdata(path, scale="frequency")
    freqs, density = data["frequency"], waves.require(data, "onoise_spectrum")[0]
    return freqs, density**2


def run_noise(env, tag, band, vctrl, points):
    """Fits (F, W, worst residual) of the noise at each point."""
    folder = env["dir"] / tag
    ngspice.run_deck(folder, noise_deck(env, band, vctrl, points), nice=NICE)
    env["cost"].noise(len(points))
    return [jitter.fit_spectrum(*read_noise(folder / f"noise_{index:03d}.txt")) for index in range(len(points))]


def ring_noise(env, point, reference, phases, period, pool):
    """Noise fits of every kicked node at its own kick phases and of its partner half a period later,
    with the ring held at the reference run's levels one period into the run."""
    band, vctrl = point
    start = first_edge(reference) + period * (KICKS // 2)
    t = reference["time"]
    series = {node: reference[f"v({node})"] for node in HELD}
    jobs = []
    for name, (node, partner) in RING_NODES.items():
        for side, shift in ((node, 0.0), (partner, period / 2)):
            when = start + phases[name] + shift
            jobs.append((name, side, [({held: float(np.interp(moment, t, values)) for held, values in series.items()},
                                       side) for moment in when]))
    points = [point for _, _, batch in jobs for point in batch]
    groups = np.array_split(np.arange(len(points)), NOISE_RUNS)
    futures = [pool.submit(run_noise, env, f"noise_ring_{k}", band, vctrl, [points[i] for i in group])
               for k, group in enumerate(groups)]
    fits = [fit for future in futures for fit in future.result()]
    found, index = {}, 0
    for name, side, batch in jobs:
        found[side] = fits[index:index + len(batch)]
        index += len(batch)
    return found


# the whole line

def line_sources(kicks, fits, phases, period):
    """White variance and flicker G^2 of one line period, every kicked node and its partner of both
    halves. The partner's sensitivity is the kicked node's half a period later."""
    rows = {}
    white_total, flicker_total, worst = 0.0, 0.0, 0.0
    for name, (node, partner) in RING_NODES.items():
        for side, shift in ((node, 0.0), (partner, period / 2)):
            flicker = np.array([fit[0] for fit in fits[side]])
            white = np.array([fit[1] for fit in fits[side]])
            worst = max([worst] + [fit[2] for fit in fits[side]])
            variance, g = jitter.period_noise(phases[name] + shift, kicks[name], phases[name] + shift, white,
                                              flicker, period)
            rows[side] = (variance, g)
            white_total += variance
            flicker_total += g**2
    # the second half is a copy of the first
    return 2 * white_total, 2 * flicker_total, rows, worst


def ring(env, pool):
    """The line at its 3.2 GHz point: band, VCTRL, h of every kicked node, the noise fits at its kick
    phases and the line's period noise."""
    band = choose_band(env, pool)
    vctrl, secant = lock_point(env, band, pool)
    point = (band, vctrl)
    times, stop = schedule(secant, 1 / F_TARGET)
    reference_job = pool.submit(run_ring, env, "reference", band, vctrl, env["step"], stop, kick_sources(times),
                                SAVED)
    kicked = {name: pool.submit(kick_run, env, point, times, stop, name, KICK_CHARGE[name])
              for name in RING_NODES}
    reference = reference_job.result()
    start = first_edge(reference)
    period = running_period(reference, start - PERIOD / 2)
    if abs(1 / period / F_TARGET - 1) > FREQUENCY_TOLERANCE:
        fail(f"the reference run runs at {1 / period / 1e9:.4f} GHz, not within {FREQUENCY_TOLERANCE:.1%} of 3.2 GHz")
    phases = {name: np.mod(starts + KICK_WIDTH / 2 - start, period) for name, starts in times.items()}
    fits = ring_noise(env, point, reference, phases, period, pool)
    kicks = {name: sensitivity(job.result(), reference, KICK_CHARGE[name], times[name], stop)
             for name, job in kicked.items()}
    white, flicker, rows, worst = line_sources(kicks, fits, phases, period)
    return {"band": band, "vctrl": vctrl, "period": period, "white": white, "flicker": flicker, "nodes": rows,
            "fit_worst": worst, "kicks": kicks, "phases": phases}


# driven edges: the injection path, the detector and the pump's drivers around one comparison

# Each driven stage is counted with the timing noise of one edge of the ring stage of the same cell or the
# nearest one: the muxes as mux A in the ring, a receiver as a delay cell (the same input pair and latch,
# without the band capacitors, so this overstates it), and the two static stages of the reference buffer,
# of each pfd edge and of each pump switch driver as the tap buffer. The pfd and the pump's drivers time
# four edges at a comparison, the set and reset of UP and of DN.
STAGES = {"mux": ["fb_inverter", "select_latch", "mux_output"], "dcell": ["dcell1"],
          "tap": ["tap_inverter", "tap_output"]}
PATH = {
    "refbuf": ("common", "injection", [("tap", 1)]),
    "mux_a": ("injection", "injection", [("mux", 1)]),
    "replica_r": ("detector", "detector", [("mux", 1), ("dcell", 1)]),
    "replica_f": ("detector", "detector", [("mux", 1), ("dcell", 1)]),
    "pfd": ("detector", "detector", [("tap", 4)]),
    "pump_drivers": ("detector", "pump", [("tap", 4)]),
}
PATH_SAVED = ["v(up)", "v(dn)", "v(refi)", "v(fbi)"]
PATH_STEP = 0.5e-12
PATH_SETTLE = 300e-12
LOCK_TRIM = 32
IBIAS = 10e-6


def stage_edges(nodes):
    """White variance and flicker coefficient of one edge through each ring stage: the stage's nodes of
    both polarities carry two edges a period."""
    found = {}
    for stage, names in STAGES.items():
        sides = [side for name in names for side in RING_NODES[name]]
        found[stage] = (sum(nodes[side][0] for side in sides) / 2, sum((nodes[side][1] / 2) ** 2 for side in sides))
    return found


def path_deck(env, band, vctrl):
    """The residue bench's injection path around one ring edge in lock, with the pump behind the pfd."""
    vdd = env["vdd"]
    times = residue.timing(False, PATH_SETTLE)
    stop = times["stop"]
    bits = " ".join("bhi" if (band >> bit) & 1 else "blo" for bit in range(5))
    ref, sel = times["ref"], times["sel"]
    lines = ["injection path, detector and pump around one comparison",
             f".include {env['header']}", f".include {env['netlist']}", "",
             ".option chgtol=1e-16 abstol=1e-13", "vdd vdd 0 {vdd}",
             f"vref refs 0 pwl({pwl([(0, 0), (ref, 0), (ref + EDGE, vdd), (stop, vdd)])})",
             f"vfb fbs 0 pwl({pwl(residue.clock_points(times['fb'], vdd, False, stop))})",
             f"vfbb fbbs 0 pwl({pwl(residue.clock_points(times['fb'], vdd, True, stop))})",
             f"vsels sels 0 pwl({pwl([(0, vdd), (sel, vdd), (sel + EDGE, 0), (stop, 0)])})",
             f"vselbs selbs 0 pwl({pwl([(0, 0), (sel, 0), (sel + EDGE, vdd), (stop, vdd)])})",
             "rref refs ref_in {200*rfac}", "cref ref_in 0 {5f*cfac}",
             "rfb fbs fb_in {200*rfac}", "cfb fb_in 0 {5f*cfac}",
             "rfbb fbbs fbb_in {200*rfac}", "cfbb fbb_in 0 {5f*cfac}",
             *residue.standin("sel", "sels", "sel"),
             *residue.standin("selb", "selbs", "selb"),
             "xfben 0 vdd sels fben INVx1_ASAP7_75t_R",
             "xblo 0 vdd vdd blo INVx1_ASAP7_75t_R", "xbhi 0 vdd 0 bhi INVx1_ASAP7_75t_R",
             f"vctrl vctrl 0 {vctrl:.5f}", "vmid vmid 0 {vdd/2}", f"ibias ibias 0 {IBIAS:.4e}"]
    # pump at 1x, enabled, at mid trim code
    levels = {"wide": 0, "pump_en": 1, "preset": 0}
    levels.update({f"trim{bit}": (LOCK_TRIM >> bit) & 1 for bit in range(6)})
    for name, level in levels.items():
        lines += [f"x{name} 0 vdd {'0' if level else 'vdd'} {name} INVx1_ASAP7_75t_R", f"cw_{name} {name} 0 {{1f*wl}}"]
    lines += [
        "xrefbuf vdd 0 ref_in refp refn reft ckref refbuf",
        *residue.standin("d3p", "fb_in", "d3p"),
        *residue.standin("d3n", "fbb_in", "d3n"),
        f"xd4 vdd 0 d3p d3n d4p d4n vctrl {bits} dcell",
        "xt4 vdd 0 d4p d4n t4p t4n tapbuf",
        "xq0 vdd 0 t4n t4p ck0 qbuf",
        "xq180 vdd 0 t4p t4n ck180 qbuf",
        "xqd vdd 0 t4p t4n dckp qbuf",
        "xqdb vdd 0 t4n t4p dckn qbuf",
        "xa vdd 0 refp refn t4n t4p sel selb ap an injmux",
        "xr vdd 0 refp refn 0 vdd vdd 0 refip refin injmux",
        "xf vdd 0 0 vdd t4n t4p 0 vdd fbip fbin injmux",
        f"xd1 vdd 0 ap an d1p d1n vctrl {bits} dcell",
        f"xd2 vdd 0 d1p d1n d2p d2n vctrl {bits} dcell",
        "xrr vdd 0 refip refin refi receiver",
        "xrf vdd 0 fbip fbin fbi receiver",
        "xpfd vdd 0 refi fbi fben up upb dn dnb pfd",
        "xph vdd 0 refi fbi fben ckref early outwin phsampler",
        "xcp vdd 0 up upb dn dnb wide pump_en preset trim0 trim1 trim2 trim3 trim4 trim5 ibias vmid vctrl cpump"]
    lines += [f"cw_{net} {net} 0 {{1f*wl}}" for net in PATH_WIRES]
    lines += ["cl_ck0 ck0 0 {20f*cfac}", "cl_ck180 ck180 0 {20f*cfac}", "cw_ckref ckref 0 {5f*wl}",
              # no operating point converges with the clocks at their starting levels, so the run starts
              # from the residue bench's levels and the pump's reference near its own
              ".ic " + " ".join(f"v({node})={vdd * level:.4f}" for node, level in residue.START.items()),
              f".ic v(ibias)={0.6 * vdd:.4f} v(xcp.nref)={0.4 * vdd:.4f} v(xcp.dump)={vctrl:.5f}", "",
              ".save " + " ".join(PATH_SAVED),
              f".tran 0.25p {stop:.4e} 0 {PATH_STEP:.4e} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(PATH_SAVED), "rusage all", ".endc", ".end", ""]
    return "\n".join(lines), stop


PATH_WIRES = ["refp", "refn", "reft", "d3p", "d3n", "d4p", "d4n", "t4p", "t4n", "vctrl", "ck0", "ck180", "dckp",
              "dckn", "sel", "selb", "fben", "ap", "an", "refip", "refin", "fbip", "fbin", "d1p", "d1n", "d2p", "d2n",
              "refi", "fbi", "up", "upb", "dn", "dnb", "early", "outwin", "ibias", "vmid"]


def overlap(data, vdd):
    """How long UP and DN are both high at the comparison."""
    t = data["time"]
    both = (data["v(up)"] > vdd / 2) & (data["v(dn)"] > vdd / 2)
    if not np.any(both):
        fail("UP and DN are never high together at the comparison")
    return float(np.trapezoid(both.astype(float), t))


def comparison(env, band, vctrl):
    """The pfd's reset overlap at a comparison in lock, from one run of the path."""
    text, stop = path_deck(env, band, vctrl)
    data, _, log = ngspice.run(env["dir"] / "path", text, stop, nice=NICE)
    env["cost"].transient(env["path_devices"], log)
    waves.require(data, PATH_SAVED)
    return overlap(data, env["vdd"])


# pump and bias

def pump_deck(env, vctrl):
    """The pump on a noiseless IBIAS sink with VCTRL held, and the bias with its servo opened at the
    gate of its output device and at the held sample, each reading its noise at a sense source.

    In both halves UP and DN first sit both on (the pfd's reset overlap), then both off."""
    vdd = env["vdd"]
    lines = ["pump and bias noise at the lock point", f".include {env['header']}", f".include {env['netlist']}", "",
             env["bias_probe"], "", ".option chgtol=1e-16 abstol=1e-13", "vdd vdd 0 {vdd}",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    levels = {"wide": 0, "pump_en": 1, "preset": 0}
    levels.update({f"trim{bit}": (LOCK_TRIM >> bit) & 1 for bit in range(6)})
    for name, level in levels.items():
        lines.append(f"x{name} 0 vdd {'0' if level else 'vdd'} {name} INVx1_ASAP7_75t_R")
    lines += ["xcp vdd 0 up upb dn dnb wide pump_en preset trim0 trim1 trim2 trim3 trim4 trim5 ibias vmid vctrl cpump",
              f"isink ibias 0 {IBIAS:.4e}", "vmid vmid 0 {vdd/2}", "xlf vctrl_h 0 lfilt",
              f"vs_vctrl vctrl vctrl_h 0", f"vh_vctrl vctrl_h 0 {vctrl:.5f}",
              "cw_ibias ibias 0 {1f*wl}", "cw_vctrl vctrl 0 {1f*wl}",
              "",
              "vckref ckref 0 0", "xen 0 vdd 0 bias_en INVx1_ASAP7_75t_R",
              "xbias vdd 0 ckref bias_en bias_out bias_vmid bias_vlo bias_vhi bias_gate bias_hold2 bias_probe",
              "vs_out bias_out out_h 0", "vh_out out_h 0 {vdd/2}",
              "vs_gate bias_gate gate_h 0", "vh_gate gate_h 0 {vdd/2}",
              "vh_hold2 bias_hold2 0 {vdd/2} ac 1",
              "hn_vctrl n_vctrl 0 vs_vctrl 1", "hn_out n_out 0 vs_out 1", "hn_gate n_gate 0 vs_gate 1",
              "vin in 0 dc 0 ac 1", "rin in 0 1k", "",
              ".options sparse", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vh_gate {0.2 * vdd:.4f} {0.95 * vdd:.4f} 1m",
              "let sunk = abs(i(vs_out))",
              f"meas dc gate_v find v(gate_h) when sunk={IBIAS:.4e}",
              "alter vh_gate dc = $&gate_v",
              "destroy all", "op", "print i(vs_out) v(bias_vmid) > op.txt", "destroy all"]
    for name, output, source in (("on", "vctrl", "vin"), ("out", "out", "vin"), ("servo", "gate", "vh_hold2")):
        lines += [f"noise v(n_{output}) {source} dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1", f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum", "destroy all"]
    lines += ["alter vup dc = 0", "alter vupb dc = {vdd}".replace("{vdd}", f"{vdd:.4f}"), "alter vdn dc = 0",
              f"alter vdnb dc = {vdd:.4f}",
              f"noise v(n_vctrl) vin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise1", "wrdata noise_off.txt onoise_spectrum", "destroy all", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path, column):
    data = waves.read_wrdata(path, scale="frequency")
    return data["frequency"], waves.require(data, column)[0] ** 2


def pump_and_bias(env, vctrl):
    """Noise fits of the pump's current into VCTRL with both switches on and both off, the bias output's
    current noise and the servo's input noise, with the bias current and VMID of the deck."""
    folder = env["dir"] / "noise_pump"
    text = ngspice.run_deck(folder, pump_deck(env, vctrl), nice=NICE)
    env["cost"].noise(4)
    if not re.search(r"gate_v\s*=", text):
        fail(f"the bias's output device never sinks {IBIAS * 1e6:.0f} uA over its gate sweep")
    numbers = re.findall(r"=\s*([-+0-9.eE]+)", (folder / "op.txt").read_text())
    if len(numbers) < 2:
        fail(f"{folder / 'op.txt'}: no bias current or VMID")
    current, vmid = abs(float(numbers[0])), float(numbers[1])
    fits = {name: jitter.fit_spectrum(*read_spectrum(folder / f"noise_{name}.txt", "onoise_spectrum"))
            for name in ("on", "off", "out")}
    fits["servo"] = jitter.fit_spectrum(*read_spectrum(folder / "noise_servo.txt", "inoise_spectrum"))
    return fits, current, vmid


# the estimate

def environment(env):
    """The jitter runs' own settings on top of a command bench's environment."""
    cells = pathlib.Path(env["netlist"]).read_text()
    found = dict(env)
    found["dir"] = pathlib.Path(env["dir"]) / "jitter"
    found["rfac"] = float(os.environ.get("SIGNOFF_RFAC") or 1.0)
    found["temp"] = float(os.environ.get("SIGNOFF_TEMP") or fail("SIGNOFF_TEMP is not set"))
    found["probes"] = probe_cells(cells, PROBED)
    found["bias_probe"] = probe_cell(cells, "bias", ["gate", "hold2"])
    inverters = [f"xi{k} 0 vdd a y INVx1_ASAP7_75t_R" for k in range(9)]
    found["ring_devices"] = device_count(cells + found["probes"], ring_instances()[0] + inverters)
    path_text, _ = path_deck({**found, "header": "", "netlist": ""}, 0, 0.0)
    found["path_devices"] = device_count(cells, [line for line in path_text.splitlines() if line[:1] in "xXnN"])
    found["step"] = KICK_STEP
    found["cost"] = Cost()
    return found


def run(env):
    """Every simulation of the estimate, in a pool of its own."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        line = ring(env, pool)
        path = pool.submit(comparison, env, line["band"], line["vctrl"])
        pump = pool.submit(pump_and_bias, env, line["vctrl"])
        return {"line": line, "overlap": path.result(), "pump": pump.result()}


def start(env):
    """Start the estimate's runs beside the caller's; the result is read by finish()."""
    jitter_env = environment(env)
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    job = executor.submit(run, jitter_env)
    executor.shutdown(wait=False)
    return jitter_env, job


def reference_noise(env):
    """The reference's own edge noise: the thermal noise of its 200 ohm onto the 5 fF, kT/C over the slope
    of the 30 ps edge. The buffer's input adds capacitance, so this overstates it a little."""
    return jitter.resistor_edge_noise(200 * env["rfac"], 5e-15 * env["cfac"], env["vdd"] / EDGE, env["temp"])


def sources(env, results, params):
    """The noise sources of the macro as timing noise, for heimux.jitter.summation."""
    line, pump = results["line"], results["pump"]
    slope = params.pump_gain(False)
    found = [jitter.Source("line_thermal", "line", line["white"], 0.0, "line"),
             jitter.Source("line_flicker", "line", 0.0, line["flicker"], "line"),
             jitter.Source("reference", "common", reference_noise(env), 0.0, "reference")]
    edges = stage_edges(line["nodes"])
    for name, (entry, group, stages) in PATH.items():
        white = sum(count * edges[stage][0] for stage, count in stages)
        flicker = sum(count * edges[stage][1] for stage, count in stages)
        found.append(jitter.Source(name, entry, white, flicker, group))

    fits, current, vmid = pump
    white, flicker = jitter.pump_charge_noise(fits["on"][:2], fits["off"][:2], results["overlap"], T_REF)
    found.append(jitter.Source("pump_charge", "detector", white / slope**2, flicker / slope**2, "pump"))

    # IBIAS moves both pump currents together, so it acts through the net charge that follows it in lock,
    # taken as the whole of the pump's charge at zero phase error at mid trim code. Its relative noise is
    # the bias output's current noise with the servo opened plus the servo's input noise over VMID,
    # without the servo's correction, and is taken as band-limited to half the reference rate.
    net = abs(params.pump_charge(0.0, False))
    scale = (net / slope) ** 2
    relative_flicker = fits["out"][0] / current**2 + fits["servo"][0] / vmid**2
    relative_white = fits["out"][1] / current**2 + fits["servo"][1] / vmid**2
    found.append(jitter.Source("bias", "detector", scale * relative_white * F_REF / 2, scale * relative_flicker,
                               "bias"))
    return found


GROUPS = ("line", "injection", "reference", "detector", "pump", "bias")


def figures(env, results, params, band):
    """Figure lines of the estimate, and the spectrum file for the datasheet."""
    found = sources(env, results, params)
    modes = model_betas(params, band)
    memory = params.memory
    freqs, spectra, variances = jitter.summation(found, modes["narrow"], F_REF, N_DIV, BAND_LOW, BAND_HIGH,
                                                 PER_DECADE, memory)
    total = sum(variances.values())
    groups = jitter.group_variances(found, variances)
    _, _, fine = jitter.summation(found, modes["narrow"], F_REF, N_DIV, BAND_LOW, BAND_HIGH, CHECK_PER_DECADE,
                                  memory)
    _, _, wide = jitter.summation(found, modes["wide"], F_REF, N_DIV, BAND_LOW, BAND_HIGH, PER_DECADE, memory)
    line, pump = results["line"], results["pump"]
    cost = env["cost"]

    lines = ["# random jitter estimated from kicked transients and .noise at bias points (BSIM-CMG default noise "
             "parameters), not a measurement; the reference's generator is noiseless",
             f"# loop gain at band {band}: beta {modes['narrow']:.4f} narrow, {modes['wide']:.4f} wide, "
             f"line memory {memory:.4f}",
             f"# {PER_DECADE} points a decade from 10 kHz to 200 MHz; at {CHECK_PER_DECADE} the total is "
             f"{math.sqrt(sum(fine.values())) * 1e12:.5f} ps",
             f"# {cost.runs} runs, {cost.analyses} .noise analyses",
             f"jitter_ps = {math.sqrt(total) * 1e12:.4f}",
             f"jitter_wide_ps = {math.sqrt(sum(wide.values())) * 1e12:.4f}"]
    lines += [f"jitter_line_thermal_ps = {math.sqrt(variances['line_thermal']) * 1e12:.4f}",
              f"jitter_line_flicker_ps = {math.sqrt(variances['line_flicker']) * 1e12:.4f}"]
    for group in GROUPS:
        lines += [f"jitter_{group}_ps = {math.sqrt(groups[group]) * 1e12:.4f}",
                  f"jitter_{group}_pct = {100 * groups[group] / total:.2f}"]
    shares = []
    for name, pair in RING_NODES.items():
        variance = 2 * sum(line["nodes"][side][0] for side in pair)
        shares.append(f"{name} {100 * variance / line['white']:.1f}%")
    lines.append("# share of the line's white variance per period: " + ", ".join(shares))
    lines += [f"line_period_jitter_fs = {math.sqrt(line['white']) * 1e15:.2f}",
              f"line_band = {line['band']}",
              f"line_vctrl_v = {line['vctrl']:.5f}",
              f"line_frequency_ghz = {1 / line['period'] / 1e9:.5f}",
              f"kick_step_ps = {KICK_STEP * 1e12:g}",
              f"pfd_overlap_ps = {results['overlap'] * 1e12:.2f}",
              f"bias_current_ua = {pump[1] * 1e6:.3f}",
              f"noise_fit_worst_pct = {100 * line['fit_worst']:.1f}",
              f"pump_fit_worst_pct = {100 * max(fit[2] for fit in pump[0].values()):.1f}",
              f"noise_devices_points = {cost.points}"]

    columns = [group for group in GROUPS]
    table = np.column_stack([freqs] + [jitter.phase_noise_dbc(sum(spectra[s.name] for s in found if s.group == group),
                                                              F_TARGET) for group in columns]
                            + [jitter.phase_noise_dbc(sum(spectra.values()), F_TARGET)])
    header = "frequency_hz," + ",".join(f"{group}_dbc_hz" for group in columns) + ",total_dbc_hz"
    np.savetxt(pathlib.Path(env["dir"]).parent / "jitter_spectrum.csv", table, delimiter=",", header=header,
               comments="", fmt="%.6g")
    return lines


def model_betas(params, band):
    found = model.mode_figures(params, band)
    return {"narrow": found["beta_narrow"], "wide": found["beta_wide"]}


def finish(started, params, band):
    """Wait for the runs and return the figure lines."""
    env, job = started
    return figures(env, job.result(), params, band)


# recorded check of the kicks

CHECK_NODE = "dcell2"


def cycle_integrals(phases, h, period):
    """Integrals over one period of h and of h^2, from samples at any phases."""
    grid = (np.arange(1024) + 0.5) * period / 1024
    values = jitter.periodic_interp(grid, phases, h, period)
    return jitter.cycle_integral(values, period), jitter.cycle_integral(values**2, period)


def check(env, workers=3):
    """h of one node from charge q and 2q, a run without any kick source against the zero-charge
    reference, and the same node at half the step."""
    name = CHECK_NODE
    charge = KICK_CHARGE[name]
    fine = dict(env, step=env["step"] / 2)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        band = choose_band(env, pool)
        vctrl, secant = lock_point(env, band, pool)
        point = (band, vctrl)
        times, stop = schedule(secant, PERIOD)
        jobs = {
            "reference": pool.submit(run_ring, env, "reference", band, vctrl, env["step"], stop, kick_sources(times),
                                     SAVED),
            "single": pool.submit(kick_run, env, point, times, stop, name, charge),
            "double": pool.submit(kick_run, env, point, times, stop, name, 2 * charge, f"kick_{name}_double"),
            "bare": pool.submit(run_ring, env, "bare", band, vctrl, env["step"], stop),
            "fine_reference": pool.submit(run_ring, fine, "fine_reference", band, vctrl, fine["step"], stop,
                                          kick_sources(times)),
            "fine_single": pool.submit(kick_run, fine, point, times, stop, name, charge, f"fine_kick_{name}"),
        }
        runs = {key: job.result() for key, job in jobs.items()}

    starts = times[name]
    single = sensitivity(runs["single"], runs["reference"], charge, starts, stop)
    double = sensitivity(runs["double"], runs["reference"], 2 * charge, starts, stop)
    zero = shifts(runs["reference"], runs["bare"], starts, stop)
    fine_h = sensitivity(runs["fine_single"], runs["fine_reference"], charge, starts, stop)

    def phases(reference):
        edge = first_edge(reference)
        period = running_period(reference, edge - PERIOD / 2)
        return np.mod(starts + KICK_WIDTH / 2 - edge, period), period

    coarse_phases, coarse_period = phases(runs["reference"])
    fine_phases, fine_period = phases(runs["fine_reference"])
    coarse = cycle_integrals(coarse_phases, single, coarse_period)
    finer = cycle_integrals(fine_phases, fine_h, fine_period)
    rms = float(np.sqrt(np.mean(single**2)))
    return [f"# kicks on {RING_NODES[name][0]} at band {band}, vctrl {vctrl:.5f}, {charge * 1e18:.0f} aC",
            "# h at q, 2q and at half the step, s/C: " + " ".join(
                f"{a:.0f}/{b:.0f}/{c:.0f}" for a, b, c in zip(single, double, fine_h)),
            f"linearity_pct = {100 * float(np.sqrt(np.mean((double - single) ** 2))) / rms:.2f}",
            f"kick_shift_rms_fs = {rms * charge * 1e15:.2f}",
            f"zero_charge_shift_fs = {float(np.max(np.abs(np.diff(zero)))) * 1e15:.2f}",
            f"step_h_integral_pct = {100 * (finer[0] / coarse[0] - 1):.2f}",
            f"step_h2_integral_pct = {100 * (finer[1] / coarse[1] - 1):.2f}",
            f"fine_step_ps = {fine['step'] * 1e12:g}",
            f"check_devices_points = {env['cost'].points}"]


def bench_figures(env):
    """The estimate's runs beside the model's fit and the logic's nominal cold start, which gives the band."""
    estimate = start(env)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        figures, params = loop.model_part(env, pool)
        results, _ = loop.logic_part(env, params, figures=False)
    nominal = results["nominal"]
    if not nominal["passed"]:
        fail("the logic did not reach Track around the model, so the jitter estimate has no band: "
             + "; ".join(nominal["reasons"]))
    return loop.memory_lines(figures) + finish(estimate, params, nominal["band"])


def main():
    values = bench.environment(("HEADER", "NETLIST", "DIR", "VDD", "CFAC"), numbers=("VDD", "CFAC"))
    if "--check" in sys.argv[1:]:
        env = environment(values)
        env["dir"] = pathlib.Path(values["dir"]) / "jitter_check"
        print("\n".join(check(env)))
        return 0
    values["max_step"] = loop.MAX_STEP
    print("\n".join(bench_figures(values)))
    return 0


if __name__ == "__main__":
    bench.run_main(main, "noise", (loop.LogicBenchError,))
