import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import memory  # noqa: E402

from heimux import decks  # noqa: E402

PERIOD = memory.T_LINE * 1.0004
MUX_DELAY = 20e-12
BUFFER_DELAY = 15e-12


def ring_edges(shift, gamma_mux=0.12, gamma_line=0.05, mux_offset=0.6e-12, line_offset=0.4e-12, count=3):
    """Rising edges of REFP, T4N, AP and CK0 of a ring whose injected edge leaves mux A
    gamma_mux of the skew late and the line gamma_line more, the skew being the ring's edge less
    REF's; gamma_mux may be a function of the skew."""
    mux_gamma = gamma_mux if callable(gamma_mux) else (lambda skew: gamma_mux)
    ref = memory.ref_rises(shift, count)
    ring, mux = [], []
    injected = ref[0] + MUX_DELAY + mux_offset
    carried = line_offset
    for k in range(1, count + 2):
        mux.append(injected)
        own = injected + carried + PERIOD * np.arange(1, 9)
        ring += list(own - MUX_DELAY)
        if k > count:
            break
        mux += list(own[:-1])
        skew = own[-1] - MUX_DELAY - ref[k]
        injected = ref[k] + MUX_DELAY + mux_offset - mux_gamma(skew) * skew
        carried = line_offset - gamma_line * skew
    ring = np.array(ring)
    return {"ref": ref, "ring": ring, "mux": np.array(sorted(mux)), "ck0": ring + BUFFER_DELAY}


def runs(shifts=(-memory.SHIFT, 0.0, memory.SHIFT), **options):
    return {shift: memory.comparisons(ring_edges(shift, **options)) for shift in shifts}


def test_known_memory_of_mux_and_line():
    result = memory.memory(runs())
    assert result["gamma"] == pytest.approx(0.17, abs=1e-6)
    assert result["gamma_ck0"] == pytest.approx(0.17, abs=1e-6)
    assert result["mux_slope"] == pytest.approx(1.12, abs=1e-6)
    assert result["line_offset_s"] == pytest.approx(0.4e-12, abs=1e-16)
    assert result["mux_offset_s"] == pytest.approx(0.6e-12, abs=1e-16)
    assert result["gamma_low"] == pytest.approx(result["gamma_high"], abs=1e-6)


def test_the_bench_shifts_alone_give_the_same_memory():
    result = memory.memory(runs(shifts=memory.SHIFTS))
    assert result["gamma"] == pytest.approx(0.17, abs=1e-6)
    assert result["line_offset_s"] == pytest.approx(0.4e-12, abs=1e-16)
    assert "gamma_low" not in result


def test_memoryless_line():
    result = memory.memory(runs(gamma_mux=0.0, gamma_line=0.0, mux_offset=0.0, line_offset=0.0))
    assert result["gamma"] == pytest.approx(0.0, abs=1e-6)
    assert result["mux_slope"] == pytest.approx(1.0, abs=1e-6)
    assert result["line_offset_s"] == pytest.approx(0.0, abs=1e-16)


def test_an_early_ring_edge_that_speeds_the_injection_gives_a_negative_gamma():
    result = memory.memory(runs(gamma_mux=-0.15, gamma_line=0.0))
    assert result["gamma"] == pytest.approx(-0.15, abs=1e-6)
    assert result["mux_slope"] == pytest.approx(0.85, abs=1e-6)


def test_the_two_halves_of_a_one_sided_memory():
    # mux A remembers only ring edges that come early
    result = memory.memory(runs(gamma_mux=lambda skew: 0.4 if skew < 0 else 0.0, gamma_line=0.0, mux_offset=-3e-12))
    skew = result["skew_s"]
    assert skew < 0 < skew + memory.SHIFT
    assert result["gamma_high"] == pytest.approx(0.4, abs=1e-6)
    assert result["gamma_low"] == pytest.approx(0.4 * abs(skew) / memory.SHIFT, abs=1e-3)


def test_the_skew_is_the_ring_edge_less_the_reference_edge():
    found = memory.comparisons(ring_edges(0.0, gamma_mux=0.0, gamma_line=0.0, mux_offset=0.0, line_offset=0.0))
    drift = 8 * PERIOD - memory.T_REF
    np.testing.assert_allclose(found["skew"], drift, atol=1e-16)
    # the loop's own reading: the error is positive when the ring's edge is late
    np.testing.assert_allclose(found["errors"], drift, atol=1e-16)


def test_runs_given_with_the_shifts_swapped_fail():
    found = runs()
    swapped = {-shift: result for shift, result in found.items()}
    with pytest.raises(ValueError, match="moved the skew"):
        memory.memory(swapped)


def test_runs_that_differ_ahead_of_the_step_fail():
    found = runs()
    found[memory.SHIFT]["skew"][0] += 2e-12
    with pytest.raises(ValueError, match="ahead of the step"):
        memory.memory(found)


def test_one_run_is_not_enough():
    with pytest.raises(ValueError):
        memory.memory({0.0: memory.comparisons(ring_edges(0.0))})


def test_a_missing_injection_fails():
    edges = ring_edges(0.0)
    edges["mux"] = edges["mux"][np.abs(edges["mux"] - edges["ref"][2] - MUX_DELAY) > 5e-12]
    with pytest.raises(ValueError):
        memory.comparisons(edges)


def test_a_ring_edge_lost_from_a_cycle_fails():
    edges = ring_edges(0.0)
    edges["mux"] = np.delete(edges["mux"], 3)
    with pytest.raises(ValueError, match="ring edges at AP"):
        memory.comparisons(edges)


def test_a_missing_reference_edge_fails():
    edges = ring_edges(0.0)
    edges["ref"] = edges["ref"][:-1]
    with pytest.raises(ValueError, match="REF edges"):
        memory.comparisons(edges)


def test_a_run_without_a_saved_node_or_with_a_garbled_one_fails():
    t = np.linspace(0, 9e-9, 9001)
    data = {"time": t, **{vector: 0.35 + 0.35 * np.sin(2e10 * t) for vector in memory.EDGES.values()}}
    assert set(memory.rising_edges(data, 0.7)) == set(memory.EDGES)
    del data["v(ck0)"]
    with pytest.raises(ValueError, match="saved no"):
        memory.rising_edges(data, 0.7)
    data["v(ck0)"] = np.full_like(t, np.nan)
    with pytest.raises(ValueError):
        memory.rising_edges(data, 0.7)


def test_figures_in_the_units_of_their_names():
    result = {"gamma": 0.17, "gamma_ck0": 0.171, "mux_slope": 1.12, "line_offset_s": 0.4e-12, "mux_offset_s": 0.6e-12,
              "skew_s": -1e-12, "band": 13, "vctrl": 0.342116, "kvco_hz_per_v": 3.18e9, "devices_points": 10000000}
    figures = decks.figures("\n".join(memory.figure_lines(result)))
    assert figures["line_offset_ps"] == pytest.approx(0.4)
    assert figures["memory_kvco_ghz_per_v"] == pytest.approx(3.18)
    assert figures["memory_band"] == 13 and figures["memory_devices_points"] == 1e7
    assert {"gamma", "mux_slope", "memory_vctrl_v"} <= set(figures)


def test_lock_point_from_the_line_figures():
    line = {"lock_band": 13, "lock_vctrl_v": 0.342, "vlo_v": 0.25, "vmid_v": 0.35, "vhi_v": 0.45,
            **{f"lock_q{k}_ghz": 3.5 - 0.16 * k for k in range(5)}}
    band, vctrl, gain = memory.lock_point(line)
    assert (band, vctrl) == (13, 0.342)
    assert gain == pytest.approx(3.2e9, rel=1e-6)
    with pytest.raises(decks.DeckError):
        memory.lock_point({key: value for key, value in line.items() if key != "lock_vctrl_v"})
    with pytest.raises(ValueError):
        memory.lock_point({**line, "lock_band": 32})


def test_the_runs_keep_the_loads_of_t4_and_refp():
    lines, ports = memory.line_subckt()
    blocks = {line.split()[0]: line.split()[-1] for line in lines[1:-1] if line.startswith("x")}
    assert blocks == {"xref": "refbuf", "xline": "dline", "xr": "injmux", "xf": "injmux", "xrr": "receiver",
                      "xrf": "receiver", "xq0": "qbuf", "xq90": "qbuf", "xq180": "qbuf", "xq270": "qbuf",
                      "xqd": "qbuf", "xqdb": "qbuf", "xdiv": "div8"}
    assert "VCTRL" in ports and "TRIM0" not in ports


def test_the_reference_moves_from_the_step_on():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7, "max_step": 1.5e-12}
    text, rises, stop = memory.deck(env, ("line.sp", ["VDD"]), 13, 0.342, 5e-12)
    np.testing.assert_allclose(np.diff(rises), [memory.T_REF, memory.T_REF + 5e-12, memory.T_REF])
    assert stop > rises[-1] + memory.T_LINE
    source = next(line for line in text.splitlines() if line.startswith("vref"))
    times = [float(word) for word in source.split("(")[1].rstrip(")").split()[::2]]
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(stop)
    assert "1.5000e-12 uic" in text and "vforce vctrl 0 0.34200" in text
