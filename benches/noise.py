"""Noise of a frame's count from the .noise spectrum across the double layer (noise_conveyor)."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, need, read_values, report

FRAME_CLOCKS = 256
SPECTRUM = "noise_spectrum.txt"
VN_BAND_HZ = 100e3
RANGES = (1, 2, 4, 8, 16, 32)


def read_spectrum(path):
    """Frequency and one-sided noise density in V/sqrt(Hz), as ngspice's wrdata writes them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is not a table of numbers ({error})") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} does not hold two finite columns")
    frequency, density = data.T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError(f"{path.name} does not hold a rising frequency and a density")
    return frequency, density


def window_sum_squared(f, spacing, count):
    """|sum over j < count of exp(i*2*pi*f*j*spacing)|^2, which is count^2 where the windows add in phase."""
    x = np.pi * f * spacing
    in_phase = np.abs(np.sin(x)) < 1e-9
    ratio = np.sin(count * x) / np.where(in_phase, 1.0, np.sin(x))
    return np.where(in_phase, count**2, ratio**2)


def noise_figures(frequency, density, iin, cdl, ts, m):
    """1 sigma of the counted charge, in % of a frame's charge, and the rms voltage up to 100 kHz."""
    if m not in RANGES:
        raise MeasureError(f"M = {m:g} is not one of {RANGES}")
    m = int(m)

    # The kernel swings once every 1/(256*Ts) in frequency, so the spectrum is interpolated
    # onto a linear grid of 32 points a swing, plus its own points for the low decades.
    step = 1 / (32 * FRAME_CLOCKS * ts)
    f = np.union1d(frequency, np.arange(frequency[0], frequency[-1], step))
    power = np.interp(np.log(f), np.log(frequency), density**2)

    # charge error M*Cdl*sum_j [v(t_j + Ts) - v(t_j)], windows at t_j = j*M*Ts
    gain = (m * cdl)**2 * np.abs(np.exp(2j * np.pi * f * ts) - 1)**2 \
        * window_sum_squared(f, m * ts, FRAME_CLOCKS // m)
    variance = np.trapezoid(power * gain, f)
    band = f <= VN_BAND_HZ
    return {"noise_pct": 100 * np.sqrt(variance) / (iin * FRAME_CLOCKS * ts),
            "vn_uv": 1e6 * np.sqrt(np.trapezoid(power[band], f[band]))}


def main(argv):
    folder = Path(argv[1]) if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", "."))

    def figures():
        values = read_values((folder / "run.log").read_text(errors="replace"))
        iin, cdl, ts, m = need(values, "iin", "sensor_cdl", "tclk", "mgroup")
        return noise_figures(*read_spectrum(folder / SPECTRUM), iin, cdl, ts, m)

    return report("noise.py", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
