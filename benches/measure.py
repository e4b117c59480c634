"""Figures of the convert and wake benches, worked out from what their decks print."""

import math
import os
import re
import sys
from pathlib import Path

IREF = 350e-9
FRAME_CLOCKS = 256
# READY rises on the falling edge after the reset clock that follows the frame's last clock
READY_CLOCKS = FRAME_CLOCKS + 1.5

# ngspice puts the plot's name before a vector from another plot (const.tclk = ...)
_LINE = re.compile(r"^\s*(?:[A-Za-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)


class MeasureError(Exception):
    pass


def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; a failed measure is left out."""
    values, failed = {}, set()
    for line in text.splitlines():
        if match := _FAILED.match(line):
            failed.add(match[1].lower())
            continue
        if match := _LINE.match(line):
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    for name in failed:
        values.pop(name, None)
    return values


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return [values[name] for name in names]


def logic_level(volts, supply, name):
    if volts < 0.1 * supply:
        return 0
    if volts > 0.9 * supply:
        return 1
    raise MeasureError(f"{name} sits at {volts:.3g} V, between the logic levels of a {supply:.3g} V supply")


def read_code(values, prefix, width, supply):
    """The integer on pins PREFIX0 (least significant) to PREFIX<width-1>."""
    volts = need(values, *(f"{prefix}{bit}" for bit in range(width)))
    return sum(logic_level(level, supply, f"{prefix}{bit}") << bit for bit, level in enumerate(volts))


def conversion_error_pct(n, m, current):
    """|M*Iref*N/256 - I| as a percentage of the current I that the converter was given."""
    if current <= 0:
        raise MeasureError(f"the frame's mean current {current:.3g} A does not flow out of WE")
    return abs(m * IREF * n / FRAME_CLOCKS - current) / current * 100


def frame_current(charge, clock_period):
    return charge / (FRAME_CLOCKS * clock_period)


def frame(values, index, supply, period, expected_range):
    """Code, range, mean currents and starting double-layer charge of frame INDEX.

    The deck names them t_startI, t_readyI, q_weI, vdl_startI, vdl_endI, vwe_meanI, fI_n* and fI_r*.
    """
    start, ready, q_pin = need(values, f"t_start{index}", f"t_ready{index}", f"q_we{index}")
    vdl_start, vdl_end, vwe_mean = need(values, f"vdl_start{index}", f"vdl_end{index}", f"vwe_mean{index}")
    rs, cdl = need(values, "sensor_rs", "sensor_cdl")
    length = ready - start
    if abs(length - READY_CLOCKS * period) > 0.25 * period:
        raise MeasureError(f"READY of frame {index} came {length * 1e6:.2f} us after its first integration clock, not {READY_CLOCKS:g} clocks")
    range_code = read_code(values, f"f{index}_r", 3, supply)
    if range_code != expected_range:
        raise MeasureError(f"frame {index} reports range {range_code}, but the bench set {expected_range:g}")
    n = read_code(values, f"f{index}_n", 9, supply)

    # the sensor's own current leaves out what charged the double layer
    i_pin = frame_current(q_pin, period)
    i_sensor = frame_current(q_pin - cdl * (vdl_end - vdl_start), period)

    # where the frame's mean WE would hold the double layer with i_sensor through Rs
    vdl_settled = vwe_mean - rs * i_sensor
    q0 = cdl * (vdl_start - vdl_settled)
    return {"start": start, "n": n, "m": 1 << range_code, "pin": i_pin, "sensor": i_sensor, "q0": q0}


def frame_errors(result):
    """Errors against the pin current and the sensor's own, None where that current runs backwards."""
    return [conversion_error_pct(result["n"], result["m"], current) if current > 0 else None
            for current in (result["pin"], result["sensor"])]


def source_error_pct(result, source):
    """Signed error of a frame against the bench's source current (frame_iin) rather than the pin current."""
    return (result["m"] * IREF * result["n"] / FRAME_CLOCKS - source) / source * 100


def convert_figures(values):
    """err_pct, iactive_ua, n_code and m_frame of the first frame of a convert run, with both errors behind err_pct."""
    supply, period, range_code, charge_avdd, source = need(values, "frame_dvdd", "tclk", "frame_mcode", "q_avdd1", "frame_iin")
    first = frame(values, 1, supply, period, range_code)
    supply_current = -frame_current(charge_avdd, period)
    pin_error = conversion_error_pct(first["n"], first["m"], first["pin"])
    sensor_error = conversion_error_pct(first["n"], first["m"], first["sensor"])
    return {
        "n_code": first["n"],
        "m_frame": first["m"],
        "i_we_ua": first["pin"] * 1e6,
        "err_pct": max(pin_error, sensor_error),
        "err_pin_pct": pin_error,
        "err_sensor_pct": sensor_error,
        "q0_pc": first["q0"] * 1e12,
        "q0_size_pc": abs(first["q0"]) * 1e12,
        "err_source_pct": source_error_pct(first, source),
        "iactive_ua": (supply_current - 2 * first["pin"]) * 1e6,
    } | reset_current(values)


def reset_current(values):
    """AVDD current while RESET_N alone holds the macro in power-down, where the run measures it."""
    if "q_reset" not in values:
        return {}
    charge, start, end = need(values, "q_reset", "reset_from", "reset_to")
    if end <= start:
        raise MeasureError("the reset window is empty")
    return {"ipd_reset_na": -charge / (end - start) * 1e9}


def wake_figures(values):
    """we_dev_mv, ipd_na and wake_us of a wake run, with what the datasheet reports beside them."""
    supply, period, range_code, source, limit, pd_fall, pd_high = need(
        values, "frame_dvdd", "tclk", "frame_mcode", "frame_iin", "err_limit", "t_pd_fall", "t_pd_high")
    high, low, charge_pd, pd_from, pd_to, release = need(values, "dev_max", "dev_min", "q_pd", "pd_from", "pd_to", "i_release")
    if pd_to <= pd_from:
        raise MeasureError("the power-down window is empty")
    (count,) = need(values, "wake_frames")
    if count not in (1, 2):
        raise MeasureError(f"the run holds {count:g} whole frames after the wake, not 1 or 2")
    count = int(count)
    frames = [frame(values, index, supply, period, range_code) for index in range(1, count + 1)]
    errors = [frame_errors(each) for each in frames]
    # A frame whose pin or sensor current runs backwards has no error figure, and it meets no bar.
    worst = [max(pin, sensor) if None not in (pin, sensor) else None for pin, sensor in errors]
    met = [each["start"] - pd_fall for each, error in zip(frames, worst) if error is not None and error <= limit]
    first = frames[0]
    figures = {
        "we_dev_mv": max(abs(high), abs(low)) * 1e3,
        "wake_us": met[0] * 1e6 if met else 1000,
        "t_first_us": (first["start"] - pd_fall) * 1e6,
        "q0_pc": first["q0"] * 1e12,
        "err1_source_pct": source_error_pct(first, source),
        "release_ratio": release / source,
        "aborted_ready": int(f"t_ready{count + 1}" in values),
    }
    # With a short PD pulse the window lies before PD rose and holds no power-down current.
    if pd_high <= pd_from:
        figures["ipd_na"] = -charge_pd / (pd_to - pd_from) * 1e9
    figures |= {f"err{index}_pct": error for index, error in enumerate(worst, 1) if error is not None}
    figures |= {f"err1_{name}_pct": error for name, error in zip(("pin", "sensor"), errors[0]) if error is not None}
    if count == 2 and first["pin"] > 0:
        figures["settle_pct"] = (frames[1]["pin"] - first["pin"]) / first["pin"] * 100
    return figures


FIGURES = {"convert": convert_figures, "wake": wake_figures}


def report(script, figures_of):
    """Print the figures as "name = value" for signoff, or the reason they can't be had."""
    try:
        figures = figures_of()
    except (OSError, MeasureError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(f"usage: measure.py {'|'.join(FIGURES)} [LOG]", file=sys.stderr)
        return 2
    log = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    return report("measure.py",
                  lambda: FIGURES[argv[1]](read_values(log.read_text(errors="replace"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
