import pathlib

import numpy as np
import pytest

from heimux import characterise, decks, model

VOLTS = np.array([0.25, 0.35, 0.45])
NETLIST = pathlib.Path(__file__).parent / "cases" / "lfilt_1p.spice"


def env(cfac=1.0):
    return {"cfac": cfac, "vdd": 0.7, "netlist": str(NETLIST)}


def line_figures(f_mid=3.2, step=0.04, gain=2.0, lock=16):
    """Band curves of 2 GHz/V about a geometric ladder, 3.2 GHz at VMID on the lock band."""
    figures = {"vlo_v": 0.25, "vmid_v": 0.35, "vhi_v": 0.45}
    for band in range(32):
        mid = f_mid * (1 + step) ** (lock - band)
        figures[f"band_{band:02d}_ghz"] = mid
        figures[f"band_{band:02d}_lo_ghz"] = mid + gain * 0.1
        figures[f"band_{band:02d}_hi_ghz"] = mid - gain * 0.1
    return figures


def pump_figures(offset_ps=4.0, icp_ua=80.0, idle_fc=0.3):
    """A pump that is linear in phase error and balances at offset_ps over a whole cycle, printed as the
    deck prints it: charge drawn out of VCTRL by each comparison above the cycle's idle charge."""
    figures = {}
    for mode, scale in (("1x", 1), ("2x", 2)):
        current = icp_ua * scale * 1e-6
        drawn = lambda error_ps: current * (error_ps - offset_ps) * 1e-12 * 1e15 - idle_fc  # noqa: E731
        figures[f"q0_{mode}_fc"] = drawn(0)
        figures[f"q_idle_{mode}_fc"] = idle_fc
        for window in characterise.PUMP_WINDOWS_PS:
            figures[f"q_up_{mode}_{window}ps_fc"] = drawn(window)
            figures[f"q_dn_{mode}_{window}ps_fc"] = drawn(-window)
        figures[f"q_trim_{mode}_fc"] = current * 0.5e-12 * 1e15
    figures["vctrl_cap_ff"] = 50.0
    figures["preset_tau_up_ns"] = 1.1
    figures["preset_tau_down_ns"] = 1.7
    return figures


def all_figures():
    return {
        "line": line_figures(),
        "cpump": pump_figures(),
        "div8": {"window_early_ps": 110.0, "window_late_ps": 120.0},
        "phsampler": {"outwin_early_ps": 24.0, "outwin_late_ps": 26.0, "early_offset_ps": 0.3,
                      "arbiter_noise_ps": 0.12},
        "injmux": {"injection_offset_ps": -0.2},
        "bias": {"vlo_v": 0.25, "vmid_v": 0.35, "vhi_v": 0.45, "settle_ns": 30.0},
        "memory": {"gamma": 0.12, "line_offset_s": 0.4e-12},
    }


def test_lock_point_on_a_straight_band():
    point = characterise.lock_point(VOLTS, np.array([3.4e9, 3.2e9, 3.0e9]), 3.3e9)
    assert point[0] == pytest.approx(0.30)
    assert point[1] == pytest.approx(2e9)


def test_lock_point_on_a_curved_band_uses_the_local_gain():
    # f = 3.2 GHz - 2 GHz/V (v - 0.35) - 10 GHz/V^2 (v - 0.35)^2
    freqs = 3.2e9 - 2e9 * (VOLTS - 0.35) - 10e9 * (VOLTS - 0.35) ** 2
    vctrl, gain = characterise.lock_point(VOLTS, freqs, 3.2e9)
    assert vctrl == pytest.approx(0.35)
    assert gain == pytest.approx(2e9)
    vctrl, gain = characterise.lock_point(VOLTS, freqs, freqs[2])
    assert vctrl == pytest.approx(0.45)
    assert gain == pytest.approx(4e9)


def test_lock_point_outside_the_band_is_none():
    assert characterise.lock_point(VOLTS, np.array([3.4e9, 3.3e9, 3.25e9]), 3.2e9) is None


def test_fit_reads_every_block():
    params = characterise.fit(all_figures(), env(1.2))
    assert params.band_hz[16] == pytest.approx(3.2e9)
    assert params.band_hz[15] > params.band_hz[16] > params.band_hz[17]
    assert params.kvco_hz_per_v[16] == pytest.approx(2e9)
    assert params.cap_f == pytest.approx(1.2e-12 + 50e-15)
    assert params.select_early_s == pytest.approx(110e-12)
    assert params.select_late_s == pytest.approx(120e-12)
    assert params.outwin_early_s == pytest.approx(24e-12)
    assert params.residue_s == pytest.approx(-0.2e-12)
    assert params.arbiter_offset_s == pytest.approx(0.3e-12)
    assert params.bias_settle_s == pytest.approx(30e-9)
    assert params.preset_tau_s == pytest.approx(1.7e-9)
    assert params.arbiter_noise_s == pytest.approx(0.12e-12)
    assert params.memory == pytest.approx(0.12)
    assert params.line_offset_s == pytest.approx(0.4e-12)
    # charge into VCTRL falls as the reference leads
    assert np.all(np.diff(params.pump_charge_narrow_c) < 0)
    assert params.pump_gain(False) == pytest.approx(80e-6)
    assert params.pump_gain(True) == pytest.approx(160e-6)
    assert params.trim_step(False) == pytest.approx(0.5e-12)


def test_fit_fails_on_a_missing_figure():
    figures = all_figures()
    del figures["cpump"]["q_idle_2x_fc"]
    with pytest.raises(decks.DeckError, match="q_idle_2x_fc"):
        characterise.fit(figures, env())


@pytest.mark.parametrize("gamma", [float("nan"), 1.3])
def test_fit_fails_on_a_garbled_or_missing_memory(gamma):
    figures = all_figures()
    figures["memory"]["gamma"] = gamma
    with pytest.raises(ValueError):
        characterise.fit(figures, env())
    del figures["memory"]
    with pytest.raises(KeyError):
        characterise.fit(figures, env())


@pytest.mark.parametrize("up, down", [(2.2, 0.9), (0.9, 2.2)])
def test_fit_takes_the_slower_preset_approach_in_either_order(up, down):
    figures = all_figures()
    figures["cpump"].update(preset_tau_up_ns=up, preset_tau_down_ns=down)
    assert characterise.fit(figures, env()).preset_tau_s == pytest.approx(2.2e-9)


@pytest.mark.parametrize("block, name", [("cpump", "preset_tau_up_ns"), ("cpump", "preset_tau_down_ns"),
                                         ("phsampler", "arbiter_noise_ps")])
def test_fit_fails_without_a_preset_or_noise_figure(block, name):
    figures = all_figures()
    del figures[block][name]
    with pytest.raises(decks.DeckError, match=name):
        characterise.fit(figures, env())


@pytest.mark.parametrize("up, down", [(-1.5, 1.7), (1.1, float("nan")), (0.0, 1.7)])
def test_fit_rejects_a_garbled_preset_time(up, down):
    figures = all_figures()
    figures["cpump"].update(preset_tau_up_ns=up, preset_tau_down_ns=down)
    with pytest.raises(decks.DeckError, match="preset time constant"):
        characterise.fit(figures, env())


def test_fit_rejects_a_negative_arbiter_noise():
    figures = all_figures()
    figures["phsampler"]["arbiter_noise_ps"] = -0.1
    with pytest.raises(ValueError, match="arbiter_noise_s must not be negative"):
        characterise.fit(figures, env())


def test_fit_reads_each_figure_from_the_deck_text():
    cpump = decks.figures("preset_tau_up_ns = 1.234\npreset_tau_down_ns = 2.5e+00\n")
    sampler = decks.figures("arbiter_noise_ps = 4.560000e-02\n")
    figures = all_figures()
    figures["cpump"].update(cpump)
    figures["phsampler"].update(sampler)
    params = characterise.fit(figures, env())
    assert params.preset_tau_s == pytest.approx(2.5e-9)
    assert params.arbiter_noise_s == pytest.approx(0.0456e-12)


def test_balance_point_with_trim_in_both_directions():
    params = characterise.fit(all_figures(), env())
    assert characterise.balance_point(params, False, 32) == pytest.approx(4e-12)
    assert characterise.balance_point(params, True, 32) == pytest.approx(4e-12)
    # each code above 32 sinks 0.5 ps worth of charge, so the PFD balances 0.5 ps earlier
    assert characterise.balance_point(params, False, 36) == pytest.approx(2e-12)
    assert characterise.balance_point(params, True, 28) == pytest.approx(6e-12)


def test_local_beta_follows_the_slope_where_the_response_runs():
    figures = all_figures()
    params = characterise.fit(figures, env())
    beta = characterise.local_beta(params, 2e9, False, 4e-12, 6.5e-12)
    assert beta == pytest.approx(model.loop_gain(2e9, 80e-6, 1.05e-12, 312.5e-12))
    assert characterise.local_beta(params, 2e9, True, 4e-12, 6.5e-12) == pytest.approx(2 * beta)
    assert characterise.local_beta(params, 3e9, False, 4e-12, 6.5e-12) == pytest.approx(1.5 * beta)
    # a pump twice as steep above 5 ps doubles beta there and not below
    table = list(params.pump_charge_narrow_c)
    errors = params.pump_error_s
    steep = [q if e <= 5e-12 else q - 80e-6 * (e - 5e-12) for e, q in zip(errors, table)]
    params = characterise.with_values(params, pump_charge_narrow_c=steep)
    assert characterise.local_beta(params, 2e9, False, 10e-12, 40e-12) == pytest.approx(2 * beta)
    assert characterise.local_beta(params, 2e9, False, 0.0, 5e-12) == pytest.approx(beta)
    with pytest.raises(ValueError, match="empty span"):
        characterise.local_beta(params, 2e9, False, 5e-12, 5e-12)
    with pytest.raises(ValueError, match="empty span"):
        characterise.local_beta(params, 2e9, False, 6e-12, 5e-12)


def test_local_beta_fails_on_a_line_gain_of_the_wrong_sign():
    params = characterise.fit(all_figures(), env())
    for kvco in (-2e9, 0.0, float("nan")):
        with pytest.raises(ValueError, match="line gain"):
            characterise.local_beta(params, kvco, False, 0.0, 5e-12)


def test_line_gain_where_the_loop_sits():
    # 3.4, 3.2 and 3.0 GHz at 0.25, 0.35 and 0.45 V: 2 GHz/V everywhere
    assert characterise.line_gain(VOLTS, [3.4e9, 3.2e9, 3.0e9], 0.30) == pytest.approx(2e9)
    # f = 3.2 GHz - 2 GHz/V (v - 0.35) - 10 GHz/V^2 (v - 0.35)^2 steepens as VCTRL rises
    freqs = [3.2e9 - 2e9 * (v - 0.35) - 10e9 * (v - 0.35) ** 2 for v in VOLTS]
    assert characterise.line_gain(VOLTS, freqs, 0.40) == pytest.approx(3e9)
    assert characterise.line_gain(VOLTS, freqs, 0.30) == pytest.approx(1e9)


def test_line_gain_fails_outside_the_curve_or_on_a_rising_band():
    with pytest.raises(ValueError, match="outside"):
        characterise.line_gain(VOLTS, [3.4e9, 3.2e9, 3.0e9], 0.46)
    with pytest.raises(ValueError, match="does not fall"):
        characterise.line_gain(VOLTS, [3.0e9, 3.2e9, 3.4e9], 0.35)
    with pytest.raises(ValueError, match="three or five finite"):
        characterise.line_gain(VOLTS, [3.4e9, float("nan"), 3.0e9], 0.35)
    with pytest.raises(ValueError, match="three or five finite"):
        characterise.line_gain(VOLTS, [3.4e9, 3.2e9], 0.35)
    with pytest.raises(ValueError, match="three or five finite"):
        characterise.line_gain(np.linspace(0.25, 0.45, 4), [3.4e9, 3.3e9, 3.1e9, 3.0e9], 0.35)
    with pytest.raises(ValueError, match="rising order"):
        characterise.line_gain(VOLTS[::-1], [3.0e9, 3.2e9, 3.4e9], 0.35)


def test_line_gain_through_five_points_follows_a_cubic():
    # f = 3.2 GHz - 2 GHz/V (v - 0.35) + 40 GHz/V^3 (v - 0.35)^3: a parabola through VLO, VMID and VHI
    # reads 2 GHz/V less 0.4 GHz/V everywhere, the cubic through five points reads the slope itself
    volts = np.linspace(0.25, 0.45, 5)
    freqs = [3.2e9 - 2e9 * (v - 0.35) + 40e9 * (v - 0.35) ** 3 for v in volts]
    for vctrl in (0.30, 0.35, 0.42):
        slope = 2e9 - 120e9 * (vctrl - 0.35) ** 2
        assert characterise.line_gain(volts, freqs, vctrl) == pytest.approx(slope)
    assert characterise.line_gain(volts[::2], freqs[::2], 0.35) == pytest.approx(1.6e9)


def test_lock_band_curve_reads_the_five_points_of_the_lock_band():
    figures = line_figures()
    figures.update({"lock_band": 16, "lock_q0_ghz": 3.4, "lock_q1_ghz": 3.3, "lock_q2_ghz": 3.2,
                    "lock_q3_ghz": 3.1, "lock_q4_ghz": 3.0})
    band, volts, freqs = characterise.lock_band_curve(figures)
    assert band == 16
    assert volts == pytest.approx([0.25, 0.30, 0.35, 0.40, 0.45])
    assert freqs == pytest.approx([3.4e9, 3.3e9, 3.2e9, 3.1e9, 3.0e9])
    del figures["lock_q3_ghz"]
    with pytest.raises(decks.DeckError):
        characterise.lock_band_curve(figures)


def test_lock_bands_lists_only_bands_that_reach_the_target():
    bands = characterise.lock_bands(all_figures())
    assert [band for band, _, _ in bands] == [15, 16, 17]
    assert bands[1][1] == pytest.approx(0.35)


def test_filter_cap_reads_the_lfilt_subcircuit_only(tmp_path):
    assert characterise.filter_cap(NETLIST.read_text(), 1.2) == pytest.approx(1.2e-12)
    two = tmp_path / "two.spice"
    two.write_text(".subckt lfilt VCTRL VSS\nc1 VCTRL VSS {1.8p*cfac}\nc2 VCTRL VSS {200f * cfac}\n.ends\n")
    assert characterise.filter_cap(two.read_text(), 1.0) == pytest.approx(2.0e-12)


def test_filter_cap_fails_on_a_line_it_cannot_read_or_no_capacitor():
    with pytest.raises(decks.DeckError, match="not read"):
        characterise.filter_cap(".subckt lfilt VCTRL VSS\nc1 VCTRL VSS 1p\n.ends\n", 1.0)
    with pytest.raises(decks.DeckError, match="no capacitor"):
        characterise.filter_cap(".subckt lfilt VCTRL VSS\nr1 VCTRL VSS 1k\n.ends\n", 1.0)


@pytest.mark.parametrize("deck, names", [
    ("benches/cpump.sp", ["preset_tau_up_ns", "preset_tau_down_ns"]),
    ("benches/phsampler.sp", ["arbiter_noise_ps"]),
])
def test_decks_print_the_preset_and_noise_figures_that_fit_reads(deck, names):
    text = (pathlib.Path(__file__).resolve().parent.parent / deck).read_text()
    for name in names:
        assert text.count(f'echo "{name} = $&{name}"') == 1
