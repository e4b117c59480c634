import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 2e-6


def convert_values(case="convert_m32.log"):
    return measure.read_values((CASES / case).read_text())


def with_double_layer(values, vdl_start, vdl_end, vwe_mean=0.3e-3):
    return values | {"vdl_start1": vdl_start, "vdl_end1": vdl_end, "vwe_mean1": vwe_mean}


def code_lines(prefix, value, width, supply=1.8):
    return {f"{prefix}{bit}": supply * ((value >> bit) & 1) for bit in range(width)}


def wake_values(n1=228, n2=229, current1=10e-6, current2=10e-6, limit=1.5, step1=0.0):
    """A wake run with 10 uA settled on the double layer (-1 mV across it); step1 is its change over frame 1."""
    values = {"wake_frames": 2, "frame_dvdd": 1.8, "tclk": PERIOD, "frame_mcode": 5, "frame_iin": 10e-6, "err_limit": limit,
              "t_pd_fall": 40.3e-6, "t_pd_high": 0.0, "dev_max": 0.4e-3, "dev_min": -1.2e-3, "q_pd": -2.8e-12,
              "pd_from": 10e-6, "pd_to": 38.3e-6, "i_release": 9.9e-6, "sensor_rs": 100.0, "sensor_cdl": 100e-9}
    for index, start, n, current, step in ((1, 51e-6, n1, current1, step1), (2, 565e-6, n2, current2, 0.0)):
        values |= {f"t_start{index}": start, f"t_ready{index}": start + 257.5 * PERIOD + 6e-9,
                   f"q_we{index}": current * 256 * PERIOD,
                   f"vdl_start{index}": -1e-3, f"vdl_end{index}": -1e-3 + step, f"vwe_mean{index}": 0.0}
        values |= code_lines(f"f{index}_n", n, 9) | code_lines(f"f{index}_r", 5, 3)
    return values


# known answers
def test_convert_known_answer():
    figures = measure.convert_figures(convert_values())
    assert figures["n_code"] == 228
    assert figures["m_frame"] == 32
    # 32 * 350 nA * 228 / 256 = 9.975 uA against 10 uA, with the double layer settled
    assert figures["err_pct"] == pytest.approx(0.25, abs=1e-9)
    assert figures["err_pin_pct"] == pytest.approx(0.25, abs=1e-9)
    assert figures["err_sensor_pct"] == pytest.approx(0.25, abs=1e-9)
    assert figures["q0_pc"] == pytest.approx(0.0, abs=1e-9)
    # 28 uA from AVDD less twice the pin current
    assert figures["iactive_ua"] == pytest.approx(8.0, abs=1e-6)
    assert figures["err_source_pct"] == pytest.approx(-0.25, abs=1e-9)


def test_source_error_is_signed_against_the_source():
    values = convert_values()
    values["frame_iin"] = 9.5e-6
    assert measure.convert_figures(values)["err_source_pct"] == pytest.approx(5.0)


def test_error_is_relative_to_the_pin_current():
    assert measure.conversion_error_pct(256, 1, 350e-9) == pytest.approx(0.0)
    assert measure.conversion_error_pct(128, 1, 350e-9) == pytest.approx(50.0)
    assert measure.conversion_error_pct(256, 2, 350e-9) == pytest.approx(100.0)


def test_doubled_charge_is_seen():
    values = convert_values()
    values["q_we1"] *= 2
    assert measure.convert_figures(values)["err_pct"] == pytest.approx(50.125, abs=1e-6)


# double layer
def test_draining_double_layer_raises_the_sensor_current():
    # Cdl * dV = 100 nF * -0.512 mV = -51.2 pC, so the sensor gave 5171.2 pC or 10.1 uA
    figures = measure.convert_figures(convert_values("convert_m32_draining.log"))
    assert figures["i_we_ua"] == pytest.approx(10.0)
    assert figures["err_pin_pct"] == pytest.approx(0.25)
    assert figures["err_sensor_pct"] == pytest.approx(0.125 / 10.1 * 100)
    assert figures["err_pct"] == pytest.approx(0.125 / 10.1 * 100)


def test_charging_double_layer_lowers_the_sensor_current():
    # +51.2 pC into the double layer leaves the sensor 5068.8 pC or 9.9 uA
    figures = measure.convert_figures(with_double_layer(convert_values(), -1.0e-3, -0.488e-3))
    assert figures["err_sensor_pct"] == pytest.approx(0.075 / 9.9 * 100)
    assert figures["err_pct"] == pytest.approx(0.075 / 9.9 * 100)


def test_error_is_the_larger_in_both_orders():
    # +12.8 pC into the double layer leaves the sensor 9.975 uA, exactly what N reads
    figures = measure.convert_figures(with_double_layer(convert_values(), -1.0e-3, -0.872e-3))
    assert figures["err_sensor_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["err_pct"] == pytest.approx(0.25)
    figures = measure.convert_figures(convert_values("convert_m32_draining.log"))
    assert figures["err_pin_pct"] < figures["err_sensor_pct"] == figures["err_pct"]


def test_double_layer_sign_is_seen():
    # the same step the other way round: 10.1 uA becomes 9.9 uA
    values = convert_values("convert_m32_draining.log")
    values["vdl_start1"], values["vdl_end1"] = values["vdl_end1"], values["vdl_start1"]
    assert measure.convert_figures(values)["err_sensor_pct"] == pytest.approx(0.075 / 9.9 * 100)


def test_capacitance_is_taken_from_the_log():
    # doubled Cdl: 102.4 pC, so 10.2 uA
    values = convert_values("convert_m32_draining.log")
    values["sensor_cdl"] = 200e-9
    assert measure.convert_figures(values)["err_sensor_pct"] == pytest.approx(0.225 / 10.2 * 100)


def test_starting_charge_known_answer():
    # settled: 0.3 mV - 100 ohm * 10.1 uA = -0.71 mV; Q0 = 100 nF * (-0.2 mV + 0.71 mV)
    assert measure.convert_figures(convert_values("convert_m32_draining.log"))["q0_pc"] == pytest.approx(51.0)
    # settled with 200 ohm: 0.3 mV - 2.02 mV = -1.72 mV
    values = convert_values("convert_m32_draining.log")
    values["sensor_rs"] = 200.0
    assert measure.convert_figures(values)["q0_pc"] == pytest.approx(152.0)
    # start below the settled level
    values = with_double_layer(convert_values(), -1.2e-3, -1.2e-3)
    assert measure.convert_figures(values)["q0_pc"] == pytest.approx(-50.0)
    assert measure.convert_figures(values)["q0_size_pc"] == pytest.approx(50.0)


def test_backward_sensor_current_is_refused():
    # 6000 pC into the double layer is more than the pin gave
    values = with_double_layer(convert_values(), -1.0e-3, 59.0e-3)
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(values)


def test_supply_sign():
    values = convert_values()
    values["q_avdd1"] = -values["q_avdd1"]
    assert measure.convert_figures(values)["iactive_ua"] == pytest.approx(-48.0, abs=1e-6)


def test_current_into_we_is_refused():
    values = convert_values()
    values["q_we1"] = -values["q_we1"]
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(values)


# broken inputs
def test_missing_value_fails():
    values = convert_values()
    del values["q_we1"]
    with pytest.raises(measure.MeasureError, match="q_we1"):
        measure.convert_figures(values)


def test_failed_measure_is_missing():
    text = (CASES / "convert_m32.log").read_text()
    text += "meas tran q_we1 integ i(vwe_meter) from=t_start1 to=t_end1 failed!\n"
    with pytest.raises(measure.MeasureError, match="q_we1"):
        measure.convert_figures(measure.read_values(text))


def test_garbled_bit_fails():
    values = convert_values()
    values["f1_n4"] = 0.9
    with pytest.raises(measure.MeasureError, match="f1_n4"):
        measure.convert_figures(values)


def test_plot_prefix_is_dropped():
    values = measure.read_values("const.tclk = 2.0e-06\ntran1.pd_to = 3.83e-05\n")
    assert values == {"tclk": 2e-6, "pd_to": 3.83e-5}


def test_garbled_number_is_not_read():
    values = measure.read_values("q_we1 = 5.1e-09x\nt_start1 = nan\n")
    assert "q_we1" not in values
    with pytest.raises(measure.MeasureError):
        measure.need(values, "t_start1")


def test_wrong_range_fails():
    values = convert_values()
    values["frame_mcode"] = 4
    with pytest.raises(measure.MeasureError, match="range"):
        measure.convert_figures(values)


def test_short_frame_fails():
    values = convert_values()
    values["t_ready1"] -= 2 * PERIOD
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.convert_figures(values)


@pytest.mark.parametrize("name", ["vdl_start1", "vdl_end1", "vwe_mean1", "sensor_rs", "sensor_cdl"])
def test_log_without_a_double_layer_value_fails(tmp_path, capsys, name):
    log = tmp_path / "run.log"
    lines = (CASES / "convert_m32_draining.log").read_text().splitlines(keepends=True)
    log.write_text("".join(line for line in lines if line.split()[0] != name))
    with pytest.raises(measure.MeasureError, match=name):
        measure.convert_figures(measure.read_values(log.read_text()))
    assert measure.main(["measure.py", "convert", str(log)]) == 1
    assert name in capsys.readouterr().err


def test_failed_double_layer_measure_is_missing():
    text = (CASES / "convert_m32.log").read_text()
    text += "meas tran vdl_end1 find vdl at=t_end1 failed!\n"
    with pytest.raises(measure.MeasureError, match="vdl_end1"):
        measure.convert_figures(measure.read_values(text))


def test_command_line_fails_on_missing_log(tmp_path, capsys):
    assert measure.main(["measure.py", "convert", str(tmp_path / "none.log")]) == 1
    assert measure.main(["measure.py", "convert", str(CASES / "convert_m32.log")]) == 0
    assert "err_pct = 0.25" in capsys.readouterr().out
    assert measure.main(["measure.py", "convert", str(CASES / "convert_m32_draining.log")]) == 0
    printed = capsys.readouterr().out
    assert "err_pin_pct = 0.25" in printed and "q0_pc = 51" in printed


# wake figures
def test_wake_known_answer():
    figures = measure.wake_figures(wake_values())
    assert figures["we_dev_mv"] == pytest.approx(1.2)
    assert figures["ipd_na"] == pytest.approx(2.8e-12 / 28.3e-6 * 1e9)
    assert figures["err1_pct"] == pytest.approx(0.25)
    assert figures["err1_pin_pct"] == pytest.approx(0.25)
    assert figures["err1_sensor_pct"] == pytest.approx(0.25)
    assert figures["q0_pc"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(10.7)
    assert figures["t_first_us"] == pytest.approx(10.7)
    assert figures["release_ratio"] == pytest.approx(0.99)
    assert figures["aborted_ready"] == 0


def test_deviation_takes_the_larger_side_in_both_orders():
    values = wake_values()
    values["dev_max"], values["dev_min"] = 2.5e-3, -0.5e-3
    assert measure.wake_figures(values)["we_dev_mv"] == pytest.approx(2.5)
    values["dev_max"], values["dev_min"] = 0.5e-3, -2.5e-3
    assert measure.wake_figures(values)["we_dev_mv"] == pytest.approx(2.5)


def test_wake_waits_for_a_frame_that_meets_the_bar():
    # 240 counts at M = 32 is 5% high against 10 uA
    figures = measure.wake_figures(wake_values(n1=240))
    assert figures["err1_pct"] == pytest.approx(5.0)
    assert figures["wake_us"] == pytest.approx(565 - 40.3)
    assert measure.wake_figures(wake_values(n1=240, n2=240))["wake_us"] == 1000


def test_settling_and_source_error_signs():
    figures = measure.wake_figures(wake_values(n1=228, current1=10.1e-6))
    assert figures["settle_pct"] == pytest.approx((10e-6 - 10.1e-6) / 10.1e-6 * 100)
    assert figures["err1_source_pct"] == pytest.approx(-0.25)


def test_aborted_frame_with_ready_is_reported():
    values = wake_values()
    values["t_ready3"] = 1.1e-3
    assert measure.wake_figures(values)["aborted_ready"] == 1


def test_empty_power_down_window_fails():
    values = wake_values()
    values["pd_to"] = values["pd_from"]
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(values)


def test_backward_frame_meets_no_bar():
    figures = measure.wake_figures(wake_values(current1=-0.2e-6))
    assert "err1_pct" not in figures and "err1_pin_pct" not in figures and "settle_pct" not in figures
    assert figures["wake_us"] == pytest.approx(565 - 40.3)
    assert measure.wake_figures(wake_values(current1=-0.2e-6, current2=-0.1e-6))["wake_us"] == 1000


def test_wake_judges_the_sensor_error():
    # -102.4 pC from the double layer: the sensor gave 10.2 uA, 2.2% over the 1.5% bar
    figures = measure.wake_figures(wake_values(step1=-1.024e-3))
    assert figures["err1_pin_pct"] == pytest.approx(0.25)
    assert figures["err1_sensor_pct"] == pytest.approx(0.225 / 10.2 * 100)
    assert figures["err1_pct"] == pytest.approx(0.225 / 10.2 * 100)
    assert figures["wake_us"] == pytest.approx(565 - 40.3)
    assert figures["t_first_us"] == pytest.approx(10.7)


def test_wake_takes_the_pin_error_when_it_is_larger():
    # +12.8 pC into the double layer: the sensor gave the 9.975 uA that N reads
    figures = measure.wake_figures(wake_values(step1=0.128e-3))
    assert figures["err1_sensor_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["err1_pct"] == pytest.approx(0.25)


def test_wake_starting_charge():
    # settled: 0 - 100 ohm * 10 uA = -1 mV; starting at -0.5 mV leaves 50 pC
    values = wake_values()
    values["vdl_start1"] = values["vdl_end1"] = -0.5e-3
    assert measure.wake_figures(values)["q0_pc"] == pytest.approx(50.0)


def test_backward_sensor_current_meets_no_bar():
    # 6000 pC into the double layer is more than the pin gave
    figures = measure.wake_figures(wake_values(step1=60e-3))
    assert "err1_pct" not in figures and "err1_sensor_pct" not in figures
    assert figures["err1_pin_pct"] == pytest.approx(0.25)
    assert figures["wake_us"] == pytest.approx(565 - 40.3)


def test_short_pd_pulse_has_no_power_down_current():
    values = wake_values()
    values["t_pd_high"] = 39.3e-6
    figures = measure.wake_figures(values)
    assert "ipd_na" not in figures
    assert figures["wake_us"] == pytest.approx(10.7)
    assert figures["we_dev_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["t_pd_high", "vdl_start1", "vdl_end2", "vwe_mean2", "sensor_cdl"])
def test_wake_without_a_new_value_fails(name):
    values = wake_values()
    del values[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.wake_figures(values)


# power-down current under RESET_N

def test_reset_current_known_answer():
    # 4.2 pC out of AVDD over 28 us is 150 nA drawn, over 14 us 300 nA
    values = convert_values() | {"q_reset": -4.2e-12, "reset_from": 10e-6, "reset_to": 38e-6}
    assert measure.convert_figures(values)["ipd_reset_na"] == pytest.approx(150.0)
    values["reset_to"] = 24e-6
    assert measure.convert_figures(values)["ipd_reset_na"] == pytest.approx(300.0)


def test_reset_current_only_where_measured():
    assert "ipd_reset_na" not in measure.convert_figures(convert_values())


@pytest.mark.parametrize("missing", ["reset_from", "reset_to"])
def test_reset_current_without_its_window_fails(missing):
    values = convert_values() | {"q_reset": -4.2e-12, "reset_from": 10e-6, "reset_to": 38e-6}
    del values[missing]
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(values)


def test_reset_current_empty_window_fails():
    values = convert_values() | {"q_reset": -4.2e-12, "reset_from": 10e-6, "reset_to": 10e-6}
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.convert_figures(values)


# a wake run with one whole frame

def one_frame(values):
    """The same run with only its first frame, and the second one cut short by PD."""
    kept = {name: value for name, value in values.items()
            if not name.startswith(("f2_", "t_start2", "t_ready2", "q_we2", "vdl_start2", "vdl_end2", "vwe_mean2"))}
    return kept | {"wake_frames": 1}


def test_one_frame_known_answer():
    figures = measure.wake_figures(one_frame(wake_values()))
    assert figures["wake_us"] == pytest.approx(10.7)
    assert figures["err1_pct"] == pytest.approx(0.25, abs=1e-9)
    assert "err2_pct" not in figures and "settle_pct" not in figures
    assert figures["aborted_ready"] == 0


def test_one_frame_that_misses_has_no_wake():
    assert measure.wake_figures(one_frame(wake_values(n1=240)))["wake_us"] == 1000


def test_one_frame_aborted_frame_with_ready_is_reported():
    values = one_frame(wake_values()) | {"t_ready2": 0.6e-3}
    assert measure.wake_figures(values)["aborted_ready"] == 1


@pytest.mark.parametrize("count", [0, 3, 1.5])
def test_frame_count_other_than_one_or_two_fails(count):
    with pytest.raises(measure.MeasureError, match="frames"):
        measure.wake_figures(wake_values() | {"wake_frames": count})


def test_frame_count_missing_fails():
    values = wake_values()
    del values["wake_frames"]
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(values)
