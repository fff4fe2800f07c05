from pathlib import Path

import numpy as np

from athwartcap import datasheet, post, stability


class PlotError(ValueError):
    pass


def mu_limits(path=datasheet.LIMITS):
    """The lower bounds of the mu rows, from the locked limits."""
    _, rows = datasheet.read_limits(path)
    bounds = sorted({row["min"] for row in rows if row["name"].startswith("mu_") and "min" in row})
    if not bounds:
        raise PlotError(f"{path} holds no mu row with a lower bound")
    return bounds


def sparam(folder, path, title):
    """mu and differential S21 and S11 against frequency from a sparam run folder, as PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    sweeps = [folder / f"sweep_{mode}.txt" for mode in post.MODES]
    missing = [sweep.name for sweep in sweeps if not sweep.is_file()]
    if missing:
        raise PlotError(f"{folder} holds no {' or '.join(missing)}, so it is not a sparam run folder")
    limits = mu_limits()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 8), sharex=True)
    colours = {"high": "#1f77b4", "low": "#d62728"}
    for mode, sweep in zip(post.MODES, sweeps):
        frequency, s = post.read_wrdata(sweep)
        sdd, scc, _, _ = stability.mixed_mode(s)
        upper.semilogx(frequency, stability.mu(sdd), color=colours[mode], label=f"differential, {mode}")
        upper.semilogx(frequency, stability.mu(scc), color=colours[mode], linestyle="--",
                       label=f"common mode, {mode}")
        lower.semilogx(frequency, 20 * np.log10(np.abs(sdd[:, 1, 0])), color=colours[mode],
                       label=f"S21, {mode}")
        lower.semilogx(frequency, 20 * np.log10(np.abs(sdd[:, 0, 0])), color=colours[mode],
                       linestyle=":", label=f"S11, {mode}")
    for limit in limits:
        upper.axhline(limit, color="0.5", linewidth=0.8)
    upper.axvline(post.BAND_START_HZ, color="0.5", linewidth=0.8, linestyle=":")
    lower.axvline(post.POINT_HZ, color="0.5", linewidth=0.8, linestyle=":")
    upper.set_ylabel("mu")
    upper.set_ylim(0.8, 2.0)
    lower.set_ylabel("differential (dB)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    lower.legend(fontsize=8)
    upper.set_title(title)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "athwartcap plot sparam"})
    pyplot.close(figure)
