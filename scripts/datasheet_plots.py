# ==============================================================================
# datasheet_plots.py
# Small PNG plots for the datasheet
# ==============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

SIZE  = (5.0, 3.0)
DPI   = 100
STYLE = {"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.bbox": "tight"}


def _save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Figures over corners
# ------------------------------------------------------------------------------

def over_corners(path, corners, series, limits, unit, title):
    """series: [(label, marker, {corner: value})]; limits: [(label, value)]."""
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        positions = {corner: index for index, corner in enumerate(corners)}
        for label, marker, values in series:
            chosen = [corner for corner in corners if corner in values]
            axes.plot([positions[corner] for corner in chosen], [values[corner] for corner in chosen],
                      marker, label=label, markersize=6, linestyle="none")
        for label, value in limits:
            axes.axhline(value, color="tab:red", linestyle="--" if "stretch" in label else "-", linewidth=1, label=label)
        axes.set_xticks(range(len(corners)), corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_ylim(bottom=0)
        axes.set_ylabel(unit)
        axes.set_title(title)
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
        _save(figure, path)


# ------------------------------------------------------------------------------
# Mismatch samples at one corner
# ------------------------------------------------------------------------------

def samples(path, groups, limit, unit, title):
    """groups: [(label, [values], mean less 3 sigma)]."""
    colours = ("tab:blue", "tab:orange", "tab:green")
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        low = min([limit] + [min(values) for _, values, _ in groups] + [bound for _, _, bound in groups])
        high = max(max(values) for _, values, _ in groups)
        span = high - low
        bins = [low + span * step / 24 for step in range(25)] if span > 0 else 10
        for (label, values, bound), colour in zip(groups, colours):
            axes.hist(values, bins=bins, alpha=0.6, color=colour, label=f"{label} ({len(values)} samples)")
            axes.axvline(bound, color=colour, linestyle=":", linewidth=1.5, label=f"{label}, mean less 3 sigma")
        axes.axvline(limit, color="tab:red", linewidth=1, label="limit")
        axes.set_xlabel(unit)
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(title)
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
        _save(figure, path)


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

def waveform(path, times_ns, values, start_ns, read_ns, band, rail, title):
    """q against time, with the strike's start, the read and q's band about its rail."""
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        axes.plot(times_ns, values, color="tab:blue", linewidth=1.2, label="q")
        axes.axvline(start_ns, color="tab:gray", linestyle="--", linewidth=1, label="strike")
        axes.axvline(read_ns, color="tab:purple", linestyle="-.", linewidth=1, label="read")
        for edge in (rail - band, rail + band):
            axes.axhline(edge, color="tab:red", linestyle=":", linewidth=1)
        axes.axvspan(start_ns, start_ns + 2.0, color="tab:green", alpha=0.1, label="2 ns after the strike")
        axes.set_xlabel("ns")
        axes.set_ylabel("V")
        axes.set_title(title)
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
        _save(figure, path)
