import math

import control
import numpy as np
import pytest
import scipy.signal

from heimux import jitter, model

F_REF = 400e6
N = 8
F_LINE = N * F_REF
T_LINE = 1 / F_LINE


def whole_band(points=200001):
    return np.linspace(F_REF / 1e4, F_LINE / 2, points)


def one_sided_total(source, beta):
    freqs = whole_band()
    return 2 * np.trapezoid(jitter.edge_spectrum(source, freqs, beta, F_REF, N), freqs)


def simulate(beta, sigma, cycles, seed=5):
    """The block equations in the time domain with white period noise; the edge times of every cycle."""
    rng = np.random.default_rng(seed)
    p = sigma * rng.standard_normal((cycles, N))
    ramp = np.arange(1, N + 1)
    u = 0.0
    edges = np.empty((cycles, N))
    for k in range(cycles):
        edges[k] = np.cumsum(p[k]) + ramp * u
        u = (1 - beta) * u - (beta / N) * np.sum(p[k])
    return edges


# summation

def test_white_period_noise_without_loop_gathers_over_the_cycle():
    sigma = 0.3e-12
    source = jitter.Source("line", "line", sigma**2)
    assert one_sided_total(source, 0.0) / (sigma**2 * (N + 1) / 2) == pytest.approx(1, rel=1e-3)


def test_reference_alone_follows_the_jitter_transfer():
    beta = 0.14
    freqs = np.array([1e5, 3e6, 1e7, 5e7, 1.9e8])
    transfer = jitter.block_transfer("common", freqs, beta, F_REF, N)
    for edge in range(1, N + 1):
        system = model.jitter_transfer(beta, F_REF, edge=edge, ratio=N)
        expected = control.frequency_response(system, 2 * np.pi * freqs).complex.ravel()
        assert np.allclose(transfer[:, edge - 1], expected, rtol=1e-9, atol=0)


def test_reference_spectrum_of_every_edge_alike_without_loop():
    sigma = 0.1e-12
    source = jitter.Source("ref", "common", sigma**2)
    freqs = np.array([1e6, 1e8])
    expected = sigma**2 / F_REF * np.abs(np.exp(2j * np.pi * np.outer(freqs, np.arange(1, N + 1)) / F_LINE)
                                         .sum(axis=1)) ** 2 / N**2
    assert np.allclose(jitter.edge_spectrum(source, freqs, 0.0, F_REF, N), expected, rtol=1e-9, atol=0)


def test_white_period_noise_with_loop_against_the_time_domain():
    beta, sigma = 0.15, 1e-12
    edges = simulate(beta, sigma, 200000)[1000:]
    source = jitter.Source("line", "line", sigma**2)
    assert np.mean(edges**2) / one_sided_total(source, beta) == pytest.approx(1, rel=0.03)

    # and the part of it inside 10 to 200 MHz, from the spectrum of the edge sequence
    freqs, psd = scipy.signal.welch(edges.ravel(), fs=F_LINE, nperseg=4096)
    band = (freqs >= 10e6) & (freqs <= 200e6)
    grid = np.linspace(10e6, 200e6, 2001)
    predicted = 2 * np.trapezoid(jitter.edge_spectrum(source, grid, beta, F_REF, N), grid)
    assert np.trapezoid(psd[band], freqs[band]) / predicted == pytest.approx(1, rel=0.05)


def test_loop_gain_sign_matters_in_the_time_domain():
    beta, sigma = 0.15, 1e-12
    edges = simulate(-beta, sigma, 200)
    assert np.mean(edges[-50:] ** 2) > 100 * one_sided_total(jitter.Source("line", "line", sigma**2), beta)


def test_detector_noise_reaches_the_edges_through_the_loop_only():
    source = jitter.Source("pfd", "detector", 1e-24)
    freqs = np.array([1e4, 1e5])
    low = jitter.edge_spectrum(source, freqs, 0.15, F_REF, N)
    # at low frequency the loop follows the detector, so the mean edge moves by the detector's error
    expected = 1e-24 / F_REF * (np.mean(np.arange(1, N + 1)) / N) ** 2
    assert low[0] / expected == pytest.approx(1, rel=1e-3)
    assert np.all(jitter.edge_spectrum(source, freqs, 0.0, F_REF, N) == 0)


# one line period

def test_period_integrals_of_a_known_sensitivity_and_noise():
    period = T_LINE
    a, b, c, d = 2e3, 5e3, 4e-24, 3e-24
    kick_tau = (np.arange(48) + 0.3) * period / 48
    noise_tau = np.arange(40) * period / 40
    h = a + b * np.cos(2 * np.pi * kick_tau / period)
    white = c + d * np.cos(2 * np.pi * noise_tau / period)
    flicker = np.full(40, 9e-16)
    variance, g = jitter.period_noise(kick_tau, h, noise_tau, white, flicker, period)
    # (1/2) integral of (a + b cos)^2 (c + d cos) over the period
    expected = 0.5 * period * (a**2 * c + b**2 * c / 2 + a * b * d)
    assert variance / expected == pytest.approx(1, rel=0.01)
    assert g / (a * period * 3e-8) == pytest.approx(1, rel=0.01)


def test_period_integrals_shift_with_the_phase_of_the_noise():
    period = T_LINE
    tau = np.arange(32) * period / 32
    h = np.where(tau < period / 2, 1e4, 0.0)
    white = np.where(tau < period / 2, 1e-24, 0.0)
    aligned, _ = jitter.period_noise(tau, h, tau, white, np.zeros(32), period)
    apart, _ = jitter.period_noise(tau, h, tau + period / 2, white, np.zeros(32), period)
    assert apart < 0.1 * aligned


def test_spectrum_fit_separates_flicker_and_white():
    freqs = np.logspace(3, 10, 36)
    flicker, white, worst = jitter.fit_spectrum(freqs, 2e-14 / freqs + 3e-23)
    assert flicker / 2e-14 == pytest.approx(1, rel=1e-6)
    assert white / 3e-23 == pytest.approx(1, rel=1e-6)
    assert worst < 1e-6


def test_spectrum_fit_reports_the_worst_residual_at_either_end():
    freqs = np.logspace(3, 10, 36)
    clean = 2e-14 / freqs + 3e-23
    low, high = clean.copy(), clean.copy()
    low[0] *= 1.5
    high[-1] *= 1.5
    worst_low = jitter.fit_spectrum(freqs, low)[2]
    worst_high = jitter.fit_spectrum(freqs, high)[2]
    assert 0.2 < worst_low < 0.5 and 0.2 < worst_high < 0.5


def test_worst_relative_in_both_orders():
    assert jitter.worst_relative([1.0, 1.3], [1.0, 1.0]) == pytest.approx(0.3)
    assert jitter.worst_relative([1.3, 1.0], [1.0, 1.0]) == pytest.approx(0.3)
    assert jitter.worst_relative([0.8, 1.1], [1.0, 1.0]) == pytest.approx(0.2)


# driven edges and the pump

def test_edge_noise_from_the_charge_over_the_transition():
    variance, flicker = jitter.edge_noise(4e-24, 1e-15, 20e-12, 50e-6)
    assert variance / (0.5 * 4e-24 * 20e-12 / 50e-6**2) == pytest.approx(1)
    assert flicker / (1e-15 * (20e-12 / 50e-6) ** 2) == pytest.approx(1)


def test_resistor_edge_noise_is_kt_over_c():
    variance = jitter.resistor_edge_noise(200, 10e-15, 2e10, 25)
    assert math.sqrt(variance) / (math.sqrt(1.380649e-23 * 298.15 / 10e-15) / 2e10) == pytest.approx(1, rel=1e-9)


def test_pump_charge_over_overlap_and_rest():
    white, flicker = jitter.pump_charge_noise((4e-10, 2e-22), (1e-12, 1e-26), 30e-12, 2.5e-9)
    assert white / (0.5 * (2e-22 * 30e-12 + 1e-26 * 2.47e-9)) == pytest.approx(1)
    assert flicker / (2e-5 * 30e-12 + 1e-6 * 2.47e-9) ** 2 == pytest.approx(1)


# band integral

def test_flat_psd_over_the_band():
    freqs = jitter.log_grid(10e3, 200e6, 50)
    assert jitter.integrate(freqs, np.full(freqs.size, 2e-30)) / (2e-30 * (200e6 - 10e3)) == pytest.approx(1, rel=1e-3)


def test_flicker_psd_over_the_band():
    freqs = jitter.log_grid(10e3, 200e6, 20)
    assert jitter.integrate(freqs, 3e-20 / freqs) / (3e-20 * math.log(2e4)) == pytest.approx(1, rel=1e-9)


def test_summation_shares_add_to_the_total():
    sources = [jitter.Source("line", "line", 1e-26, 1e-30), jitter.Source("ref", "common", 1e-28),
               jitter.Source("pump", "detector", 1e-27, group="pump")]
    freqs, spectra, variances = jitter.summation(sources, 0.14, F_REF)
    assert freqs[0] == pytest.approx(10e3) and freqs[-1] == pytest.approx(200e6)
    assert all(value > 0 for value in variances.values())
    groups = jitter.group_variances(sources, variances)
    assert sorted(groups) == ["line", "pump", "ref"]
    assert sum(groups.values()) / sum(variances.values()) == pytest.approx(1)


def test_phase_noise_of_a_known_jitter_density():
    # 1e-30 s^2/Hz at 3.2 GHz: (2 pi 3.2e9)^2 1e-30 / 2
    assert jitter.phase_noise_dbc([1e-30], 3.2e9)[0] == pytest.approx(10 * math.log10((2 * math.pi * 3.2e9) ** 2
                                                                                       * 1e-30 / 2))


# garbled inputs

@pytest.mark.parametrize("change", ["nan", "negative", "length", "empty"])
def test_garbled_period_inputs_fail(change):
    tau = np.arange(16) * T_LINE / 16
    h, white, flicker = np.ones(16), np.full(16, 1e-24), np.full(16, 1e-16)
    if change == "nan":
        h[3] = np.nan
    elif change == "negative":
        white[5] = -1e-24
    elif change == "length":
        flicker = flicker[:-1]
    else:
        h, tau = np.array([]), np.array([])
    with pytest.raises(ValueError):
        jitter.period_noise(tau, h, np.arange(16) * T_LINE / 16, white, flicker, T_LINE)


@pytest.mark.parametrize("freqs, psd", [
    ([1e3, 1e6, 1e9], [1e-20, np.nan, 1e-22]),
    ([1e3, 1e6, 1e9], [1e-20, -1e-21, 1e-22]),
    ([1e3, 1e6, 1e9], [1e-20, 1e-21]),
    ([], []),
])
def test_garbled_spectra_fail(freqs, psd):
    with pytest.raises(ValueError):
        jitter.fit_spectrum(freqs, psd)


def test_garbled_sources_and_bands_fail():
    with pytest.raises(ValueError):
        jitter.Source("x", "nowhere", 1e-24)
    with pytest.raises(ValueError):
        jitter.Source("x", "line", -1e-24)
    with pytest.raises(ValueError):
        jitter.summation([], 0.1, F_REF)
    with pytest.raises(ValueError):
        jitter.integrate([1e3, 1e4], [1e-20])
    with pytest.raises(ValueError):
        jitter.log_grid(200e6, 10e3, 50)


# the line's memory of the injected edge

def impulse_response(entry, beta, memory, cycles=600, index=0):
    """Edges y_1..y_N of each cycle after a unit impulse at cycle 0 of one source, from the recursion in
    the time domain: the injected edge moves by the memory's share of the replaced edge's lateness, and the
    pump moves the period by beta / N of the error at each comparison."""
    s = np.zeros(cycles)
    r = np.zeros(cycles)
    p = np.zeros((cycles, N))
    detector = np.zeros(cycles)
    if entry == "injection":
        s[0] = 1
    elif entry == "common":
        s[0] = r[0] = 1
    elif entry == "detector":
        detector[0] = 1
    else:
        p[0, index] = 1
    ramp = np.arange(1, N + 1)
    u, last, seen = 0.0, 0.0, 0.0
    edges = np.empty((cycles, N))
    for k in range(cycles):
        # the comparison at the reference edge of cycle k, then the injection and the cycle's edges
        u = u - (beta / N) * (last - r[k] + seen)
        injected = s[k] - memory * (last - s[k])
        edges[k] = injected + np.cumsum(p[k]) + ramp * u
        last, seen = edges[k, -1], detector[k]
    return edges


@pytest.mark.parametrize("entry", ["injection", "common", "detector", "line"])
@pytest.mark.parametrize("memory", [0.0, 0.15, 0.3])
def test_transfer_with_memory_against_the_time_domain(entry, memory):
    beta = 0.14
    freqs = np.array([1e5, 7e6, 4.3e7, 1.7e8])
    transfer = jitter.block_transfer(entry, freqs, beta, F_REF, N, memory)
    for index in ([2, 7] if entry == "line" else [0]):
        edges = impulse_response(entry, beta, memory, index=index)
        k = np.arange(edges.shape[0])
        expected = np.exp(-2j * np.pi * np.outer(freqs, k) / F_REF) @ edges
        found = transfer[:, :, index] if entry == "line" else transfer
        assert np.allclose(found, expected, rtol=1e-9, atol=1e-9)


def test_memory_lifts_the_reference_near_half_the_reference_rate():
    source = jitter.Source("ref", "common", (0.1e-12) ** 2)
    freqs = np.array([1e5, 1.9e8])
    plain = jitter.edge_spectrum(source, freqs, 0.14, F_REF, N)
    lifted = jitter.edge_spectrum(source, freqs, 0.14, F_REF, N, memory=0.2)
    assert lifted[0] == pytest.approx(plain[0], rel=1e-3)
    assert lifted[1] > 1.5 * plain[1]
