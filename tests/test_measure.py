import pathlib

import numpy as np
import pytest

from heimux import measure, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"

T_REF = 2.5e-9
T_CK = 312.5e-12
LATENCY = 40e-12


def edge_train(errors, start=1e-9, lead=12, jitter=0.0, seed=1):
    """CK0 rising edges and reference edges for a given per-cycle phase error.

    Cycle k is injected at reference edge k. The ring then runs at the period
    that makes its own edge arrive errors[k + 1] after reference edge k + 1.
    """
    errors = np.asarray(errors, dtype=float)
    ref = start + T_REF * np.arange(errors.size)
    first = ref[0] + LATENCY

    # free-running lead-in sets up the first error
    period = (T_REF + errors[0]) / 8
    ck = list(first + errors[0] - period * np.arange(lead, 0, -1))

    for k, tr in enumerate(ref):
        ck.append(tr + LATENCY)
        if k + 1 < errors.size:
            period = (T_REF + errors[k + 1]) / 8
            ck.extend(tr + LATENCY + period * np.arange(1, 8))

    ck = np.array(ck)
    if jitter:
        ck = ck + np.random.default_rng(seed).normal(0, jitter, ck.size)
    return ck, ref


def test_square_wave_crossings_and_duty():
    # 1 GHz, 40% high at half swing, 50 ps edges, samples not on the edges
    period, high, edge = 1e-9, 0.4e-9, 50e-12
    corners_t = [0.0]
    corners_v = [0.0]
    for n in range(5):
        t0 = 0.2e-9 + n * period
        corners_t += [t0, t0 + edge, t0 + high, t0 + high + edge]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    t = np.arange(0, 5.3e-9, 0.7e-12)
    v = np.interp(t, corners_t, corners_v)

    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")

    np.testing.assert_allclose(rises, 0.225e-9 + period * np.arange(5), atol=1e-16)
    np.testing.assert_allclose(falls, 0.625e-9 + period * np.arange(5), atol=1e-16)
    np.testing.assert_allclose(measure.periods(rises), period, atol=1e-16)
    duty = (falls - rises) / period
    np.testing.assert_allclose(duty, 0.4, atol=1e-6)


def test_crossing_off_half_swing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])

    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    assert list(measure.crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 0.5, "fall")) == [3.0]


def test_crossings_reject_bad_input():
    t = np.arange(4.0)

    with pytest.raises(ValueError, match="edge must be 'rise' or 'fall'"):
        measure.crossings(t, t, 1.5, "up")
    with pytest.raises(ValueError, match=r"signal is not finite at 2\.0+e\+00 s"):
        measure.crossings(t, np.array([0.0, 1.0, np.nan, 0.0]), 0.5)
    with pytest.raises(ValueError, match="differ in shape"):
        measure.crossings(t, t[:3], 0.5)


def pulse_wave(pulses, stop, edge=20e-12, step=0.7e-12):
    """0 to 0.7 V pulses (start, width at half swing) sampled off their edges."""
    corners_t, corners_v = [0.0], [0.0]
    for start, width in pulses:
        corners_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    t = np.arange(0, stop, step)
    return t, np.interp(t, corners_t + [stop], corners_v + [0.0])


def test_pulses_give_each_stretch_above_the_level():
    t, v = pulse_wave([(0.3e-9, 54e-12), (2.8e-9, 1.29e-9), (4.9e-9, 0.5e-9)], 5.1e-9)
    starts, widths = measure.pulses(t, v, 0.35)
    np.testing.assert_allclose(starts, [0.3e-9, 2.8e-9, 4.9e-9], atol=1e-15)
    # the last one is still high at the end of the record
    np.testing.assert_allclose(widths, [54e-12, 1.29e-9, t[-1] - 4.9e-9], atol=1e-15)
    # one high at the start of the record is left out
    starts, widths = measure.pulses(t[500:], v[500:], 0.35)
    assert t[500] > 0.3e-9 and t[500] < 2.8e-9
    np.testing.assert_allclose(starts, [2.8e-9, 4.9e-9], atol=1e-15)
    inverted = measure.pulses(t, 0.7 - v, 0.35)[0]
    assert inverted[0] == pytest.approx(0.3e-9 + 54e-12, abs=1e-15)


def test_pulses_reject_garbled_input():
    t, v = pulse_wave([(0.3e-9, 54e-12)], 1e-9)
    v[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.pulses(t, v, 0.35)
    with pytest.raises(ValueError, match="differ in shape"):
        measure.pulses(t, v[:-1], 0.35)


def test_nearest_index_takes_the_nearer_edge_on_either_side():
    edges = [1e-9, 3.5e-9, 6e-9]
    found = measure.nearest_index(edges, [0.0, 2.2e-9, 2.3e-9, 3.4e-9, 5.0e-9, 9e-9])
    assert list(found) == [0, 0, 1, 1, 2, 2]
    assert list(measure.nearest_index(edges[::-1][:1], [0.0, 9e-9])) == [0, 0]
    with pytest.raises(ValueError):
        measure.nearest_index([], [1e-9])


def test_periods_need_two_edges():
    with pytest.raises(ValueError, match="1 edge"):
        measure.periods([1e-9])


def test_injected_period_of_early_reference():
    ck, ref = edge_train(np.full(6, 5e-12))

    injected, others = measure.injected_periods(ck, ref, LATENCY)

    # the ring runs 5/8 ps slow and the reference edge cuts its eighth period short
    np.testing.assert_allclose(others, 313.125e-12, atol=1e-18)
    np.testing.assert_allclose(injected, 308.125e-12, atol=1e-18)
    np.testing.assert_allclose(measure.phase_errors(ck, ref, LATENCY), 5e-12, atol=1e-18)


def test_phase_error_sign_follows_each_cycle():
    errors = np.array([3e-12, -7e-12, 11e-12, -2e-12, 6e-12])
    ck, ref = edge_train(errors)

    np.testing.assert_allclose(measure.phase_errors(ck, ref, LATENCY), errors, atol=1e-18)


def test_partial_cycles_are_dropped():
    errors = np.array([1e-12, 2e-12, 3e-12, 4e-12, 5e-12])
    ck, ref = edge_train(errors, lead=4)

    # the first cycle lacks its lead-in and the last reference edge causes no edge
    ref = np.append(ref, ref[-1] + T_REF)
    index, caused = measure.injection_edges(ck, ref, LATENCY)

    assert list(index) == [1, 2, 3, 4]
    assert list(caused) == [12, 20, 28, 36]
    np.testing.assert_allclose(
        measure.phase_errors(ck, ref, LATENCY), errors[1:], atol=1e-18
    )


def test_caused_edge_is_first_at_or_after_latency():
    ck, ref = edge_train(np.full(4, 5e-12))
    expected = measure.phase_errors(ck, ref, LATENCY)

    # exact latency, or short by 100 ps, picks the caused edge
    np.testing.assert_allclose(measure.phase_errors(ck, ref, LATENCY - 100e-12), expected)

    # a latency 1 fs too long misses it and must not slip a period
    with pytest.raises(ValueError, match=r"more than half a period"):
        measure.phase_errors(ck, ref, LATENCY + 1e-15)


def test_missing_ring_edge_fails():
    ck, ref = edge_train(np.full(5, 5e-12))
    ck = np.delete(ck, 27)

    with pytest.raises(ValueError, match="7 CK0 periods since the previous injection, expected 8"):
        measure.phase_errors(ck, ref, LATENCY)


def test_record_without_a_whole_cycle_fails():
    ck, ref = edge_train(np.full(2, 5e-12), lead=3)

    with pytest.raises(ValueError, match="no reference cycle"):
        measure.phase_errors(ck, ref[:1], LATENCY)


def test_static_phase_error_uses_last_cycles():
    errors = np.concatenate([np.full(20, 9e-12), np.full(8, 1e-12), np.full(8, 3e-12)])

    assert measure.static_phase_error(errors) == pytest.approx(2e-12, abs=1e-18)
    assert measure.static_phase_error(errors, last=8) == pytest.approx(3e-12, abs=1e-18)
    with pytest.raises(ValueError, match="15 cycles of phase error, the static error needs 16"):
        measure.static_phase_error(errors[:15])


@pytest.mark.parametrize("beta", [0.125, 0.25])
def test_fit_beta_exact(beta):
    k = np.arange(30)
    errors = 20e-12 * (1 - beta) ** k + 3e-12

    fitted, settled = measure.fit_beta(errors)

    assert fitted == pytest.approx(beta, rel=1e-9)
    assert settled == pytest.approx(3e-12, rel=1e-6)


@pytest.mark.parametrize("beta, settled", [(0.125, 2e-12), (0.25, -4e-12)])
def test_fit_beta_through_edges(beta, settled):
    k = np.arange(40)
    errors = 20e-12 * (1 - beta) ** k + settled
    ck, ref = edge_train(errors, jitter=20e-15)

    # jitter can put the caused edge a hair before the exact latency
    fitted, offset = measure.fit_beta(measure.phase_errors(ck, ref, LATENCY - 20e-12))

    assert fitted == pytest.approx(beta, rel=0.01)
    assert offset == pytest.approx(settled, abs=0.1e-12)


def test_fit_beta_rejects_short_segment():
    with pytest.raises(ValueError, match="3 cycles to fit beta, at least 4"):
        measure.fit_beta([20e-12, 17e-12, 15e-12])


def test_fit_beta_rejects_small_step():
    noise = np.random.default_rng(3).normal(0, 0.3e-12, 40)

    with pytest.raises(ValueError, match="too small to fit beta"):
        measure.fit_beta(2e-12 + noise)
    with pytest.raises(ValueError, match="too small to fit beta"):
        measure.fit_beta(np.full(10, 2e-12))


def test_fit_beta_rejects_growing_error():
    with pytest.raises(ValueError, match="does not settle"):
        measure.fit_beta(1e-12 * 1.1 ** np.arange(10))


@pytest.mark.parametrize("beta", [0.14, 0.26])
def test_fit_beta_vctrl_exact(beta):
    gain = 2.5e-9
    settled = -1.2e-12
    leads = settled + 6e-12 * (1 - beta) ** np.arange(12)
    steps = -beta * (leads - settled) / gain

    fitted, offset = measure.fit_beta_vctrl(leads, steps, gain)

    assert fitted == pytest.approx(beta, rel=1e-9)
    assert offset == pytest.approx(settled, abs=1e-18)


def test_fit_beta_vctrl_through_scatter():
    rng = np.random.default_rng(7)
    gain, beta, settled = 2.5e-9, 0.2, 0.5e-12
    leads = settled + 6e-12 * (1 - beta) ** np.arange(14) + rng.normal(0, 0.05e-12, 14)
    steps = -beta * (leads - settled) / gain + rng.normal(0, 0.01e-3, 14)

    fitted, offset = measure.fit_beta_vctrl(leads, steps, gain)

    assert fitted == pytest.approx(beta, rel=0.1)
    assert offset == pytest.approx(settled, abs=0.3e-12)


def test_fit_beta_vctrl_rejects_flat_errors():
    leads = np.full(8, 1e-12) + np.random.default_rng(1).normal(0, 0.01e-12, 8)
    steps = np.random.default_rng(2).normal(0, 0.1e-3, 8)
    with pytest.raises(ValueError, match="too narrow to fit beta"):
        measure.fit_beta_vctrl(leads, steps, 2.5e-9)


def test_fit_beta_vctrl_rejects_mismatched_and_short():
    with pytest.raises(ValueError, match="5 errors against 4"):
        measure.fit_beta_vctrl(np.ones(5), np.ones(4), 1.0)
    with pytest.raises(ValueError, match="3 comparisons"):
        measure.fit_beta_vctrl(np.ones(3), np.ones(3), 1.0)


def test_fit_beta_vctrl_rejects_wrong_sign():
    leads = 6e-12 * 0.8 ** np.arange(10)
    with pytest.raises(ValueError, match="does not settle"):
        measure.fit_beta_vctrl(leads, 0.2 * leads / 2.5e-9, 2.5e-9)


def test_settled_error_exact():
    errors = -0.8e-12 + 3e-12 * 0.9 ** np.arange(12)

    settled, amplitude, residual = measure.settled_error(errors, 0.1)

    assert settled == pytest.approx(-0.8e-12, abs=1e-20)
    assert amplitude == pytest.approx(3e-12, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-20)


def test_settled_error_before_settling():
    # two time constants into a slow response the last error is far from the level, the fit is not
    errors = 0.5e-12 + 4e-12 * 0.9 ** np.arange(14) + np.random.default_rng(5).normal(0, 0.05e-12, 14)

    settled, _, _ = measure.settled_error(errors, 0.1)

    assert abs(errors[-1] - 0.5e-12) > 0.9e-12
    assert settled == pytest.approx(0.5e-12, abs=0.15e-12)


def test_settled_error_rejects():
    with pytest.raises(ValueError, match="3 cycles"):
        measure.settled_error([1, 2, 3], 0.1)
    with pytest.raises(ValueError, match="does not settle"):
        measure.settled_error(np.ones(6), 2.5)


def test_supply_power_of_ramp():
    # i = -(1 mA + 2 mA/ns * t), windows off the sample grid
    t = np.linspace(0, 4e-9, 81)
    current = -(1e-3 + 2e-3 * t / 1e-9)

    power = measure.supply_power(t, current, 0.7, 1.03e-9, 3.11e-9)

    assert power == pytest.approx(0.7 * (1e-3 + 2e-3 * 2.07), rel=1e-12)


def test_supply_power_of_square_current():
    # 30% at 2 mA, 70% at 0.5 mA over whole cycles
    t = np.arange(0, 10e-9 + 1e-13, 1e-12)
    current = np.where((t % 1e-9) < 0.3e-9, -2e-3, -0.5e-3)

    power = measure.supply_power(t, current, 0.7, 2e-9, 7e-9)

    assert power == pytest.approx(0.7 * (0.3 * 2e-3 + 0.7 * 0.5e-3), rel=1e-3)


def test_supply_power_from_ngspice():
    data = waves.read_wrdata(CASES / "rc_wrdata.txt")
    t, current = waves.require(data, ["time", "i(vdd)"])

    assert measure.supply_power(t, current, 0.7, 100e-12, 600e-12) == pytest.approx(49e-6)


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (2e-9, 2e-9, "empty power window"),
        (3e-9, 2e-9, "empty power window"),
        (-1e-12, 2e-9, "outside the record"),
        (1e-9, 4.001e-9, "outside the record"),
    ],
)
def test_supply_power_rejects_bad_window(start, stop, message):
    t = np.linspace(0, 4e-9, 81)

    with pytest.raises(ValueError, match=message):
        measure.supply_power(t, -np.ones_like(t) * 1e-3, 0.7, start, stop)


def test_supply_power_rejects_nan():
    t = np.linspace(0, 4e-9, 81)
    current = np.full_like(t, -1e-3)
    current[40] = np.nan

    with pytest.raises(ValueError, match="not finite inside the power window"):
        measure.supply_power(t, current, 0.7, 1e-9, 3e-9)
    assert measure.supply_power(t, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3)


def test_loop_beta_design_point():
    assert measure.loop_beta(2e9, 80e-6, 1e-12, T_CK) == pytest.approx(0.125)
    assert measure.loop_beta(2e9, 160e-6, 1e-12, T_CK) == pytest.approx(0.25)
    assert measure.loop_beta(2e9, 80e-6, 1e-12, T_CK, ratio=4) == pytest.approx(0.0625)


@pytest.mark.parametrize("beta, expected", [(0.125, 8.52e6), (0.25, 18.45e6)])
def test_bandwidth_is_minus_3_db(beta, expected):
    f_ref = 400e6
    f = measure.bandwidth(beta, f_ref)

    z = np.exp(2j * np.pi * f / f_ref)
    gain = beta / z / (1 - (1 - beta) / z)
    assert abs(gain) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert f == pytest.approx(expected, rel=2e-3)


def test_bandwidth_ratio():
    ratio = measure.bandwidth(0.25, 400e6) / measure.bandwidth(0.125, 400e6)

    assert ratio == pytest.approx(2.17, abs=0.01)


@pytest.mark.parametrize("beta", [0.0, -0.1, 0.9])
def test_bandwidth_rejects_beta(beta):
    with pytest.raises(ValueError, match="no -3 dB point"):
        measure.bandwidth(beta, 400e6)


def quadrature_edges(period, offsets, cycles=6):
    base = np.arange(cycles) * period
    return [base + (k * period / 4 + offsets[k]) for k in range(4)]


def test_quadrature_ideal_spacing_has_no_error():
    edges = quadrature_edges(312.5e-12, [0, 0, 0, 0])
    assert measure.quadrature_spacing_error(edges) == pytest.approx(0, abs=1e-18)


def test_quadrature_error_finds_the_worse_interval_in_either_order():
    late_ck90 = quadrature_edges(312.5e-12, [0, 2e-12, 0, -0.5e-12])
    late_ck270 = quadrature_edges(312.5e-12, [0, -0.5e-12, 0, 2e-12])
    # CK90 2 ps late makes 0->90 long and 90->180 short by 2 ps
    assert measure.quadrature_spacing_error(late_ck90) == pytest.approx(2.5e-12, rel=1e-6)
    assert measure.quadrature_spacing_error(late_ck270) == pytest.approx(2.0e-12, rel=1e-6)


def test_quadrature_swapped_phases_are_caught():
    edges = quadrature_edges(312.5e-12, [0, 0, 0, 0])
    # CK270 taken for CK90: no CK0 period then holds the phases in order
    swapped = [edges[0], edges[3], edges[2], edges[1]]
    with pytest.raises(ValueError, match="no CK0 period holds"):
        measure.quadrature_spacing_error(swapped)
    # CK180 and CK90 exchanged: every period fails the same way
    with pytest.raises(ValueError, match="no CK0 period holds"):
        measure.quadrature_spacing_error([edges[0], edges[2], edges[1], edges[3]])


def test_quadrature_needs_four_phases_and_edges():
    edges = quadrature_edges(312.5e-12, [0, 0, 0, 0])
    with pytest.raises(ValueError, match="quadrature needs 4"):
        measure.quadrature_spacing_error(edges[:3])
    with pytest.raises(ValueError, match="no CK0 period holds"):
        measure.quadrature_spacing_error([edges[0], [], edges[2], edges[3]])


def held_lock(period=312.5e-12, cycles=16, error=5e-12, vctrl=0.35):
    edges = np.arange(8 * cycles + 1) * period
    errors = np.full(cycles, error)
    return errors, edges, vctrl


def test_lock_checks_pass_on_a_held_lock():
    errors, edges, vctrl = held_lock()
    checks, frequency = measure.lock_checks(errors, edges, 3.2e9, vctrl, (0.25, 0.45))
    assert all(checks.values())
    assert frequency == pytest.approx(3.2e9, rel=1e-9)


@pytest.mark.parametrize("name, change", [
    ("frequency", {"period": 312.5e-12 * 1.002}),
    ("phase", {"error": 25e-12}),
    ("phase", {"error": -25e-12}),
    ("window", {"vctrl": 0.46}),
    ("window", {"vctrl": 0.24}),
])
def test_lock_checks_fail_each_condition_alone(name, change):
    errors, edges, vctrl = held_lock(**change)
    checks, _ = measure.lock_checks(errors, edges, 3.2e9, vctrl, (0.25, 0.45))
    assert not checks[name]
    assert all(ok for key, ok in checks.items() if key != name)


def test_lock_checks_catch_wander_in_either_direction():
    errors, edges, vctrl = held_lock()
    rising = errors + np.linspace(0, 4e-12, errors.size)
    falling = errors - np.linspace(0, 4e-12, errors.size)
    for wander in (rising, falling):
        checks, _ = measure.lock_checks(wander, edges, 3.2e9, vctrl, (0.25, 0.45))
        assert not checks["wander"]
        assert checks["phase"]


def test_lock_checks_need_cycles():
    _, edges, vctrl = held_lock()
    with pytest.raises(ValueError, match="held lock needs at least 2"):
        measure.lock_checks([1e-12], edges, 3.2e9, vctrl, (0.25, 0.45))


def test_logic_levels_read_each_sample():
    t = np.array([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    levels = measure.logic_levels(t, v, [0.5e-9, 1.5e-9, 2.5e-9], 0.7)
    assert levels.tolist() == [False, True, False]


def test_logic_levels_fail_between_rails_and_outside_the_record():
    t = np.array([0.0, 1e-9])
    with pytest.raises(ValueError, match="neither high nor low"):
        measure.logic_levels(t, np.array([0.35, 0.35]), [0.5e-9], 0.7)
    with pytest.raises(ValueError, match="outside the record"):
        measure.logic_levels(t, np.array([0.0, 0.0]), [2e-9], 0.7)


def test_nearest_leads_sign_in_both_orders():
    fb = np.arange(10) * 312.5e-12
    early = fb[2:6] - 3e-12
    late = fb[2:6] + 5e-12
    np.testing.assert_allclose(measure.nearest_leads(early, fb), 3e-12, atol=1e-18)
    np.testing.assert_allclose(measure.nearest_leads(late, fb), -5e-12, atol=1e-18)


def test_nearest_leads_fail_without_a_partner():
    fb = np.array([0.0, 312.5e-12, 625e-12])
    with pytest.raises(ValueError, match="no partner"):
        measure.nearest_leads(np.array([2e-9]), fb)
    with pytest.raises(ValueError, match="at least"):
        measure.nearest_leads(np.array([]), fb)


def test_recorded_window_clips_a_record_that_ends_short():
    # stop time 40.0000004 ns, written as 40 ns
    t = np.linspace(0, 40e-9, 4001)
    current = np.full_like(t, -1e-3)

    start, stop = measure.recorded_window(t, 25e-9, 40.0000004e-9)

    assert (start, stop) == (25e-9, 40e-9)
    assert measure.supply_power(t, current, 0.7, start, stop) == pytest.approx(0.7e-3)
    with pytest.raises(ValueError, match="outside the record"):
        measure.supply_power(t, current, 0.7, 25e-9, 40.0000004e-9)


def test_recorded_window_keeps_a_window_inside_the_record():
    t = np.linspace(1e-9, 40e-9, 3901)

    assert measure.recorded_window(t, 2e-9, 30e-9) == (2e-9, 30e-9)
    assert measure.recorded_window(t, 0.9e-9, 30e-9) == (1e-9, 30e-9)


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (25e-9, 42e-9, "under 95%"),
        (0.0, 2e-9, "under 95%"),
        (50e-9, 60e-9, "under 95%"),
        (30e-9, 30e-9, "empty window"),
        (30e-9, 20e-9, "empty window"),
    ],
)
def test_recorded_window_fails_when_most_of_it_is_missing(start, stop, message):
    t = np.linspace(1e-9, 40e-9, 3901)

    with pytest.raises(ValueError, match=message):
        measure.recorded_window(t, start, stop)


@pytest.mark.parametrize("time", [[], [1e-9], [0.0, 2e-9, 1e-9, 3e-9], [0.0, np.nan, 2e-9]])
def test_recorded_window_fails_on_a_garbled_time_axis(time):
    with pytest.raises(ValueError, match="time"):
        measure.recorded_window(time, 0.0, 1e-9)


# settled level under the loop's own dynamics

def recursion(beta, gamma, level, step, cycles):
    """Errors from the comparison that first sees a reference step, around a settled level."""
    errors = np.empty(cycles)
    previous = before = level
    for k in range(cycles):
        drive = -step if k == 0 else step if k == 1 else 0.0
        errors[k] = (1 - beta - gamma) * previous + gamma * before + beta * level + drive
        before, previous = previous, errors[k]
    return errors


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_settled_level_of_an_alternating_series_in_both_phases(step):
    errors = recursion(0.18, 0.32, -3.8e-12, step, 10)
    # the cycle-to-cycle changes alternate in sign after the step, in the phase that the step's sign sets
    changes = np.diff(errors[1:7])
    assert np.all(np.sign(changes[1:]) == -np.sign(changes[:-1]))
    assert np.sign(changes[0]) == -np.sign(step)
    level, gamma, residual = measure.settled_level(errors, 0.18)
    assert level == pytest.approx(-3.8e-12, abs=1e-17)
    assert gamma == pytest.approx(0.32, abs=1e-9)
    assert residual < 1e-18
    # a first-order reading of the same series is pulled by the alternation's phase
    first_order, _, _ = measure.settled_error(errors[2:], 0.18)
    assert abs(first_order + 3.8e-12) > 0.05e-12


def test_settled_level_is_not_the_mean_of_an_unsettled_run():
    errors = recursion(0.126, 0.1, 1.0e-12, 20e-12, 10)
    level, gamma, _ = measure.settled_level(errors, 0.126)
    mean, drift = measure.last_cycles(errors, 6)
    assert level == pytest.approx(1.0e-12, abs=1e-17) and gamma == pytest.approx(0.1, abs=1e-9)
    assert mean - level > 0.5e-12 and drift < -0.3e-12


def test_settled_series_reads_flat():
    errors = np.full(10, 2.5e-12) + 0.01e-12 * np.array([1, -1] * 5)
    mean, drift = measure.last_cycles(errors, 6)
    assert mean == pytest.approx(2.5e-12, abs=1e-18)
    assert abs(drift) < 1e-18


def test_drifting_series_shows_its_drift():
    errors = 1e-12 * (0.2 * np.arange(10) + np.array([0.5, -0.5] * 5))
    mean, drift = measure.last_cycles(errors, 6)
    assert drift == pytest.approx(0.8e-12, abs=1e-18)
    assert measure.last_cycles(errors[::-1], 6)[1] == pytest.approx(-0.8e-12, abs=1e-18)


def test_settled_level_and_last_cycles_fail_on_bad_input():
    with pytest.raises(ValueError):
        measure.settled_level(np.ones(5) * 1e-12, 0.1)
    with pytest.raises(ValueError):
        measure.settled_level(np.array([1, 2, np.nan, 3, 4, 5, 6.0]) * 1e-12, 0.1)
    with pytest.raises(ValueError):
        measure.settled_level(np.full(8, 1e-12), 0.1)
    with pytest.raises(ValueError):
        measure.settled_level(recursion(0.1, 0.1, 0, 2e-11, 8), 2.5)
    for count in (3, 5):
        with pytest.raises(ValueError):
            measure.last_cycles(np.zeros(10), count)
    with pytest.raises(ValueError):
        measure.last_cycles(np.zeros(4), 6)


def test_settling_checks_of_an_alternating_and_a_settled_run():
    for step in (20e-12, -20e-12):
        errors = recursion(0.18, 0.32, -3.8e-12, step, 10)
        level, gamma, _ = measure.settled_level(errors, 0.18)
        checks, found = measure.settling_checks(errors, 0.18, gamma, level)
        assert all(checks.values())
        assert found["mean"] == pytest.approx(found["expected_mean"], abs=1e-18)
    settled = np.concatenate([[25e-12, -4e-12], np.full(10, 1e-12)])
    level, gamma, _ = measure.settled_level(settled, 0.9)
    checks, _ = measure.settling_checks(settled, 0.9, gamma, level)
    assert all(checks.values()) and level == pytest.approx(1e-12, abs=0.05e-12)


def test_settling_checks_catch_a_drift_that_the_dynamics_do_not_hold():
    errors = recursion(0.126, 0.1, 1.0e-12, 20e-12, 12)
    # a creep of 0.15 ps a cycle over the last six cycles, which no fit of the recursion follows
    errors[-6:] += 0.15e-12 * np.arange(1, 7)
    level, gamma, _ = measure.settled_level(errors, 0.126)
    checks, found = measure.settling_checks(errors, 0.126, gamma, level)
    assert not all(checks.values())
    # the same run without the creep still decays over its last cycles and passes
    clean = recursion(0.126, 0.1, 1.0e-12, 20e-12, 12)
    level, gamma, _ = measure.settled_level(clean, 0.126)
    checks, found = measure.settling_checks(clean, 0.126, gamma, level)
    assert all(checks.values()) and found["drift"] < -0.2e-12


def test_first_order_reading_of_an_alternating_run_fails_the_check():
    # the first-order level of an alternating run at ss lies off the mean that its last cycles hold
    errors = recursion(0.18, 0.32, -3.8e-12, -20e-12, 10)
    level, _, _ = measure.settled_error(errors[2:], 0.18)
    checks, _ = measure.settling_checks(errors, 0.18, 0.0, level)
    assert not checks["last cycles on the settled level"]


def test_trajectory_needs_a_start():
    with pytest.raises(ValueError):
        measure.trajectory([1e-12], 0.1, 0.0, 0.0)
