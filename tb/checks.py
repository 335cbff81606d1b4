import math

import numpy as np

STATES = ("reset", "search", "align", "acquire", "locked", "trim", "track", "fail")
CKREF_S = 2.5e-9


def state_code(name):
    return STATES.index(name)


# The band search counts the divider's drift over 32 reference cycles in states of one line period, so two
# bands whose frequency errors differ by less than one state over those cycles (1/256 of the frequency) are
# equally near to it.
MEASURE_CYCLES = 32

# VCLO and VCHI reach the state logic through two flops
SYNC_CYCLES = 2
# the reset synchroniser holds the register block until the second edge after rst_n rises
FIRST_WRITE = 2


def band_distances(params, freq_scale):
    """Each band's frequency error from the target, as the magnitude of its log ratio."""
    target = params.ratio * params.ref_hz
    return [abs(math.log(freq_scale * f / target)) for f in params.band_hz]


def nearest_band(params, freq_scale):
    return int(np.argmin(band_distances(params, freq_scale)))


def near_bands(params, freq_scale):
    """Every band that the search cannot tell from the nearest one."""
    distance = band_distances(params, freq_scale)
    resolution = 1 / (params.ratio * MEASURE_CYCLES)
    return [band for band, d in enumerate(distance) if d <= min(distance) + resolution]


def band_position_scale(params, position):
    """freq_scale that puts the target at a fractional band position at VMID."""
    low = int(math.floor(position))
    low = min(max(low, 0), len(params.band_hz) - 2)
    fraction = position - low
    f_low, f_high = params.band_hz[low], params.band_hz[low + 1]
    f = f_low * (f_high / f_low) ** fraction
    return params.ratio * params.ref_hz / f


def lock_cycle(states):
    """First cycle after Locked, the end of cold start; None if never reached."""
    locked = state_code("locked")
    for n in range(1, len(states)):
        if states[n - 1] == locked and states[n] != locked:
            return n
    return None


def settle_cycles(errors_ps, start, tolerance_ps):
    """Cycles from start until the error stays within tolerance of its final value."""
    errors = np.asarray(errors_ps[start:], dtype=float)
    if errors.size < 32:
        return None
    final = np.mean(errors[-16:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance_ps)
    if outside.size and outside[-1] >= errors.size - 16:
        return None
    return int(outside[-1] + 1) if outside.size else 0


def visits(states, name, after=0):
    code = state_code(name)
    return any(s == code for s in states[after:])


def evaluate(case, raw, params):
    """Check one case's trace against its expectations; return the result record."""
    trace = raw["trace"]
    states = trace["state"]
    expect = case.get("expect", {})
    reasons = []
    measures = {}

    if raw["unknown"]:
        first = raw["unknown"][0]
        reasons.append(f"unknown output {','.join(first['outputs']) or 'state'} at cycle {first['cycle']}")
    if not states:
        reasons.append("no cycle was simulated")
        return finish(case, raw, reasons, measures)

    lock = lock_cycle(states)
    measures["lock_cycle"] = lock
    measures["lock_us"] = None if lock is None else lock * CKREF_S * 1e6
    measures["state"] = STATES[states[-1]]
    measures["cal_fail"] = trace["cal_fail"][-1]
    measures["band"] = trace["band"][-1]
    measures["trim"] = trace["trim"][-1]

    if "state" in expect and measures["state"] != expect["state"]:
        reasons.append(f"ends in {measures['state']}, expected {expect['state']}")
    if "cal_fail" in expect and measures["cal_fail"] != expect["cal_fail"]:
        reasons.append(f"CAL_FAIL {measures['cal_fail']}, expected {expect['cal_fail']}")
    if "band" in expect and measures["band"] != expect["band"]:
        reasons.append(f"band {measures['band']}, expected {expect['band']}")
    if "trim" in expect and measures["trim"] != expect["trim"]:
        reasons.append(f"trim {measures['trim']}, expected {expect['trim']}")
    if expect.get("nearest_band"):
        nearest = nearest_band(params, trace["freq_scale"][-1])
        measures["nearest_band"] = nearest
        if measures["band"] not in near_bands(params, trace["freq_scale"][-1]):
            reasons.append(f"band {measures['band']}, the nearest is {nearest}")
    if "lock_by" in expect:
        if lock is None:
            reasons.append("never left Locked")
        elif lock > expect["lock_by"]:
            reasons.append(f"locked at cycle {lock}, after {expect['lock_by']}")
    for name in expect.get("reaches", []):
        if not visits(states, name):
            reasons.append(f"never reached {name}")
    for name in expect.get("never", []):
        if visits(states, name):
            reasons.append(f"entered {name}")
    if "never_after" in expect:
        first, names = expect["never_after"]
        for name in names:
            if visits(states, name, first):
                reasons.append(f"entered {name} after cycle {first}")
    for cycle, name in expect.get("state_at", []):
        if cycle >= len(states):
            reasons.append(f"the run ended before cycle {cycle}")
        elif states[cycle] != state_code(name):
            reasons.append(f"in {STATES[states[cycle]]} at cycle {cycle}, expected {name}")
    for name, first, last, value in expect.get("holds", []):
        stop = len(trace[name]) if last is None else last + 1
        if stop > len(trace[name]) or first >= stop:
            reasons.append(f"the run ended before {name} could be checked from cycle {first}")
            continue
        other = [n for n in range(first, stop) if trace[name][n] != value]
        if other:
            reasons.append(f"{name} was {trace[name][other[0]]} at cycle {other[0]}, expected {value} "
                           f"from cycle {first}")
    if "trim_near" in expect:
        code, tolerance = expect["trim_near"]
        if abs(measures["trim"] - code) > tolerance:
            reasons.append(f"trim {measures['trim']}, expected {code} +- {tolerance}")
    if "sequence" in expect:
        codes = [state_code(name) for name in expect["sequence"]]
        k = 0
        for s in states:
            if k < len(codes) and s == codes[k]:
                k += 1
        if k < len(codes):
            reasons.append(f"state sequence stopped before {expect['sequence'][k]}")
    if "error_ps" in expect:
        target, tolerance = expect["error_ps"]
        tail = np.mean(trace["error_ps"][-32:])
        measures["error_ps"] = float(tail)
        if abs(tail - target) > tolerance:
            reasons.append(f"phase error {tail:.2f} ps, expected {target} +- {tolerance} ps")
    if "boost" in expect:
        reasons += check_boost(trace, expect["boost"])
    if "reset_levels" in expect:
        reasons += check_reset_levels(trace)
    reasons += check_reads(case, raw["reads"])
    reasons += check_edge_captures(case, trace)
    if "hold_state" in expect:
        first, name = expect["hold_state"]
        left = [n for n in range(first, len(states)) if states[n] != state_code(name)]
        if left:
            reasons.append(f"left {name} at cycle {left[0]}")
    if "wide_always" in expect:
        first, value = expect["wide_always"]
        other = [n for n in range(first, len(states)) if trace["wide"][n] != value]
        if other:
            reasons.append(f"WIDE was {trace['wide'][other[0]]} at cycle {other[0]}")
    if "settle_after" in expect:
        start, tolerance = expect["settle_after"]
        settled = settle_cycles(trace["error_ps"], start, tolerance)
        measures["settle_cycles"] = settled
        if settled is None:
            reasons.append(f"error did not settle within {tolerance} ps after cycle {start}")
        elif "settle_by" in expect and settled > expect["settle_by"]:
            reasons.append(f"settled in {settled} cycles, more than {expect['settle_by']}")
    return finish(case, raw, reasons, measures)


def check_reads(case, reads):
    """Each read event's expected value, masked, against the reads in the order issued."""
    issued = [e["read"] for e in sorted(case.get("events", []), key=lambda e: e["cycle"]) if "read" in e]
    if len(reads) != len(issued):
        return [f"{len(reads)} register reads came back of {len(issued)} issued"]
    reasons = []
    for read, got in zip(issued, reads):
        if "expect" not in read:
            continue
        mask = read.get("mask", 0xFF)
        if got["data"] is None or got["data"] & mask != read["expect"] & mask:
            reasons.append(f"register {read['addr']} read {got['data']} at cycle {got['cycle']}, "
                           f"expected {read['expect']:#04x} under mask {mask:#04x}")
    return reasons


def check_edge_captures(case, trace):
    """Each change of VCLO or VCHI at a clock edge reaches the state logic as the level its capture took."""
    reasons = []
    for event in case.get("events", []):
        for name, entries in event.get("edge", {}).items():
            seen = trace[f"{name}_seen"]
            for k, (captured, _) in enumerate(entries):
                cycle = event["cycle"] + k
                if cycle + SYNC_CYCLES >= len(seen):
                    reasons.append(f"the run ended before the change of {name} at cycle {cycle} was seen")
                    break
                if seen[cycle + SYNC_CYCLES] != captured:
                    reasons.append(f"{name} changed at the edge of cycle {cycle} reached the state logic as "
                                   f"{seen[cycle + SYNC_CYCLES]}, not as the captured {captured}")
                    break
    return reasons


def check_boost(trace, after):
    """2x on the cycle after the first OUTWIN flag in Track, 1x again after 16 clean cycles."""
    track = state_code("track")
    flags = [n for n in range(after, len(trace["state"]) - 1)
             if trace["state"][n] == track and trace["outwin"][n]]
    if not flags:
        return ["no OUTWIN flag in Track"]
    first = flags[0]
    if trace["wide"][first] != 0:
        return [f"already at 2x when the first flag came at cycle {first}"]
    if trace["wide"][first + 1] != 1:
        return [f"still at 1x on the cycle after the first flag (cycle {first})"]
    last = flags[-1]
    back = last + 18
    if back >= len(trace["wide"]):
        return ["the run ended before 16 clean cycles after the last flag"]
    if trace["wide"][back] != 0 or any(trace["wide"][n] == 0 for n in range(first + 1, last + 16)):
        return [f"2x did not hold from cycle {first + 1} to 16 clean cycles after cycle {last}"]
    return []


def check_reset_levels(trace):
    # while reset is asserted the macro must see the pump off, VCTRL preset and no injection
    reasons = []
    for n, held in enumerate(trace["rst_n"]):
        if held == 0 and n + 1 < len(trace["rst_n"]):
            levels = {name: trace[name][n + 1] for name in ("pump_en", "preset", "inj_en", "align", "bias_en")}
            if levels != {"pump_en": 0, "preset": 1, "inj_en": 0, "align": 0, "bias_en": 0}:
                reasons.append(f"outputs under reset at cycle {n + 1}: {levels}")
                break
    if 0 not in trace["rst_n"]:
        reasons.append("reset was never asserted")
    return reasons


def finish(case, raw, reasons, measures):
    return {"name": case["name"], "passed": not reasons, "reasons": reasons, **measures,
            "stopped": raw.get("stopped")}
