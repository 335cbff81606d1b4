import io

import matplotlib
import numpy as np
import PIL.Image

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
STATE_NAMES = ["reset", "search", "align", "acquire", "locked", "trim", "track", "fail"]


def save(figure, path):
    # a palette of 64 colours keeps the tuning curves of three corners under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = PIL.Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def tuning(curves, path):
    """curves: {corner: (points, (vlo, vhi))}, points as rows of band, VCTRL in V and frequency in GHz."""
    figure, axes = plt.subplots(1, len(curves), figsize=(8.0, 3.4), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, (corner, (points, window)) in zip(axes[0], curves.items()):
        for edge, name in zip(window, ("VLO", "VHI")):
            axis.axvline(edge, color="0.5", linewidth=0.7)
            axis.annotate(name, (edge, 0.0), xycoords=("data", "axes fraction"), xytext=(2, 3),
                          textcoords="offset points", fontsize=6, color="0.3")
        span = window[1] - window[0]
        axis.set_xlim(window[0] - 0.08 * span, window[1] + 0.08 * span)
        bands = np.unique(points[:, 0]).astype(int)
        for band in bands:
            chosen = points[points[:, 0] == band]
            chosen = chosen[np.argsort(chosen[:, 1])]
            axis.plot(chosen[:, 1], chosen[:, 2], color=colours(band / 31), linewidth=0.9)
        for level in (2.4, 4.0):
            axis.axhline(level, color="0.3", linestyle="--", linewidth=0.7)
        axis.axhline(3.2, color="0.3", linestyle=":", linewidth=0.7)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def lock_model(trace, path):
    """trace: {column: array} of the nominal cold start, one entry a reference cycle."""
    time_us = trace["cycle"] * 2.5e-3
    figure, (states, upper, lower) = plt.subplots(3, 1, figsize=(7.0, 4.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [1.2, 1, 1]})
    states.step(time_us, trace["state"], where="post", color="0.3", linewidth=1.0)
    shown = sorted({int(state) for state in trace["state"]})
    states.set_yticks(shown)
    states.set_yticklabels([STATE_NAMES[state] if 0 <= state < len(STATE_NAMES) else str(state) for state in shown])
    states.set_ylim(min(shown) - 0.5, max(shown) + 0.5)

    upper.plot(time_us, trace["vctrl"], color="C0", linewidth=1.0)
    upper.set_ylabel("VCTRL (V)", fontsize=8)

    # the phase error has a meaning only once the reference is injected
    injected = trace["injected"] > 0
    lower.plot(time_us[injected], trace["error_ps"][injected], ".", color="C1", markersize=2)
    lower.set_ylabel("error at CK0 (ps)", fontsize=8)
    lower.set_xlabel("time from reset release (µs)", fontsize=8)
    for axis in (states, upper, lower):
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, path)


def lock_loop(errors, path):
    """errors: {corner: {run: per-cycle errors in ps}} of the transistor loop runs A and B."""
    runs = sorted({run for by_run in errors.values() for run in by_run})
    figure, axes = plt.subplots(1, len(runs), figsize=(7.0, 3.0), sharey=True, squeeze=False)
    for axis, run in zip(axes[0], runs):
        for k, (corner, by_run) in enumerate(errors.items()):
            if run in by_run:
                values = by_run[run]
                axis.plot(np.arange(values.size), values, "o-", color=f"C{k}", markersize=2.5, linewidth=0.9,
                          label=corner)
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.set_title(f"run {run.upper()}", fontsize=9)
        axis.set_xlabel("tracked reference cycle", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, frameon=False)
    axes[0][0].set_ylabel("error at CK0 (ps)", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def phase_noise(frequency, sources, path):
    """frequency in Hz, sources {name: dBc/Hz at each frequency}."""
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for name, values in sources.items():
        axis.semilogx(frequency, values, linewidth=1.0, label=name)
    axis.axvspan(1e4, 2e8, color="0.94", zorder=0)
    axis.set_xlabel("offset frequency (Hz)", fontsize=8)
    axis.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="major", linewidth=0.4, color="0.85")
    axis.legend(fontsize=7, frameon=False, ncol=2)
    figure.tight_layout()
    save(figure, path)
