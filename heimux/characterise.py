import dataclasses
import pathlib
import re

import numpy as np

from . import decks, model

BANDS = 32
# block decks the model is fitted from, run at the corner through its own header and cells
DECKS = {
    "line": "benches/line.sp",
    "cpump": "benches/cpump.sp",
    "div8": "benches/div8.sp",
    "phsampler": "benches/phsampler.sp",
    "injmux": "benches/injmux.sp",
    "bias": "benches/bias.sp",
}
PUMP_WINDOWS_PS = (1, 2, 5, 10, 40, 90, 150)
# decks of DECKS whose own rows are judged from the model bench's run of them, printed under the deck's name:
# the same deck at the same corner would otherwise run a second time, in the deck's own bench, for the same figures
ROW_DECKS = ("cpump", "phsampler", "bias", "injmux")


# parts of a deck that the model does not read, left out of its copy
OVERRIDES = {"div8": {"windows_only": 1}}


def run_deck(env, name, root, nice=None):
    """One block deck at the corner: {figure: value}."""
    text = decks.compose(root / DECKS[name], env["header"], env["netlist"], root, OVERRIDES.get(name))
    return decks.run(env["dir"] / "blocks" / name, text, nice)


def run_decks(env, pool, root):
    """Each block deck at the corner, side by side; {deck: {figure: value}}."""
    return dict(zip(DECKS, pool.map(lambda name: run_deck(env, name, root), DECKS)))


def band_curves(line):
    """Line frequency in Hz against VCTRL for every band: (voltages, [32 x 3] frequencies)."""
    volts = np.array(decks.require(line, ["vlo_v", "vmid_v", "vhi_v"], "line"))
    table = []
    for band in range(BANDS):
        names = [f"band_{band:02d}_lo_ghz", f"band_{band:02d}_ghz", f"band_{band:02d}_hi_ghz"]
        table.append(decks.require(line, names, "line"))
    return volts, np.array(table) * 1e9


def lock_point(volts, freqs, target):
    """VCTRL of target on one band's curve and the gain there (positive, the line slows as VCTRL rises),
    or None where the band does not reach target inside the window."""
    if not freqs.min() <= target <= freqs.max():
        return None
    # a parabola through the three points
    coefficients = np.polyfit(volts, freqs, 2)
    roots = np.roots(coefficients - np.array([0, 0, target]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and volts[0] - 1e-9 <= r.real <= volts[-1] + 1e-9]
    if len(inside) != 1:
        return None
    vctrl = inside[0]
    gain = -np.polyval(np.polyder(coefficients), vctrl)
    if gain <= 0:
        return None
    return vctrl, gain


def lock_band_curve(line):
    """The line bench's five points of its lock band, at VLO, the quarters of the window and VHI:
    (band, voltages, frequencies in Hz)."""
    band = decks.require(line, ["lock_band"], "line")[0]
    vlo, vmid, vhi = decks.require(line, ["vlo_v", "vmid_v", "vhi_v"], "line")
    freqs = decks.require(line, [f"lock_q{k}_ghz" for k in range(5)], "line")
    quarter = (vhi - vlo) / 4
    return int(band), np.array([vlo, vlo + quarter, vmid, vhi - quarter, vhi]), np.array(freqs) * 1e9


def line_gain(volts, freqs, vctrl):
    """The line's gain on one band's curve at vctrl, in Hz/V, positive as the line slows while VCTRL rises:
    the slope of a parabola through three points (VLO, VMID, VHI), or of a cubic through five."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.shape not in ((3,), (5,)) or freqs.shape != volts.shape or not np.all(np.isfinite(freqs)):
        raise ValueError("a band's curve needs three or five finite frequencies across the window")
    if not np.all(np.diff(volts) > 0):
        raise ValueError("a band's curve needs its voltages in rising order")
    if not volts[0] <= vctrl <= volts[-1]:
        raise ValueError(f"VCTRL of {vctrl:.4f} V lies outside the band's curve, {volts[0]:.4f} to {volts[-1]:.4f} V")
    gain = -np.polyval(np.polyder(np.polyfit(volts, freqs, 2 if volts.size == 3 else 3)), vctrl)
    if gain <= 0:
        raise ValueError(f"the band's frequency does not fall as VCTRL rises at {vctrl:.4f} V")
    return float(gain)


def pump_table(cpump, wide):
    """(phase errors, charges into VCTRL) of one reference cycle in one mode, errors increasing.

    The deck prints the charge each comparison draws out of VCTRL above the cycle's idle charge, so
    the charge into VCTRL over a whole cycle is minus the sum of the two. A positive error is a
    reference edge ahead of the feedback edge (UP), which draws charge out of VCTRL."""
    mode = "2x" if wide else "1x"
    zero, idle = decks.require(cpump, [f"q0_{mode}_fc", f"q_idle_{mode}_fc"], "cpump")
    errors, drawn = [0.0], [zero]
    for window in PUMP_WINDOWS_PS:
        up, down = decks.require(cpump, [f"q_up_{mode}_{window}ps_fc", f"q_dn_{mode}_{window}ps_fc"], "cpump")
        errors += [window, -window]
        drawn += [up, down]
    order = np.argsort(errors)
    return [errors[k] * 1e-12 for k in order], [-(drawn[k] + idle) * 1e-15 for k in order]


FILTER_CAP = re.compile(r"^\s*c\w*\s+\S+\s+\S+\s+\{\s*([0-9.]+(?:e-?[0-9]+)?)\s*([fpn]?)\s*\*\s*cfac\s*\}\s*$",
                        re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def filter_cap(netlist_text, cfac):
    """Capacitance of the loop filter, read from the lfilt subcircuit of the corner's netlist."""
    inside, total, found = False, 0.0, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lfilt"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0].lower().startswith("c"):
            match = FILTER_CAP.match(line)
            if not match:
                raise decks.DeckError(f"lfilt: capacitor line not read: {line.strip()}")
            total += float(match.group(1)) * SCALE[match.group(2).lower()] * cfac
            found += 1
    if not found:
        raise decks.DeckError("the netlist has no capacitor in subcircuit lfilt")
    return total


def slowest(times, name):
    """The longest of a block's times, once every one of them is a positive number."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise decks.DeckError(f"{name}: {', '.join(str(t) for t in times) or 'none'} is not a set of positive times")
    return float(times.max())


def fit(figures, env):
    """MacroParameters of the corner from the block decks' figures."""
    line, cpump, div8 = figures["line"], figures["cpump"], figures["div8"]
    sampler, mux, bias = figures["phsampler"], figures["injmux"], figures["bias"]
    volts, freqs = band_curves(line)
    target = model.MacroParameters.ref_hz * model.MacroParameters.ratio

    # gain of each band at its own 3.2 GHz point, or across the window where it has none
    gains = []
    for band in range(BANDS):
        point = lock_point(volts, freqs[band], target)
        gains.append(point[1] if point else (freqs[band, 0] - freqs[band, 2]) / (volts[2] - volts[0]))

    errors, narrow = pump_table(cpump, wide=False)
    _, wide = pump_table(cpump, wide=True)
    trim_narrow, trim_wide = decks.require(cpump, ["q_trim_1x_fc", "q_trim_2x_fc"], "cpump")
    added = decks.require(cpump, ["vctrl_cap_ff"], "cpump")[0] * 1e-15
    preset = decks.require(cpump, ["preset_tau_up_ns", "preset_tau_down_ns"], "cpump")
    vlo, vmid, vhi, settle = decks.require(bias, ["vlo_v", "vmid_v", "vhi_v", "settle_ns"], "bias")
    early, late = decks.require(div8, ["window_early_ps", "window_late_ps"], "div8")
    out_early, out_late, arbiter, noise = decks.require(
        sampler, ["outwin_early_ps", "outwin_late_ps", "early_offset_ps", "arbiter_noise_ps"], "phsampler")
    injection = decks.require(mux, ["injection_offset_ps"], "injmux")[0]
    memory = figures["memory"]

    return model.MacroParameters(
        band_hz=[float(f) for f in freqs[:, 1]],
        kvco_hz_per_v=[float(g) for g in gains],
        cap_f=filter_cap(pathlib.Path(env["netlist"]).read_text(), env["cfac"]) + added,
        pump_error_s=errors,
        pump_charge_narrow_c=narrow,
        pump_charge_wide_c=wide,
        trim_charge_narrow_c=trim_narrow * 1e-15,
        trim_charge_wide_c=trim_wide * 1e-15,
        residue_s=injection * 1e-12,
        memory=float(memory["gamma"]),
        line_offset_s=float(memory["line_offset_s"]),
        arbiter_offset_s=arbiter * 1e-12,
        arbiter_noise_s=noise * 1e-12,
        select_early_s=early * 1e-12,
        select_late_s=late * 1e-12,
        outwin_early_s=out_early * 1e-12,
        outwin_late_s=out_late * 1e-12,
        vlo_v=vlo,
        vmid_v=vmid,
        vhi_v=vhi,
        vdd_v=env["vdd"],
        bias_settle_s=settle * 1e-9,
        preset_tau_s=slowest(preset, "preset time constant") * 1e-9,
    )


def lock_bands(figures):
    """Every band that reaches 3.2 GHz inside the window: [(band, vctrl, gain)]."""
    volts, freqs = band_curves(figures["line"])
    target = model.MacroParameters.ref_hz * model.MacroParameters.ratio
    found = []
    for band in range(BANDS):
        point = lock_point(volts, freqs[band], target)
        if point:
            found.append((band, *point))
    if not found:
        raise decks.DeckError("no band reaches 3.2 GHz inside the window")
    return found


def balance_point(params, wide, trim):
    """Phase error at the PFD at which the pump's charge per comparison, trim included, is zero."""
    code_charge = params.trim_charge_wide_c if wide else params.trim_charge_narrow_c
    offset = (trim - params.trim_mid) * code_charge
    errors = np.asarray(params.pump_error_s)
    table = np.asarray(params.pump_charge_wide_c if wide else params.pump_charge_narrow_c) - offset
    if np.any(np.diff(table) > 0):
        raise ValueError("the pump's charge does not fall steadily as the reference leads")
    if not table[-1] <= 0 <= table[0]:
        raise ValueError(f"the pump's charge does not cross zero between {errors[0] * 1e12:.0f} and "
                         f"{errors[-1] * 1e12:.0f} ps")
    return float(np.interp(0.0, table[::-1], errors[::-1]))


def local_beta(params, kvco, wide, low, high):
    """beta = N Kvco T^2 S / C, with S the pump's secant slope between two phase errors at the PFD (the
    span that a step response runs through, not the slope about zero) and kvco the line's gain where the
    loop sits."""
    if not high > low:
        raise ValueError(f"empty span of phase error, {low * 1e12:.3f} to {high * 1e12:.3f} ps")
    if not kvco > 0:
        raise ValueError(f"a line gain of {kvco:.4g} Hz/V does not slow the line as VCTRL rises")
    slope = -(params.pump_charge(high, wide) - params.pump_charge(low, wide)) / (high - low)
    return model.loop_gain_from_slope(kvco, slope, params.cap_f, params.line_period(), params.ratio)


def with_values(params, **changes):
    return dataclasses.replace(params, **changes)
