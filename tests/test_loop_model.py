import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from heimux import bench, characterise, model  # noqa: E402
from tb import checks  # noqa: E402

VOLTS = np.array([0.25, 0.35, 0.45])
STRAIGHT = np.array([3.4e9, 3.2e9, 3.0e9])
# 8 x 2 GHz/V x (312.5 ps)^2 x 80 uA / 1 pF
BETA = 0.125


def run(name="b", early=0.30, late=0.36, cycles=None):
    """VCTRL at early until the last cycles of the run, at late over them."""
    cycles = cycles or loop.CYCLES[name]
    t = np.linspace(0, loop.FIRST_EDGE + cycles * loop.T_REF, 20001)
    start = (cycles - loop.LAST[name]) * loop.T_REF + loop.FIRST_EDGE
    return {"name": name, "data": {"time": t, "v(vctrl)": np.where(t >= start, late, early)}}


def figures(settled, beta=0.125, leads=(-2e-12, -1e-12, 1e-12, 2e-12), **changes):
    """A run settled at the sampler at settled, whose beta fit took comparisons at leads from it."""
    return {"run": run(**changes), "sampler_static": settled, "beta": beta,
            "fit_leads": settled + np.asarray(leads)}


def kinked(above, below):
    """A pump that balances at zero error, with one slope above and another below."""
    errors = model.PUMP_ERRORS
    return [-(above if e > 0 else below) * e for e in errors]


def test_settled_vctrl_takes_the_last_cycles_only():
    assert loop.settled_vctrl(run(early=0.30, late=0.36)) == pytest.approx(0.36, abs=1e-4)
    assert loop.settled_vctrl(run(early=0.40, late=0.32)) == pytest.approx(0.32, abs=1e-4)


def test_settled_vctrl_fails_on_a_short_or_broken_run():
    short = run(cycles=loop.CYCLES["b"] - loop.LAST["b"] - 1)
    with pytest.raises(bench.BenchError, match="no settled VCTRL"):
        loop.settled_vctrl(short)
    broken = run()
    broken["data"]["v(vctrl)"][-5] = np.nan
    with pytest.raises(bench.BenchError, match="no settled VCTRL"):
        loop.settled_vctrl(broken)


def test_model_beta_of_a_linear_pump_and_line():
    params = model.MacroParameters(pump_charge_narrow_c=kinked(80e-6, 80e-6),
                                   pump_charge_wide_c=kinked(160e-6, 160e-6))
    beta, vctrl, kvco = loop.model_beta(params, (VOLTS, STRAIGHT), False, figures(1e-12))
    assert beta == pytest.approx(BETA)
    assert vctrl == pytest.approx(0.36, abs=1e-4)
    assert kvco == pytest.approx(2e9)
    assert loop.model_beta(params, (VOLTS, STRAIGHT), True, figures(1e-12))[0] == pytest.approx(2 * BETA)


def test_model_beta_takes_the_pump_slope_at_the_comparisons_of_the_fit():
    # 120 uA below zero error and 80 uA above, as a pump steeper on its late side
    params = model.MacroParameters(pump_charge_narrow_c=kinked(80e-6, 120e-6))
    curve = (VOLTS, STRAIGHT)
    # comparisons 1 to 5 ps late of the run's balance, which lies at -3 ps at the sampler: the late slope
    late = figures(-3e-12, leads=(-5e-12, -3e-12, -2e-12, -1e-12))
    assert loop.model_beta(params, curve, False, late)[0] == pytest.approx(1.5 * BETA)
    # early of the balance, wherever the balance lies at the sampler: the early slope
    early = figures(1e-12, leads=(1e-12, 2e-12, 4e-12))
    assert loop.model_beta(params, curve, False, early)[0] == pytest.approx(BETA)
    # spread evenly on both sides: the least-squares slope is the mean of the two
    both = figures(-1.25e-12)
    assert loop.model_beta(params, curve, False, both)[0] == pytest.approx(1.25 * BETA)


def test_model_beta_places_the_comparisons_about_the_pump_tables_own_balance():
    # a pump that balances at -2 ps, steeper below that: comparisons late of the run's balance see the late slope
    errors = np.asarray(model.PUMP_ERRORS)
    table = [-(80e-6 if e > -2e-12 else 120e-6) * (e + 2e-12) for e in errors]
    params = model.MacroParameters(pump_charge_narrow_c=table)
    assert characterise.balance_point(params, False, loop.TRIM_MID) == pytest.approx(-2e-12, abs=1e-16)
    late = figures(0.5e-12, leads=(-4e-12, -2e-12, -1e-12))
    assert loop.model_beta(params, (VOLTS, STRAIGHT), False, late)[0] == pytest.approx(1.5 * BETA)


def test_model_beta_takes_the_line_gain_at_the_settled_vctrl():
    params = model.MacroParameters(pump_charge_narrow_c=kinked(80e-6, 80e-6))
    # 2 GHz/V at VMID, growing by 20 GHz/V^2 as VCTRL rises
    curved = np.array([3.2e9 - 2e9 * (v - 0.35) - 10e9 * (v - 0.35) ** 2 for v in VOLTS])
    high = loop.model_beta(params, (VOLTS, curved), False, figures(0.0, late=0.40))
    low = loop.model_beta(params, (VOLTS, curved), False, figures(0.0, late=0.30))
    assert high[2] == pytest.approx(3e9)
    assert high[0] == pytest.approx(1.5 * BETA)
    assert low[0] == pytest.approx(0.5 * BETA)


def test_model_beta_fails_on_a_run_outside_the_curve():
    params = model.MacroParameters()
    with pytest.raises(ValueError, match="outside"):
        loop.model_beta(params, (VOLTS, STRAIGHT), False, figures(0.0, late=0.50))


# run B's start

@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_deadbeat_offset_without_memory(step):
    beta = 0.12
    # two comparisons with the pump on before the step, then the step's drive: the offset that lands on zero
    expected = -beta * step / (1 - beta) ** 3
    offset, seen = loop.deadbeat_offset(beta, 0.0, step)
    assert offset == pytest.approx(expected, rel=1e-9)
    # the step's own comparison sees the step and the offset, less what the pump took back
    assert seen == pytest.approx(offset * (1 - beta) ** 2 - step, rel=1e-9)


def test_deadbeat_offset_with_memory_lands_on_the_balance():
    beta, gamma, step = 0.1, 0.05, 20e-12
    offset, _ = loop.deadbeat_offset(beta, gamma, step)
    # the same recursion written out, from the first tracked comparison
    errors = [offset, offset]
    for k in range(loop.FIRST_TRACKED + 1, loop.STEP_CYCLE + 2):
        pumped = beta if k - 1 >= loop.PUMP_ON_CYCLE else 0.0
        drive = -step if k == loop.STEP_CYCLE else step if k == loop.STEP_CYCLE + 1 else 0.0
        errors.append((1 - pumped - gamma) * errors[-1] + gamma * errors[-2] + drive)
    assert errors[-1] == pytest.approx(0.0, abs=1e-18)
    assert np.sign(offset) == -np.sign(step)


def test_deadbeat_start_keeps_the_steps_comparison_within_the_step():
    for beta, gamma in ((0.1285, 0.0422), (0.096, 0.02), (0.3, 0.0)):
        step, offset = loop.deadbeat_start(beta, gamma)
        _, seen = loop.deadbeat_offset(beta, gamma, step)
        assert abs(seen) == pytest.approx(loop.STEP, rel=1e-9)
        assert 0 < step < loop.STEP and offset == pytest.approx(loop.deadbeat_offset(beta, gamma, step)[0])


def test_static_vctrl_adds_the_rest_of_the_decay():
    gain = 2.3e-9
    cycles = 10
    rises = np.arange(cycles) * loop.T_REF + loop.FIRST_EDGE
    t = np.linspace(0, rises[-1] + loop.T_REF, 40001)
    # VCTRL 0.35 V in every cycle, the sampler 1 ps above the balance of -0.5 ps at the last comparisons
    data = {"time": t, "v(vctrl)": np.full(t.size, 0.35)}
    leads = np.full(cycles - loop.FIRST_TRACKED, 0.5e-12)
    figures = {"run": {"name": "a", "data": data, "rises": rises}, "sampler": leads, "sampler_static": -0.5e-12}
    assert loop.static_vctrl(figures, gain) == pytest.approx(0.35 - 1e-12 / gain, rel=1e-9)
    figures["sampler"] = leads[:-1]
    with pytest.raises(bench.BenchError):
        loop.static_vctrl(figures, gain)


def test_block_rows_carry_every_figure_of_their_decks_under_the_deck_name():
    figures = {"cpump": {"charge_error_pct": 4.5, "cost_core_s": 600.0}, "phsampler": {"window_ps": 31.25},
               "bias": {"ibias_ua": 10.0}, "injmux": {"injection_offset_ps": -0.03}, "line": {"overlap_pct": 50.0}}
    lines = loop.block_lines(figures)
    assert lines == ["cpump_charge_error_pct = 4.5", "phsampler_window_ps = 31.25", "bias_ibias_ua = 10",
                     "injmux_injection_offset_ps = -0.03"]


def test_trimmed_error_adds_each_seeds_deviation_from_the_nominal_residue_to_run_b():
    nominal = {"residue": -0.2e-12}
    seeds = [{"seed": 1, "residue": 0.3e-12}, {"seed": 2, "residue": -0.9e-12}, {"seed": 3, "residue": 0.1e-12}]
    # run B already holds the nominal residue: -0.5 ps + (seed - nominal) is -0.0, -1.2 and -0.2 ps
    worst, seed = loop.trimmed_error(-0.5e-12, [nominal, *seeds])
    assert worst == pytest.approx(1.2e-12) and seed == 2
    worst, seed = loop.trimmed_error(+1.0e-12, [nominal, *seeds])
    assert worst == pytest.approx(1.5e-12) and seed == 1


# cold acquisition

def cold_trace(states, leave_after=None):
    """A trace of the RTL's outputs by state name; the pins follow the sequencer's outputs in each state."""
    pins = {"search": (0, 0, 1, 0, 0), "align": (0, 0, 1, 1, 1), "wait": (0, 0, 1, 1, 0),
            "acquire": (1, 1, 0, 1, 0)}
    trace = {name: [] for name in ("state", "band", "trim", "wide", "pump_en", "preset", "inj_en", "align",
                                   "bias_en")}
    for k, state in enumerate(states):
        pump_en, wide, preset, inj_en, align = pins[state]
        trace["state"].append(checks.state_code("align" if state == "wait" else state))
        trace["band"].append(13 if state != "search" else 14)
        trace["trim"].append(32)
        for name, value in (("wide", wide), ("pump_en", pump_en), ("preset", preset), ("inj_en", inj_en),
                            ("align", align), ("bias_en", 1)):
            trace[name].append(value)
    return trace


def test_rtl_pins_follow_the_trace_to_acquire_and_hold_it():
    # Acquire left after two cycles in the model's run: the RTL holds its levels while it stays there
    states = ["search"] * 5 + ["align"] * 2 + ["wait"] * 2 + ["acquire"] * 2 + ["search"] * 20
    cycles = loop.rtl_pins(cold_trace(states))
    assert len(cycles) == loop.COLD_FREE + 4 + loop.COLD_ACQUIRE
    assert [c["state"] for c in cycles[:loop.COLD_FREE + 5]] == ["search"] * loop.COLD_FREE + ["align"] * 4 + ["acquire"]
    assert [c["align"] for c in cycles[:loop.COLD_FREE + 4]] == [0] * loop.COLD_FREE + [1, 1, 0, 0]
    assert all(c["state"] == "acquire" and c["pump_en"] == 1 and c["wide"] == 1 for c in cycles[loop.COLD_FREE + 4:])
    assert cycles[0]["band"] == 14 and cycles[-1]["band"] == 13

    # an earlier pump: two cycles of Align, Acquire at once
    cycles = loop.rtl_pins(cold_trace(["search"] * 5 + ["align"] * 2 + ["acquire"] * 30))
    assert len(cycles) == loop.COLD_FREE + 2 + loop.COLD_ACQUIRE
    assert cycles[loop.COLD_FREE + 2]["pump_en"] == 1


def test_rtl_pins_fail_without_align_acquire_or_a_free_ring_ahead():
    for states in (["search"] * 10, ["search"] * 5 + ["align"] * 4 + ["search"] * 5, ["align"] * 4 + ["acquire"] * 20):
        with pytest.raises(bench.BenchError):
            loop.rtl_pins(cold_trace(states))


def test_cold_levels_change_a_logic_delay_after_each_reference_edge():
    states = ["search"] * 5 + ["align"] * 2 + ["wait"] * 2 + ["acquire"] * 20
    levels = loop.cold_levels(loop.rtl_pins(cold_trace(states)))
    edge = [loop.FIRST_EDGE + k * loop.T_REF + loop.LOGIC_DELAY for k in range(8)]
    free = loop.COLD_FREE
    # parked for the operating point, then released with injection off by the first reference edge
    assert levels["ALIGN"] == [(0.0, 1), (loop.COLD_PARK_OFF, 0), (edge[free], 1), (edge[free + 2], 0)]
    assert levels["INJ_EN"] == [(0.0, 1), (loop.COLD_PARK_OFF + loop.EDGE, 0), (edge[free], 1)]
    assert levels["PUMP_EN"] == [(0.0, 0), (edge[free + 4], 1)]
    assert levels["PRESET"] == [(0.0, 1), (edge[free + 4], 0)]
    # band 14 under trial in Band search, 13 from Align on
    assert levels["BAND0"] == [(0.0, 0), (edge[free], 1)] and levels["BAND1"] == [(0.0, 1), (edge[free], 0)]
    assert levels["BAND2"] == [(0.0, 1)] and levels["BAND4"] == [(0.0, 0)]


def start(leads_ps, line_hz=3.2e9, inj_en=None):
    count = len(leads_ps)
    return {"trace": {"error_ps": [-lead for lead in leads_ps], "line_hz": [line_hz] * count,
                      "inj_en": inj_en or [1] * count}}


def test_cold_leads_take_the_worst_lead_and_the_least_margin_over_starts_in_either_order():
    params = model.MacroParameters(residue_s=1e-12)
    fast = start([20.0, 99.0, 5.0], line_hz=4.0e9)
    slow = start([60.0, -30.0], inj_en=[1, 1])
    uninjected = start([400.0], inj_en=[0])
    for order in ([fast, slow, uninjected], [uninjected, slow, fast]):
        lead, margin = loop.cold_leads(params, order)
        # the PFD sees the feedback 1 ps later, so a 99 ps lead at CK0 is 98 ps there, against 125 ps high
        assert lead == pytest.approx(98e-12)
        assert margin == pytest.approx(125e-12 - 98e-12)
    with pytest.raises(bench.BenchError):
        loop.cold_leads(params, [uninjected])


def pulse_train(t, pulses, edge=10e-12):
    """0 to 0.7 V pulses (start, width at half swing) on the time base t."""
    corners_t, corners_v = [t[0]], [0.0]
    for start, width in pulses:
        corners_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    return np.interp(t, corners_t + [t[-1]], corners_v + [0.0])


def cold_record(leads, cycles=6):
    """A run whose feedback edge, passed by a window, leads each cycle's reference edge at the PFD by
    leads[k] (None: no window in that cycle)."""
    rises = loop.ref_edges(cycles)
    t = np.arange(0, loop.FIRST_EDGE + cycles * loop.T_REF, 0.5e-12)
    refi = [(rise + 50e-12, loop.T_REF / 2) for rise in rises]
    fb = [(rise + 50e-12 - lead, 156e-12) for rise, lead in zip(rises, leads) if lead is not None]
    windows = [(start - 100e-12, 160e-12) for start, _ in fb]
    ref_node, fb_node = loop.probe_nodes()
    data = {"time": t, ref_node: pulse_train(t, refi), fb_node: pulse_train(t, fb),
            "v(xdut.fben)": pulse_train(t, windows)}
    return {"data": data, "rises": rises}


def test_compared_pairs_take_the_window_edge_against_the_nearest_reference_edge():
    leads = [None, None, 30e-12, -20e-12, 600e-12, -700e-12]
    for order in (leads, [None, None] + leads[:1:-1]):
        pairs = loop.compared_pairs({"vdd": 0.7}, cold_record(order))
        assert pairs[:2] == [None, None]
        for pair, lead in zip(pairs[2:], order[2:]):
            assert pair[0] == pytest.approx(lead, abs=0.1e-12) and pair[1] == pytest.approx(156e-12, abs=0.1e-12)


def test_compared_pairs_leave_out_a_window_beyond_the_last_cycle():
    record = cold_record([None, 10e-12, 10e-12])
    # a window edge 1.9 ns after the last reference edge belongs to the next one, which is off the record
    record["rises"] = record["rises"][:2]
    pairs = loop.compared_pairs({"vdd": 0.7}, record)
    assert pairs[0] is None and pairs[1][0] == pytest.approx(10e-12, abs=0.1e-12) and len(pairs) == 2


def test_per_cycle_sums_pulses_by_the_nearest_reference_edge():
    rises = loop.ref_edges(3)
    starts = [rises[0] + 60e-12, rises[1] - 400e-12, rises[1] + 60e-12, rises[2] + 1.3e-9]
    widths = [1.29e-9, 320e-12, 30e-12, 50e-12]
    found = loop.per_cycle(rises, starts, widths)
    # the last one starts after the middle of the last cycle and is left out
    np.testing.assert_allclose(found, [1.29e-9, 350e-12, 0.0])
    np.testing.assert_allclose(loop.per_cycle(rises, starts[::-1], widths[::-1]), found)
    np.testing.assert_allclose(loop.per_cycle(rises, [], []), [0.0, 0.0, 0.0])


def test_cold_figures_count_rail_cycles_and_pumping_without_a_window(monkeypatch):
    monkeypatch.setattr(loop, "COLD_ACQUIRE", 3)
    count = 6
    record = cold_record([None, None, None, 10e-12, 12e-12, 8e-12], count)
    t = record["data"]["time"]
    stop = loop.FIRST_EDGE + count * loop.T_REF
    # VCLO high through the read of cycle 4 alone, VCHI never
    low = pulse_train(t, [(loop.FIRST_EDGE + 4.5 * loop.T_REF, 1.2e-9)])
    record["data"].update({"v(vctrl)": np.full(t.size, 0.35), "v(vclo)": low, "v(vchi)": 0 * t,
                           "v(outwin)": 0 * t, "v(early)": 0 * t, "v(xdut.up)": 0 * t, "v(xdut.dn)": 0 * t})
    record.update({"stop": stop, "vmid": 0.35, "devices": 808, "points": 1000, "elapsed": 1.0})
    states = ["search", "align", "align", "acquire", "acquire", "acquire"]
    cycles = [{"state": state, "band": 13, "trim": 32, "wide": int(state == "acquire"), "preset": 0,
               "inj_en": 1, "align": 0, "bias_en": 1, "pump_en": int(state == "acquire" or k == 2)}
              for k, state in enumerate(states)]
    lines = dict(line.split(" = ") for line in loop.cold_figures({"vdd": 0.7}, record, cycles) if " = " in line)
    # cycle 2 pumps with no window; cycle 4 of Acquire reads VCLO
    assert (lines["cold_rail_cycles"], lines["cold_unwindowed_cycles"]) == ("1", "1")
    assert lines["cold_acquire_first_cycle"] == "3" and float(lines["cold_lead_worst_ps"]) == pytest.approx(12, abs=0.1)
    assert lines["cost_c"] == "808000"

    cycles[3]["state"] = "align"
    with pytest.raises(bench.BenchError):
        loop.cold_figures({"vdd": 0.7}, record, cycles)
