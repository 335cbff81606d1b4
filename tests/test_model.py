import dataclasses
import json
import math
import pathlib

import control
import numpy as np
import pytest

from heimux import model

CASES = pathlib.Path(__file__).resolve().parent / "cases"

F_REF = 400e6
T_LINE = 312.5e-12


def quiet_parameters(**changes):
    # no offsets and no arbiter noise, so errors follow the loop equation alone
    values = dict(
        pump_charge_narrow_c=model.linear_pump(80e-6, 0.0, model.PUMP_ERRORS),
        pump_charge_wide_c=model.linear_pump(160e-6, 0.0, model.PUMP_ERRORS),
        residue_s=0.0,
        arbiter_noise_s=0.0,
        bias_settle_s=1e-12,
    )
    values.update(changes)
    return model.MacroParameters(**values)


def johnson_index(code):
    return model.JOHNSON.index(code)


def run(macro, cycles, **outputs):
    levels = dict(band=16, trim=32, wide=0, pump_en=0, preset=0, inj_en=0, align=0, bias_en=1)
    levels.update(outputs)
    return [macro.step(**levels) for _ in range(cycles)]


def start_injected(macro, wide=0, trim=32):
    # align for two cycles, then the release edge injects without a comparison, and the pump waits for the
    # divider's first window a cycle later, as the sequencer drives them
    run(macro, 2, align=1, inj_en=1)
    release = run(macro, 1, inj_en=1, wide=wide, trim=trim)[0]
    assert release.injected and release.early == 0 and release.outwin == 0
    run(macro, 1, inj_en=1, wide=wide, trim=trim)
    return release


# sampled loop

def test_loop_gain_design_points():
    assert model.loop_gain(2e9, 80e-6, 1e-12, T_LINE) == pytest.approx(0.125, rel=1e-12)
    assert model.loop_gain(2e9, 160e-6, 1e-12, T_LINE) == pytest.approx(0.25, rel=1e-12)
    assert model.loop_gain(2e9, 80e-6, 2e-12, T_LINE) == pytest.approx(0.0625, rel=1e-12)
    assert model.loop_gain_from_slope(1.5e9, 80e-6, 1e-12, T_LINE) == pytest.approx(0.09375, rel=1e-12)


def test_beta_from_pump_table_slope():
    params = model.MacroParameters()
    assert params.pump_gain(False) == pytest.approx(80e-6, rel=1e-9)
    assert params.pump_gain(True) == pytest.approx(160e-6, rel=1e-9)
    assert params.beta(16, False) == pytest.approx(0.125, rel=1e-9)
    assert params.beta(16, True) == pytest.approx(0.25, rel=1e-9)

    # a pump whose UP adds charge has a negative gain
    flipped = [-q for q in params.pump_charge_narrow_c]
    assert model.pump_slope(params.pump_error_s, flipped, 5e-12) == pytest.approx(-80e-6, rel=1e-9)
    with pytest.raises(ValueError):
        model.pump_slope([-20e-12, 20e-12], [1e-15, -1e-15], 5e-12)


def test_bandwidth_against_plan():
    narrow = model.bandwidth(0.125, F_REF)
    wide = model.bandwidth(0.25, F_REF)
    assert narrow == pytest.approx(8.5e6, rel=0.01)
    assert wide == pytest.approx(18.4e6, rel=0.01)
    assert wide / narrow == pytest.approx(2.17, abs=0.01)

    # the closed loop is down 3 dB there, by its own frequency response
    for beta, f3 in ((0.125, narrow), (0.25, wide)):
        system = model.closed_loop(beta, F_REF)
        gain = abs(control.frequency_response(system, [2 * np.pi * f3]).complex.ravel()[0])
        assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-6)

    with pytest.raises(ValueError):
        model.bandwidth(1.9, F_REF)


def test_closed_loop_step_settles_at_one_minus_beta():
    system = model.closed_loop(0.125, F_REF)
    _, y = control.step_response(system, np.arange(40) / F_REF)
    y = np.ravel(y)
    assert y[0] == 0
    np.testing.assert_allclose(1 - y[1:], 0.875 ** np.arange(1, 40), rtol=1e-9)


def test_peaking():
    assert model.peaking_db(model.closed_loop(0.125, F_REF)) == pytest.approx(0.0, abs=1e-9)
    assert model.peaking_db(model.closed_loop(0.25, F_REF)) == pytest.approx(0.0, abs=1e-9)
    # beyond beta = 1 the loop rings and peaks at the Nyquist frequency, beta / (2 - beta)
    assert model.peaking_db(model.closed_loop(1.5, F_REF)) == pytest.approx(20 * math.log10(3), rel=1e-6)


def test_jitter_transfer_peaking_from_injected_edge():
    for beta in (0.125, 0.25):
        expected = 20 * math.log10(1 + 2 * (7 / 8) * beta / (2 - beta))
        system = model.jitter_transfer(beta, F_REF)
        assert model.peaking_db(system) == pytest.approx(expected, rel=1e-6)
        assert abs(control.evalfr(system, 1)) == pytest.approx(1, rel=1e-12)
    # the injected edge itself follows the reference exactly
    assert model.peaking_db(model.jitter_transfer(0.125, F_REF, edge=0)) == pytest.approx(0, abs=1e-9)


def test_mode_figures_at_design_values():
    figures = model.mode_figures(model.MacroParameters(), 16)
    assert figures["bw_narrow_hz"] == pytest.approx(8.51e6, rel=0.005)
    assert figures["bw_wide_hz"] == pytest.approx(18.44e6, rel=0.005)
    assert figures["peaking_narrow_db"] == pytest.approx(0, abs=1e-9)
    assert figures["jtf_peaking_db"] == pytest.approx(0.958, abs=0.002)


def test_offsets_and_trim_step():
    params = model.MacroParameters()
    assert params.untrimmed_offset(False) == pytest.approx(8e-12, rel=1e-9)
    assert params.untrimmed_offset(True) == pytest.approx(8e-12, rel=1e-9)
    assert params.trim_step(False) == pytest.approx(0.5e-12, rel=1e-9)
    assert params.trim_step(True) == pytest.approx(0.5e-12, rel=1e-9)


# parameter files

def test_parameters_round_trip(tmp_path):
    params = model.MacroParameters(cap_f=1.2e-12, residue_s=-0.4e-12)
    path = tmp_path / "p.json"
    model.save_parameters(params, path)
    assert model.load_parameters(path) == params


def test_missing_or_garbled_parameter_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_parameters(tmp_path / "absent.json")
    with pytest.raises(ValueError, match="not valid JSON"):
        model.load_parameters(CASES / "parameters_truncated.json")
    with pytest.raises(ValueError, match="cap_f"):
        model.load_parameters(CASES / "parameters_no_cap.json")

    good = dataclasses.asdict(model.MacroParameters())
    for change in ({"band_hz": good["band_hz"][:31]}, {"cap_f": "1p"}, {"cap_f": float("nan")},
                   {"vlo_v": 0.40}, {"pump_error_s": good["pump_error_s"][::-1]}, {"extra": 1}):
        path = tmp_path / "bad.json"
        path.write_text(json.dumps({**good, **change}))
        with pytest.raises(ValueError):
            model.load_parameters(path)


# the macro, cycle by cycle

@pytest.mark.parametrize("error", [0.01, -0.01, 0.03])
def test_free_running_drift(error):
    params = quiet_parameters()
    macro = model.Macro(params, divider_phase=0.5)
    macro.freq_scale = 1 + error
    outputs = run(macro, 64)

    # eight Johnson states a reference period at 3.2 GHz, more when fast
    index = np.array([johnson_index(o.divph) for o in outputs])
    steps = (np.diff(index) + 4) % 8 - 4
    drift = np.sum(steps)
    assert drift == pytest.approx(63 * 8 * error, abs=1)
    assert outputs[-1].line_hz == pytest.approx(3.2e9 * (1 + error), rel=1e-9)


def test_band_order_and_gain_sign():
    macro = model.Macro(model.MacroParameters())
    assert macro.line_hz(0) > macro.line_hz(16) > macro.line_hz(31)
    assert macro.line_hz(16) == pytest.approx(3.2e9, rel=1e-12)
    macro.vctrl = 0.30
    assert macro.line_hz(16) == pytest.approx(3.2e9 + 0.1e9, rel=1e-9)


@pytest.mark.parametrize("wide, beta", [(0, 0.125), (1, 0.25)])
@pytest.mark.parametrize("error", [0.004, -0.004])
def test_injected_error_settles_at_one_minus_beta(wide, beta, error):
    macro = model.Macro(quiet_parameters())
    macro.freq_scale = 1 - error
    start_injected(macro, wide=wide)
    errors = np.array([o.phase_error_s for o in run(macro, 12, inj_en=1, pump_en=1, wide=wide)])
    assert np.all([o for o in errors]) and np.sign(errors[0]) == np.sign(error)
    np.testing.assert_allclose(errors[1:] / errors[:-1], 1 - beta, rtol=0.01)


def test_static_offset_and_trim():
    params = model.MacroParameters(arbiter_noise_s=0.0, bias_settle_s=1e-12)
    macro = model.Macro(params)
    start_injected(macro)
    last = run(macro, 150, inj_en=1, pump_en=1)[-1]
    assert last.phase_error_s == pytest.approx(8e-12 - 1e-12, abs=0.01e-12)
    assert last.early == 1

    # sixteen codes up remove the 8 ps that the PFD sees
    last = run(macro, 150, inj_en=1, pump_en=1, trim=48)[-1]
    assert last.phase_error_s == pytest.approx(-1e-12, abs=0.01e-12)

    # and at 2x the same code leaves the same error
    last = run(macro, 150, inj_en=1, pump_en=1, trim=48, wide=1)[-1]
    assert last.phase_error_s == pytest.approx(-1e-12, abs=0.01e-12)


def test_early_rate_at_balance_and_off_it():
    params = model.MacroParameters(bias_settle_s=1e-12)
    macro = model.Macro(params)
    start_injected(macro)
    run(macro, 150, inj_en=1, pump_en=1, trim=48)
    balanced = np.mean([o.early for o in run(macro, 400, inj_en=1, pump_en=1, trim=48)])
    assert balanced == pytest.approx(0.5, abs=0.08)
    run(macro, 100, inj_en=1, pump_en=1, trim=52)
    late = np.mean([o.early for o in run(macro, 200, inj_en=1, pump_en=1, trim=52)])
    run(macro, 100, inj_en=1, pump_en=1, trim=44)
    early = np.mean([o.early for o in run(macro, 200, inj_en=1, pump_en=1, trim=44)])
    assert late < 0.05 and early > 0.95


@pytest.mark.parametrize("phase, injected", [(7.75, True), (0.25, True), (7.65, False), (0.35, False)])
def test_select_window(phase, injected):
    # divider phase in line periods at the reference edge; 0.25 is 78 ps, 0.35 is 109 ps
    params = quiet_parameters()
    macro = model.Macro(params, divider_phase=phase - 8.0)
    out = run(macro, 1, inj_en=1)[0]
    assert out.phase_error_s == pytest.approx(-((phase + 4) % 8 - 4) * T_LINE, rel=1e-9)
    assert out.injected is injected


def test_outwin_and_early_sides():
    params = quiet_parameters()
    for phase, early, outwin in ((7.85, 1, 1), (7.95, 1, 0), (0.05, 0, 0), (0.15, 0, 1)):
        macro = model.Macro(params, divider_phase=phase - 8.0)
        out = run(macro, 1, inj_en=1)[0]
        assert (out.early, out.outwin) == (early, outwin), phase


def test_pfd_off_the_window_speeds_a_slow_ring_and_a_fast_one():
    # a ring near half the target speeds up; one near twice it leads by more than FBI's high time, so its
    # DN is cut short and UP runs until REFI falls, and it speeds up as well, to the rail
    for scale in (0.6, 1.9):
        macro = model.Macro(quiet_parameters(), divider_phase=3.0)
        macro.freq_scale = scale
        outputs = run(macro, 20, inj_en=1, pump_en=1)
        assert outputs[-1].vctrl < 0.30
    assert outputs[-1].vclo == 1


@pytest.mark.parametrize("lead, first", [(100e-12, 100e-12), (200e-12, 156.25e-12)])
def test_dn_lasts_at_most_fbi_high_time(lead, first):
    # the window edge leads the reference edge by lead, outside the select window beyond 90 ps
    macro = model.Macro(quiet_parameters(), divider_phase=lead / T_LINE - 8.0)
    out = run(macro, 1, inj_en=1, pump_en=1)[0]
    assert out.phase_error_s == pytest.approx(-lead, rel=1e-9)
    assert out.vctrl - 0.35 == pytest.approx(80e-6 * first / 1e-12, rel=1e-6)


def test_lead_beyond_fbi_high_time_pumps_up_until_refi_falls():
    macro = model.Macro(quiet_parameters(), divider_phase=200e-12 / T_LINE - 8.0)
    first, second, *later = run(macro, 4, inj_en=1, pump_en=1)
    # the UP set at the first reference edge ends with REFI, 1.25 ns later, ahead of the next window edge,
    # so the ring speeds up and the lead grows
    assert second.vctrl - first.vctrl < -80e-6 * 1.25e-9 / 1e-12 + 80e-6 * 160e-12 / 1e-12
    assert later[-1].phase_error_s < first.phase_error_s


def test_pump_enabled_before_the_first_window_takes_refi_high_time():
    # with the pump on from the edge that ends Align, the reference edges at that edge and at the release
    # find FBEN low, and each sets UP for REFI's high time
    macro = model.Macro(quiet_parameters())
    run(macro, 2, align=1, inj_en=1)
    release, after = run(macro, 2, inj_en=1, pump_en=1)
    assert release.injected
    assert 0.35 - release.vctrl == pytest.approx(80e-6 * 1.25e-9 / 1e-12, rel=1e-6)
    assert release.vctrl - after.vctrl > 0.08

    # with the pump waiting for the window, the same start leaves VCTRL where it was
    macro = model.Macro(quiet_parameters())
    start_injected(macro)
    outputs = run(macro, 3, inj_en=1, pump_en=1)
    assert all(abs(o.vctrl - 0.35) < 1e-6 for o in outputs)


def test_window_comparators_preset_and_bias():
    params = model.MacroParameters()
    assert run(model.Macro(params, vctrl=0.2), 1)[0].vclo == 1
    assert run(model.Macro(params, vctrl=0.5), 1)[0].vchi == 1
    middle = run(model.Macro(params, vctrl=0.4), 1)[0]
    assert (middle.vclo, middle.vchi) == (0, 0)

    outputs = run(model.Macro(params, vctrl=0.6), 8, preset=1)
    assert outputs[0].vctrl == pytest.approx(0.35 + 0.25 * math.exp(-1), rel=1e-9)
    assert outputs[-1].vctrl == pytest.approx(0.35, abs=1e-3)

    # no pump current before the bias is enabled
    macro = model.Macro(params)
    macro.freq_scale = 1.01
    start_injected(macro)
    outputs = run(macro, 5, inj_en=1, pump_en=1, bias_en=0)
    assert all(o.vctrl == 0.35 for o in outputs)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_reference_phase_step_is_absorbed_by_injection(step):
    macro = model.Macro(quiet_parameters())
    start_injected(macro)
    run(macro, 5, inj_en=1, pump_en=1)
    macro.reference_delay_s = step
    errors = np.array([o.phase_error_s for o in run(macro, 6, inj_en=1, pump_en=1)])
    # one cycle of -step, then beta times the step relaxing at 1 - beta
    assert errors[0] == pytest.approx(-step, rel=1e-6)
    np.testing.assert_allclose(errors[1:], 0.125 * step * 0.875 ** np.arange(5), rtol=0.01)


# the line's memory of the injected edge

def test_memory_slows_the_loop_and_adds_an_alternating_root():
    slow, fast = model.loop_roots(0.125, 0.15)
    assert slow.real == pytest.approx(0.8930, abs=1e-4) and fast.real == pytest.approx(-0.1680, abs=1e-4)
    assert model.loop_roots(0.125)[0].real == pytest.approx(0.875, rel=1e-12)

    narrow = model.bandwidth(0.125, F_REF, 0.15)
    assert narrow < 0.9 * model.bandwidth(0.125, F_REF)
    gain = model.magnitude(model.closed_loop(0.125, F_REF, 0.15), [narrow])[0]
    assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(control.evalfr(model.closed_loop(0.125, F_REF, 0.15), 1)) == pytest.approx(1, rel=1e-12)

    # a vanishing memory gives the first-order figure
    assert model.bandwidth(0.125, F_REF, 1e-9) == pytest.approx(model.bandwidth(0.125, F_REF), rel=1e-5)


def test_step_response_follows_the_recursion():
    beta, memory, step = 0.125, 0.2, 20e-12
    errors = model.step_response(beta, memory, step, 8)
    assert errors[0] == pytest.approx(-step)
    assert errors[1] == pytest.approx((beta + memory) * step)
    for k in range(2, 8):
        assert errors[k] == pytest.approx((1 - beta - memory) * errors[k - 1] + memory * errors[k - 2])
    # without memory, beta times the step relaxing at 1 - beta
    np.testing.assert_allclose(model.step_response(beta, 0.0, step, 6)[1:], beta * step * 0.875 ** np.arange(5))

    # the closed loop's impulse response is the same recursion
    _, y = control.impulse_response(model.closed_loop(beta, F_REF, memory), np.arange(12) / F_REF)
    y = np.ravel(y)
    for k in range(3, 12):
        assert y[k] == pytest.approx((1 - beta - memory) * y[k - 1] + memory * y[k - 2], rel=1e-9)


def test_jitter_transfer_with_memory():
    plain = model.jitter_transfer(0.125, F_REF)
    same = model.jitter_transfer(0.125, F_REF, memory=0.0)
    assert model.peaking_db(same) == pytest.approx(model.peaking_db(plain), rel=1e-9)
    system = model.jitter_transfer(0.125, F_REF, memory=0.15)
    assert abs(control.evalfr(system, 1)) == pytest.approx(1, rel=1e-12)
    # at the Nyquist frequency H = 1 + (4 m + 2 a beta) / (2 - beta - 2 m)
    expected = 1 + (4 * 0.15 + 2 * (7 / 8) * 0.125) / (2 - 0.125 - 0.3)
    assert abs(control.evalfr(system, -1)) == pytest.approx(expected, rel=1e-9)


def test_memory_out_of_range_fails():
    for memory in (-1.0, 1.0, float("nan")):
        with pytest.raises(ValueError):
            model.MacroParameters(memory=memory)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
@pytest.mark.parametrize("memory", [0.1, 0.2])
def test_macro_step_response_carries_the_memory(step, memory):
    macro = model.Macro(quiet_parameters(memory=memory))
    start_injected(macro)
    run(macro, 5, inj_en=1, pump_en=1)
    macro.reference_delay_s = step
    errors = np.array([o.phase_error_s for o in run(macro, 8, inj_en=1, pump_en=1)])
    np.testing.assert_allclose(errors, model.step_response(0.125, memory, step, 8), rtol=0.02, atol=0.01e-12)
