"""One frame's conversion, clock by clock, with the budget's error terms from block runs."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

IREF = 350e-9
FRAME_CLOCKS = 256
RANGES = (1, 2, 4, 8, 16, 32)
RANGE_HEADROOM = 0.9
I_LOW = 100e-9
I_HIGH = 10e-6


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    ts: float = 2e-6
    cf: float = 40e-12
    rs: float = 100.0
    cdl: float = 100e-9

    # conveyor mirror, each DEM phase, in % at 100 nA and 10 uA (MOD held high)
    copy_phase_low_pct: tuple = (0.0, 0.0)
    copy_phase_high_pct: tuple = (0.0, 0.0)
    # steering switch, charge into SUM for each window at M > 1
    switch_charge: float = 0.0
    # pin current in the window clocks against the frame's mean, in %
    window_pct: float = 0.0

    # reference sink: its copy with SUM at VCM, and the steering pair's charge for each run of D = 1
    reference_current: float = IREF
    reference_edge_charge: float = 0.0

    # integrator charge error on the window charge, in %
    integrator_pct: float = 0.0

    # reset level above the comparator's trip point, and its mismatch sigma
    reset_above_trip: float = 8.75e-3
    reset_sigma: float = 0.0

    # leakage into SUM: the core's off switch in clocks without a window, the reference's with D = 0
    core_leak: float = 0.0
    reference_leak: float = 0.0

    # double layer's charge at the first integration clock, and the auto-zero residue at WE
    handover_charge: float = 0.0
    autozero_residue: float = 0.0

    # noise of the counted charge (1 sigma, C) against current, one row a range
    noise_currents: tuple = ()
    noise_charge: dict = field(default_factory=dict)


def range_rule(current):
    """Smallest M with Iin <= 0.9*M*Iref (the range rule of the sensor fixture)."""
    for m in RANGES:
        if current <= RANGE_HEADROOM * m * IREF:
            return m
    return RANGES[-1]


def legal_band(m):
    """Currents for which the range rule picks M, clipped to 100 nA to 10 uA."""
    index = RANGES.index(m)
    low = I_LOW if index == 0 else RANGE_HEADROOM * RANGES[index - 1] * IREF
    high = RANGE_HEADROOM * m * IREF
    return max(low, I_LOW), min(high, I_HIGH)


def log_interpolate(current, low, high):
    """Value between its 100 nA and 10 uA figures, linear in log current, held outside them."""
    share = np.clip(np.log(current / I_LOW) / np.log(I_HIGH / I_LOW), 0.0, 1.0)
    return low + share * (high - low)


# terms, one a function

def window_clocks(m):
    """MOD: high on the first clock of each group of M, on every clock at M = 1."""
    return np.arange(FRAME_CLOCKS) % m == 0


def dem_phase(m):
    """Share of each clock spent in the second mirror phase.

    The halves swap in the clock after every window, and at M = 1 once, in the middle of clock 128.
    """
    clocks = np.arange(FRAME_CLOCKS)
    if m == 1:
        return np.where(clocks < 128, 0.0, np.where(clocks == 128, 0.5, 1.0))
    return ((clocks // m) % 2).astype(float)


def pin_charge_per_clock(p, current, q0):
    """Charge through the WE pin in each clock: the sensor's current less the drain of q0 through Rs."""
    tau = p.rs * p.cdl
    starts = np.arange(FRAME_CLOCKS) * p.ts
    return current * p.ts - q0 * np.exp(-starts / tau) * (1 - math.exp(-p.ts / tau))


def mirror_gain(p, current, phase):
    """Copy against Mf in each clock, the two DEM phases interpolated in log current."""
    first = log_interpolate(current, p.copy_phase_low_pct[0], p.copy_phase_high_pct[0])
    second = log_interpolate(current, p.copy_phase_low_pct[1], p.copy_phase_high_pct[1])
    return 1 + ((1 - phase) * first + phase * second) / 100


def window_charge(p, current, m, q0):
    """Charge that each clock's window brings to SUM, zero outside the windows."""
    windows = window_clocks(m)
    pin = pin_charge_per_clock(p, current, q0) * (1 + p.window_pct / 100)
    copy = pin * mirror_gain(p, current, dem_phase(m))
    if m > 1:
        copy = copy + p.switch_charge
    return np.where(windows, copy * (1 + p.integrator_pct / 100), 0.0)


def reference_charge(p):
    """Charge that the sink pulls from SUM in a clock with D = 1."""
    return p.reference_current * p.ts


def leakage_charge(p, m):
    """Leakage into SUM in each clock, the core's outside the windows (reference's added by D)."""
    return np.where(window_clocks(m), 0.0, p.core_leak * p.ts)


def loop(p, windows, leaks, reset_above_trip):
    """Decisions of the 256 integration clocks.

    The state is the charge on Cf above the comparator's trip point. The comparator decides D
    at each rising edge, and D holds the reference on for the whole clock that follows.
    """
    reference = reference_charge(p)
    charge = p.cf * reset_above_trip
    decisions = np.zeros(FRAME_CLOCKS, dtype=int)
    previous = 0
    for clock in range(FRAME_CLOCKS):
        decision = int(charge < 0)
        charge -= windows[clock] + leaks[clock]
        if decision:
            charge += reference + (0 if previous else p.reference_edge_charge)
        else:
            charge -= p.reference_leak * p.ts
        decisions[clock] = decision
        previous = decision
    return decisions


def count(decisions):
    """N as the controller counts it: the D of every integration clock, taken mid-period."""
    return int(np.sum(decisions))


def frame(p, current, m, q0=0.0, reset_above_trip=None):
    """N, mean pin current and the sensor's own current of one frame."""
    if reset_above_trip is None:
        reset_above_trip = p.reset_above_trip
    windows = window_charge(p, current, m, q0)
    decisions = loop(p, windows, leakage_charge(p, m), reset_above_trip)
    frame_time = FRAME_CLOCKS * p.ts
    pin = np.sum(pin_charge_per_clock(p, current, q0)) / frame_time
    return {"n": count(decisions), "m": m, "pin": pin, "sensor": current}


# measurement of a frame

def signed_error_pct(n, m, current):
    """(M*Iref*N/256 - I)/I in %, positive when the code reads high."""
    if not current > 0:
        raise ModelError(f"a frame current of {current:.3g} A has no conversion error")
    return (m * IREF * n / FRAME_CLOCKS - current) / current * 100


def frame_error_pct(result):
    """Signed error of the larger size, against the pin current or the sensor's own."""
    errors = [signed_error_pct(result["n"], result["m"], result[name]) for name in ("pin", "sensor")]
    return worst(errors)


def worst(errors):
    """The entry of the largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise ModelError("no error to take the worst of")
    if not all(math.isfinite(error) for error in errors):
        raise ModelError("an error is not a finite number")
    return max(errors, key=abs)


def read_frame(decisions, windows):
    """N and M of a recorded frame from its D and MOD streams, one entry a clock."""
    decisions = np.asarray(decisions)
    windows = np.asarray(windows)
    if decisions.shape != (FRAME_CLOCKS,) or windows.shape != (FRAME_CLOCKS,):
        raise ModelError(f"a frame holds {FRAME_CLOCKS} clocks of D and MOD")
    if not (np.isin(decisions, (0, 1)).all() and np.isin(windows, (0, 1)).all()):
        raise ModelError("D and MOD must be 0 or 1 in every clock")
    for m in RANGES:
        if np.array_equal(windows.astype(bool), window_clocks(m)):
            return int(decisions.sum()), m
    raise ModelError("MOD does not open the first clock of each group of M")


# noise, an estimate from .noise

def noise_sigma(p, current, m):
    """1 sigma of the counted charge, interpolated in log current between the .noise runs.

    This is an estimate. ngspice has no periodic noise analysis, so noise_conveyor's spectrum
    across the double layer is weighted by what the windows of a frame count (noise.py). It
    enters the worst error at 3 sigma and never the frame compared with the transistors.
    """
    if m not in p.noise_charge or len(p.noise_currents) < 2:
        raise ModelError(f"no noise estimate for M = {m}")
    # monotone between the runs, held flat outside them
    log_current = np.clip(np.log(current), np.log(p.noise_currents[0]), np.log(p.noise_currents[-1]))
    curve = PchipInterpolator(np.log(p.noise_currents), np.log(p.noise_charge[m]))
    return float(np.exp(curve(log_current)))


# worst error over the range

def q0_bound(p, current):
    """Size of the double layer's charge at the first integration clock at this current.

    Only the 10 uA frame is simulated on transistors in the model run. Below it, the charge
    is taken as the larger of that figure scaled with current and the bounds that the
    handover_charge rows hold at every corner (0.25 pC at 100 nA, 1 pC at 1 uA).
    """
    scaled = abs(p.handover_charge) * current / I_HIGH
    bound = np.interp(np.log10(current), [-7, -6, -5], [0.25e-12, 1e-12, 2.5e-12])
    return max(scaled, float(bound)) + p.cdl * abs(p.autozero_residue)


def worst_case(p, current, m):
    """Worst |error| of a first frame without noise and with it at 3 sigma.

    Offsets go to +-3 sigma and q0 to either sign, and the noise adds linearly.
    """
    q0 = q0_bound(p, current)
    frame_charge = current * FRAME_CLOCKS * p.ts
    noise = 3 * noise_sigma(p, current, m) / frame_charge * 100
    noiseless = 0.0
    for reset in (p.reset_above_trip - 3 * p.reset_sigma, p.reset_above_trip,
                  p.reset_above_trip + 3 * p.reset_sigma):
        for charge in (-q0, q0):
            noiseless = max(noiseless, abs(frame_error_pct(frame(p, current, m, charge, reset))))
    return noiseless + noise, noiseless


def sweep_points(low, high, per_decade):
    decades = math.log10(high / low)
    count_points = max(2, int(math.ceil(decades * per_decade)) + 1)
    return np.geomspace(low, high, count_points)


def range_sweep(p, per_decade=20):
    """Worst error at each point: M by the range rule, then each M over its own band."""
    rows = [(current, range_rule(current)) for current in sweep_points(I_LOW, I_HIGH, per_decade)]
    for m in RANGES:
        rows += [(current, m) for current in sweep_points(*legal_band(m), per_decade)]
    return [(current, m, *worst_case(p, current, m)) for current, m in rows]
