import json
import math
import os
import pathlib

import numpy as np
import pytest
from cocotb_tools.runner import get_results, get_runner

from heimux import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESOLUTION = 1 / (8 * 32)


def capacitive_bands(stride_ratio):
    # a fixed capacitance and equal band steps, so the steps widen towards band 0
    per_band = (stride_ratio - 1) / (16 - 8 * stride_ratio)
    return [3.2e9 * (1 + 16 * per_band) / (1 + b * per_band) for b in range(32)]


TABLES = {
    "geometric_4": model.geometric_bands(step=0.04),
    "geometric_6.5": model.geometric_bands(step=0.065),
    # 4% steps up to band 16 and 12% beyond it, for a second trial more than 50% slow
    "split_4_12": model.geometric_bands(step=0.04)[:17] + model.geometric_bands(step=0.12)[17:],
    "capacitive_1.6": capacitive_bands(1.6),
}


def rings(bands):
    """Targets a quarter and three quarters into every gap whose band 16 the first window reads."""
    found = []
    rng = np.random.default_rng(3)
    for gap in range(31):
        for fraction in (0.25, 0.75):
            target = bands[gap] * (bands[gap + 1] / bands[gap]) ** fraction
            ratios = [f / target for f in bands]
            if -4 <= 8 * (ratios[16] - 1) <= 3:
                found.append({"position": gap + fraction, "ratios": ratios,
                              "start_phase": float(rng.uniform(0, 8))})
    return found


def near(ratios):
    distance = [abs(math.log(r)) for r in ratios]
    return [b for b, d in enumerate(distance) if d <= min(distance) + RESOLUTION]


def run_sweep(cases, tmp_path):
    runner = get_runner("icarus")
    build = tmp_path / "sim"
    runner.build(sources=[ROOT / "rtl" / "band_search.sv"], hdl_toplevel="band_search", build_args=["-g2012"],
                 timescale=("1ps", "1ps"), build_dir=build, always=True, log_file=build / "build.log")
    ring_file = tmp_path / "rings.json"
    ring_file.write_text(json.dumps(cases))
    results = tmp_path / "kept.json"
    xml = tmp_path / "sweep.xml"
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="band_search_sweep", testcase="sweep", hdl_toplevel="band_search",
                test_dir=ROOT / "tests", build_dir=build, results_xml=str(xml), log_file=tmp_path / "sweep.log",
                extra_env={"BAND_SEARCH_RINGS": str(ring_file), "BAND_SEARCH_RESULTS": str(results),
                           "PYTHONPATH": path})
    tests, failed = get_results(xml)
    assert tests == 1 and not failed, (tmp_path / "sweep.log").read_text()[-2000:]
    return json.loads(results.read_text())


@pytest.mark.parametrize("table", TABLES)
def test_search_ends_on_the_nearest_band(table, tmp_path):
    cases = rings(TABLES[table])
    assert len(cases) >= 15
    kept = run_sweep(cases, tmp_path)
    assert len(kept) == len(cases)
    wrong = [(c["position"], k, near(c["ratios"])) for c, k in zip(cases, kept) if k not in near(c["ratios"])]
    assert not wrong


def second_step(ratios):
    """Steps a cycle, in Johnson states, of the trial that follows band 16."""
    band = 24 if ratios[16] > 1 else 8
    return 8 * (ratios[band] - 1)


def test_the_sweeps_hold_second_trials_beyond_the_first_window():
    steps = [second_step(c["ratios"]) for bands in TABLES.values() for c in rings(bands)]
    assert max(steps) > 3.5
    assert min(steps) < -4.5
