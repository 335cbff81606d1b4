import dataclasses
import math

import numpy as np
import scipy.optimize

BOLTZMANN = 1.380649e-23
ENTRIES = ("line", "common", "injection", "detector")


# input checks

def series(name, values, length=None, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, it has shape {values.shape}")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} values against {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def not_negative(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a finite number of at least zero, not {value}")
    return value


# one line period

def wrap(tau, period):
    return np.mod(np.asarray(tau, dtype=float), period)


def periodic_interp(points, tau, values, period):
    """Linear interpolation of samples of a periodic function at any phase."""
    order = np.argsort(wrap(tau, period))
    x = wrap(tau, period)[order]
    y = np.asarray(values, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share one phase")
    x = np.concatenate([[x[-1] - period], x, [x[0] + period]])
    y = np.concatenate([[y[-1]], y, [y[0]]])
    return np.interp(wrap(points, period), x, y)


def cycle_integral(values, period):
    """Integral over one period of samples on a uniform periodic grid."""
    return float(np.mean(values)) * period


def period_noise(kick_tau, h, noise_tau, white, flicker, period, points=1024):
    """Timing noise that one node adds in one period.

    h is the edge shift per unit charge (s/C) against the phase of the kick, white and flicker the node's
    short-circuit noise current S(f) = flicker / f + white (A^2/Hz, one-sided) at the bias points. Returns
    the white variance per period, (1/2) integral of h^2 white, in s^2, and G = integral of h sqrt(flicker)
    in s, so that the period's flicker timing noise has the one-sided PSD G^2 / f.
    """
    period = positive("period", period)
    h = series("h", h, minimum=3)
    kick_tau = series("kick phases", kick_tau, len(h))
    white = series("white noise", white, minimum=3)
    flicker = series("flicker noise", flicker, len(white))
    noise_tau = series("bias point phases", noise_tau, len(white))
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    grid = (np.arange(points) + 0.5) * period / points
    h_grid = periodic_interp(grid, kick_tau, h, period)
    white_grid = periodic_interp(grid, noise_tau, white, period)
    flicker_grid = periodic_interp(grid, noise_tau, flicker, period)
    variance = 0.5 * cycle_integral(h_grid**2 * white_grid, period)
    g = cycle_integral(h_grid * np.sqrt(flicker_grid), period)
    return variance, g


def fit_spectrum(freqs, psd):
    """Least squares of S(f) = F / f + W on the relative error, F and W not negative.

    Returns F (A^2), W (A^2/Hz) and the worst relative residual of the fit."""
    freqs = series("frequencies", freqs, minimum=3)
    psd = series("noise spectrum", psd, len(freqs))
    if np.any(freqs <= 0):
        raise ValueError("a frequency is not positive")
    if np.any(psd <= 0):
        raise ValueError("a noise density is zero or negative")
    design = np.column_stack([1 / freqs, np.ones_like(freqs)]) / psd[:, None]
    scale = np.max(np.abs(design), axis=0)
    solution, _ = scipy.optimize.nnls(design / scale, np.ones_like(freqs))
    flicker, white = solution / scale
    fitted = flicker / freqs + white
    return float(flicker), float(white), worst_relative(fitted, psd)


def worst_relative(values, reference):
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if values.shape != reference.shape or values.size == 0:
        raise ValueError(f"values of shape {values.shape} against a reference of shape {reference.shape}")
    if np.any(reference == 0):
        raise ValueError("a reference value is zero")
    return float(np.max(np.abs(values / reference - 1)))


# driven edges and the pump

def edge_noise(white, flicker, transition, current):
    """Timing noise of a driven edge from the noise charge over its transition against the current that
    charges the node at the crossing. Returns the white variance (s^2) and the flicker coefficient (s^2,
    one-sided PSD coefficient / f)."""
    white = not_negative("white noise", white)
    flicker = not_negative("flicker noise", flicker)
    transition = positive("transition time", transition)
    current = positive("charging current", current)
    return 0.5 * white * transition / current**2, flicker * transition**2 / current**2


def resistor_edge_noise(resistance, capacitance, slope, temperature):
    """Edge noise of a node driven through a resistor onto a capacitor: kT/C over the slope squared."""
    capacitance = positive("capacitance", capacitance)
    slope = positive("slope", slope)
    positive("resistance", resistance)
    kelvin = positive("temperature", temperature + 273.15)
    return BOLTZMANN * kelvin / capacitance / slope**2


def pump_charge_noise(on, off, overlap, period):
    """Noise charge that the pump puts into VCTRL at one comparison.

    on and off are (F, W) fits of the short-circuit noise current into VCTRL with UP and DN both on and
    both off. The white parts add over the overlap and the rest of the period. The flicker parts are
    taken as fully correlated, which bounds them from above. Returns the white variance (C^2) and the
    flicker coefficient (C^2)."""
    overlap = positive("overlap", overlap)
    period = positive("period", period)
    if overlap >= period:
        raise ValueError("the overlap is not shorter than the period")
    f_on, w_on = (not_negative("pump noise", value) for value in on)
    f_off, w_off = (not_negative("pump noise", value) for value in off)
    white = 0.5 * (w_on * overlap + w_off * (period - overlap))
    flicker = (math.sqrt(f_on) * overlap + math.sqrt(f_off) * (period - overlap)) ** 2
    return white, flicker


# the loop, one reference cycle a block

@dataclasses.dataclass
class Source:
    """A timing noise of the macro: white is the variance of one sample (s^2), flicker the coefficient
    of its one-sided PSD flicker / f (s^2). Line sources are sampled once a line period and every other
    once a reference period. Common sources move the injected edge and the reference edge at the
    detector alike."""
    name: str
    entry: str
    white: float
    flicker: float = 0.0
    group: str = ""

    def __post_init__(self):
        if self.entry not in ENTRIES:
            raise ValueError(f"source {self.name}: entry {self.entry!r} is none of {', '.join(ENTRIES)}")
        not_negative(f"white noise of {self.name}", self.white)
        not_negative(f"flicker noise of {self.name}", self.flicker)
        self.group = self.group or self.name


def fold(freqs, rate):
    return np.abs((np.asarray(freqs, dtype=float) + rate / 2) % rate - rate / 2)


def sample_psd(source, freqs, rate):
    """Two-sided PSD per Hz of a source's samples taken at rate, periodic in rate."""
    folded = fold(freqs, rate)
    if not source.flicker:
        return np.full(folded.shape, source.white / rate)
    with np.errstate(divide="ignore"):
        return source.white / rate + source.flicker / (2 * folded)


def block_transfer(entry, freqs, beta, f_ref, ratio=8, memory=0.0):
    """Transfer from one source to the edges y_1..y_N of a reference cycle.

    y_i[k] = s'[k] + sum_{j<=i} p_j[k] + i u[k],
    s'[k] = s[k] - m (y_N[k-1] - s[k]),
    u[k+1] = u[k] - (beta / N) (y_N[k] - r[k+1] + n_pd[k]),
    where s' is the injected edge, which the line's memory m moves against the lateness of the ring edge
    that it replaces. With D = 1 - (1 - beta - m) z^-1 - m z^-2, y_N and u follow in closed form for each
    entry. Scalar entries give an (F, N) array, the line an (F, N, N) array against p_1..p_N."""
    z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float) / f_ref)
    back = 1 / z
    d = 1 - (1 - beta - memory) * back - memory * back**2
    ramp = np.arange(1, ratio + 1)
    share = beta / ratio
    if entry == "injection":
        last = (1 + memory) * (1 - back) / d
        injected = (1 + memory) - memory * back * last
        loop = -share * (1 + memory) * back / d
    elif entry == "common":
        last = ((1 + memory) * (1 - back) + beta) / d
        injected = (1 + memory) - memory * back * last
        loop = share * (1 - back) / d
    elif entry == "detector":
        injected = memory * beta * back**2 / d
        loop = -share * back * (1 + memory * back) / d
    elif entry == "line":
        injected = -memory * back * (1 - back) / d
        loop = -share * back / d
        lower = np.tril(np.ones((ratio, ratio)))
        return lower[None, :, :] + (injected[:, None, None] + loop[:, None, None] * ramp[None, :, None]) \
            * np.ones(ratio)[None, None, :]
    else:
        raise ValueError(f"entry {entry!r} is none of {', '.join(ENTRIES)}")
    return injected[:, None] + np.outer(loop, ramp)


def edge_spectrum(source, freqs, beta, f_ref, ratio=8, memory=0.0):
    """Time-averaged two-sided PSD (s^2/Hz) of the edge times at the line rate, from one source.

    S_y(f) = (1/N^2) v^H S_X v with v_i = exp(j 2 pi f i T). A line source lifts to
    S_P(f) = sum over the N aliases f_m = f + m f_ref of S_p(f_m) c_m c_m^H, c_m,i = exp(-j 2 pi f_m i T)."""
    freqs = series("frequencies", freqs)
    if not 0 <= beta < 2:
        raise ValueError(f"a loop gain of {beta} does not settle")
    f_line = ratio * f_ref
    ramp = np.arange(1, ratio + 1)
    v = np.exp(2j * np.pi * np.outer(freqs, ramp) / f_line)
    transfer = block_transfer(source.entry, freqs, beta, f_ref, ratio, memory)
    if source.entry != "line":
        seen = np.einsum("fi,fi->f", v.conj(), transfer)
        return sample_psd(source, freqs, f_ref) * np.abs(seen) ** 2 / ratio**2
    total = np.zeros(freqs.size)
    for m in range(ratio):
        alias = freqs + m * f_ref
        c = np.exp(-2j * np.pi * np.outer(alias, ramp) / f_line)
        seen = np.einsum("fi,fij,fj->f", v.conj(), transfer, c)
        total += sample_psd(source, alias, f_line) * np.abs(seen) ** 2
    return total / ratio**2


def log_grid(f_low, f_high, per_decade):
    f_low, f_high = positive("lowest frequency", f_low), positive("highest frequency", f_high)
    if not f_high > f_low:
        raise ValueError(f"empty band, {f_low} to {f_high} Hz")
    count = max(2, int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def integrate(freqs, psd):
    """Integral of a one-sided PSD over a log grid, trapezoidal in log f."""
    freqs = series("frequencies", freqs, minimum=2)
    psd = series("spectrum", psd, len(freqs))
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ValueError("a spectral density is negative")
    return float(np.trapezoid(psd * freqs, np.log(freqs)))


def summation(sources, beta, f_ref, ratio=8, f_low=10e3, f_high=200e6, per_decade=50, memory=0.0):
    """One-sided edge-time spectrum of every source on a log grid and its integral over the band.
    Returns (freqs, {name: spectrum}, {name: variance in s^2})."""
    if not sources:
        raise ValueError("no noise source to sum")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise ValueError("two sources share a name")
    freqs = log_grid(f_low, f_high, per_decade)
    spectra = {source.name: 2 * edge_spectrum(source, freqs, beta, f_ref, ratio, memory) for source in sources}
    variances = {name: integrate(freqs, spectrum) for name, spectrum in spectra.items()}
    return freqs, spectra, variances


def phase_noise_dbc(psd, carrier):
    """Single-sideband phase noise in dBc/Hz from a one-sided edge-time PSD in s^2/Hz."""
    psd = np.asarray(psd, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * carrier) ** 2 * psd / 2)


def group_variances(sources, variances):
    groups = {}
    for source in sources:
        groups[source.group] = groups.get(source.group, 0.0) + variances[source.name]
    return groups
