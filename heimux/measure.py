import numpy as np


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"signal is not finite at {t[~np.isfinite(v)][0]:.6e} s")

    # a sample exactly on the level counts once, as the end of its edge
    above = v - level
    if edge == "rise":
        hits = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    else:
        hits = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))

    fraction = above[hits] / (above[hits] - above[hits + 1])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def pulses(t, v, level):
    """Start and width of each stretch of v above level, between its interpolated crossings. A stretch
    still high at the end of the record ends there, and one already high at its start is left out."""
    t = np.asarray(t, dtype=float)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    ends = np.append(falls, t[-1])
    stops = ends[np.searchsorted(ends, rises, side="right")]
    return rises, stops - rises


def nearest_index(edges, times):
    """Index of the edge nearest each of times."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size == 0:
        raise ValueError("no edge to take the nearest of")
    if edges.size == 1:
        return np.zeros(times.size, dtype=int)
    index = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    return np.where(times - before <= after - times, index - 1, index)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} edge(s), at least 2 are needed for a period")
    return np.diff(edges)


def injection_edges(ck_edges, ref_edges, latency, ratio=8):
    """Indices of the reference edges that have a whole cycle on record, and
    of the CK0 edge each one causes.

    The caused edge is the first CK0 edge at or after tr + latency, so pass
    the measured latency less a few ps of margin for jitter. The edge must
    come within half a CK0 period of that time, and consecutive caused edges
    must be ratio CK0 periods apart.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    period = np.median(periods(ck_edges))

    # first edge at or after each target
    target = ref_edges + latency
    caused = np.searchsorted(ck_edges, target, side="left")

    # whole cycles only
    keep = (caused >= ratio) & (caused < ck_edges.size)
    ref_index = np.flatnonzero(keep)
    caused = caused[keep]
    if ref_index.size == 0:
        raise ValueError("no reference cycle has all of its CK0 periods on record")

    late = ck_edges[caused] - target[ref_index]
    if np.any(late >= period / 2):
        k = int(np.argmax(late >= period / 2))
        raise ValueError(
            f"reference edge at {ref_edges[ref_index[k]]:.6e} s: the next CK0 edge "
            f"comes {late[k] * 1e12:.1f} ps after the latency, more than half a "
            "period (latency too long, or no injection)"
        )
    gaps = np.diff(caused)
    if np.any(gaps != ratio):
        k = int(np.argmax(gaps != ratio))
        raise ValueError(
            f"reference edge at {ref_edges[ref_index[k + 1]]:.6e} s: {gaps[k]} CK0 "
            f"periods since the previous injection, expected {ratio}"
        )

    return ref_index, caused


def injected_periods(ck_edges, ref_edges, latency, ratio=8):
    """Per reference cycle, the CK0 period that holds the injected edge and
    the mean of the other ratio - 1 periods of that cycle.

    latency is the delay from a reference edge to the CK0 edge it causes. The
    other periods are those since the previous injection, so their mean is the
    period the ring ran at while the edge now replaced was recirculating.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    _, caused = injection_edges(ck_edges, ref_edges, latency, ratio)
    span = periods(ck_edges)

    # period k of span ends at edge k + 1
    injected = span[caused - 1]
    others = np.array([span[j - ratio : j - 1].mean() for j in caused])
    return injected, others


def phase_errors(ck_edges, ref_edges, latency, ratio=8):
    """Per-cycle phase error in seconds, positive when the reference edge is early."""
    injected, others = injected_periods(ck_edges, ref_edges, latency, ratio)
    return others - injected


def static_phase_error(errors, last=16):
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise ValueError(
            f"{errors.size} cycles of phase error, the static error needs {last}"
        )
    return errors[-last:].mean()


def fit_beta(errors):
    """Fit e[k+1] - e_inf = (1 - beta)(e[k] - e_inf) over a settling segment.

    Returns (beta, e_inf).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4:
        raise ValueError(f"{errors.size} cycles to fit beta, at least 4 are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors to fit beta are not all finite")

    # regress e[k+1] on e[k]
    now, following = errors[:-1], errors[1:]
    design = np.column_stack([now, np.ones_like(now)])
    (slope, intercept), *_ = np.linalg.lstsq(design, following, rcond=None)
    residual = np.sqrt(np.mean((following - design @ (slope, intercept)) ** 2))

    # pure noise spans about 5 residuals over a run, so ask for twice that
    step = np.ptp(errors)
    if step == 0 or step < 10 * residual:
        raise ValueError(
            f"phase step of {step * 1e12:.3g} ps is too small to fit beta against "
            f"a residual of {residual * 1e12:.3g} ps"
        )
    beta = 1 - slope
    if not 0 < beta < 2:
        raise ValueError(f"fitted beta of {beta:.4g} does not settle")
    return beta, intercept / beta


def fit_beta_vctrl(leads, steps, gain):
    """Fit the loop gain from the control voltage: each comparison moves VCTRL by steps[k], which moves
    the next cycle's feedback edge by gain * steps[k] (gain: N T^2 Kvco, seconds per volt), and the loop
    corrects beta of the error the comparison saw: gain * steps[k] = -beta (leads[k] - e_inf).

    leads[k] is the error at comparison k, positive when the reference edge is early. Returns (beta, e_inf).
    """
    leads = np.asarray(leads, dtype=float)
    moves = gain * np.asarray(steps, dtype=float)
    if leads.shape != moves.shape:
        raise ValueError(f"{leads.size} errors against {moves.size} control steps")
    if leads.size < 4:
        raise ValueError(f"{leads.size} comparisons to fit beta, at least 4 are needed")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(moves))):
        raise ValueError("errors or control steps to fit beta are not all finite")
    design = np.column_stack([leads, np.ones_like(leads)])
    (slope, intercept), *_ = np.linalg.lstsq(design, moves, rcond=None)
    residual = np.sqrt(np.mean((moves - design @ (slope, intercept)) ** 2))
    # the errors must span several times the scatter of the moves they explain
    span = np.ptp(leads) * abs(slope)
    if span == 0 or span < 10 * residual:
        raise ValueError(f"errors spanning {np.ptp(leads) * 1e12:.3g} ps are too narrow to fit beta against "
                         f"a residual of {residual * 1e12:.3g} ps")
    beta = -slope
    if not 0 < beta < 2:
        raise ValueError(f"fitted beta of {beta:.4g} does not settle")
    return beta, intercept / beta


def settled_error(errors, beta):
    """The level the per-cycle errors settle to, with the loop gain known: least squares of
    e[k] = e_inf + a (1 - beta)^k over the segment. Returns (e_inf, a, rms residual)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4:
        raise ValueError(f"{errors.size} cycles to fit the settled error, at least 4 are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors to fit the settled error are not all finite")
    if not 0 < beta < 2:
        raise ValueError(f"a loop gain of {beta:.4g} does not settle")
    design = np.column_stack([np.ones_like(errors), (1 - beta) ** np.arange(errors.size)])
    (settled, amplitude), *_ = np.linalg.lstsq(design, errors, rcond=None)
    residual = np.sqrt(np.mean((errors - design @ (settled, amplitude)) ** 2))
    return settled, amplitude, residual


def settled_level(errors, beta):
    """The level that the per-cycle errors settle to under the loop's own dynamics, beta known.

    The segment starts at the comparison that first sees a phase step, and from its third cycle on the
    errors follow e[k] = (1 - beta - gamma) e[k-1] + gamma e[k-2] + beta level, gamma being the line's
    memory of the injected edge. Least squares of e[k] - (1 - beta) e[k-1] = gamma (e[k-2] - e[k-1])
    + beta level gives gamma and the level. Returns (level, gamma, rms residual)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 6:
        raise ValueError(f"{errors.size} cycles to fit the settled level, at least 6 are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors to fit the settled level are not all finite")
    if not 0 < beta < 2:
        raise ValueError(f"a loop gain of {beta:.4g} does not settle")
    target = errors[2:] - (1 - beta) * errors[1:-1]
    swing = errors[:-2] - errors[1:-1]
    if np.ptp(swing) == 0:
        raise ValueError("the errors hold no step to fit the settled level against")
    design = np.column_stack([swing, np.full(swing.size, beta)])
    (gamma, level), *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = np.sqrt(np.mean((target - design @ (gamma, level)) ** 2))
    return level, gamma, residual


def trajectory(errors, beta, gamma, level):
    """The errors that the dynamics of settled_level give from the segment's first two cycles on."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise ValueError("a trajectory needs the segment's first two cycles")
    found = list(errors[:2])
    for _ in range(errors.size - 2):
        found.append((1 - beta - gamma) * found[-1] + gamma * found[-2] + beta * level)
    return np.array(found)


def settling_checks(errors, beta, gamma, level, count=6, limit=0.3e-12):
    """Whether the last count cycles sit where the dynamics put them: their mean and their drift (last
    pair less first pair) against those of the trajectory from the same start. A run that the dynamics
    describe passes however far its own decay still has to go, and one whose last cycles drift or sit
    elsewhere fails. Returns the checks and the four figures in seconds."""
    mean, drift = last_cycles(errors, count)
    expected_mean, expected_drift = last_cycles(trajectory(errors, beta, gamma, level), count)
    checks = {"last cycles on the settled level": abs(mean - expected_mean) <= limit,
              "last cycles without drift": abs(drift - expected_drift) <= limit}
    return checks, {"mean": mean, "drift": drift, "expected_mean": expected_mean, "expected_drift": expected_drift}


def last_cycles(errors, count=6):
    """Mean of the last count cycles, an even number so that an alternation cancels, and their drift: the
    mean of the last pair less that of the first pair of them."""
    errors = np.asarray(errors, dtype=float)
    if count < 4 or count % 2:
        raise ValueError(f"{count} last cycles, an even number of at least 4 is needed")
    if errors.size < count:
        raise ValueError(f"{errors.size} cycles of phase error, the last {count} are needed")
    if not np.all(np.isfinite(errors[-count:])):
        raise ValueError("the last cycles' phase errors are not all finite")
    pairs = errors[-count:].reshape(-1, 2).mean(axis=1)
    return float(np.mean(errors[-count:])), float(pairs[-1] - pairs[0])


def supply_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power drawn from a supply between two times, in watts.

    ngspice reports the current of a source that delivers power as negative.
    """
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)
    if t.shape != i_supply.shape or t.size < 2:
        raise ValueError(f"time and current differ in shape: {t.shape} and {i_supply.shape}")
    if not t_start < t_stop:
        raise ValueError(f"empty power window from {t_start:.6e} to {t_stop:.6e} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"power window {t_start:.6e} to {t_stop:.6e} s lies outside the record "
            f"({t[0]:.6e} to {t[-1]:.6e} s)"
        )

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    current = np.interp(times, t, i_supply)
    if not np.all(np.isfinite(current)):
        raise ValueError("supply current is not finite inside the power window")
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    return -vdd * charge / (t_stop - t_start)


def recorded_window(t, t_start, t_stop, least=0.95):
    """The window t_start to t_stop cut to the times a record holds.

    ngspice writes the last time point rounded, so a record can end a fraction of a picosecond before
    the stop time it was given. A window that loses more than 1 - least of its length is an error.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("the record has no usable time axis")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the record's time does not rise steadily")
    if not t_start < t_stop:
        raise ValueError(f"empty window from {t_start:.6e} to {t_stop:.6e} s")
    start, stop = max(t_start, t[0]), min(t_stop, t[-1])
    if stop - start < least * (t_stop - t_start):
        raise ValueError(f"the record ({t[0]:.6e} to {t[-1]:.6e} s) holds under {100 * least:.0f}% of the "
                         f"window {t_start:.6e} to {t_stop:.6e} s")
    return start, stop


def loop_beta(kvco, icp, cap, period, ratio=8):
    return ratio * kvco * period**2 * icp / cap


def bandwidth(beta, f_ref):
    # -3 dB point of beta z^-1 / (1 - (1 - beta) z^-1)
    if not 0 < beta <= 2 * np.sqrt(2) - 2:
        raise ValueError(f"beta of {beta:.4g} has no -3 dB point below f_ref / 2")
    a = 1 - beta
    cos_w = (1 + a**2 - 2 * beta**2) / (2 * a)
    cos_w = max(cos_w, -1.0)
    return f_ref * np.arccos(cos_w) / (2 * np.pi)


def quadrature_spacing_error(phase_edges):
    """Worst deviation of the intervals CK0->CK90->CK180->CK270->CK0 from a quarter period.

    phase_edges holds the rising edges of the four phases in order. Each CK0 edge that has a
    following edge of every later phase and a next CK0 edge is used.
    """
    if len(phase_edges) != 4:
        raise ValueError(f"{len(phase_edges)} phases given, quadrature needs 4")
    ck0 = np.asarray(phase_edges[0], dtype=float)
    if ck0.size < 2:
        raise ValueError("fewer than 2 CK0 edges, no period to divide")
    worst = 0.0
    used = 0
    for start, stop in zip(ck0[:-1], ck0[1:]):
        times = [start]
        for edges in phase_edges[1:]:
            edges = np.asarray(edges, dtype=float)
            later = edges[(edges > times[-1]) & (edges < stop)]
            if later.size == 0:
                break
            times.append(later[0])
        else:
            quarter = (stop - start) / 4
            intervals = np.diff(times + [stop])
            worst = max(worst, np.max(np.abs(intervals - quarter)))
            used += 1
    if used == 0:
        raise ValueError("no CK0 period holds one edge of each later phase in order")
    return worst


def lock_checks(errors, ck_edges, f_target, vctrl, window, phase_limit=20e-12, wander_limit=3e-12,
                frequency_tolerance=1e-3):
    """The four conditions of a held lock over the last cycles of a run.

    errors are the per-cycle phase errors of those cycles, ck_edges the CK0 rising edges over
    the same span, vctrl the control voltage at the end and window its (low, high) limits.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise ValueError(f"{errors.size} cycles of phase error, a held lock needs at least 2")
    frequency = 1 / np.mean(periods(ck_edges))
    low, high = window
    return {
        "frequency": abs(frequency / f_target - 1) < frequency_tolerance,
        "phase": abs(np.mean(errors)) < phase_limit,
        "wander": np.ptp(errors) < wander_limit,
        "window": low <= vctrl <= high,
    }, frequency


def logic_levels(t, v, times, vdd):
    """Logic level of a signal at each sample time; a level within 20% of mid rail is undecided and fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.6e} to {times.max():.6e} s lie outside the record "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")
    values = np.interp(times, t, v)
    undecided = np.abs(values - vdd / 2) < 0.2 * vdd
    if np.any(undecided):
        k = int(np.argmax(undecided))
        raise ValueError(f"level {values[k]:.3f} V at {times[k]:.6e} s is neither high nor low")
    return values > vdd / 2


def nearest_leads(first, second, limit=None):
    """For each edge of first, how far it leads the nearest edge of second (positive when first is early).

    limit (default: half the median spacing of second) bounds the distance; an edge of first with no
    edge of second that near fails, because it was not compared with anything.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size < 2:
        raise ValueError(f"{first.size} and {second.size} edges, at least 1 and 2 are needed")
    if limit is None:
        limit = np.median(np.diff(second)) / 2
    leads = second[nearest_index(second, first)] - first
    far = np.abs(leads) > limit
    if np.any(far):
        k = int(np.argmax(far))
        raise ValueError(f"edge at {first[k]:.6e} s has no partner within {limit * 1e12:.1f} ps")
    return leads
