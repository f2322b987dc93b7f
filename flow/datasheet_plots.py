"""Writes the datasheet's plots into doc/: noise shares and trim residual by corner from the
committed tables in doc/figures/, the DAC steps and the buffer's settling from signoff sim run
folders of the dac and settle benches (make datasheet-plots). Every input must be there."""

import argparse
import csv
import datetime
import os
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_LIMIT = 0.75
NOISE_STRETCH = 0.6
SETTLE_BAND_V = 0.5e-3
SETTLE_LIMIT_NS = 100.0
# the trim bench's offset code v = 100*msb + lsb, 0..12827
OFFSET_LAST = 12827

# small PNGs: the datasheet's budget is about 60 kB a plot
SIZE = (6.4, 3.4)
DPI = 90
matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


class InputError(RuntimeError):
    """A missing or unreadable input."""


def need(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    return path


def table(path):
    """Rows of a committed CSV table, comment lines (#) left out."""
    with open(need(path), newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise InputError(f"{path} holds no rows")
    return rows


def number(row, key, path):
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{path}: no number for {key} in {row}")
    if not np.isfinite(value):
        raise InputError(f"{path}: {key} is not finite in {row}")
    return value


def columns(path, count):
    """Numeric columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}")
    if data.shape[1] != count or data.shape[0] < 2:
        raise InputError(f"{path}: expected {count} columns and rows of data, found shape {data.shape}")
    return data


def tree_state():
    """Short commit of the tree and whether benches or cells differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches"], cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git state of {ROOT}: {error}")
    return commit + (" + uncommitted benches/cells" if dirty else "")


def run_date(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


# ---- noise shares by corner

def noise_plot(source, out):
    rows = table(source)
    counted = [row for row in rows if row.get("counted") == "1"]
    totals = [row for row in rows if row["share"] == "total"]
    apart = [row for row in rows if row.get("counted") == "0" and row["share"] != "total"]
    if not counted or len(totals) != 1:
        raise InputError(f"{source}: needs counted shares and one total row")
    values = np.array([[number(row, corner, source) for corner in CORNERS] for row in counted])
    total = np.array([number(totals[0], corner, source) for corner in CORNERS])
    # the shares must add up to the printed total, to the table's rounding
    if np.any(np.abs(values.sum(axis=0) - total) > 0.005):
        raise InputError(f"{source}: shares sum to {values.sum(axis=0)}, the total row says {total}")

    figure, axes = plt.subplots(figsize=(7.0, 3.8))
    colours = plt.get_cmap("tab20")(np.linspace(0, 1, 20))[:len(counted)]
    x = np.arange(len(CORNERS))
    bottom = np.zeros(len(CORNERS))
    for row, share, colour in zip(counted, values, colours):
        axes.bar(x, share, 0.5, bottom=bottom, color=colour, label=row["share"], edgecolor="white", linewidth=0.3)
        bottom += share
    for row in apart:
        extra = np.array([number(row, corner, source) for corner in CORNERS])
        axes.bar(x, extra, 0.5, bottom=bottom, color="none", edgecolor="0.3", hatch="///", linewidth=0.5,
                 label=f"{row['share']}\n(the array's, not counted)")
    axes.axhline(NOISE_LIMIT ** 2, color="red", linewidth=0.8)
    axes.text(-0.45, NOISE_LIMIT ** 2 + 0.005, f"noise row: ratio {NOISE_LIMIT} (share {NOISE_LIMIT ** 2:.4g})",
              color="red", ha="left", va="bottom", fontsize=7)
    axes.axhline(NOISE_STRETCH ** 2, color="red", linewidth=0.6, linestyle="--")
    axes.text(-0.45, NOISE_STRETCH ** 2 + 0.005, f"stretch: ratio {NOISE_STRETCH}", color="red", ha="left",
              va="bottom", fontsize=7)
    for position, value in zip(x, total):
        axes.text(position + 0.27, value, f"{value:.3g}\nratio {np.sqrt(value):.3g}", ha="left",
                  va="center", fontsize=7)
    axes.set_xticks(x, ["tt\n3.3 V, 25 °C", "ss_cold\n3.0 V, −20 °C", "ff_hot\n3.6 V, 85 °C"])
    axes.set_xlim(-0.5, 2.75)
    axes.set_ylim(0, 0.72)
    axes.set_ylabel("share of the bolometer's Johnson power")
    axes.set_title("Electronics noise over the 8.3 µs window, by source")
    handles, labels = axes.get_legend_handles_labels()
    axes.legend(handles[::-1], labels[::-1], loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.subplots_adjust(left=0.09, right=0.64, top=0.93, bottom=0.17)
    footer(figure, "noise bench, clean-clone .ci/run of ba91baa, 2026-12-21; drawn leaves extracted, rest "
                   "schematic;\ntable doc/figures/noise_shares.csv; flow/datasheet_plots.py")
    save(figure, out)


# ---- trim residual by corner

def trim_plot(source, out):
    rows = table(source)
    by_corner = {row["corner"]: row for row in rows}
    if set(by_corner) != set(CORNERS):
        raise InputError(f"{source}: corners {sorted(by_corner)}, expected {list(CORNERS)}")
    residual = [number(by_corner[corner], "residual_mv", source) for corner in CORNERS]
    limit = {number(by_corner[corner], "limit_mv", source) for corner in CORNERS}
    if len(limit) != 1:
        raise InputError(f"{source}: one limit expected, found {limit}")
    limit = limit.pop()

    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    x = np.arange(len(CORNERS))
    axes.bar(x, residual, 0.5, color="tab:blue")
    for position, value in zip(x, residual):
        axes.text(position, value * 1.15, f"{value:g} mV", ha="center", va="bottom", fontsize=7)
    axes.axhline(limit, color="red", linewidth=0.8)
    axes.text(-0.4, limit * 1.08, f"trim row: {limit:g} mV", color="red", fontsize=7, va="bottom")
    axes.set_yscale("log")
    axes.set_ylim(0.1, 200)
    axes.set_xticks(x, CORNERS)
    axes.set_ylabel("|int − mid-scale| after 8.3 µs (mV)")
    axes.set_title("Trim residual, worst pixel, order and place in the frame")
    figure.subplots_adjust(left=0.16, right=0.97, top=0.9, bottom=0.2)
    footer(figure, "trim bench, clean-clone .ci/run of ba91baa, 2026-12-21;\nleaves extracted; "
                   "doc/figures/trim_residual.csv; flow/datasheet_plots.py")
    save(figure, out)


# ---- DAC steps

def dac_plot(run, out, state):
    folder = os.path.join(run, "spec", "dac", "tt")
    msb = columns(os.path.join(folder, "dac_msb_codes.txt"), 4)
    lsb = columns(os.path.join(folder, "dac_lsb_codes.txt"), 4)
    for name, data in (("MSB", msb), ("LSB", lsb)):
        if data.shape[0] != 128 or not np.array_equal(data[:, 0], np.arange(128)):
            raise InputError(f"{folder}: the {name} sweep does not hold codes 0..127")

    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for panel, (name, data) in zip(panels, (("MSB arrays", msb), ("LSB arrays", lsb))):
        least = []
        for column, label, colour in ((1, "bias DAC", "tab:blue"), (3, "offset DAC", "tab:orange")):
            step = np.diff(data[:, column])
            mean = step.mean()
            if not abs(mean) > 0:
                raise InputError(f"{folder}: {label} {name} has a mean step of {mean} V")
            panel.plot(np.arange(1, 128), step / mean, ".", markersize=2.5, color=colour, label=label)
            least.append(f"{label.split()[0]} {step.min() / mean:.4f}")
        panel.axhline(1.0, color="0.6", linewidth=0.5)
        panel.set_title(f"{name}\nleast step: {', '.join(least)}", fontsize=8)
        panel.set_xlabel("code step k (code k−1 to k)")
        panel.set_xlim(0, 128)
        panel.set_xticks([1, 32, 64, 96, 127])
    panels[0].set_ylabel("step / mean step")
    panels[1].legend(loc="lower right", frameon=True, framealpha=0.9)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.87, bottom=0.24, wspace=0.08)
    footer(figure, f"signoff sim signoff/channel.toml dac --corner tt --samples 0 (benches/dac.sp), "
                   f"{run_date(os.path.join(folder, 'dac_msb_codes.txt'))};\n"
                   f"tree {state}; schematic, top plates held; flow/datasheet_plots.py")
    save(figure, out)
    return msb, lsb


# ---- settling onto the bus

def settle_case(path):
    data = columns(path, 4)
    time, bus, enable = data[:, 0], data[:, 1], data[:, 3]
    threshold = 0.5 * (enable.max() + enable.min())
    crossed = np.nonzero((enable[:-1] < threshold) & (enable[1:] >= threshold))[0]
    if len(crossed) != 1 or enable.max() - enable.min() < 0.5:
        raise InputError(f"{path}: no single rising edge of the enable")
    index = crossed[0]
    start = time[index] + (threshold - enable[index]) * (time[index + 1] - time[index]) / (enable[index + 1] - enable[index])
    final = bus[-1]
    error = np.abs(bus - final)
    outside = np.nonzero(error > SETTLE_BAND_V)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time):
        raise InputError(f"{path}: the bus never enters or never leaves the 0.5 mV band")
    settled = time[outside[-1] + 1] - start
    return (time - start) * 1e9, bus, error, settled * 1e9


def settle_plot(run, out, state):
    cases = []
    for temp, colour in (("-20", "tab:blue"), ("85", "tab:red")):
        folder = os.path.join(run, "spec", "settle", f"tt_temp_{temp}")
        for edge, style in (("rise", "-"), ("fall", "--")):
            path = os.path.join(folder, f"settle_{edge}.txt")
            cases.append((temp, edge, colour, style) + settle_case(path))
    dated = run_date(os.path.join(run, "spec", "settle", "tt_temp_-20", "settle_rise.txt"))

    figure, (upper, lower) = plt.subplots(1, 2, figsize=SIZE)
    for temp, edge, colour, style, nanoseconds, bus, error, settled in cases:
        label = f"{temp} °C, {'rising' if edge == 'rise' else 'falling'}: {settled:.1f} ns"
        upper.plot(nanoseconds, bus, style, color=colour, linewidth=0.9, label=label)
        lower.semilogy(nanoseconds, np.maximum(error, 1e-6), style, color=colour, linewidth=0.9)
    upper.set_xlim(-20, 250)
    upper.set_xlabel("time from buf_en (ns)")
    upper.set_ylabel("bus (V)")
    upper.set_title("1 V steps into 5 pF")
    upper.legend(loc="center right", frameon=False)
    lower.axhline(SETTLE_BAND_V, color="red", linewidth=0.7)
    lower.axvline(SETTLE_LIMIT_NS, color="red", linewidth=0.7, linestyle="--")
    lower.text(SETTLE_LIMIT_NS + 3, 0.3, "settle row: 0.5 mV\nwithin 100 ns", color="red", fontsize=7, va="top")
    lower.set_xlim(-20, 250)
    lower.set_ylim(1e-5, 1.5)
    lower.set_xlabel("time from buf_en (ns)")
    lower.set_ylabel("|bus − final| (V)")
    lower.set_title("error")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.24, wspace=0.3)
    footer(figure, f"signoff sim signoff/channel.toml settle --corner tt --samples 0 (benches/settle.sp; tt, 3.3 V), "
                   f"{dated};\ntree {state}; schematic (S/H, buffer, level shifters); flow/datasheet_plots.py")
    save(figure, out)
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dac", required=True, help="signoff sim run folder of the dac bench at tt")
    parser.add_argument("--settle", required=True, help="signoff sim run folder of the settle bench at tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.out):
        raise InputError(f"output folder {arguments.out} is missing")
    # every input is checked before any plot is written, so a missing run leaves no mixed set
    inputs = [os.path.join(ROOT, "doc/figures", name) for name in ("noise_shares.csv", "trim_residual.csv")]
    inputs += [os.path.join(arguments.dac, "spec/dac/tt", name) for name in ("dac_msb_codes.txt", "dac_lsb_codes.txt")]
    inputs += [os.path.join(arguments.settle, "spec/settle", f"tt_temp_{temp}", f"settle_{edge}.txt")
               for temp in ("-20", "85") for edge in ("rise", "fall")]
    for path in inputs:
        need(path)
    state = tree_state()
    noise_plot(os.path.join(ROOT, "doc/figures/noise_shares.csv"), os.path.join(arguments.out, "noise_shares.png"))
    trim_plot(os.path.join(ROOT, "doc/figures/trim_residual.csv"), os.path.join(arguments.out, "trim_residual.png"))
    msb, lsb = dac_plot(arguments.dac, os.path.join(arguments.out, "dac_steps.png"), state)
    for column, name in ((1, "bias"), (3, "offset")):
        steps = np.diff(msb[:, column])
        print(f"{name}: MSB mean step {steps.mean() * 1e3:.4g} mV, least {steps.min() / steps.mean():.5f}, "
              f"LSB mean step {np.diff(lsb[:, column]).mean() * 1e6:.4g} uV, "
              f"least {np.diff(lsb[:, column]).min() / np.diff(lsb[:, column]).mean():.5f}")
    for temp, edge, _, _, _, bus, _, settled in settle_plot(arguments.settle, os.path.join(arguments.out, "settle.png"),
                                                            state):
        print(f"settle {temp} C {edge}: {settled:.1f} ns to 0.5 mV, final {bus[-1]:.4f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
