#!/usr/bin/env python3
import dataclasses
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from heimux import model  # noqa: E402
from heimux.bench import core_seconds  # noqa: E402
from tb import cases, checks  # noqa: E402
from tb.runner import BenchError, LogicBench  # noqa: E402

TRACK_FROM = 720
ACQUIRE_AT = 250
ILLEGAL = (0b0010, 0b1001, 0b0100, 0b1010, 0b1101, 0b0110, 0b1011, 0b0101)


def offset_pump(offset):
    return {"pump_charge_narrow_c": model.linear_pump(80e-6, offset, model.PUMP_ERRORS),
            "pump_charge_wide_c": model.linear_pump(160e-6, offset, model.PUMP_ERRORS)}


def write(cycle, addr, data):
    return {"cycle": cycle, "write": {"addr": addr, "data": data}}


def read(cycle, addr, expect=None, mask=0xFF):
    access = {"addr": addr, "mask": mask}
    if expect is not None:
        access["expect"] = expect
    return {"cycle": cycle, "read": access}


def edge(cycle, name, entries):
    return {"cycle": cycle, "edge": {name: entries}}


def balance_code(params):
    return round(params.trim_mid + (params.untrimmed_offset(False) + params.arbiter_offset_s)
                 / params.trim_step(False))


def directed_cases(params):
    trimmed_error = -(params.residue_s + params.arbiter_offset_s) * 1e12
    found = []

    # cold starts from random divider phases and VCTRL values
    rng = np.random.default_rng(7)
    for k, (phase, vctrl) in enumerate(zip(rng.uniform(0, 8, 8), np.linspace(0.2, 0.5, 8))):
        found.append(cases.cold_start(f"cold_phase_{k}", injection_phase=float(phase), vctrl=float(vctrl),
                                      state="track", error_ps=[trimmed_error, 0.75]))

    # drift to each rail in Track, then a new band
    for name, rate in (("rail_low", -5e-4), ("rail_high", 5e-4)):
        found.append({
            "name": name, "cycles": 1700,
            "events": [{"cycle": TRACK_FROM, "ramp": {"freq_scale": rate}, "ramp_cycles": 200}],
            "expect": {"sequence": ["track", "search", "align", "acquire", "locked", "track"],
                       "state": "track", "nearest_band": True, "cal_fail": 0},
        })

    # calibration that cannot succeed
    found.append({
        "name": "wrong_band", "cycles": 600, "events": [write(checks.FIRST_WRITE, 4, 0x80 | 22)],
        "expect": {"state": "fail", "cal_fail": 1, "band": 22, "trim": 32, "never": ["locked"]},
    })
    found.append({
        "name": "band_beyond_range", "cycles": 1000,
        "start": {"freq_scale": checks.band_position_scale(params, -3.0)},
        "expect": {"state": "fail", "cal_fail": 1, "never": ["locked"]},
    })
    found.append({
        "name": "untrimmable_offset", "cycles": 1000, "params": offset_pump(40e-12),
        "expect": {"state": "fail", "cal_fail": 1, "never": ["locked"]},
    })
    found.append({
        "name": "trim_saturates", "cycles": 800, "params": offset_pump(20e-12),
        "expect": {"sequence": ["locked", "trim", "track"], "state": "track", "cal_fail": 1, "trim": 32},
    })
    found.append({
        "name": "restart_after_fail", "cycles": 1300,
        "events": [write(checks.FIRST_WRITE, 4, 0x80 | 22), write(500, 4, 0x16), write(501, 3, 0x80)],
        "expect": {"sequence": ["fail", "reset", "search", "align", "acquire", "locked", "trim", "track"],
                   "state": "track", "cal_fail": 0, "nearest_band": True},
    })

    # an untrimmed offset just inside the trim range still leaves Acquire
    found.append({
        "name": "offset_16ps", "cycles": 700, "params": offset_pump(16e-12),
        "expect": {"sequence": ["acquire", "locked", "trim"]},
    })

    # loss of lock in Track
    found.append({
        "name": "boost_first_flag", "cycles": 800,
        "events": [{"cycle": TRACK_FROM, "phase_step_s": 40e-12}],
        "expect": {"boost": TRACK_FROM, "hold_state": [TRACK_FROM - 30, "track"], "cal_fail": 0},
    })
    found.append({
        "name": "three_flags_hold", "cycles": 800,
        "events": [{"cycle": TRACK_FROM + 5 * k, "phase_step_s": 40e-12 * (-1) ** k} for k in range(3)],
        "expect": {"hold_state": [TRACK_FROM - 30, "track"]},
    })
    found.append({
        "name": "four_flags_acquire", "cycles": 900,
        "events": [{"cycle": TRACK_FROM + 4 * k, "phase_step_s": 40e-12 * (-1) ** k} for k in range(4)],
        "expect": {"sequence": ["track", "acquire", "locked", "track"], "state": "track", "cal_fail": 0},
    })

    # reset in the middle of Track
    found.append({
        "name": "reset_in_track", "cycles": 1450, "events": [{"cycle": TRACK_FROM, "reset": 3}],
        "expect": {"reset_levels": True, "state": "track", "cal_fail": 0, "nearest_band": True,
                   "sequence": ["track", "reset", "search", "align", "acquire", "locked", "trim", "track"]},
    })

    # VCLO and VCHI changing at the capturing edge, each entry the level taken there and the level after it
    settles_high = [[1, 0], [0, 1], [1, 0], [0, 1]] + [[1, 1]] * 10
    relock = {"sequence": ["track", "search", "align", "acquire", "locked", "track"], "state": "track",
              "never": ["fail"], "never_after": [TRACK_FROM, ["trim"]], "cal_fail": 0, "nearest_band": True}
    found.append({"name": "vchi_edge_high", "cycles": 1300, "events": [edge(TRACK_FROM, "vchi", settles_high)],
                  "expect": relock})
    found.append({"name": "vchi_edge_high_taken", "cycles": 1300,
                  "events": [edge(TRACK_FROM, "vchi", [[1, 1]] * 10)], "expect": relock})
    found.append({"name": "vchi_edge_low", "cycles": 900,
                  "events": [edge(TRACK_FROM, "vchi", [[1, 0]] * 7 + [[0, 1], [1, 0]] * 3)],
                  "expect": {"hold_state": [TRACK_FROM - 30, "track"], "cal_fail": 0}})
    found.append({"name": "vclo_edge_high", "cycles": 1300, "events": [edge(TRACK_FROM, "vclo", settles_high)],
                  "expect": relock})
    found.append({"name": "vchi_edge_acquire_high", "cycles": 1100, "events": [edge(ACQUIRE_AT, "vchi", [[1, 1]])],
                  "expect": {"sequence": ["acquire", "search", "align", "acquire", "locked", "trim", "track"],
                             "state": "track", "never": ["fail"], "cal_fail": 0, "nearest_band": True}})
    found.append({"name": "vchi_edge_acquire_low", "cycles": 800, "events": [edge(ACQUIRE_AT, "vchi", [[0, 1]])],
                  "expect": {"sequence": ["acquire", "locked", "trim", "track"], "state": "track",
                             "never_after": [ACQUIRE_AT, ["search", "fail"]], "cal_fail": 0}})

    # Band search entered with no start, which only an upset of the state register can now do
    found.append({"name": "search_without_start", "cycles": 1300,
                  "events": [{"cycle": TRACK_FROM, "upset": checks.state_code("search")}],
                  "expect": {**relock, "state_at": [[TRACK_FROM + 1, "search"]]}})

    # overrides written in Band search, Trim and Track, then released
    # The target lies between bands 16 and 17, so the search keeps 16 and an override of 17 still locks.
    between = {"freq_scale": checks.band_position_scale(params, 16.45)}
    found.append({
        "name": "band_override_search", "cycles": 1100, "start": between,
        "events": [write(100, 4, 0x80 | 17), write(600, 4, 17)],
        "expect": {"state_at": [[102, "align"], [570, "track"], [602, "search"]],
                   "holds": [["band", 102, 601, 17]], "lock_by": 160,
                   "sequence": ["search", "align", "acquire", "locked", "trim", "track",
                                "search", "align", "acquire", "locked", "track"],
                   "nearest_band": True, "state": "track", "never": ["fail"], "cal_fail": 0},
    })
    found.append({
        "name": "band_override_trim", "cycles": 1500, "start": between,
        "events": [write(400, 4, 0x80 | 17), write(1300, 4, 17)],
        "expect": {"holds": [["band", 402, None, 17]],
                   "sequence": ["trim", "acquire", "locked", "trim", "track"],
                   "hold_state": [1000, "track"], "never": ["fail"], "cal_fail": 0,
                   "error_ps": [trimmed_error, 0.75]},
    })
    found.append({
        "name": "band_override_track", "cycles": 1300, "start": between,
        "events": [write(TRACK_FROM, 4, 0x80 | 17), write(1100, 4, 17)],
        "expect": {"holds": [["band", TRACK_FROM + 2, None, 17]],
                   "sequence": ["track", "acquire", "locked", "track"], "never_after": [TRACK_FROM, ["trim"]],
                   "hold_state": [900, "track"], "never": ["fail"], "cal_fail": 0},
    })
    retrimmed = {"trim_near": [balance_code(params), 1], "error_ps": [trimmed_error, 0.75], "state": "track"}
    found.append({
        "name": "trim_override_search", "cycles": 1100, "events": [write(100, 5, 0x80 | 40), write(600, 5, 40)],
        "expect": {"sequence": ["search", "align", "acquire", "locked", "track", "trim", "track"],
                   "holds": [["trim", 102, 602, 40], ["cal_fail", 0, None, 0]], "state_at": [[602, "trim"]],
                   **retrimmed},
    })
    found.append({
        "name": "trim_override_trim", "cycles": 1100, "events": [write(400, 5, 0x80 | 40), write(600, 5, 40)],
        "expect": {"sequence": ["locked", "trim", "track", "trim", "track"],
                   "state_at": [[402, "track"], [602, "trim"]],
                   "holds": [["trim", 402, 602, 40], ["cal_fail", 0, None, 0]], **retrimmed},
    })
    found.append({
        "name": "trim_override_track", "cycles": 1100,
        "events": [write(TRACK_FROM, 5, 0x80 | 40), write(900, 5, 40)],
        "expect": {"holds": [["trim", TRACK_FROM + 2, None, 40], ["cal_fail", 0, None, 0]],
                   "hold_state": [TRACK_FROM - 30, "track"],
                   "error_ps": [(params.untrimmed_offset(False) - params.residue_s) * 1e12 - 4.0, 0.5]},
    })

    # registers, overrides and modes
    found.append({
        "name": "registers", "cycles": 780,
        "events": [
            write(2, 0, 0xFF), read(3, 0, 0x00, 0x1F),
            write(4, 4, 0x0A), read(5, 4, 0x0A),
            write(6, 5, 0x15), read(7, 5, 0x15),
            write(8, 3, 0x02), read(9, 3, 0x02), write(10, 3, 0x00), read(11, 3, 0x00),
            write(12, 1, 0x07), read(13, 1, 0x10),
            read(760, 0, 0x0E), read(762, 1, 0x10), read(764, 2, 0x30), read(766, 7, 0x00),
            read(768, 6, 0x00, 0x00),
        ],
        "expect": {"state": "track", "cal_fail": 0},
    })
    found.append({
        "name": "band_override", "cycles": 600, "events": [write(checks.FIRST_WRITE, 4, 0x80 | 17)],
        "start": {"freq_scale": checks.band_position_scale(params, 16.45)},
        "expect": {"band": 17, "state": "track", "cal_fail": 0, "lock_by": 160},
    })
    found.append({
        "name": "trim_override", "cycles": 400, "events": [write(checks.FIRST_WRITE, 5, 0x80 | 40)],
        "expect": {"trim": 40, "never": ["trim"], "state": "track",
                   "error_ps": [(params.untrimmed_offset(False) - params.residue_s) * 1e12 - 4.0, 0.5]},
    })
    found.append({
        "name": "mode_narrow", "cycles": 800, "mode": cases.NARROW,
        "events": [{"cycle": TRACK_FROM + 30, "phase_step_s": 40e-12}],
        "expect": {"wide_always": [0, 0], "state": "track", "cal_fail": 0, "lock_by": 800},
    })
    found.append({
        "name": "mode_wide", "cycles": 800, "mode": cases.WIDE,
        "expect": {"wide_always": [checks.FIRST_WRITE + 3, 1], "state": "track", "cal_fail": 0,
                   "error_ps": [trimmed_error, 0.75]},
    })

    # illegal divider codes during band search are discarded
    position = 15.7
    found.append({
        "name": "illegal_divph", "cycles": 400,
        "start": {"freq_scale": checks.band_position_scale(params, position)},
        "events": [{"cycle": c, "divph": {"codes": [ILLEGAL[c % 8]]}} for c in range(40, 230, 7)]
        + [{"cycle": 100, "divph": {"codes": list(ILLEGAL)}}],
        "stop_at": checks.state_code("trim"),
        "expect": {"nearest_band": True, "lock_by": 400},
    })

    # the target through every gap between adjacent bands
    for band in range(31):
        for fraction in (0.25, 0.75):
            found.append(cases.band_position(f"gap_{band}_{int(fraction * 100)}", params, band + fraction))

    # steep bands that put the first stride-8 trial beyond a -4..3 wrap, band 8 at +49% or band 24 at -61%
    # Each must end its first search on the nearest band. The slow case stops in Align, because its 15%
    # steps leave that band outside the select window.
    steep = {step: dataclasses.replace(params, band_hz=model.geometric_bands(step=step)) for step in (0.065, 0.15)}
    case = cases.band_position("far_fast_trial", steep[0.065], 14.3, lock_by=400)
    case["params"] = {"band_hz": steep[0.065].band_hz}
    found.append(case)
    found.append({
        "name": "far_slow_trial", "cycles": 400, "params": {"band_hz": steep[0.15].band_hz},
        "start": {"freq_scale": checks.band_position_scale(steep[0.15], 17.3)},
        "stop_at": checks.state_code("align"),
        "expect": {"nearest_band": True, "reaches": ["align"], "never": ["acquire"]},
    })

    # lock after a 3% reference step, adaptive and fixed narrow
    found.append(cases.frequency_step("step_adaptive", cases.ADAPTIVE))
    found.append(cases.frequency_step("step_narrow", cases.NARROW))
    return found


def describe(result):
    parts = ["pass" if result["passed"] else "FAIL", result["state"], f"band {result['band']}",
             f"trim {result['trim']}"]
    if result.get("lock_cycle") is not None:
        parts.append(f"lock {result['lock_cycle']} cycles")
    if result.get("settle_cycles") is not None:
        parts.append(f"settled in {result['settle_cycles']} cycles")
    if result.get("error_ps") is not None:
        parts.append(f"error {result['error_ps']:.2f} ps")
    if result["reasons"]:
        parts.append("; ".join(result["reasons"]))
    return f"# {result['name']:<22} " + ", ".join(parts)


def main():
    params = model.MacroParameters()
    bench = LogicBench()
    unknown = bench.unknown_outputs()
    results = bench.run_cases(params, directed_cases(params))

    for result in results:
        print(describe(result))
    if unknown:
        print(f"# outputs unknown after reset: {', '.join(unknown)}")

    cold = [r["lock_cycle"] for r in results if r["name"].startswith("cold_phase_")]
    if all(c is not None for c in cold):
        print(f"cold_lock_cycles = {max(cold)}")
        print(f"cold_lock_us = {max(cold) * checks.CKREF_S * 1e6:.3f}")
    gaps = [r["lock_cycle"] for r in results if r["name"].startswith("gap_")]
    if all(c is not None for c in gaps):
        print(f"gap_lock_cycles_worst = {max(gaps)}")
    steps = {r["name"]: r.get("settle_cycles") for r in results if r["name"].startswith("step_")}
    if all(steps.values()):
        print(f"settle_adaptive_cycles = {steps['step_adaptive']}")
        print(f"settle_narrow_cycles = {steps['step_narrow']}")
        print(f"lock_ratio = {steps['step_adaptive'] / steps['step_narrow']:.3f}")
    print(f"failures = {sum(not r['passed'] for r in results)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cost_core_s = {core_seconds():.0f}")
