"""Generator of doc/error_vs_current.png: the model's conversion error against current, with the transistor frames."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import conversion  # noqa: E402
import measure  # noqa: E402
from figure import save  # noqa: E402
from sweep import load  # noqa: E402

POINT_ROWS = ("function_tt", "error_m32_10u_tt", "error_m4_1u_tt", "error_m1_100n")
CORNER = "tt"
POINTS_PER_DECADE = 40
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SOURCE = None
_NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)


class PlotError(Exception):
    pass


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


# transistor frames

def signed_from_log(log):
    """Signed error of a convert run's first frame, the larger of pin and sensor as in err_pct."""
    values = measure.read_values(log.read_text(errors="replace"))
    supply, period, range_code = measure.need(values, "frame_dvdd", "tclk", "frame_mcode")
    first = measure.frame(values, 1, supply, period, range_code)
    errors = [conversion.signed_error_pct(first["n"], first["m"], first[name]) for name in ("pin", "sensor")]
    return conversion.worst(errors)


def transistor_points(values_file):
    """(current, M, error, signed) of every tt frame that the rows name, one for each current and M.

    values.csv holds sizes only. Where the run's own log sits beside it, the sign is taken from
    the log, and the two must agree.
    """
    points = {}
    with open(values_file, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in POINT_ROWS:
                continue
            words = row["where"].split()
            if not words or words[0] != CORNER or any("sample" in word for word in words):
                continue
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "iin" not in settings:
                raise PlotError(f"{values_file}: row {row['row']} at {row['where']!r} names no current")
            current = spice_number(settings["iin"])
            m_pins = int(float(settings.get("m", "0")))
            m = min(m_pins, 32) if m_pins >= 1 else conversion.range_rule(current)
            size = float(row["value"])

            log = Path(values_file).parent / "convert" / "_".join(re.split(r"[ =]", row["where"])) / "run.log"
            error, signed = size, False
            if log.is_file():
                error, signed = signed_from_log(log), True
                if abs(abs(error) - size) > 1e-3 * max(size, 1.0):
                    raise PlotError(f"{log} gives {error:.4g}% but {values_file} holds {size:.4g}%")
            if signed or (current, m) not in points:
                points[(current, m)] = (current, m, error, signed)
    if not points:
        raise PlotError(f"{values_file} holds no {CORNER} frame of rows {', '.join(POINT_ROWS)}")
    return sorted(points.values())


# model curves

def model_curves(p):
    """For each M over its range-rule band: currents, signed error, and the worst of first frames
    and of later frames at the 99.73rd percentile and without noise."""
    curves = {}
    for m in conversion.RANGES:
        low, high = conversion.legal_band(m)
        if high <= low:
            continue
        currents = conversion.sweep_points(low, high, POINTS_PER_DECADE)
        signed = [conversion.frame_error_pct(conversion.frame(p, current, m)) for current in currents]
        worst = np.array([conversion.worst_case(p, current, m) for current in currents])
        curves[m] = (currents, np.array(signed), worst[:, 0], worst[:, 1], worst[:, 2])
    return curves


def run_name(path):
    """The run folder of a file that signoff wrote (the part before spec/)."""
    parts = Path(path).parts
    return str(Path(*parts[:parts.index("spec")])) if "spec" in parts else str(path)


def plot(curves, points, parameters_file, values_file, output):
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    colours = plt.get_cmap("tab10").colors

    for colour, m in zip(colours, conversion.RANGES):
        if m not in curves:
            continue
        currents, signed, first, later, noiseless = curves[m]
        axes.fill_between(currents, -first, first, color=colour, alpha=0.12, linewidth=0)
        axes.fill_between(currents, -later, later, color=colour, alpha=0.25, linewidth=0)
        axes.plot(currents, noiseless, currents, -noiseless, color=colour, linewidth=0.8, linestyle="--")
        axes.plot(currents, signed, color=colour, linewidth=1.6, label=f"M = {m}")

    signed_points = [point for point in points if point[3]]
    size_points = [point for point in points if not point[3]]
    if signed_points:
        axes.plot([point[0] for point in signed_points], [point[2] for point in signed_points],
                  "o", color="black", markersize=6, label="transistors, first frame")
    if size_points:
        axes.plot([point[0] for point in size_points], [point[2] for point in size_points],
                  "o", markerfacecolor="none", color="black", markersize=6,
                  label="transistors, size only")
    for current, m, error, _ in points:
        axes.annotate(f"M={m}", (current, error), textcoords="offset points", xytext=(4, 5),
                      fontsize=7, color="black")

    axes.plot([], [], color="grey", linewidth=0.8, linestyle="--", label="model worst, no noise")
    axes.fill_between([], [], [], color="grey", alpha=0.15, label="model, first frame, 99.73%")
    axes.fill_between([], [], [], color="grey", alpha=0.35, label="model, later frames, 99.73%")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlim(0.9 * conversion.I_LOW, 1.25 * conversion.I_HIGH)
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    axes.set_xlabel("Input current Iin")
    axes.set_ylabel("Conversion error (%)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=3, loc="lower right", framealpha=0.9)
    source = SOURCE or f"model: {run_name(parameters_file)}   transistors: {run_name(values_file)}"
    axes.set_title(f"Conversion error against current, {CORNER}\n{source}", fontsize=9)
    save(figure, output, "doc/plots/error_vs_current.py")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("values", help="values.csv of a signoff run, or of a signoff sim of the convert bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--source", help="the runs' name for the title, in place of their folders")
    args = parser.parse_args(argv[1:])
    try:
        global SOURCE
        SOURCE = args.source
        p = load(args.parameters)
        points = transistor_points(args.values)
        curves = model_curves(p)
        plot(curves, points, args.parameters, args.values, args.output)
    except (OSError, KeyError, ValueError, conversion.ModelError, measure.MeasureError, PlotError) as error:
        print(f"error_vs_current.py: {error}", file=sys.stderr)
        return 1
    for current, m, error, signed in points:
        print(f"iin = {current:.3g} A, M = {m}: {error:+.3f} %{'' if signed else ' (size only)'}")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
