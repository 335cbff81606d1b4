import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from heimux import bench  # noqa: E402

T = noise.PERIOD
CELL = """* cells
.subckt inv2 VDD VSS A Y
Nn1 mid A VSS VSS nmos_rvt l=20n nfin=2
Np1 mid A VDD VDD pmos_rvt l=20n nfin=3
Nn2 Y mid VSS VSS nmos_rvt l=20n nfin=2
Np2 Y mid VDD VDD pmos_rvt l=20n nfin=3
.ends inv2
"""


def taps(shift_of, stop=30 * T, step=0.25e-12):
    """Four quadrature tap pairs whose phase moves by shift_of(t)."""
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * (t - shift_of(t)) / T
    data = {"time": t}
    for k, (plus, minus) in enumerate((("v(t2p)", "v(t2n)"), ("v(t4p)", "v(t4n)"))):
        difference = 0.3 * np.sin(phase - k * np.pi / 2)
        data[plus], data[minus] = 0.35 + difference, 0.35 - difference
    return data


def kicked_run(times, moves):
    """Each kick moves every later edge by its own amount, a quarter period after the kick."""
    def shift_of(t):
        return sum(move * (t > start + T / 4) for start, move in zip(times, moves))
    return taps(shift_of)


def test_probe_cell_brings_internal_nodes_out():
    text = noise.probe_cell(CELL, "inv2", ["mid"])
    assert text.splitlines()[0].split() == [".subckt", "inv2_probe", "VDD", "VSS", "A", "Y", "mid"]
    assert text.rstrip().endswith(".ends")
    with pytest.raises(bench.BenchError):
        noise.probe_cell(CELL, "inv2", ["nowhere"])
    with pytest.raises(bench.BenchError):
        noise.probe_cell(CELL, "inv2", ["Y"])


def test_sensitivity_reads_each_kick_and_its_sign():
    times = 3 * T + T * (1 + 1 / 20) * np.arange(20)
    moves = 1e-13 * np.sin(np.arange(20))
    moves[4] = -2e-13
    reference = taps(lambda t: 0.0 * t)
    h = noise.sensitivity(kicked_run(times, moves), reference, 50e-18, times, 25 * T)
    assert np.allclose(h * 50e-18, moves, rtol=0, atol=1e-16)
    assert h[4] < 0


def test_a_shift_beyond_an_eighth_of_a_period_fails():
    times = 3 * T + T * (1 + 1 / 20) * np.arange(20)
    moves = np.zeros(20)
    moves[2] = T / 6
    with pytest.raises(bench.BenchError, match="not small"):
        noise.sensitivity(kicked_run(times, moves), taps(lambda t: 0.0 * t), 50e-18, times, 25 * T)


def test_kick_phases_cover_both_transitions_densely():
    found = [(100e-12, 110e-12), (250e-12, 256e-12)]
    phases = noise.kick_phases(found, T)
    assert phases.size == noise.KICKS and np.all(np.diff(phases) > 0)
    assert phases.min() >= 0 and phases.max() < T
    near = [np.sum((phases > begin - 40e-12) & (phases < end + 20e-12)) for begin, end in found]
    assert near == [noise.DENSE_KICKS, noise.DENSE_KICKS]


def test_kick_phases_of_overlapping_transitions_fail():
    with pytest.raises(bench.BenchError, match="overlap"):
        noise.kick_phases([(10e-12, 150e-12), (160e-12, 300e-12)], T)


def test_stage_edges_split_a_period_into_two_edges():
    nodes = {side: (1e-27, 2e-16) for pair in noise.RING_NODES.values() for side in pair}
    nodes["line_ap"] = (5e-27, 4e-16)
    edges = noise.stage_edges(nodes)
    # mux: six nodes, one of them larger
    assert edges["mux"][0] / ((5 * 1e-27 + 5e-27) / 2) == pytest.approx(1)
    assert edges["mux"][1] / (5 * 1e-32 + 4e-32) == pytest.approx(1)
    assert edges["dcell"][0] / 1e-27 == pytest.approx(1)


def test_overlap_of_up_and_dn():
    t = np.arange(0, 400e-12, 0.1e-12)
    data = {"time": t, "v(up)": np.where((t > 100e-12) & (t < 160e-12), 0.7, 0.0),
            "v(dn)": np.where((t > 134e-12) & (t < 161e-12), 0.7, 0.0)}
    assert noise.overlap(data, 0.7) * 1e12 == pytest.approx(26.0, abs=0.3)
    data["v(dn)"] = np.where(t > 200e-12, 0.7, 0.0)
    with pytest.raises(bench.BenchError):
        noise.overlap(data, 0.7)


def test_reference_noise_is_kt_over_c_on_the_edge():
    env = {"rfac": 1.0, "cfac": 1.0, "vdd": 0.7, "temp": 25.0}
    expected = math.sqrt(1.380649e-23 * 298.15 / 5e-15) / (0.7 / 30e-12)
    assert math.sqrt(noise.reference_noise(env)) / expected == pytest.approx(1, rel=1e-9)


def test_figures_of_known_sources_sum_to_the_total(tmp_path):
    from heimux import model

    nodes = {side: (1e-27, 1e-16) for pair in noise.RING_NODES.values() for side in pair}
    fits = {"on": (1e-17, 5e-23, 0.1), "off": (1e-20, 5e-25, 0.1), "out": (2e-20, 6e-25, 0.0),
            "servo": (3e-11, 5e-16, 0.1)}
    results = {"line": {"white": 1e-25, "flicker": 4e-30, "nodes": nodes, "band": 12, "vctrl": 0.368,
                        "period": T, "fit_worst": 0.2},
               "overlap": 26e-12, "pump": (fits, 10e-6, 0.35)}
    env = {"dir": tmp_path / "jitter", "cost": noise.Cost(), "rfac": 1.0, "cfac": 1.0, "vdd": 0.7, "temp": 25.0}
    lines = noise.figures(env, results, model.MacroParameters(), 16)
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    shares = sum(float(values[f"jitter_{group}_pct"]) for group in noise.GROUPS)
    assert shares == pytest.approx(100, abs=0.1)
    parts = sum(float(values[f"jitter_{group}_ps"]) ** 2 for group in noise.GROUPS)
    assert parts / float(values["jitter_ps"]) ** 2 == pytest.approx(1, rel=1e-3)
    # the line alone, white and gathered over the cycle, bounds its own figure from above
    assert float(values["jitter_line_thermal_ps"]) < math.sqrt(1e-25 * 4.5) * 1e12
    table = np.loadtxt(tmp_path / "jitter_spectrum.csv", delimiter=",", skiprows=1)
    assert table.shape[1] == len(noise.GROUPS) + 2 and table[0, 0] == pytest.approx(10e3)


def test_capacitors_on_untouched_nets_are_left_out():
    lines = ["xa vdd 0 in out inv", "cw_out out 0 {1f*wl}", "cw_lost lost 0 {1f*wl}", "cx out lost 1f",
             "vin in 0 0", ".option x=1"]
    kept = noise.without_floating_capacitors(lines)
    assert "cw_out out 0 {1f*wl}" in kept
    assert "cw_lost lost 0 {1f*wl}" not in kept and "cx out lost 1f" not in kept
    assert "xa vdd 0 in out inv" in kept and ".option x=1" in kept


def test_standin_driver_is_four_kit_inverters_onto_one_net():
    lines = noise.residue.standin("d3p", "fb_in", "d3p")
    assert lines == [f"xd3p{k} 0 vdd fb_in d3p INVx1_ASAP7_75t_R" for k in range(4)]
