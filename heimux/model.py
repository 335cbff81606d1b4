import dataclasses
import json
import math
import pathlib

import control
import numpy as np
import scipy.optimize

# legal cycle of the divide-by-8, one state a line period
JOHNSON = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)


# sampled loop

def loop_gain(kvco, icp, cap, period, ratio=8):
    return ratio * kvco * period**2 * icp / cap


def loop_gain_from_slope(kvco, slope, cap, period, ratio=8):
    # slope is the pump's charge per comparison over phase error, in A
    return ratio * kvco * period**2 * slope / cap


def closed_loop(beta, f_ref, memory=0.0):
    # beta z^-1 / (1 - (1 - beta - memory) z^-1 - memory z^-2)
    return control.tf([beta, 0], [1, -(1 - beta - memory), -memory], 1 / f_ref)


def loop_roots(beta, memory=0.0):
    """Roots of z^2 - (1 - beta - memory) z - memory, the larger in magnitude first."""
    roots = np.roots([1, -(1 - beta - memory), -memory])
    return sorted(roots, key=lambda root: -abs(root))


def magnitude(system, freqs):
    return np.abs(control.frequency_response(system, 2 * np.pi * np.asarray(freqs, dtype=float)).complex.ravel())


def bandwidth(beta, f_ref, memory=0.0):
    """-3 dB point of the closed loop, the first one above DC."""
    if memory == 0.0:
        a = 1 - beta
        cos_w = (1 + a**2 - 2 * beta**2) / (2 * a)
        if not -1 <= cos_w <= 1:
            raise ValueError(f"beta = {beta} has no -3 dB point below the Nyquist frequency")
        return f_ref * np.arccos(cos_w) / (2 * np.pi)
    system = closed_loop(beta, f_ref, memory)
    grid = np.linspace(0, f_ref / 2, 4001)
    below = np.flatnonzero(magnitude(system, grid) < 1 / np.sqrt(2))
    if below.size == 0:
        raise ValueError(f"beta = {beta} with memory {memory} has no -3 dB point below the Nyquist frequency")
    low, high = grid[below[0] - 1], grid[below[0]]
    return float(scipy.optimize.brentq(lambda f: magnitude(system, [f])[0] - 1 / np.sqrt(2), low, high, xtol=1.0))


def jitter_transfer(beta, f_ref, edge=7, ratio=8, memory=0.0):
    """Reference phase to the phase of output edge `edge` after each injection.

    Injection puts the injected edge on the reference edge x[k], less the line's memory m of the error
    e[k] of the ring edge that it replaces, and the line then runs at the period set by the loop, so edge
    i of cycle k sits at x[k] - m e[k] + (i / N) p[k], where p is N times the period deviation and

        e[k] = x[k-1] - m e[k-1] + p[k-1] - x[k].

    The pump moves p by beta times that error, p[k] = p[k-1] - beta e[k], so with
    D(z) = 1 - (1 - beta - m) z^-1 - m z^-2, E/X = -(1 - z^-1)^2 / D, P/X = beta (1 - z^-1) / D and,
    with a = i / N,

        H(z) = 1 + m (1 - z^-1)^2 / D + a beta (1 - z^-1) / D
             = ((1 + m + a beta) z - (1 - beta + m + a beta)) z / (z^2 - (1 - beta - m) z - m).

    H(1) = 1. Without memory, at the Nyquist frequency |H| = 1 + 2 a beta / (2 - beta), which is the
    peaking that the direct path of the injected edge brings.
    """
    a = edge / ratio
    return control.tf([1 + memory + a * beta, -(1 - beta + memory + a * beta), 0],
                      [1, -(1 - beta - memory), -memory], 1 / f_ref)


def step_response(beta, memory, step, cycles):
    """Error at each comparison after a reference phase step of `step`, from rest, less its settled level,
    from the comparison that first sees the step: e[k] = (1 - beta - m) e[k-1] + m e[k-2], driven by -step
    at that comparison and +step at the next."""
    errors = np.zeros(cycles)
    previous = before = 0.0
    for k in range(cycles):
        drive = -step if k == 0 else step if k == 1 else 0.0
        errors[k] = (1 - beta - memory) * previous + memory * before + drive
        before, previous = previous, errors[k]
    return errors


def peaking_db(system, points=4001):
    w = np.linspace(0, np.pi, points)
    response = control.frequency_response(system, w / system.dt)
    return 20 * np.log10(np.max(np.abs(response.complex.ravel())))


def pump_slope(errors, charges, span):
    """Least-squares slope of the charge per comparison against phase error
    within +-span, as a positive gain in A (UP, a positive error, removes charge)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    inside = np.abs(errors) <= span
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two pump points within +-{span * 1e12:.1f} ps")
    slope = np.polyfit(errors[inside], charges[inside], 1)[0]
    return -slope


# parameters of the macro

def geometric_bands(f_mid=3.2e9, mid=16, step=0.04, bands=32):
    # a higher band adds capacitance and slows the ring
    return [f_mid * (1 + step) ** (mid - b) for b in range(bands)]


def linear_pump(current, offset, errors):
    return [current * (offset - e) for e in errors]


PUMP_ERRORS = [e * 1e-12 for e in (-300, -150, -40, -10, -5, -2, -1, 0, 1, 2, 5, 10, 40, 150, 300)]


@dataclasses.dataclass
class MacroParameters:
    ref_hz: float = 400e6
    ratio: int = 8
    band_hz: list = dataclasses.field(default_factory=geometric_bands)
    kvco_hz_per_v: list = dataclasses.field(default_factory=lambda: [2e9] * 32)
    cap_f: float = 1e-12
    pump_error_s: list = dataclasses.field(default_factory=lambda: list(PUMP_ERRORS))
    pump_charge_narrow_c: list = dataclasses.field(
        default_factory=lambda: linear_pump(80e-6, 8e-12, PUMP_ERRORS))
    pump_charge_wide_c: list = dataclasses.field(
        default_factory=lambda: linear_pump(160e-6, 8e-12, PUMP_ERRORS))
    trim_charge_narrow_c: float = 80e-6 * 0.5e-12
    trim_charge_wide_c: float = 160e-6 * 0.5e-12
    trim_mid: int = 32
    residue_s: float = 1e-12
    # the line's memory of the injected edge: the share of a ring edge's lateness that the injection
    # takes away from the edge it puts in its place, and the injected edge's own offset at CK0
    memory: float = 0.0
    line_offset_s: float = 0.0
    arbiter_offset_s: float = 0.0
    arbiter_noise_s: float = 0.3e-12
    select_early_s: float = 90e-12
    select_late_s: float = 90e-12
    outwin_early_s: float = 25e-12
    outwin_late_s: float = 25e-12
    vlo_v: float = 0.25
    vmid_v: float = 0.35
    vhi_v: float = 0.45
    vdd_v: float = 0.70
    preset_tau_s: float = 2.5e-9
    bias_settle_s: float = 80e-9
    seed: int = 1

    def __post_init__(self):
        self.check()

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, list) else [value]
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise ValueError(f"parameter {field.name} holds {item!r}, not a finite number")
        for name in ("ratio", "trim_mid", "seed"):
            if not isinstance(getattr(self, name), int):
                raise ValueError(f"parameter {name} must be an integer")
        if len(self.band_hz) != 32 or len(self.kvco_hz_per_v) != 32:
            raise ValueError("band_hz and kvco_hz_per_v need one value for each of the 32 bands")
        points = len(self.pump_error_s)
        if points < 2 or any(len(getattr(self, n)) != points
                             for n in ("pump_charge_narrow_c", "pump_charge_wide_c")):
            raise ValueError("the pump tables need at least two points, the same number in each mode")
        if np.any(np.diff(self.pump_error_s) <= 0):
            raise ValueError("pump_error_s must increase")
        for name in ("ref_hz", "cap_f", "preset_tau_s", "bias_settle_s", "select_early_s",
                     "select_late_s", "outwin_early_s", "outwin_late_s"):
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive")
        if self.arbiter_noise_s < 0:
            raise ValueError("parameter arbiter_noise_s must not be negative")
        if not -1 < self.memory < 1:
            raise ValueError(f"the line's memory of {self.memory} lies outside -1 to 1")
        if min(self.band_hz) <= 0:
            raise ValueError("every band frequency must be positive")
        if not 0 < self.vlo_v < self.vmid_v < self.vhi_v < self.vdd_v:
            raise ValueError("the window must satisfy 0 < VLO < VMID < VHI < VDD")

    def line_period(self):
        return 1 / (self.ratio * self.ref_hz)

    def pump_charge(self, error, wide):
        table = self.pump_charge_wide_c if wide else self.pump_charge_narrow_c
        return extrapolate(error, self.pump_error_s, table)

    def pump_gain(self, wide, span=5e-12):
        table = self.pump_charge_wide_c if wide else self.pump_charge_narrow_c
        return pump_slope(self.pump_error_s, table, span)

    def beta(self, band, wide, span=5e-12):
        return loop_gain_from_slope(self.kvco_hz_per_v[band], self.pump_gain(wide, span),
                                    self.cap_f, self.line_period(), self.ratio)

    def untrimmed_offset(self, wide):
        # static error seen by the PFD at mid trim code, from the zero-error charge
        return self.pump_charge(0.0, wide) / self.pump_gain(wide)

    def trim_step(self, wide):
        charge = self.trim_charge_wide_c if wide else self.trim_charge_narrow_c
        return charge / self.pump_gain(wide)


def extrapolate(x, xs, ys):
    # linear inside the table, its end slopes beyond it
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


def save_parameters(params, path):
    pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")


def load_parameters(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path} does not hold an object of parameters")
    names = {field.name for field in dataclasses.fields(MacroParameters)}
    missing = sorted(names - data.keys())
    unknown = sorted(data.keys() - names)
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
    return MacroParameters(**data)


def mode_figures(params, band):
    """beta, bandwidth and peaking of both modes and the jitter transfer peaking at one band."""
    figures = {}
    memory = params.memory
    for mode, wide in (("narrow", False), ("wide", True)):
        beta = params.beta(band, wide)
        figures[f"beta_{mode}"] = beta
        figures[f"bw_{mode}_hz"] = bandwidth(beta, params.ref_hz, memory)
        figures[f"peaking_{mode}_db"] = peaking_db(closed_loop(beta, params.ref_hz, memory))
    figures["jtf_peaking_db"] = peaking_db(jitter_transfer(figures["beta_narrow"], params.ref_hz, memory=memory))
    return figures


# the macro, one reference cycle a step

@dataclasses.dataclass
class MacroOutputs:
    divph: int
    early: int
    outwin: int
    vclo: int
    vchi: int
    vctrl: float
    phase_error_s: float
    line_hz: float
    injected: bool


class Macro:
    """The analog macro seen from the logic, stepped once a reference cycle.

    The ring phase is counted in line periods since the last window edge of
    div8 (the recirculated edge that FBEN passes). At each reference edge the
    nearest window edge gives the phase error, positive when the recirculated
    edge is late. Inside the select window the reference edge is injected and
    the phase restarts from it. Outside it the ring runs on uninjected, and
    the tri-state PFD still compares every reference edge with every window
    edge. The PFD and arbiter see the feedback residue_s later than CK0.
    An injected edge starts the ring memory times the error ahead of the
    reference edge, so the loop follows
    e[k+1] = (1 - beta - memory) e[k] + memory e[k-1].

    Each flop of the PFD falls with its own input, so UP lasts at most REFI's
    high time (half a reference period) and DN at most FBI's (half a line
    period). A window edge that leads the reference edge by more than FBI's
    high time gives that short DN and then an UP until REFI falls. A
    reference edge that finds FBEN low, under ALIGN and at the release edge
    after it, sets UP for REFI's whole high time. Such a pulse runs on after
    the edge, so it is charged at the levels the logic sets at that edge,
    those of the next step.
    """

    def __init__(self, params, vctrl=None, divider_phase=None):
        self.p = params
        self.ref_hz = params.ref_hz
        self.freq_scale = 1.0
        self.leak_a = 0.0
        self.reference_delay_s = 0.0
        self.vctrl = params.vmid_v if vctrl is None else vctrl
        self.rng = np.random.default_rng(params.seed)
        self.phase = self.rng.uniform(0, 8) if divider_phase is None else divider_phase % 8
        self.parked = False
        self.lookahead = False
        self.bias_time = 0.0
        self.now = 0.0
        self.up_since = None
        self.dn_since = None
        self.fb_high_s = 0.5 * params.line_period()
        self.unwindowed = False

    def line_hz(self, band):
        f = self.freq_scale * self.p.band_hz[band] - self.p.kvco_hz_per_v[band] * (self.vctrl - self.p.vmid_v)
        return max(f, 0.05 * self.p.band_hz[band])

    def nearest_error(self, phase, f):
        wrapped = (phase + 4) % 8 - 4
        return -wrapped / f

    def step(self, band, trim, wide, pump_en, preset, inj_en, align, bias_en):
        p = self.p

        # a reference phase step lengthens one period
        period = 1 / self.ref_hz + self.reference_delay_s
        self.reference_delay_s = 0.0
        start = self.now
        end = start + period
        f = self.line_hz(band)
        self.fb_high_s = 0.5 / f

        # bias current ramps after enable
        self.bias_time = self.bias_time + period if bias_en else 0.0
        tau = p.bias_settle_s / math.log(100)
        scale = 1 - math.exp(-self.bias_time / tau)
        active = bool(pump_en) and scale > 0
        charge = 0.0
        compared = False
        injected = False
        error = 0.0

        # UP set at the last reference edge with FBEN low, until REFI falls
        if self.unwindowed:
            self.unwindowed = False
            if active:
                charge += p.pump_charge(self.ref_high_s(), wide)

        if align:
            # ring and divider parked on REF, FBEN low
            self.parked = True
            self.phase = 0.0
            self.clear_pfd()
            self.unwindowed = True
        elif self.parked:
            # the ring waits for this reference edge, which is the first injection, and div8's first window
            # comes a cycle later
            self.parked = False
            self.phase = 0.0
            self.clear_pfd()
            injected = bool(inj_en)
            self.unwindowed = True
        else:
            # window edges during this reference period
            # an injected edge that lands after the reference edge leaves a phase just below zero, and is
            # no window edge of its own
            first = max(math.floor(self.phase / 8) + 1, 1)
            last = math.floor((self.phase + f * period) / 8)
            times = [start + (8 * m - self.phase) / f for m in range(first, last + 1)]
            if self.lookahead and times:
                times = times[1:]
            self.lookahead = False
            for t in times:
                charge += self.feedback_edge(t + p.residue_s, wide, active)

            # reference edge, then the window edge nearest to it
            self.phase = (self.phase + f * period) % 8
            error = self.nearest_error(self.phase, f)
            charge += self.reference_edge(end, wide, active)
            if error > 0 and self.up_since == end:
                charge += self.feedback_edge(end + error + p.residue_s, wide, active)
                self.lookahead = True
            compared = True

            # the injected edge comes earlier by the memory's share of the lateness of the edge it replaces
            if inj_en and -p.select_late_s <= error <= p.select_early_s:
                injected = True
                self.phase = p.memory * error * f
                self.lookahead = False

        # trim, leakage, preset
        if compared and active:
            code_charge = p.trim_charge_wide_c if wide else p.trim_charge_narrow_c
            charge -= (trim - p.trim_mid) * code_charge
        self.vctrl += (scale * charge + self.leak_a * period) / p.cap_f
        if preset:
            self.vctrl = p.vmid_v + (self.vctrl - p.vmid_v) * math.exp(-period / p.preset_tau_s)
        self.vctrl = min(max(self.vctrl, 0.0), p.vdd_v)

        # detector outputs of this comparison
        early = outwin = 0
        if compared:
            seen = error + p.residue_s
            noise = p.arbiter_noise_s * self.rng.standard_normal()
            early = int(seen + p.arbiter_offset_s + noise > 0)
            outwin = int(seen > p.outwin_early_s or seen < -p.outwin_late_s)

        self.now = end
        return MacroOutputs(
            divph=JOHNSON[int(self.phase) % 8],
            early=early,
            outwin=outwin,
            vclo=int(self.vctrl < p.vlo_v),
            vchi=int(self.vctrl > p.vhi_v),
            vctrl=self.vctrl,
            phase_error_s=error,
            line_hz=f,
            injected=injected,
        )

    # tri-state PFD: REF sets UP, a window edge sets DN, both reset it, and each falls with its own input

    def ref_high_s(self):
        return 0.5 / self.ref_hz

    def clear_pfd(self):
        self.up_since = None
        self.dn_since = None
        self.lookahead = False

    def expired(self, t, wide, active):
        """Charge of a pulse whose input fell before t without the other input resetting it."""
        if self.up_since is not None and t - self.up_since > self.ref_high_s():
            return self.close_pulse(self.ref_high_s(), wide, active)
        if self.dn_since is not None and t - self.dn_since > self.fb_high_s:
            return self.close_pulse(-self.fb_high_s, wide, active)
        return 0.0

    def reference_edge(self, t, wide, active):
        charge = self.expired(t, wide, active)
        if self.dn_since is not None:
            return charge + self.close_pulse(self.dn_since - t, wide, active)
        if self.up_since is None:
            self.up_since = t
        return charge

    def feedback_edge(self, t, wide, active):
        charge = self.expired(t, wide, active)
        if self.up_since is not None:
            return charge + self.close_pulse(t - self.up_since, wide, active)
        if self.dn_since is None:
            self.dn_since = t
        return charge

    def close_pulse(self, width, wide, active):
        self.up_since = None
        self.dn_since = None
        return self.p.pump_charge(width, wide) if active else 0.0
