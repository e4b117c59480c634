import math
import re
import shutil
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

CASES = ROOT / "tests" / "cases" / "model"
IREF = conversion.IREF
PC = 1e-12

# Every term zero; the noise table must exist, so it holds a charge far below a count.
QUIET = {m: (1e-21, 1e-21) for m in conversion.RANGES}
IDEAL = conversion.Parameters(noise_currents=(1e-7, 1e-5), noise_charge=QUIET)

# 9.975 uA at M = 32: eight windows of 19.95 pC, exactly 228 steps of 0.7 pC
FULL = 9.975e-6
# 136.71875 nA at M = 1: 256 clocks of 0.2734375 pC, exactly 100 steps, so one count is 1%
HUNDRED = 136.71875e-9
COUNT_AT_FULL = 100 / 228


def trace(p=IDEAL, charges=None, slopes=None, q0=0.0, levels=None, noise=None, windows=None):
    """The loop's decisions with the given charges taken from Cf at the given clocks."""
    fixed = np.zeros(256)
    slope = np.zeros(256)
    for clock, charge in (charges or {}).items():
        fixed[clock] = charge
    for clock, share in (slopes or {}).items():
        slope[clock] = share
    return conversion.loop(p, fixed, slope, q0, p.reset_above_trip if levels is None else levels, noise, windows)


def high(row):
    return [int(index) for index in np.flatnonzero(row)]


def near(expected, rel=1e-9):
    """Relative tolerance only: pytest's default absolute 1e-12 would pass any charge in C."""
    return pytest.approx(expected, rel=rel, abs=0)


# terms of a clock

def test_windows_open_the_first_clock_of_each_group():
    assert list(conversion.window_clocks(4)[:9]) == [1, 0, 0, 0, 1, 0, 0, 0, 1]
    assert conversion.window_clocks(1).all()
    for m in conversion.RANGES:
        assert conversion.window_clocks(m).sum() == 256 // m


def test_dem_swaps_after_each_window_and_once_at_m1():
    assert list(conversion.dem_phase(4)[:12]) == [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    assert list(conversion.dem_phase(32)[[0, 31, 32, 63, 64]]) == [0, 0, 1, 1, 0]
    assert list(conversion.dem_phase(1)[[0, 127, 128, 129, 255]]) == [0, 0, 0.5, 1, 1]
    for m in conversion.RANGES[1:]:
        assert conversion.dem_phase(m).sum() == 128
    # the swap in the middle of clock 128 leaves the second half 127.5 clocks
    assert conversion.dem_phase(1).sum() == 127.5


def test_log_interpolation_between_the_ends():
    # 1 uA lies halfway up the two decades, 316 nA a quarter
    assert conversion.log_interpolate(1e-6, 3.0, -5.0) == pytest.approx(-1.0)
    assert conversion.log_interpolate(10**-6.5, 3.0, -5.0) == pytest.approx(1.0)
    assert conversion.log_interpolate(10e-9, 3.0, -5.0) == pytest.approx(3.0)
    assert conversion.log_interpolate(100e-6, 3.0, -5.0) == pytest.approx(-5.0)


PHASES = replace(IDEAL, copy_phase_low_pct=(0.3, -0.5), copy_phase_high_pct=(1.1, 0.7))


def test_mirror_gain_takes_each_phase_at_its_current():
    # at 1 uA the first phase is 0.3 + (1.1 - 0.3)/2 = 0.7 %, the second -0.5 + (0.7 + 0.5)/2 = 0.1 %
    gains = conversion.mirror_gain(PHASES, 1e-6, np.array([0.0, 1.0, 0.5, 0.25]))
    assert gains == pytest.approx([1.007, 1.001, 1.004, 1.0055], abs=1e-12)
    assert conversion.mirror_gain(PHASES, 100e-9, np.array([0.0, 1.0])) == pytest.approx([1.003, 0.995], abs=1e-12)
    assert conversion.mirror_gain(PHASES, 10e-6, np.array([0.0, 1.0])) == pytest.approx([1.011, 1.007], abs=1e-12)


def test_window_gain_multiplies_window_copy_and_integrator():
    p = replace(PHASES, window_pct=2.0, integrator_pct=-0.5)
    gain = conversion.window_gain(p, 1e-6, 4)
    assert gain[0] == pytest.approx(1.02 * 1.007 * 0.995, abs=1e-12)
    assert gain[4] == pytest.approx(1.02 * 1.001 * 0.995, abs=1e-12)
    assert gain[8] == pytest.approx(1.02 * 1.007 * 0.995, abs=1e-12)
    assert list(gain[[1, 2, 3, 5]]) == [0, 0, 0, 0]


def test_switch_charge_comes_with_each_window_above_m1():
    p = replace(IDEAL, switch_charge=30e-15, integrator_pct=-0.5)
    offset = conversion.window_offset(p, 4)
    # 30 fC through an integrator that keeps 99.5 %
    assert offset[[0, 4, 252]] == pytest.approx([29.85e-15] * 3, abs=1e-21)
    assert list(offset[[1, 2, 3, 255]]) == [0, 0, 0, 0]
    assert not conversion.window_offset(p, 1).any()


SLOW = replace(IDEAL, rs=150.0, cdl=80e-9, ts=3e-6)


def test_double_layer_drains_with_rs_cdl():
    # 150 ohm * 80 nF = 12 us, so a 3 us clock is a quarter of it
    drain = conversion.drain_per_clock(SLOW)
    step = 1 - math.exp(-0.25)
    assert drain[0] == pytest.approx(step, abs=1e-12)
    assert drain[1] == pytest.approx(math.exp(-0.25) * step, abs=1e-12)
    assert drain[4] == pytest.approx(math.exp(-1.0) * step, abs=1e-12)
    assert drain.sum() == pytest.approx(1 - math.exp(-64.0), abs=1e-12)


def test_pin_charge_less_the_drain():
    # 2 uA for 3 us is 6 pC; a double layer at -4 pC adds what it gives up in each clock
    pin = conversion.pin_charge_per_clock(SLOW, 2e-6, -4 * PC)
    step = 1 - math.exp(-0.25)
    assert pin[0] == pytest.approx(6 * PC + 4 * PC * step, abs=1e-20)
    assert pin[2] == pytest.approx(6 * PC + 4 * PC * math.exp(-0.5) * step, abs=1e-20)


def test_window_charge_adds_gain_and_offset():
    p = replace(PHASES, window_pct=2.0, integrator_pct=-0.5, switch_charge=30e-15)
    charge = conversion.window_charge(p, 1e-6, 4, -2 * PC)
    step = 1 - math.exp(-0.2)
    assert charge[0] == pytest.approx(1.02 * 1.007 * 0.995 * (2 * PC + 2 * PC * step) + 29.85e-15, abs=1e-20)
    assert charge[4] == pytest.approx(1.02 * 1.001 * 0.995 * (2 * PC + 2 * PC * math.exp(-0.8) * step) + 29.85e-15,
                                      abs=1e-20)
    assert charge[1] == 0


def test_reference_charge_is_one_clock():
    assert conversion.reference_charge(replace(IDEAL, reference_current=351e-9, ts=2.5e-6)) \
        == pytest.approx(0.8775 * PC, abs=1e-20)


def test_core_leak_outside_the_windows():
    leak = conversion.leakage_charge(replace(IDEAL, core_leak=3e-12), 4)
    assert leak[[1, 2, 3, 255]] == pytest.approx([6e-18] * 4, abs=1e-24)
    assert list(leak[[0, 4, 252]]) == [0, 0, 0]
    assert not conversion.leakage_charge(replace(IDEAL, core_leak=3e-12), 1).any()


# tables over current

def test_table_interpolates_in_log_current_and_holds_outside():
    currents, values = (1e-7, 1e-6, 1e-5), (6.0, 4.0, 3.0)
    at = [1e-7, 10**-6.5, 10**-6.25, 1e-6, 10**-5.5, 1e-8, 1e-4]
    # 10**-6.25 is three quarters of the way from 6 to 4
    expected = [6.0, 5.0, 4.5, 4.0, 3.5, 6.0, 3.0]
    assert [conversion.table_interpolate(current, currents, values) for current in at] \
        == pytest.approx(expected, abs=1e-9)


def test_table_with_one_row_holds_everywhere():
    assert conversion.table_interpolate(3e-6, (1e-6,), (2.5,)) == 2.5


@pytest.mark.parametrize("currents, values", [((1e-7, 1e-6), (1.0,)), ((), ()), ((1e-6, 1e-7), (1.0, 2.0)),
                                              ((1e-7, 1e-7), (1.0, 2.0))])
def test_bad_table_fails(currents, values):
    with pytest.raises(conversion.ModelError):
        conversion.table_interpolate(1e-6, currents, values)


def test_q0_from_its_table():
    # the frozen sample's table lies over other currents, which q0 must not take
    p = replace(IDEAL, q0_currents=(1e-7, 1e-5), q0_charge=(0.2 * PC, 3.0 * PC),
                frozen_currents=(1e-7, 1e-6, 1e-5), frozen_sigma=(1e-6, 1e-6, 1e-6))
    assert conversion.q0_at(p, 1e-6) == pytest.approx(1.6 * PC, abs=1e-20)
    assert conversion.q0_at(p, 5e-8) == pytest.approx(0.2 * PC, abs=1e-20)


def test_frozen_charge_left_at_the_first_clock():
    # 120 ohm * 90 nF = 10.8 us, and a 5.4 us lead leaves exp(-0.5) of Cdl*sigma
    p = replace(IDEAL, rs=120.0, cdl=90e-9, handover_lead=5.4e-6,
                frozen_currents=(1e-7, 1e-6, 1e-5), frozen_sigma=(8e-6, 5e-6, 2e-6))
    assert conversion.frozen_charge_sigma(p, 1e-6) == pytest.approx(90e-9 * 5e-6 * math.exp(-0.5), abs=1e-20)
    assert conversion.frozen_charge_sigma(p, 10**-5.5) == pytest.approx(90e-9 * 3.5e-6 * math.exp(-0.5), abs=1e-20)
    assert conversion.frozen_charge_sigma(p, 1e-7) == pytest.approx(90e-9 * 8e-6 * math.exp(-0.5), abs=1e-20)


def test_noise_sigma_is_a_power_law_between_two_runs():
    p = replace(IDEAL, noise_charge=QUIET | {4: (4e-15, 1e-15)})
    # halfway in log current is the geometric mean, a quarter of the way 4 fC / 4**0.25
    assert conversion.noise_sigma(p, 1e-6, 4) == pytest.approx(2e-15, abs=1e-22)
    assert conversion.noise_sigma(p, 10**-6.5, 4) == pytest.approx(4e-15 / math.sqrt(2), abs=1e-22)
    assert conversion.noise_sigma(p, 1e-8, 4) == pytest.approx(4e-15, abs=1e-22)
    assert conversion.noise_sigma(p, 1e-4, 4) == pytest.approx(1e-15, abs=1e-22)


def test_noise_sigma_meets_each_run_and_stays_between():
    p = replace(IDEAL, noise_currents=(1e-7, 1e-6, 1e-5), noise_charge={8: (9e-15, 3e-15, 2e-15)})
    assert conversion.noise_sigma(p, 1e-6, 8) == pytest.approx(3e-15, abs=1e-22)
    assert 3e-15 < conversion.noise_sigma(p, 10**-6.5, 8) < 9e-15
    assert 2e-15 < conversion.noise_sigma(p, 10**-5.5, 8) < 3e-15


@pytest.mark.parametrize("changes", [{"noise_charge": {}}, {"noise_currents": (1e-6,), "noise_charge": {4: (1e-15,)}}])
def test_missing_noise_estimate_fails(changes):
    with pytest.raises(conversion.ModelError):
        conversion.noise_sigma(replace(IDEAL, **changes), 1e-6, 4)


# the loop, clock by clock; the reset leaves 40 pF * 8.75 mV = 0.35 pC, a reference clock 0.7 pC

def test_reset_level_sets_the_start():
    assert high(trace(charges={0: 0.34 * PC})[0]) == []
    assert high(trace(charges={0: 0.36 * PC})[0]) == [1]
    # 100 pF at 8.75 mV holds 0.875 pC
    assert high(trace(replace(IDEAL, cf=100e-12), charges={0: 0.86 * PC})[0]) == []
    # 2 mV below the trip point the first decision is already high
    assert high(trace(charges={0: 0.7 * PC}, levels=-2e-3)[0]) == [0, 1]


def test_reference_returns_a_clock_of_charge():
    # 4.2 pC leaves Cf at -3.85 pC, 5.5 reference clocks
    assert high(trace(charges={0: 4.2 * PC})[0]) == [1, 2, 3, 4, 5, 6]
    # a 525 nA sink returns 1.05 pC a clock: 3.7 clocks
    assert high(trace(replace(IDEAL, reference_current=525e-9), charges={0: 4.2 * PC})[0]) == [1, 2, 3, 4]


def test_edge_charge_comes_once_a_run():
    # with 0.7 pC more at each rising D, -3.85 pC takes 4.5 clocks, and -2.45 pC takes 2.5
    decisions = trace(replace(IDEAL, reference_edge_charge=0.7 * PC), charges={0: 4.2 * PC, 100: 2.8 * PC})
    assert high(decisions[0]) == [1, 2, 3, 4, 5, 101, 102, 103]


def test_reference_leak_with_d_low():
    # 30 nA for 2 us is 0.06 pC a clock with D low: 0.35 pC lasts until clock 6, then 0.69 pC until 19
    decisions = trace(replace(IDEAL, reference_leak=30e-9))[0]
    assert high(decisions)[:2] == [6, 19]
    # Over the frame N * 0.76 pC = 256 * 0.06 - 0.35 pC + what is left (0 to 0.76): N = 20.
    assert conversion.count(decisions) == 20


def test_q0_enters_through_its_slope_per_frame():
    decisions = trace(slopes={0: 0.5}, q0=np.array([-8.4 * PC, 8.4 * PC, -2.8 * PC]))
    # half of -8.4 pC is the 4.2 pC case; +8.4 pC adds charge; half of -2.8 pC leaves -1.05 pC
    assert [high(row) for row in decisions] == [[1, 2, 3, 4, 5, 6], [], [1, 2]]


def test_reset_level_per_frame():
    decisions = trace(charges={0: 0.7 * PC}, levels=np.array([8.75e-3, -2e-3, 30e-3]))
    assert [high(row) for row in decisions] == [[1], [0, 1], []]


def test_noise_lands_in_its_window():
    noise = np.zeros((2, 64))
    noise[0, 0] = 4.2 * PC
    noise[1, 5] = 1.4 * PC
    decisions = trace(noise=noise, windows=conversion.window_clocks(4))
    # the sixth window is clock 20, and 1.4 pC there leaves -1.05 pC
    assert [high(row) for row in decisions] == [[1, 2, 3, 4, 5, 6], [21, 22]]


def test_noise_needs_a_column_for_each_window():
    with pytest.raises(conversion.ModelError, match="window"):
        trace(noise=np.zeros((2, 63)), windows=conversion.window_clocks(4))
    with pytest.raises(conversion.ModelError, match="window"):
        trace(noise=np.zeros((2, 64)))


def test_last_decision_after_the_last_clock():
    decisions = trace(charges={255: 0.5 * PC})
    assert decisions.shape == (1, 257)
    assert high(decisions[0]) == [256]


def test_count_drops_the_first_and_keeps_the_last():
    decisions = np.zeros((3, 257), dtype=bool)
    decisions[0, [0, 1]] = True
    decisions[1, 256] = True
    decisions[2, [0, 5, 6, 7, 256]] = True
    assert list(conversion.count(decisions)) == [1, 1, 4]


# the ideal loop, counted at the ends of the clocks

@pytest.mark.parametrize("counts", [73.5, 256 * 100e-9 / IREF, 256 * 315e-9 / IREF, 146.25, 200.75, 229.9])
def test_m1_quantisation_is_centred(counts):
    current = counts * IREF / 256
    n = conversion.frame(IDEAL, current, 1)["n"]
    assert abs(n - counts) <= 0.5 + 1e-9


@pytest.mark.parametrize("current, m, n", [(100e-9, 1, 73), (315e-9, 1, 230), (1e-6, 4, 183), (10e-6, 32, 229),
                                           (2.2e-6, 8, 201), (FULL, 32, 228)])
def test_ideal_code(current, m, n):
    # 256 * I / (M * 350 nA): 73.14, 230.4, 182.86, 228.57, 201.14, 228.0
    assert conversion.frame(IDEAL, current, m)["n"] == n


# one term at a time in a frame at 9.975 uA, M = 32 (228.0 counts); N is the integer in
# [A - c0/Qref, A - c0/Qref + 1), A the charge counted in reference clocks, c0 the reset's charge

TERMS = [
    # 228 * 1.0075 = 229.71
    ("window", {"window_pct": 0.75}, 0.0, 230),
    # 228 * 0.9925 = 226.29
    ("integrator", {"integrator_pct": -0.75}, 0.0, 226),
    # four windows in each phase, (1.2 + 0.3)/2 = 0.75 %
    ("mirror", {"copy_phase_high_pct": (1.2, 0.3), "copy_phase_low_pct": (-0.4, 0.1)}, 0.0, 230),
    # 8 * 0.15 pC = 1.714 counts
    ("switch", {"switch_charge": 0.15 * PC}, 0.0, 230),
    # one run of D a window, each returning 0.15 pC more: -1.714 counts
    ("edge", {"reference_edge_charge": 0.15 * PC}, 0.0, 226),
    # 248 clocks without a window of 2.4 nA * 2 us: 1.19 pC, 1.70 counts
    ("core leak", {"core_leak": 2.4e-9}, 0.0, 230),
    # N * 0.73 pC = 159.6 + 256 * 0.03 - 0.35 pC + 0 to 0.73 pC: 228.67 to 229.67
    ("reference leak", {"reference_leak": 15e-9}, 0.0, 229),
    # 159.6 pC / 0.6948 pC = 229.71, less 0.35/0.6948 = 0.50: 229.20 to 230.20
    ("reference", {"reference_current": 347.4e-9}, 0.0, 230),
    # 20 mV on 40 pF is 0.8 pC, 1.14 counts: 226.86 to 227.86
    ("reset level", {"reset_above_trip": 20e-3}, 0.0, 227),
    # 8.75 mV on 100 pF is 1.25 counts: 226.75 to 227.75
    ("cf", {"cf": 100e-12}, 0.0, 227),
    # the first window takes 6.6 pC * (1 - exp(-0.2)) = 1.196 pC more, the others 0.2 % of that: 1.71 counts
    ("q0 charging", {}, -6.6 * PC, 230),
    ("q0 draining", {}, 6.6 * PC, 226),
]


@pytest.mark.parametrize("changes, q0, n", [term[1:] for term in TERMS], ids=[term[0] for term in TERMS])
def test_one_term_in_a_frame(changes, q0, n):
    assert conversion.frame(replace(IDEAL, **changes), FULL, 32, q0)["n"] == n


def test_switch_charge_passes_the_integrator():
    # 5.25 uA at M = 32 is 120 counts, and 0.7 pC a window adds 8; 90 % of 128 is 115.2
    p = replace(IDEAL, switch_charge=0.7 * PC, integrator_pct=-10.0)
    assert conversion.frame(p, 5.25e-6, 32)["n"] == 115


def test_q0_passes_the_window_gain():
    # at M = 1 all of -7 pC (10 counts) is counted; with 10 % more in the windows, 110 + 11 counts
    assert conversion.frame(replace(IDEAL, window_pct=10.0), HUNDRED, 1, -7 * PC)["n"] == 121


def test_frames_give_each_frame_its_code_and_pin_current():
    q0 = np.array([-6.6 * PC, 0.0, 4.0 * PC])
    n, pin = conversion.frames(IDEAL, FULL, 32, q0)
    # 4 pC: 4 * 0.18127 * 1.0017 = 0.726 pC, 1.04 counts low
    assert list(n) == [230, 228, 227]
    # the whole of q0 drains within 512 us
    assert pin == pytest.approx([FULL + 6.6 * PC / 512e-6, FULL, FULL - 4.0 * PC / 512e-6], abs=1e-15)


def test_frames_take_a_reset_level_per_frame():
    n, _ = conversion.frames(IDEAL, FULL, 32, 0.0, np.array([8.75e-3, 20e-3]))
    assert list(n) == [228, 227]


def test_frame_reports_code_range_and_currents():
    result = conversion.frame(IDEAL, FULL, 32, -6.6 * PC)
    assert result == {"n": 230, "m": 32, "pin": pytest.approx(FULL + 6.6 * PC / 512e-6, abs=1e-15), "sensor": FULL}


# errors of a frame

def test_signed_error_known_answer():
    # one count of 228 at 9.975 uA, and 73 * 1.3671875 nA = 99.8046875 nA against 100 nA
    assert conversion.signed_error_pct(229, 32, FULL) == pytest.approx(COUNT_AT_FULL, abs=1e-9)
    assert conversion.signed_error_pct(73, 1, 100e-9) == pytest.approx(-0.1953125, abs=1e-9)
    assert conversion.signed_error_pct(np.array([228, 226]), 32, FULL) == pytest.approx([0, -2 * COUNT_AT_FULL],
                                                                                       abs=1e-9)


@pytest.mark.parametrize("pin, sensor, expected", [(180e-9, 170e-9, 100 * 5 / 170), (170e-9, 180e-9, 100 * 5 / 170),
                                                   (172e-9, 185e-9, -100 * 10 / 185),
                                                   (185e-9, 172e-9, -100 * 10 / 185)])
def test_frame_error_takes_the_larger_in_both_orders(pin, sensor, expected):
    # N = 128 at M = 1 reads 175 nA
    result = {"n": 128, "m": 1, "pin": pin, "sensor": sensor}
    assert conversion.frame_error_pct(result) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0), ([2.0, -1.0], 2.0),
                                              ([-1.0, 2.0], 2.0), ([0.5, -0.3, 0.4], 0.5)])
def test_worst_in_both_orders(errors, expected):
    assert conversion.worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf]])
def test_worst_of_nothing_or_garbage_fails(errors):
    with pytest.raises(conversion.ModelError):
        conversion.worst(errors)


def test_zero_current_has_no_error():
    with pytest.raises(conversion.ModelError):
        conversion.signed_error_pct(10, 1, 0.0)


# Monte Carlo and the worst case

def test_reset_sigma_at_the_percentile():
    # 17.5 mV on 40 pF is 0.7 pC, one count a sigma. From 228.0 the code moves by ceil(-0.5 - z)
    # (one less for z < -0.5, where the first decision is high): |N - 228| >= 3 for z >= 2.5 or
    # z < -3.5, 0.64 % of frames, and >= 4 for 0.02 %, so the 99.73rd percentile is 3 counts.
    first, later, noiseless = conversion.worst_case(replace(IDEAL, reset_sigma=17.5e-3), FULL, 32)
    assert first == pytest.approx(3 * COUNT_AT_FULL, abs=1e-9)
    assert later == pytest.approx(3 * COUNT_AT_FULL, abs=1e-9)
    assert noiseless == pytest.approx(0.0, abs=1e-9)


def test_frozen_sample_in_first_frames_only():
    # 14 uV on 100 nF, half of it left after a lead of ln 2 * 10 us: 0.7 pC, one count at M = 1.
    # The sensor error is round(z) counts of 1 %, |round(z)| >= 3 in 1.2 % of frames, >= 4 in 0.05 %.
    p = replace(IDEAL, frozen_sigma=(14e-6, 14e-6), handover_lead=math.log(2) * 10e-6)
    first, later, noiseless = conversion.worst_case(p, HUNDRED, 1)
    assert first == pytest.approx(3.0, abs=1e-9)
    assert later == pytest.approx(0.0, abs=1e-9)
    assert noiseless == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("current, m, sigma, expected", [
    # 0.7 pC in the windows is one count; the reading's charge is M times that
    (FULL, 32, 32 * 0.7 * PC, 3 * COUNT_AT_FULL),
    (HUNDRED, 1, 0.7 * PC, 3.0),
])
def test_frame_noise_at_the_percentile(current, m, sigma, expected):
    p = replace(IDEAL, noise_charge=QUIET | {m: (sigma, sigma)})
    first, later, _ = conversion.worst_case(p, current, m)
    assert first == pytest.approx(expected, abs=1e-9)
    assert later == pytest.approx(expected, abs=1e-9)


# With 0.75 % of window gain the frame reads 229.71; q0 = 4 pC moves it by 0.7317 pC, 1.045 counts.
# +4 pC: N = 229, +0.4386 % against the sensor, and against the pin (9.9671875 uA)
# 10.01875/9.9671875 - 1 = +0.5173 %; -4 pC: N = 231, +1.3158 % and 10.10625/9.9828125 - 1 = +1.2365 %.
LEANING = replace(IDEAL, window_pct=0.75, q0_charge=(4 * PC, 4 * PC))


@pytest.mark.parametrize("sign, expected", [(1.0, 100 * (10.01875 / 9.9671875 - 1)), (-1.0, 3 * COUNT_AT_FULL)])
def test_monte_carlo_puts_q0_at_its_sign(sign, expected):
    errors = conversion.monte_carlo(LEANING, FULL, 32, True, sign, count_frames=300)
    assert errors.shape == (300,)
    assert errors == pytest.approx(np.full(300, expected), abs=1e-9)


def test_worst_case_takes_the_worse_sign():
    first, later, noiseless = conversion.worst_case(LEANING, FULL, 32)
    assert first == pytest.approx(3 * COUNT_AT_FULL, abs=1e-9)
    # later frames carry no q0: 229.71 reads 230
    assert later == pytest.approx(2 * COUNT_AT_FULL, abs=1e-9)
    assert noiseless == pytest.approx(3 * COUNT_AT_FULL, abs=1e-9)


def test_monte_carlo_is_repeatable():
    p = replace(IDEAL, reset_sigma=5e-3, frozen_sigma=(9e-6, 9e-6), noise_charge=QUIET | {4: (2 * PC, 2 * PC)})
    first = conversion.monte_carlo(p, 1e-6, 4, True, count_frames=500)
    assert np.array_equal(first, conversion.monte_carlo(p, 1e-6, 4, True, count_frames=500))
    assert not np.array_equal(first, conversion.monte_carlo(p, 1e-6, 4, True, count_frames=500, seed=7))


# ranges

def test_range_rule_at_each_full_scale():
    for m, following in zip(conversion.RANGES, conversion.RANGES[1:] + (32,)):
        scale = conversion.RANGE_HEADROOM * m * IREF
        assert conversion.range_rule(scale) == m
        assert conversion.range_rule(scale * 1.001) == following
    assert [conversion.range_rule(i) for i in (100e-9, 1e-6, 1.29e-6, 10e-6)] == [1, 4, 8, 32]


def test_legal_bands():
    assert conversion.legal_band(1) == near((100e-9, 315e-9))
    assert conversion.legal_band(2) == near((315e-9, 630e-9))
    assert conversion.legal_band(8) == near((1.26e-6, 2.52e-6))
    assert conversion.legal_band(32) == near((5.04e-6, 10e-6))


def test_sweep_points():
    points = conversion.sweep_points(1e-7, 1e-5, 20)
    assert len(points) == 41
    assert points[[0, 20, 40]] == near([1e-7, 1e-6, 1e-5])
    # 0.301 decades at 20 a decade: ceil(6.02) + 1
    assert len(conversion.sweep_points(315e-9, 630e-9, 20)) == 8
    assert len(conversion.sweep_points(1e-6, 1.0001e-6, 20)) == 2


def test_range_sweep_rows(monkeypatch):
    monkeypatch.setattr(conversion, "worst_case", lambda p, current, m: (1.0, 2.0, 3.0))
    rows = conversion.range_sweep(IDEAL, per_decade=2)
    # 316 nA is over 315 nA, 3.16 uA over 2.52 uA
    by_rule = [(1e-7, 1), (10**-6.5, 2), (1e-6, 4), (10**-5.5, 16), (1e-5, 32)]
    bands = [(low, m) for m, (low, high) in zip(conversion.RANGES, [(1e-7, 315e-9), (315e-9, 630e-9),
                                                                    (630e-9, 1.26e-6), (1.26e-6, 2.52e-6),
                                                                    (2.52e-6, 5.04e-6), (5.04e-6, 1e-5)])
             for low in (low, high)]
    expected = by_rule + bands
    assert [m for _, m, *_ in rows] == [m for _, m in expected]
    assert [current for current, *_ in rows] == near([current for current, _ in expected])
    assert all(row[2:] == (1.0, 2.0, 3.0) for row in rows)


# a NaN or an infinity anywhere must stop the model

BUSY = replace(IDEAL, copy_phase_low_pct=(0.3, -0.5), copy_phase_high_pct=(1.1, 0.7), switch_charge=30e-15,
               window_pct=0.2, reference_edge_charge=3e-15, integrator_pct=-0.1, reset_sigma=2e-3,
               core_leak=3e-12, reference_leak=1e-12, q0_charge=(0.2 * PC, 3 * PC),
               frozen_sigma=(6e-6, 3e-6), noise_charge=QUIET | {4: (0.2 * PC, 3 * PC)})
SCALARS = ["ts", "cf", "rs", "cdl", "switch_charge", "window_pct", "reference_current", "reference_edge_charge",
           "integrator_pct", "reset_above_trip", "reset_sigma", "core_leak", "reference_leak", "handover_lead"]
ENTRIES = [(name, index) for name in ("copy_phase_low_pct", "copy_phase_high_pct", "q0_currents", "q0_charge",
                                      "frozen_currents", "frozen_sigma", "noise_currents") for index in (0, 1)]


def poisoned(name, index, bad):
    if index is None:
        return replace(BUSY, **{name: bad})
    if name == "noise_charge":
        return replace(BUSY, noise_charge=BUSY.noise_charge | {4: (bad, 3 * PC)})
    row = list(getattr(BUSY, name))
    row[index] = bad
    return replace(BUSY, **{name: tuple(row)})


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name, index", [(name, None) for name in SCALARS] + ENTRIES + [("noise_charge", 0)])
def test_monte_carlo_refuses_what_is_not_finite(name, index, bad):
    p = poisoned(name, index, bad)
    with np.errstate(all="ignore"), pytest.raises(conversion.ModelError):
        conversion.monte_carlo(p, 1e-6, 4, True, count_frames=64)
    with np.errstate(all="ignore"), pytest.raises(conversion.ModelError):
        conversion.frame(p, 1e-6, 4)


@pytest.mark.parametrize("name, index", [("reference_current", None), ("noise_charge", 0), ("frozen_sigma", 1)])
def test_sweep_refuses_a_nan(name, index):
    with np.errstate(all="ignore"), pytest.raises(conversion.ModelError):
        conversion.range_sweep(poisoned(name, index, math.nan), per_decade=1)


def test_nan_current_fails():
    with np.errstate(all="ignore"), pytest.raises(conversion.ModelError):
        conversion.monte_carlo(BUSY, math.nan, 4, True, count_frames=64)


# code streams of a recorded frame

def stream(n, m):
    """D high on the first N clocks after the first, MOD on the first clock of each group of M."""
    decisions = np.zeros(256, dtype=int)
    decisions[1:n + 1] = 1
    return decisions, (np.arange(256) % m == 0).astype(int)


@pytest.mark.parametrize("n, m", [(73, 1), (128, 2), (183, 4), (229, 32), (0, 8), (255, 16)])
def test_stream_known_answer(n, m):
    assert conversion.read_frame(*stream(n, m)) == (n, m)


def test_stream_counts_every_clock():
    assert conversion.read_frame(np.ones(256, dtype=int), stream(0, 1)[1]) == (256, 1)


def test_window_on_the_last_clock_of_a_group_is_refused():
    decisions, windows = stream(100, 4)
    with pytest.raises(conversion.ModelError, match="first clock"):
        conversion.read_frame(decisions, np.roll(windows, 3))


def test_window_count_tells_the_ranges_apart():
    decisions, windows = stream(100, 16)
    assert conversion.read_frame(decisions, windows)[1] == 16
    assert conversion.read_frame(decisions, stream(100, 8)[1])[1] == 8


def test_short_stream_fails():
    decisions, windows = stream(10, 1)
    with pytest.raises(conversion.ModelError):
        conversion.read_frame(decisions[:255], windows[:255])


def test_garbled_decision_fails():
    decisions, windows = stream(10, 1)
    decisions[5] = 2
    with pytest.raises(conversion.ModelError):
        conversion.read_frame(decisions, windows)


# the bench's decks

def test_deck_without_end_fails(tmp_path):
    source = tmp_path / "broken.sp"
    source.write_text("broken deck\nr1 a 0 1k\n")
    with pytest.raises(bench.BenchError):
        bench.write_deck(source, {}, tmp_path / "run", tmp_path / "h", tmp_path / "n", set())


def test_deck_drops_the_cells_own_files_and_puts_parameters_last(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include ip/bias.sp\n.param iin=1u\n.control\nop\n.endc\n.end\n")
    bench.write_deck(source, {"iin": "10u"}, tmp_path / "run", tmp_path / "h", tmp_path / "n", {"bias"}, seed=3)
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[0] == "title"
    assert not any("ip/bias.sp" in line for line in lines)
    # the first seed option in a deck wins, so the sample's goes ahead of the header's
    assert lines[1:3] == [".option seed=3", '.include "' + str(tmp_path / "h") + '"']
    assert lines[-3:] == [".param iin=10u", ".param MC_MM_SWITCH=1", ".end"]


def test_deck_inlines_a_project_file_that_is_not_a_cell(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include ip/bias.sp\n.end\n")
    bench.write_deck(source, {}, tmp_path / "run", tmp_path / "h", tmp_path / "n", {"reference"})
    lines = (tmp_path / "run" / "run.sp").read_text().lower().splitlines()
    assert any(line.startswith(".subckt bias") for line in lines)


# the parameter reader on canned block logs

def block_values(folder=CASES):
    return {name: bench.read_values((folder / name / "run.log").read_text()) for name in bench.RUNS}


def white_charge(density, m):
    """Counted charge of white noise to 1 MHz: each 2 us window sees 2*S^2*B on its own (B*Ts = 2),
    and at M = 1 the windows join into the frame's two ends."""
    windows = 1 if m == 1 else 256 // m
    return m * 100e-9 * density * math.sqrt(2 * 1e6 * windows)


def test_transistor_frames_from_canned_logs():
    results = bench.transistor_frames(block_values())
    # 10 uA: 5.117 nC at the pin and -0.03 mV across 100 nF, so 5.120 nC from the sensor;
    # settled at 0.05 mV - 100 ohm * 10 uA = -0.95 mV, the frame starts 0.03 mV above it
    expected = {"10u": (229, 32, 5.117e-9, 10e-6, 3 * PC), "1u": (183, 4, 513e-12, 1e-6, -1 * PC),
                "100n": (73, 1, 51.0e-12, 100e-9, 0.2 * PC)}
    for name, (n, m, charge, sensor, q0) in expected.items():
        result = results[name]
        assert (result["n"], result["m"]) == (n, m)
        assert result["pin"] == near(charge / 512e-6, rel=1e-9)
        assert result["sensor"] == near(sensor, rel=1e-9)
        assert result["q0"] == pytest.approx(q0, abs=1e-18)


def test_parameters_from_canned_logs():
    values = block_values()
    p = bench.parameters(CASES, values, bench.transistor_frames(values))
    assert (p.ts, p.rs, p.cdl) == (2e-6, 100.0, 100e-9)
    assert p.cf == near(39.6e-12, rel=1e-9)
    assert p.copy_phase_low_pct == pytest.approx((1.2, -0.5), abs=1e-9)
    assert p.copy_phase_high_pct == pytest.approx((0.4, -0.1), abs=1e-9)
    # (0.35 - (0.4 - 0.1)/2) % of the mean window charge, (20 + 20.2)/2 pC
    assert p.switch_charge == near(40.2e-15, rel=1e-9)
    assert p.window_pct == pytest.approx(-0.08, abs=1e-12)
    assert p.reference_current == near(351.4e-9, rel=1e-9)
    # 0.25 % of eight periods of 350 nA * 2 us, over five runs
    assert p.reference_edge_charge == near(2.8e-15, rel=1e-9)
    assert p.integrator_pct == pytest.approx(-0.12, abs=1e-12)
    assert p.reset_above_trip == near(8.9e-3, rel=1e-9)
    # samples 7, 9, 8, 10, 11, 8, 9, 10 mV: mean 9, squares 12 over 7
    assert p.reset_sigma == near(math.sqrt(12 / 7) * 1e-3, rel=1e-9)
    assert (p.core_leak, p.reference_leak) == near((2.5e-12, 0.7e-12), rel=1e-9)
    assert p.q0_currents == near((1e-7, 1e-6, 1e-5), rel=1e-9)
    assert p.q0_charge == pytest.approx((0.2 * PC, -1 * PC, 3 * PC), abs=1e-18)
    # hand-over 6, 5 and 4 us before the first integration clock
    assert p.handover_lead == near(5e-6, rel=1e-9)
    assert p.frozen_currents == near((1e-7, 1e-6, 1.29e-6, 1e-5))
    assert p.frozen_sigma == near((5.5e-6, 4.0e-6, 3.5e-6, 2.5e-6), rel=1e-9)
    assert p.noise_currents == bench.NOISE_CURRENTS
    densities = (10e-9, 12e-9, 15e-9, 20e-9, 25e-9, 30e-9)
    for m in conversion.RANGES:
        assert p.noise_charge[m] == near([white_charge(density, m) for density in densities], rel=1e-6)


def altered(tmp_path, run, name, line):
    """A copy of the canned logs with NAME's line in RUN replaced by LINE, or dropped for None."""
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    log = folder / run / "run.log"
    pattern = re.compile(rf"^{name}\s*=.*$\n", re.M)
    text, found = pattern.subn("" if line is None else line + "\n", log.read_text())
    assert found == 1
    log.write_text(text)
    return folder


def read_parameters(folder):
    values = block_values(folder)
    return bench.parameters(folder, values, bench.transistor_frames(values))


@pytest.mark.parametrize("run, name", [("integrator", "cf_pf"), ("reference", "qerr_pct"), ("leak", "reference_leak"),
                                       ("core_10u_m32", "win_err_pct"), ("core_100n_m1", "qsum2"),
                                       ("frame_1u", "t_handover"), ("frame_100n", "vdl_end1"),
                                       ("reset_level", "delta_mv"), ("reset_level_4", "delta_mv"),
                                       ("noise_3", "sensor_cdl"), ("zero_2", "frozen_uv")])
def test_missing_figure_fails(tmp_path, run, name):
    with pytest.raises(MeasureError):
        read_parameters(altered(tmp_path, run, name, None))


@pytest.mark.parametrize("run, name, line", [("integrator", "charge_err_pct", "charge_err_pct = -0.1.2"),
                                             ("reference", "i_mid", "i_mid = 3.514e-07x"),
                                             ("leak", "core_leak", "core_leak = nan"),
                                             ("zero_1", "frozen_uv", "frozen_uv = inf"),
                                             ("frame_10u", "tclk", "tclk = NaN"),
                                             ("noise_0", "tclk", "tclk = -nan")])
def test_garbled_or_nan_figure_fails(tmp_path, run, name, line):
    with pytest.raises(MeasureError):
        read_parameters(altered(tmp_path, run, name, line))


def test_garbled_spectrum_fails(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    (folder / "noise_4" / "noise_spectrum.txt").write_text("1 1e-8\n1e6 nan\n1.000001e6 0\n")
    with pytest.raises(MeasureError):
        read_parameters(folder)


def test_missing_spectrum_fails(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    (folder / "noise_2" / "noise_spectrum.txt").unlink()
    with pytest.raises(OSError):
        read_parameters(folder)


@pytest.mark.parametrize("run, name, line", [("noise_2", "iin", "iin = 1.1e-06"),
                                             ("zero_1", "mgroup", "mgroup = 8"),
                                             ("zero_3", "iin", "iin = 1e-06"),
                                             ("frame_1u", "frame_iin", "frame_iin = 1.100000e-06")])
def test_run_at_the_wrong_point_fails(tmp_path, run, name, line):
    with pytest.raises(bench.BenchError):
        read_parameters(altered(tmp_path, run, name, line))


def test_frame_at_the_wrong_range_fails(tmp_path):
    folder = altered(tmp_path, "frame_100n", "frame_mcode", "frame_mcode = 1.000000e+00")
    log = folder / "frame_100n" / "run.log"
    log.write_text(log.read_text().replace("f1_r0               =  0.000000e+00",
                                           "f1_r0               =  1.800000e+00"))
    with pytest.raises(bench.BenchError):
        read_parameters(folder)


def test_identical_mismatch_samples_fail(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    for seed in range(1, bench.RESET_SAMPLES + 1):
        log = folder / f"reset_level_{seed}" / "run.log"
        log.write_text(re.sub(r"^delta_mv = .*$", "delta_mv = 9", log.read_text(), flags=re.M))
    with pytest.raises(bench.BenchError, match="mismatch"):
        read_parameters(folder)


def test_block_figures_pass_through_need():
    with pytest.raises(MeasureError):
        bench.copy_phases_pct({"qmf1": 1e-11, "qmf2": 1e-11, "qsum1": 1e-11})
    values = bench.read_values("qmf1 = 1e-11\nqmf2 = 1e-11\nqsum1 = 1e-11\nqsum2 = 1e-11\n"
                               "meas tran qsum2 integ i(vsum) failed!\n")
    with pytest.raises(MeasureError):
        bench.copy_phases_pct(values)


# what the bench prints

def test_noise_and_frozen_in_percent_of_a_frame():
    p = replace(IDEAL, noise_charge=QUIET | {4: (5.12 * PC, 5.12 * PC)}, frozen_sigma=(10e-6, 10e-6),
                handover_lead=math.log(2) * 10e-6)
    # a 1 uA frame is 512 pC; the frozen sample leaves 100 nF * 10 uV / 2 = 0.5 pC, and
    # the M = 4 windows count it 4 * (1 - e^-0.2) * (1 + e^-0.8 + e^-1.6 + ...) = 1.3167 times
    weight = 4 * (1 - math.exp(-0.2)) / (1 - math.exp(-0.8))
    assert weight == pytest.approx(1.3167, abs=1e-4)
    assert bench.noise_pct(p, 1e-6, 4) == pytest.approx(1.0, abs=1e-9)
    assert bench.frozen_pct(p, 1e-6, 4) == pytest.approx(100 * 0.5 * weight / 512, rel=1e-9)
    assert bench.frozen_pct(p, 1e-6, 1) == pytest.approx(100 * 0.5 / 512, rel=1e-9)


@pytest.mark.parametrize("q0, n, expected", [(0.0, 226, 2), (-6.6 * PC, 226, 4), (0.0, 229, -1)])
def test_agreement_in_percent_of_reading(q0, n, expected):
    # the model reads 228 at 9.975 uA (230 with -6.6 pC), and a count is 43.75 nA
    result = {"sensor": FULL, "m": 32, "q0": q0, "n": n}
    difference, model_n = bench.agreement_pct(IDEAL, result)
    assert model_n == n + expected
    assert difference == pytest.approx(expected * 43.75e-9 / FULL * 100, abs=1e-9)


def test_figures_from_canned_logs(tmp_path, monkeypatch):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    rows = [(1e-7, 1, 2.0, 0.5, 1.0), (1e-6, 4, 1.0, 2.5, 0.2), (1e-5, 32, 0.3, 0.1, 1.7)]
    monkeypatch.setattr(conversion, "range_sweep", lambda p: rows)
    results = bench.figures(folder, block_values(folder))
    assert (folder / bench.PARAMETERS_FILE).is_file()
    assert (results["worst_err_pct"], results["worst_at_ua"], results["worst_at_m"]) == pytest.approx((2.0, 0.1, 1))
    assert (results["worst_later_err_pct"], results["worst_later_at_ua"], results["worst_later_at_m"]) \
        == pytest.approx((2.5, 1.0, 4))
    assert (results["worst_noiseless_err_pct"], results["worst_noiseless_at_ua"],
            results["worst_noiseless_at_m"]) == pytest.approx((1.7, 10.0, 32))
    assert results["agreement_pct"] == results["agreement_10u_pct"]
    assert [results[f"transistor_{name}_n_code"] for name in ("10u", "1u", "100n")] == [229, 183, 73]
    assert [results[f"q0_{name}_pc"] for name in ("10u", "1u", "100n")] == pytest.approx([3.0, -1.0, 0.2])
    assert results["switch_charge_fc"] == pytest.approx(40.2)
    assert results["reset_sigma_mv"] == pytest.approx(math.sqrt(12 / 7))
    assert results["frozen_1290na_m8_uv"] == pytest.approx(3.5)
    # the noise run at 1.29 uA: white_charge over its 1.29 uA frame of 660.48 pC
    assert results["noise_1290na_m8_pct"] == pytest.approx(100 * white_charge(20e-9, 8) / 660.48e-12, rel=1e-6)
