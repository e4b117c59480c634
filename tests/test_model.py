import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import conversion  # noqa: E402
from measure import MeasureError  # noqa: E402

IREF = conversion.IREF
IDEAL = conversion.Parameters(noise_currents=(1e-7, 1e-5),
                              noise_charge={m: [1e-15, 1e-15] for m in conversion.RANGES})


def stream(n, m):
    """D high on the first N clocks after the first, MOD on the first clock of each group of M."""
    decisions = np.zeros(256, dtype=int)
    decisions[1:n + 1] = 1
    return decisions, conversion.window_clocks(m).astype(int)


def ideal_code(current, m):
    """The ideal loop from half an LSB above the trip point rounds 256*I/(M*Iref), where the
    clocks after the last window can work its charge off (I <= (M - 1)*Iref, or M = 1)."""
    return math.floor(256 * current / (m * IREF) + 0.5)


# code streams with known N and M

@pytest.mark.parametrize("n, m", [(73, 1), (128, 2), (183, 4), (229, 32), (0, 8), (255, 16)])
def test_stream_known_answer(n, m):
    assert conversion.read_frame(*stream(n, m)) == (n, m)


def test_window_on_the_last_clock_of_a_group_is_refused():
    decisions, _ = stream(100, 4)
    late = np.roll(conversion.window_clocks(4), 3).astype(int)
    with pytest.raises(conversion.ModelError, match="first clock"):
        conversion.read_frame(decisions, late)


def test_window_count_tells_the_ranges_apart():
    decisions, windows = stream(100, 16)
    assert conversion.read_frame(decisions, windows)[1] == 16
    assert conversion.read_frame(decisions, conversion.window_clocks(8).astype(int))[1] == 8


@pytest.mark.parametrize("n, m, current", [(228, 32, 9.975e-6), (73, 1, 99.8046875e-9)])
def test_signed_error_known_answer(n, m, current):
    assert conversion.signed_error_pct(n, m, current) == pytest.approx(0.0, abs=1e-9)
    assert conversion.signed_error_pct(2 * n, m, current) == pytest.approx(100.0)
    assert conversion.signed_error_pct(n, 2 * m, current) == pytest.approx(100.0)


def test_error_sign_follows_the_code():
    assert conversion.signed_error_pct(229, 32, 10e-6) > 0
    assert conversion.signed_error_pct(228, 32, 10e-6) < 0


# the loop clock by clock

@pytest.mark.parametrize("current, m", [(10e-6, 32), (1e-6, 4), (100e-9, 1), (2.2e-6, 8), (300e-9, 2)])
def test_ideal_loop_rounds_the_reading(current, m):
    result = conversion.frame(IDEAL, current, m)
    assert result["n"] == ideal_code(current, m)
    assert abs(conversion.frame_error_pct(result)) <= 100 * (m * IREF / 256) / (2 * current) + 1e-9


def test_last_window_left_over_reads_low():
    """At M = 2 one clock follows the last window, too few for 1.3 LSB of its charge."""
    assert conversion.frame(IDEAL, 450e-9, 2)["n"] == ideal_code(450e-9, 2) - 1


def test_half_the_range_doubles_the_code():
    assert conversion.frame(IDEAL, 1e-6, 4)["n"] == 2 * conversion.frame(IDEAL, 1e-6, 8)["n"] + 1


def test_reference_too_strong_reads_low():
    strong = replace(IDEAL, reference_current=1.02 * IREF)
    assert conversion.frame_error_pct(conversion.frame(strong, 10e-6, 32)) < -1.5


def test_mirror_gain_reads_high():
    high = replace(IDEAL, copy_phase_low_pct=(2.0, 2.0), copy_phase_high_pct=(2.0, 2.0))
    assert conversion.frame_error_pct(conversion.frame(high, 10e-6, 32)) > 1.5


def test_dem_phases_cancel_and_swap_after_each_window():
    split = replace(IDEAL, copy_phase_low_pct=(1.0, -1.0), copy_phase_high_pct=(1.0, -1.0))
    assert conversion.frame(split, 10e-6, 32)["n"] == conversion.frame(IDEAL, 10e-6, 32)["n"]
    phase = conversion.dem_phase(4)
    assert list(phase[:12]) == [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    assert conversion.dem_phase(1)[127] == 0 and conversion.dem_phase(1)[129] == 1


def test_first_decision_is_known():
    decisions = conversion.loop(IDEAL, conversion.window_charge(IDEAL, 10e-6, 32, 0.0),
                                conversion.leakage_charge(IDEAL, 32), IDEAL.reset_above_trip)
    assert decisions[0] == 0 and decisions[1] == 1


def test_charging_double_layer_is_counted_by_the_windows():
    """q0 = -3 pC drains with Rs*Cdl, so the first window takes 1 - exp(-0.2) of it and counts 32 times."""
    current, m, q0 = 10e-6, 32, -3e-12
    pin = conversion.pin_charge_per_clock(IDEAL, current, q0)
    assert pin[0] - current * IDEAL.ts == pytest.approx(-q0 * (1 - math.exp(-0.2)))
    assert pin.sum() - 256 * current * IDEAL.ts == pytest.approx(-q0, rel=1e-6)
    result = conversion.frame(IDEAL, current, m, q0)
    weighted = -q0 * (1 - math.exp(-0.2)) * m / (1 - math.exp(-0.2 * m))
    expected = ideal_code(current + weighted / (256 * IDEAL.ts), m)
    assert result["n"] == expected
    assert result["pin"] > result["sensor"]


# worst of several

@pytest.mark.parametrize("errors, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0),
                                              ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_in_both_orders(errors, expected):
    assert conversion.worst(errors) == expected


def test_frame_error_takes_the_larger_in_both_orders():
    result = {"n": 128, "m": 1, "pin": 180e-9, "sensor": 170e-9}
    reading = IREF * 128 / 256
    assert conversion.frame_error_pct(result) == pytest.approx((reading - 170e-9) / 170e-9 * 100)
    swapped = result | {"pin": 170e-9, "sensor": 180e-9}
    assert conversion.frame_error_pct(swapped) == pytest.approx((reading - 170e-9) / 170e-9 * 100)


def test_worst_case_adds_noise_at_three_sigma():
    noisy = replace(IDEAL, noise_charge={m: [1e-12, 1e-12] for m in conversion.RANGES})
    total, noiseless = conversion.worst_case(noisy, 1e-6, 4)
    assert total - noiseless == pytest.approx(3 * 1e-12 / (1e-6 * 256 * 2e-6) * 100)


def test_range_rule_and_bands():
    assert [conversion.range_rule(i) for i in (100e-9, 315e-9, 316e-9, 1e-6, 10e-6)] == [1, 1, 2, 4, 32]
    assert conversion.legal_band(1) == pytest.approx((100e-9, 315e-9))
    assert conversion.legal_band(32) == pytest.approx((5.04e-6, 10e-6))


# missing or garbled input

def test_short_stream_fails():
    decisions, windows = stream(10, 1)
    with pytest.raises(conversion.ModelError):
        conversion.read_frame(decisions[:255], windows[:255])


def test_garbled_decision_fails():
    decisions, windows = stream(10, 1)
    decisions[5] = 2
    with pytest.raises(conversion.ModelError):
        conversion.read_frame(decisions, windows)


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf]])
def test_worst_of_nothing_or_garbage_fails(errors):
    with pytest.raises(conversion.ModelError):
        conversion.worst(errors)


def test_zero_current_has_no_error():
    with pytest.raises(conversion.ModelError):
        conversion.signed_error_pct(10, 1, 0.0)


def test_missing_noise_estimate_fails():
    with pytest.raises(conversion.ModelError):
        conversion.noise_sigma(replace(IDEAL, noise_charge={}), 1e-6, 4)


def test_missing_block_figure_fails():
    with pytest.raises(MeasureError):
        bench.copy_phases_pct({"qmf1": 1e-11, "qmf2": 1e-11, "qsum1": 1e-11})


def test_failed_block_measure_is_missing():
    values = bench.read_values("qmf1 = 1e-11\nqmf2 = 1e-11\nqsum1 = 1e-11\nqsum2 = 1e-11\n"
                               "meas tran qsum2 integ i(vsum) failed!\n")
    with pytest.raises(MeasureError):
        bench.copy_phases_pct(values)


def test_deck_without_end_fails(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text("broken deck\nr1 a 0 1k\n")
    with pytest.raises(bench.BenchError):
        bench.write_deck(source, {}, tmp_path / "run", tmp_path / "h", tmp_path / "n", set())


def test_deck_drops_the_cells_own_files_and_puts_parameters_last(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include ip/bias.sp\n.param iin=1u\n.control\nop\n.endc\n.end\n")
    bench.write_deck(source, {"iin": "10u"}, tmp_path / "run", tmp_path / "h", tmp_path / "n", {"bias"})
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[0] == "title"
    assert not any("ip/bias.sp" in line for line in lines)
    assert lines[-2:] == [".param iin=10u", ".end"]
