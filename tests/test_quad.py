import sys
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quad  # noqa: E402

VDD = 0.7
PERIOD = 1 / quad.F_TARGET


def square(t, delay, high_share, edge=10e-12):
    """A clock of the target period with linear edges, rising at delay."""
    phase = np.mod(t - delay, PERIOD)
    high = high_share * PERIOD
    v = np.where(phase < high, VDD, 0.0)
    rising = phase < edge
    v = np.where(rising, VDD * phase / edge, v)
    falling = (phase >= high) & (phase < high + edge)
    return np.where(falling, VDD * (1 - (phase - high) / edge), v)


def phases(offsets=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5)):
    t = np.arange(0, quad.STOP, 0.25e-12)
    data = {"time": t}
    for k, (name, offset, duty) in enumerate(zip(quad.PROBES, offsets, duties)):
        data[name] = square(t, 50e-12 + k * PERIOD / 4 + offset, duty)
    return data


def test_line_instances_cover_every_block_of_the_line():
    instances, capacitors = quad.line_instances()
    cells = [cell for _, _, cell in instances]
    assert cells.count("dcell") == 4 and cells.count("injmux") == 3 and cells.count("tapbuf") == 2
    names = [name for name, _, _ in instances]
    assert len(set(names)) == len(names)
    assert all("t4p" in nets or "line_" in " ".join(nets) or "t2p" in nets for _, nets, _ in instances)
    assert capacitors and all(c.split()[0].endswith("_line") for c in capacitors)


def test_every_instance_gets_its_own_copy():
    env = {"instances": quad.line_instances()[0] + quad.LOADS}
    copies = quad.copies(env["instances"])
    assert len({copy for _, copy in copies}) == len(copies)


def test_spacing_and_duty_of_ideal_phases():
    result = quad.analyse(phases(), VDD, "ideal", quad.SETTLE)
    assert result["spacing"] == pytest.approx(0.0, abs=0.05e-12)
    assert all(d == pytest.approx(50.0, abs=0.05) for d in result["duty"])
    assert result["frequency"] == pytest.approx(quad.F_TARGET, rel=1e-4)


def test_spacing_counts_a_late_phase_against_its_quarter():
    result = quad.analyse(phases(offsets=(0, 2e-12, 0, 0)), VDD, "late", quad.SETTLE)
    assert result["spacing"] == pytest.approx(2e-12, abs=0.05e-12)


def test_duty_error_is_the_worst_output():
    result = quad.analyse(phases(duties=(0.5, 0.52, 0.49, 0.5)), VDD, "duty", quad.SETTLE)
    assert quad.duty_error(result) == pytest.approx(2.0, abs=0.05)


def test_a_line_that_does_not_run_fails():
    data = phases()
    for name in quad.PROBES:
        data[name] = np.zeros_like(data["time"])
    with pytest.raises(quad.BenchError):
        quad.analyse(data, VDD, "stopped", quad.SETTLE)


def test_a_missing_phase_fails():
    data = phases()
    del data["v(ck90)"]
    with pytest.raises(KeyError):
        quad.analyse(data, VDD, "missing", quad.SETTLE)


def test_nearest_band_between_and_beyond_the_searched_bands():
    # a 4% step a band, 3.2 GHz at band 12.0 exactly
    found = {band: 3.2e9 * 1.04 ** (12 - band) for band in (6, 14, 22)}
    assert quad.nearest_band(found) == 12
    assert quad.nearest_band({band: f * 1.04 ** 3 for band, f in found.items()}) == 15
    # beyond the fastest searched band, on the first pair's slope, and held inside the code range
    assert quad.nearest_band({band: f / 1.04 ** 10 for band, f in found.items()}) == 2
    assert quad.nearest_band({band: f / 1.04 ** 20 for band, f in found.items()}) == 0


def test_nearest_band_needs_frequency_falling_with_the_code():
    with pytest.raises(quad.BenchError, match="does not fall"):
        quad.nearest_band({6: 3.0e9, 14: 3.4e9, 22: 2.8e9})


def test_the_divider_loads_its_clock_buffers_with_its_own_devices():
    env = {"vdd": VDD, "header": "header.spice", "instances": quad.line_instances()[0] + quad.LOADS,
           "line_caps": []}
    text = quad.deck(env, "cells.sp", 10, 0.35, quad.MAX_STEP, quad.STOP)
    divider = [line.split() for line in text.splitlines() if line.split()[-1:] == ["div8_xdiv"]]
    assert len(divider) == 1 and divider[0][3:5] == ["dckp", "dckn"]
    assert not any(line.split()[1:2] in (["dckp"], ["dckn"]) and line.startswith("c") and "wl" not in line
                   for line in text.splitlines())


def test_the_divider_is_drawn_after_every_other_block():
    copies = quad.copies(quad.line_instances()[0] + quad.LOADS)
    assert copies[-1][0] == "div8"
    assert [cell for cell, _ in copies].count("div8") == 1
