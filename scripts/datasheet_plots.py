#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   Datasheet curves from doc/data
# ============================================================================
"""Plot the datasheet's six curves from the CSV files that datasheet_data.py wrote."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"
OUT = ROOT / "doc"

SIZE = (6, 3.6)            # in
DPI = 100

TARGET_MHZ = 10.0
ACCURACY_PCT = 2.5
STEP_LIMIT_PCT = 0.6
SETTLE_PCT = 0.1
SUPPLY_LIMITS = {"sens": 0.3, "current": 0.1, "capacitance": 0.05, "switching": 0.15}  # %/V
SUPPLY_STYLES = {"sens": ("o-", "total"), "current": ("s--", "current"),
                 "capacitance": ("d:", "capacitance"), "switching": ("^-.", "switching")}
SUPPLY_TEMPS = {"m40c": -40, "27c": 27, "85c": 85}

STYLE = {"font.size": 8, "axes.labelsize": 9, "axes.titlesize": 9, "legend.fontsize": 7}
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
VDD_STYLES = {"1.62": "v--", "1.80": "o-", "1.98": "^:"}


class PlotError(ValueError):
    """A data file is missing or does not hold what a plot needs."""


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------
def read_table(data, name):
    path = data / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].startswith("# written by"):
        raise PlotError(f"{path} does not start with its writer's comment")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    if any(None in row or None in row.values() for row in rows):
        raise PlotError(f"{path} has a row of the wrong length")
    return rows


def column(rows, name, corner=None):
    try:
        values = [float(row[name]) for row in rows if corner is None or row["corner"] == corner]
    except (KeyError, ValueError) as error:
        raise PlotError(f"column {name}: {error}") from None
    if not values:
        raise PlotError(f"no {name} values" + (f" at {corner}" if corner else ""))
    return np.array(values)


def corners_of(rows):
    names = []
    for row in rows:
        if row["corner"] not in names:
            names.append(row["corner"])
    return names


def colour(index):
    return COLOURS[index % len(COLOURS)]


def figure_value(figures, corner, bench, name):
    for row in figures:
        if (row["corner"], row["bench"], row["name"]) == (corner, bench, name):
            return float(row["value"])
    raise PlotError(f"figures.csv holds no {bench}.{name} at {corner}")


def finish(figure, run, path):
    figure.text(0.01, 0.01, f"Data: {run}, plotted by scripts/datasheet_plots.py", fontsize=7,
                color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def freq_vs_temp(data, run, path):
    rows = read_table(data, "trim_points.csv")
    names = corners_of(rows)
    figure, axes = plt.subplots(1, len(names), sharey=True, figsize=SIZE)
    low, high = TARGET_MHZ * (1 - ACCURACY_PCT / 100), TARGET_MHZ * (1 + ACCURACY_PCT / 100)
    for index, (name, ax) in enumerate(zip(names, np.atleast_1d(axes))):
        ax.axhspan(low, high, color="0.93", zorder=0)
        ax.axhline(low, color="0.5", linewidth=0.8, linestyle="--")
        ax.axhline(high, color="0.5", linewidth=0.8, linestyle="--")
        ax.axhline(TARGET_MHZ, color="0.5", linewidth=0.6)
        points = [row for row in rows if row["corner"] == name]
        for vdd, style in VDD_STYLES.items():
            chosen = sorted((row for row in points if f"{float(row['vdd_v']):.2f}" == vdd),
                            key=lambda row: float(row["temp_c"]))
            if not chosen:
                raise PlotError(f"trim_points.csv holds no {vdd} V point at {name}")
            ax.plot([float(row["temp_c"]) for row in chosen],
                    [float(row["freq_hz"]) / 1e6 for row in chosen],
                    style, color=colour(index), markersize=4, label=f"{vdd} V")
        ax.set_title(f"{name}, code {points[0]['code']}")
        ax.set_xlabel("temperature (\u00b0C)")
        ax.set_xticks([-40, 27, 85])
        ax.annotate(f"{TARGET_MHZ:.1f} MHz \u00b1{ACCURACY_PCT:g} %", (85, high), xytext=(0, -10),
                    textcoords="offset points", ha="right", fontsize=7, color="0.35")
    axes[0].set_ylabel("trimmed frequency (MHz)")
    axes[0].set_ylim(low - 0.1, high + 0.1)
    axes[0].legend(loc="lower left", title="supply", title_fontsize=7)
    finish(figure, run, path)


def supply_sensitivity(data, run, path):
    figures = read_table(data, "figures.csv")
    names = [name for name in corners_of(figures)
             if any(row["corner"] == name and row["bench"] == "trim" for row in figures)]
    if not names:
        raise PlotError("figures.csv holds no trim bench figures")
    figure, axes = plt.subplots(1, len(names), sharey=True, figsize=SIZE)
    limit = SUPPLY_LIMITS["sens"]
    for name, ax in zip(names, np.atleast_1d(axes)):
        ax.axhspan(-limit, limit, color="0.93", zorder=0)
        ax.axhline(0, color="0.5", linewidth=0.6)
        temps = list(SUPPLY_TEMPS.values())
        for index, (part, (style, label)) in enumerate(SUPPLY_STYLES.items()):
            values = [figure_value(figures, name, "trim", f"supply_{part}_{key}_pct_v")
                      for key in SUPPLY_TEMPS]
            ax.plot(temps, values, style, color=colour(index), markersize=4,
                    label=f"{label}, \u00b1{SUPPLY_LIMITS[part]:g} %/V")
        code = figure_value(figures, name, "trim", "code")
        ax.set_title(f"{name}, code {code:.0f}")
        ax.set_xlabel("temperature (°C)")
        ax.set_xticks(temps)
        ax.grid(color="0.9", linewidth=0.5)
    axes[0].set_ylabel("change from 1.62 to 1.98 V (%/V)")
    axes[0].set_ylim(-limit - 0.05, limit + 0.05)
    axes[0].annotate(f"supply_sens limit ±{limit:g} %/V", (-40, limit), xytext=(0, -10),
                     textcoords="offset points", ha="left", fontsize=7, color="0.35")
    axes[0].legend(loc="lower left", fontsize=6)
    finish(figure, run, path)


def freq_vs_code(data, run, path):
    rows = read_table(data, "trim_dc.csv")
    ends = read_table(data, "trim_ends.csv")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                         gridspec_kw={"height_ratios": (3, 2)})
    for index, name in enumerate(corners_of(rows)):
        code = column(rows, "code", name)
        top.plot(code, column(rows, "freq_mhz", name), color=colour(index), linewidth=1.2,
                 label=f"{name}, from DC current")
        top.plot(column(ends, "code", name), column(ends, "freq_mhz", name), "o", color=colour(index),
                 markerfacecolor="none", markersize=6)
        stepped = [row for row in rows if row["corner"] == name and row["step_pct"] != ""]
        bottom.plot(column(stepped, "code"), column(stepped, "step_pct"), color=colour(index),
                    linewidth=1.0, label=name)
    top.plot([], [], "o", color="0.3", markerfacecolor="none", label="transient, end codes")
    top.axhline(TARGET_MHZ, color="0.5", linewidth=0.6)
    top.set_ylabel("frequency (MHz)")
    top.legend(loc="upper left")
    bottom.axhline(STEP_LIMIT_PCT, color="0.3", linewidth=0.8, linestyle="--")
    bottom.annotate(f"limit {STEP_LIMIT_PCT:g} %", (127, STEP_LIMIT_PCT), xytext=(0, -10),
                    textcoords="offset points", ha="right", fontsize=7, color="0.35")
    steps = column([row for row in rows if row["step_pct"] != ""], "step_pct")
    bottom.set_ylim(min(steps.min(), STEP_LIMIT_PCT) - 0.05, max(steps.max(), STEP_LIMIT_PCT) + 0.03)
    bottom.set_ylabel("step (%)")
    bottom.set_xlabel("trim code")
    bottom.set_xlim(-2, 129)
    bottom.set_xticks([0, 16, 32, 48, 64, 80, 96, 112, 127])
    for ax in (top, bottom):
        ax.grid(color="0.9", linewidth=0.5)
    finish(figure, run, path)


def startup(data, run, path):
    rows = read_table(data, "startup.csv")
    figures = read_table(data, "figures.csv")
    figure, ax = plt.subplots(figsize=SIZE)
    for index, name in enumerate(corners_of(rows)):
        settle = figure_value(figures, name, "startup", "settle_us")
        time = column(rows, "time_us", name)
        error = column(rows, "period_error_pct", name)
        ax.semilogy(time, np.abs(error), "o-", color=colour(index), linewidth=0.8, markersize=3,
                    label=f"{name}, settled {settle:.2f} \u00b5s after EN")
        ax.semilogy(time[error < 0], -error[error < 0], "o", color=colour(index), markersize=3,
                    markerfacecolor="white")
    ax.plot([], [], "o", color="0.3", markersize=3, markerfacecolor="white",
            label="period short of the final")
    ax.axhline(SETTLE_PCT, color="0.3", linewidth=0.8, linestyle="--", label=f"{SETTLE_PCT:g} % settle band")
    ax.set_xlabel("time from EN rising (\u00b5s)")
    ax.set_ylabel("|period error| (%)")
    ax.set_xlim(left=0)
    ax.grid(color="0.9", linewidth=0.5, which="major")
    ax.legend(loc="lower left")
    finish(figure, run, path)


def mismatch_histogram(data, run, path):
    rows = read_table(data, "mismatch.csv")
    frequency = column(rows, "untrimmed_mhz")
    shift = column(rows, "freq_shift_pct")
    mean = frequency.mean()
    sigma = frequency.std(ddof=1)
    figure, ax = plt.subplots(figsize=SIZE)
    counts, _, _ = ax.hist(frequency, bins=12, color="tab:blue", edgecolor="white",
                           label=f"{frequency.size} samples at tt, code 64")
    ax.axvline(mean, color="0.2", linewidth=1.0, label=f"mean {mean:.3f} MHz")
    ax.axvspan(mean - sigma, mean + sigma, color="0.9", zorder=0,
               label=f"\u00b11 sigma, {1e3 * sigma:.0f} kHz ({shift.std(ddof=1):.2f} % shift)")
    ax.set_xlabel("untrimmed frequency (MHz)")
    ax.set_ylabel("samples")
    ax.set_ylim(0, 1.5 * counts.max())
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.legend(loc="upper left")
    finish(figure, run, path)


def noise_density(data, run, path):
    rows = read_table(data, "noise.csv")
    estimates = read_table(data, "jitter.csv")
    bands = column(estimates, "band_hz")
    if np.ptp(bands) != 0:
        raise PlotError("jitter.csv holds more than one band")
    figure, ax = plt.subplots(figsize=SIZE)
    for index, name in enumerate(corners_of(rows)):
        ppm = column(estimates, "period_ppm", name)
        current = column(estimates, "charge_current_ua", name)
        code = column(estimates, "code", name)
        if ppm.size != 1:
            raise PlotError(f"jitter.csv holds {ppm.size} rows for {name}")
        ax.loglog(column(rows, "freq_hz", name), column(rows, "density_pa_rthz", name), color=colour(index),
                  linewidth=1.2, label=f"{name}, code {code[0]:.0f}, I = {current[0]:.1f} \u00b5A, "
                                       f"{ppm[0]:.0f} ppm rms")
    lowest = column(rows, "freq_hz").min()
    ax.axvspan(lowest, bands[0], color="0.95", zorder=0)
    ax.axvline(bands[0], color="0.3", linewidth=0.8, linestyle="--",
               label=f"$f_{{osc}}/2$ = {bands[0] / 1e6:g} MHz, top of the averaged band")
    ax.set_title(r"trimmed code, jitter $= \sqrt{\bar{S}_i\,f_{osc}/2}\,/\,I$, with $\bar{S}_i$ the mean "
                 r"density below $f_{osc}/2$")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("charging-current noise (pA/\u221aHz)")
    ax.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    ax.grid(color="0.9", linewidth=0.5, which="major")
    ax.legend(loc="upper right")
    finish(figure, run, path)


PLOTS = (
    ("freq_vs_temp.png",       freq_vs_temp),
    ("supply_sens.png",        supply_sensitivity),
    ("freq_vs_code.png",       freq_vs_code),
    ("startup.png",            startup),
    ("mismatch_histogram.png", mismatch_histogram),
    ("noise_density.png",      noise_density),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path, default=DATA)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    plt.rcParams.update(STYLE)
    try:
        run = (args.data / "run.txt").read_text().strip()
        if not run:
            raise PlotError(f"{args.data / 'run.txt'} is empty")
        for name, plot in PLOTS:
            plot(args.data, run, args.out / name)
    except (OSError, PlotError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
