import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

CDL = 100e-9
PERIOD = 2e-6
FRAME_CHARGE = 100e-9 * 256 * PERIOD
DENSITY = 10e-9


def white(band, density=DENSITY):
    """.noise's own grid, 20 points a decade from 1 Hz to 100 MHz, with a brick wall just above BAND."""
    frequency = np.union1d(np.logspace(0, 8, 161), [band, band * (1 + 1e-6)])
    return frequency, np.where(frequency <= band, density, 0.0)


def write_run(folder, frequency, density, iin=100e-9, cdl=CDL, m=1, leave_out=()):
    np.savetxt(folder / "noise_spectrum.txt", np.column_stack([frequency, density]), fmt="%.10e")
    values = {"iin": iin, "tclk": PERIOD, "mgroup": m, "sensor_cdl": cdl}
    lines = [f"{name} = {value:g}" for name, value in values.items() if name not in leave_out]
    (folder / "run.log").write_text("\n".join(["No. of Data Rows : 161", *lines, ""]))
    return folder


def figures(folder, capsys):
    assert noise.main(["noise.py", str(folder)]) == 0
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


def white_pct(band, windows, m):
    """Windows far apart against the band see independent differences of 2*S*B each."""
    return 100 * math.sqrt(windows * 2 * (m * CDL)**2 * DENSITY**2 * band) / FRAME_CHARGE


# known answers
def test_white_noise_at_m1_counts_the_two_frame_ends(tmp_path, capsys):
    write_run(tmp_path, *white(10e6))
    assert figures(tmp_path, capsys)["noise_pct"] == pytest.approx(white_pct(10e6, 1, 1), rel=1e-3)


def test_white_noise_at_m32_counts_every_window(tmp_path, capsys):
    write_run(tmp_path, *white(10e6), m=32)
    assert figures(tmp_path, capsys)["noise_pct"] == pytest.approx(white_pct(10e6, 8, 32), rel=1e-3)


def test_noise_below_the_frame_rate_cancels(tmp_path, capsys):
    band = 100.0
    write_run(tmp_path, *white(band))
    # |H|^2 is Cdl^2*(2*pi*f*256*Ts)^2 this far down
    expected = 100 * math.sqrt(CDL**2 * DENSITY**2 * (2 * math.pi * 256 * PERIOD)**2 * (band**3 - 1) / 3) / FRAME_CHARGE
    result = figures(tmp_path, capsys)["noise_pct"]
    assert result == pytest.approx(expected, rel=0.03)
    assert result < 0.2 * white_pct(band, 1, 1)


def test_rms_voltage_up_to_100khz(tmp_path, capsys):
    write_run(tmp_path, *white(10e6))
    assert figures(tmp_path, capsys)["vn_uv"] == pytest.approx(1e6 * DENSITY * math.sqrt(100e3 - 1), rel=1e-3)


def test_double_layer_and_density_scale_the_figure(tmp_path, capsys):
    base = figures(write_run(tmp_path, *white(10e6)), capsys)["noise_pct"]
    assert figures(write_run(tmp_path, *white(10e6), cdl=2 * CDL), capsys)["noise_pct"] == pytest.approx(2 * base, rel=1e-5)
    assert figures(write_run(tmp_path, *white(10e6, math.sqrt(2) * DENSITY)), capsys)["noise_pct"] == pytest.approx(math.sqrt(2) * base, rel=1e-5)


# broken inputs
def run_script(folder):
    env = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, *white(10e6))
    (tmp_path / "noise_spectrum.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "noise_spectrum.txt" in result.stderr


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1 2\n10 3\n", "1 1e-8\n10 nan\n",
                                  "10 1e-8\n1 1e-8\n", "1 1e-8 0\n10 1e-8 0\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    write_run(tmp_path, *white(10e6))
    (tmp_path / "noise_spectrum.txt").write_text(text)
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["iin", "tclk", "mgroup", "sensor_cdl"])
def test_missing_parameter_fails(tmp_path, name):
    write_run(tmp_path, *white(10e6), leave_out=[name])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


def test_range_outside_the_rule_fails(tmp_path):
    write_run(tmp_path, *white(10e6), m=3)
    assert run_script(tmp_path).returncode != 0
