# ==============================================================================
# plots.py: figures of the datasheet
# ==============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (8, 5)
DPI = 100


def finish(figure, run_label, path):
    """Names the run or runs, one a line, under the axes, and writes the PNG."""
    figure.text(0.01, 0.01, run_label, fontsize=7, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * (run_label.count("\n") + 1), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Column read
# ------------------------------------------------------------------------------

def column_read(waves, strobes, states, title, run_label, path):
    figure, axes = plt.subplots(figsize=SIZE)
    time = waves["time"] * 1e9
    start, end = strobes[0] * 1e9 - 30, strobes[-1] * 1e9 + 40
    shown = (time >= start) & (time <= end)
    axes.plot(time[shown], waves["bl"][shown] * 1e3, label="bitline (xcolumn.bl)", color="tab:blue")
    axes.plot(time[shown], waves["ref"][shown] * 1e3, label="reference (xcolumn.ref)", color="tab:orange")
    top = 1e3 * max(np.max(waves["bl"][shown]), np.max(waves["ref"][shown]))
    for moment, state in zip(strobes, states):
        difference = 1e3 * (np.interp(moment, waves["time"], waves["bl"]) - np.interp(moment, waves["time"], waves["ref"]))
        axes.axvline(moment * 1e9, color="0.4", linestyle="--", linewidth=0.8)
        axes.annotate(f"strobe, {state}\nbl - ref = {difference:+.1f} mV", (moment * 1e9, 1.25 * top),
                      xytext=(4, -4), textcoords="offset points", fontsize=8, va="top")
    axes.set_xlim(start, end)
    axes.set_ylim(-0.05 * top, 1.3 * top)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("level (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(0.0, 0.8))
    finish(figure, run_label, path)


# ------------------------------------------------------------------------------
# Differential at every corner and condition
# ------------------------------------------------------------------------------

def differential_bars(series, limit, title, run_label, path):
    """series: label -> {corner or condition: differential in mV}"""
    places = list(dict.fromkeys(place for by_place in series.values() for place in by_place))
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.8 / len(series)
    positions = np.arange(len(places))
    for index, (label, by_place) in enumerate(series.items()):
        heights = [by_place.get(place, np.nan) for place in places]
        bars = axes.bar(positions + (index - (len(series) - 1) / 2) * width, heights, width, label=label)
        axes.bar_label(bars, ["" if np.isnan(height) else f"{height:.1f}" for height in heights], fontsize=7)
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit, at least {limit:g} mV")
    axes.set_xticks(positions, [place.replace(" ", "\n") for place in places], fontsize=8)
    axes.set_ylabel("sense differential (mV)")
    axes.set_ylim(0, 1.3 * max(limit, np.nanmax([value for by_place in series.values() for value in by_place.values()])))
    axes.set_title(title)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="upper center", ncol=3, fontsize=8)
    finish(figure, run_label, path)


# ------------------------------------------------------------------------------
# Trip resistances
# ------------------------------------------------------------------------------

def trip_resistances(series, budgets, title, run_label, path):
    """series: read -> {corner or condition: trip in kohm}; budgets: label -> (least, greatest), in the
    order of series, None where a side has no budget."""
    places = list(dict.fromkeys(place for by_place in series.values() for place in by_place))
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(places))
    colours = ["tab:blue", "tab:green", "tab:orange"]
    for colour, (label, by_place), (budget, bounds) in zip(colours, series.items(), budgets.items()):
        values = [by_place.get(place, np.nan) for place in places]
        axes.plot(positions, values, marker="o", color=colour, label=label)
        for value, x in zip(values, positions):
            axes.annotate(f"{value:.2f}", (x, value), textcoords="offset points", xytext=(0, 6), ha="center",
                          fontsize=7, color=colour)
        for bound in bounds:
            if bound is not None:
                axes.axhline(bound, color=colour, linestyle="--", linewidth=1)
        axes.plot([], [], color=colour, linestyle="--", linewidth=1, label=f"budget, {budget}")
    axes.set_xticks(positions, [place.replace(" ", "\n") for place in places], fontsize=8)
    axes.set_ylabel("trip resistance (kohm)")
    axes.set_ylim(0, 5.5)
    axes.set_title(title)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="upper center", ncol=2, fontsize=7)
    finish(figure, run_label, path)


# ------------------------------------------------------------------------------
# Latch offset samples
# ------------------------------------------------------------------------------

def offset_samples(samples, mean, sigma, title, run_label, path):
    figure, axes = plt.subplots(figsize=SIZE)
    numbers = np.arange(1, len(samples) + 1)
    axes.plot(numbers, samples, "o", color="tab:blue", label="offset of each sample")
    axes.axhline(mean, color="tab:green", label=f"mean {mean:.2f} mV")
    axes.axhspan(mean - sigma, mean + sigma, color="tab:green", alpha=0.15, label=f"mean +- signoff's sigma ({sigma:.2f} mV)")
    axes.axhline(0, color="0.5", linewidth=0.8)
    low, high = min(0.0, float(np.min(samples))), float(np.max(samples))
    axes.set_ylim(low - 0.05 * (high - low), high + 0.3 * (high - low))
    axes.set_xlabel("mismatch sample (fixed seed)")
    axes.set_ylabel("input offset (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", ncol=3, fontsize=9)
    finish(figure, run_label, path)


# ------------------------------------------------------------------------------
# Wake-up timing
# ------------------------------------------------------------------------------

def wake_timing(waves, names, release, vdd, title, run_label, path):
    """One trace a signal, stacked, against time after release."""
    figure, axes = plt.subplots(figsize=SIZE)
    time = (waves["time"] - release) * 1e9
    for index, name in enumerate(names):
        base = len(names) - 1 - index
        axes.plot(time, base + 0.8 * waves[name] / vdd, linewidth=1)
    axes.set_yticks(np.arange(len(names)), list(reversed(names)))
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("time after power-down release (ns)")
    axes.set_title(title)
    axes.grid(axis="x", alpha=0.3)
    finish(figure, run_label, path)
