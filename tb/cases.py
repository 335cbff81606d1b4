from tb import checks

ADAPTIVE, NARROW, WIDE = 0, 1, 2
COLD_CYCLES = 800


def cold_start(name, injection_phase=None, vctrl=None, freq_scale=1.0, mode=ADAPTIVE,
               cycles=COLD_CYCLES, lock_by=800, **expect):
    """Cold start to Track; the divider phase applies when injection would start."""
    start = {"freq_scale": freq_scale}
    if injection_phase is not None:
        start["injection_phase"] = injection_phase
    if vctrl is not None:
        start["vctrl"] = vctrl
    return {
        "name": name,
        "start": start,
        "mode": mode,
        "cycles": cycles,
        "expect": {"lock_by": lock_by, "nearest_band": True, "cal_fail": 0,
                   "never": ["fail"], **expect},
    }


def band_position(name, params, position, **expect):
    """Cold start with 3.2 GHz at a fractional band position at VMID, up to the end of Locked."""
    case = cold_start(name, freq_scale=checks.band_position_scale(params, position), **expect)
    case["stop_at"] = checks.state_code("trim")
    case["cycles"] = 1200
    return case


def frequency_step(name, mode, step=0.03, at=800, cycles=1100, params=None, tolerance_ps=1.0):
    """Lock, then move the reference frequency by step; the settling is measured after it."""
    base = (params.ref_hz if params else 400e6)
    return {
        "name": name,
        "mode": mode,
        "cycles": cycles,
        "events": [{"cycle": at, "set": {"ref_hz": base * (1 + step)}}],
        "expect": {"lock_by": at, "cal_fail": 0, "state": "track",
                   "settle_after": [at, tolerance_ps]},
    }
