"""Generator of doc/wake_waveform.png from a signoff sim run of doc/plots/wake_waveform.sp."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from figure import save  # noqa: E402

DATA_FILE = "wake_waveform.txt"
COLUMNS = ("time", "we_mv", "iwe_ua", "pd", "run_level", "weak_level", "reset_level", "ready")
ZOOM_US = (-4.0, 28.0)


class PlotError(Exception):
    pass


def find_data(folder):
    """The one wrdata file under a signoff sim output folder (or the file itself)."""
    folder = Path(folder)
    if folder.is_file():
        return folder
    found = sorted(folder.glob(f"spec/wake_waveform/*/{DATA_FILE}"))
    if len(found) != 1:
        raise PlotError(f"{folder} holds {len(found)} runs of wake_waveform, not one")
    return found[0]


def column_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def read_data(path):
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    header = [column_name(word) for word in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header) or table.shape[0] < 100:
        raise PlotError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def crossing(time, signal, level, rising, after):
    """First time after AFTER at which SIGNAL crosses LEVEL in the given direction."""
    above = signal > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    for index in edges:
        if above[index + 1] != rising or time[index + 1] <= after:
            continue
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        return time[index] + share * (time[index + 1] - time[index])
    raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after * 1e6:.1f} us")


def events(data):
    """Times of the wake's steps, in us after PD falls."""
    time = data["time"]
    level = 0.5 * np.max(data["pd"])
    pd_fall = crossing(time, data["pd"], level, False, 0.0)
    steps = {
        "PD falls": pd_fall,
        "hand-over": crossing(time, data["run_level"], level, True, pd_fall),
        "weak tie opens": crossing(time, data["weak_level"], level, False, pd_fall),
        "integration starts": crossing(time, data["reset_level"], level, True, pd_fall),
    }
    steps["READY"] = crossing(time, data["ready"], level, True, steps["integration starts"])
    return pd_fall, {name: (moment - pd_fall) * 1e6 for name, moment in steps.items()}


def plot(data, data_file, output, source=None):
    pd_fall, steps = events(data)
    time_us = (data["time"] - pd_fall) * 1e6
    traces = (("we_mv", "WE \u2212 VWE (mV)", "tab:blue"), ("iwe_ua", "WE pin current (\u00b5A)", "tab:red"))

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), dpi=100, sharex="col",
                                gridspec_kw={"width_ratios": (3, 2)})
    for row, (name, label, colour) in enumerate(traces):
        for column in range(2):
            panel = axes[row, column]
            panel.plot(time_us, data[name], color=colour, linewidth=0.7)
            panel.grid(True, linewidth=0.4, alpha=0.5)
            panel.tick_params(labelsize=8)
        axes[row, 0].set_ylabel(label, fontsize=8)

    # whole run, power-down and the first frame shaded
    for row in range(2):
        axes[row, 0].axvspan(time_us[0], 0.0, color="tab:blue", alpha=0.10)
        axes[row, 0].axvspan(steps["integration starts"], steps["READY"], color="grey", alpha=0.12)
        axes[row, 0].set_xlim(time_us[0], time_us[-1])
    labels = ((0.5 * time_us[0], "PD"), (0.5 * (steps["integration starts"] + steps["READY"]), "first frame"))
    for middle, text in labels:
        axes[0, 0].text(middle, 0.95, text, transform=axes[0, 0].get_xaxis_transform(),
                        ha="center", va="top", fontsize=8)

    # the wake, with its steps
    inside = (time_us >= ZOOM_US[0]) & (time_us <= ZOOM_US[1])
    for row, (name, _, _) in enumerate(traces):
        low, high = np.min(data[name][inside]), np.max(data[name][inside])
        margin = 0.08 * (high - low) or 0.1
        axes[row, 1].set_ylim(low - margin, high + margin)
        axes[row, 1].set_xlim(*ZOOM_US)
        for moment in steps.values():
            if ZOOM_US[0] <= moment <= ZOOM_US[1]:
                axes[row, 1].axvline(moment, color="black", linewidth=0.6, linestyle=":")
    for number, (step, moment) in enumerate(steps.items()):
        if ZOOM_US[0] <= moment <= ZOOM_US[1]:
            axes[0, 1].annotate(f"{step}\n{moment:.1f} \u00b5s", (moment, 1.0), xycoords=("data", "axes fraction"),
                                xytext=(2, -4 - 18 * number), textcoords="offset points",
                                fontsize=6.5, va="top")

    axes[1, 0].set_xlabel("Time after PD falls (\u00b5s)", fontsize=8)
    axes[1, 1].set_xlabel("Time after PD falls (\u00b5s), the wake", fontsize=8)
    run = Path(*data_file.parts[:data_file.parts.index("spec")]) if "spec" in data_file.parts else data_file.parent
    source = source or f"signoff sim run {run}, {data_file.parent.name}"
    figure.suptitle(f"Power-down, wake and first frame at 10 \u00b5A, M = 32, tt\n{source}", fontsize=9)
    save(figure, output, "doc/plots/wake_waveform.py")
    return steps


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of the signoff sim run, or its wake_waveform.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--source", help="the run's name for the title, in place of its folder")
    args = parser.parse_args(argv[1:])
    try:
        data_file = find_data(args.run)
        steps = plot(read_data(data_file), data_file, args.output, args.source)
    except (OSError, ValueError, PlotError) as error:
        print(f"wake_waveform.py: {error}", file=sys.stderr)
        return 1
    for step, moment in steps.items():
        print(f"{step}: {moment:.2f} us after PD falls")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
