"""One frame's conversion, clock by clock, with the error terms that block runs measure."""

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

# Monte Carlo of the random terms: frames a point, and the percentile that stands for 3 sigma
MONTE_CARLO_FRAMES = 20000
PERCENTILE = 99.73
SEED = 20261222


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

    # double layer's charge at the first integration clock after a wake, by current
    q0_currents: tuple = (I_LOW, I_HIGH)
    q0_charge: tuple = (0.0, 0.0)
    # from the hand-over to the first integration clock
    handover_lead: float = 6e-6

    # auto-zero sample frozen at the hold, 1 sigma at WE, by current
    frozen_currents: tuple = (I_LOW, I_HIGH)
    frozen_sigma: tuple = (0.0, 0.0)

    # noise of the counted charge (1 sigma, C) by current, one row a range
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


def table_interpolate(current, currents, values):
    """Value at CURRENT from a table over current, linear in log current, held outside it."""
    if len(currents) != len(values) or len(currents) < 1:
        raise ModelError("a table over current needs one value for each current")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise ModelError("a table's currents must rise")
    return float(np.interp(np.log(current), np.log(currents), values))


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


def drain_per_clock(p):
    """Share of a charge q0 on the double layer at the first clock that drains in each clock."""
    tau = p.rs * p.cdl
    starts = np.arange(FRAME_CLOCKS) * p.ts
    return np.exp(-starts / tau) * (1 - math.exp(-p.ts / tau))


def pin_charge_per_clock(p, current, q0=0.0):
    """Charge through the WE pin in each clock: the sensor's current less the drain of q0 through Rs."""
    return current * p.ts - q0 * drain_per_clock(p)


def mirror_gain(p, current, phase):
    """Copy against Mf in each clock, the two DEM phases interpolated in log current."""
    first = log_interpolate(current, p.copy_phase_low_pct[0], p.copy_phase_high_pct[0])
    second = log_interpolate(current, p.copy_phase_low_pct[1], p.copy_phase_high_pct[1])
    return 1 + ((1 - phase) * first + phase * second) / 100


def window_gain(p, current, m):
    """What SUM gets of each clock's pin charge: the window's share, the copy and the integrator."""
    gain = (1 + p.window_pct / 100) * mirror_gain(p, current, dem_phase(m)) * (1 + p.integrator_pct / 100)
    return np.where(window_clocks(m), gain, 0.0)


def window_offset(p, m):
    """Charge that the steering switch adds to SUM in each window at M > 1."""
    if m == 1:
        return np.zeros(FRAME_CLOCKS)
    return np.where(window_clocks(m), p.switch_charge * (1 + p.integrator_pct / 100), 0.0)


def window_charge(p, current, m, q0=0.0):
    """Charge that each clock's window brings to SUM, zero outside the windows."""
    return window_gain(p, current, m) * pin_charge_per_clock(p, current, q0) + window_offset(p, m)


def reference_charge(p):
    """Charge that the sink pulls from SUM in a clock with D = 1."""
    return p.reference_current * p.ts


def leakage_charge(p, m):
    """Leakage into SUM in each clock, the core's outside the windows (reference's added by D)."""
    return np.where(window_clocks(m), 0.0, p.core_leak * p.ts)


def require_finite(p, *arrays):
    """Refuse a NaN or an infinity in P or in ARRAYS.

    A NaN on Cf never compares below the trip point, so the loop would quietly read zero.
    """
    figures = [value for value in vars(p).values() if not isinstance(value, dict)]
    figures += [*p.noise_charge.values(), *arrays]
    if not all(np.all(np.isfinite(np.asarray(value, dtype=float))) for value in figures):
        raise ModelError("a parameter or an input of the loop is not a finite number")


def loop(p, fixed, slope, q0, reset_above_trip, noise=None, windows=None):
    """Decisions at the start of each of the 256 integration clocks, and at the end of the last.

    The state is the charge on Cf above the comparator's trip point, one entry a frame. The
    comparator decides D at each rising edge, and D holds the reference on for the whole clock
    that follows. Clock j takes FIXED[j] - q0*SLOPE[j] from Cf, plus the next column of NOISE
    (a row a frame, a column a window) in each clock that WINDOWS marks. q0 and
    RESET_ABOVE_TRIP are one value or one a frame. The result has a row a frame and 257 columns.
    """
    q0 = np.atleast_1d(np.asarray(q0, dtype=float))
    levels = np.atleast_1d(np.asarray(reset_above_trip, dtype=float))
    frames = max(len(q0), len(levels), 0 if noise is None else len(noise))
    reference = reference_charge(p)
    leak_off = p.reference_leak * p.ts
    require_finite(p, fixed, slope, q0, levels, *(() if noise is None else (noise,)))
    if noise is not None:
        if windows is None or np.count_nonzero(windows) != np.shape(noise)[1]:
            raise ModelError("the window noise needs one column for each window clock")
        # a window a row, so that each step reads one contiguous row of frames
        noise = np.ascontiguousarray(np.asarray(noise, dtype=float).T)

    charge = np.broadcast_to(p.cf * levels, (frames,)).copy()
    decisions = np.zeros((FRAME_CLOCKS + 1, frames), dtype=bool)
    previous = np.zeros(frames, dtype=bool)
    window = 0
    for clock in range(FRAME_CLOCKS):
        decision = charge < 0
        charge -= fixed[clock] - q0 * slope[clock]
        if noise is not None and windows[clock]:
            charge -= noise[window]
            window += 1
        charge += decision * (reference + leak_off) - leak_off + (decision & ~previous) * p.reference_edge_charge
        decisions[clock] = decision
        previous = decision
    decisions[FRAME_CLOCKS] = charge < 0
    return decisions.T


def count(decisions):
    """N as the controller counts it: the decisions taken at the ends of the 256 clocks.

    The decision at the start of the first clock is known from the reset level and is left out.
    """
    return np.sum(decisions[..., 1:], axis=-1)


def frames(p, current, m, q0=0.0, reset_above_trip=None, noise=None):
    """N and the mean pin current of frames that differ in q0, reset level and window noise.

    q0 and reset_above_trip are one value or one a frame; NOISE, charge added to each window,
    has a row a frame. The sensor's own current is CURRENT in every frame.
    """
    if reset_above_trip is None:
        reset_above_trip = p.reset_above_trip
    gain = window_gain(p, current, m)
    fixed = gain * current * p.ts + window_offset(p, m) + leakage_charge(p, m)
    slope = gain * drain_per_clock(p)
    decisions = loop(p, fixed, slope, q0, reset_above_trip, noise, window_clocks(m))
    frame_time = FRAME_CLOCKS * p.ts
    pin = (current * frame_time - np.asarray(q0, dtype=float) * np.sum(drain_per_clock(p))) / frame_time
    return count(decisions), np.broadcast_to(pin, (len(decisions),))


def frame(p, current, m, q0=0.0, reset_above_trip=None):
    """N, mean pin current and the sensor's own current of one frame."""
    n, pin = frames(p, current, m, q0, reset_above_trip)
    return {"n": int(n[0]), "m": m, "pin": float(pin[0]), "sensor": current}


# measurement of a frame

def signed_error_pct(n, m, current):
    """(M*Iref*N/256 - I)/I in %, positive when the code reads high."""
    current = np.asarray(current, dtype=float)
    if not np.all(current > 0):
        raise ModelError("a frame current that is not positive has no conversion error")
    return (m * IREF * np.asarray(n) / FRAME_CLOCKS - current) / current * 100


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
    across the double layer is weighted by what the windows of a frame count (noise.py).
    """
    if m not in p.noise_charge or len(p.noise_currents) < 2:
        raise ModelError(f"no noise estimate for M = {m}")
    # monotone between the runs, held flat outside them
    log_current = np.clip(np.log(current), np.log(p.noise_currents[0]), np.log(p.noise_currents[-1]))
    try:
        curve = PchipInterpolator(np.log(p.noise_currents), np.log(p.noise_charge[m]))
    except ValueError as error:
        raise ModelError(f"the noise estimate for M = {m} is not a rising table ({error})") from None
    return float(np.exp(curve(log_current)))


def frozen_charge_sigma(p, current):
    """1 sigma of the double layer's charge at the first clock from the frozen auto-zero sample.

    WE steps by the sample at the hand-over, and what the double layer has not taken up
    through Rs by the first integration clock is still to flow.
    """
    sigma = table_interpolate(current, p.frozen_currents, p.frozen_sigma)
    return p.cdl * sigma * math.exp(-p.handover_lead / (p.rs * p.cdl))


def q0_weight(p, m):
    """How many times the reading counts a charge on the double layer at the first clock.

    The windows take what drains in their own clocks, and each window counts M times: about
    5.8 at M = 32, 1.3 at M = 4 and 1 at M = 1.
    """
    return m * float(np.sum(np.where(window_clocks(m), drain_per_clock(p), 0.0)))


def q0_at(p, current):
    """The double layer's charge at the first clock after a wake, from the q0 frames."""
    return table_interpolate(current, p.q0_currents, p.q0_charge)


# worst error over the range

def monte_carlo(p, current, m, first_frame, sign=1.0, count_frames=MONTE_CARLO_FRAMES, seed=SEED):
    """|error| of COUNT_FRAMES frames with the random terms drawn where each acts.

    The reset level's offset goes into the loop's start, the frozen sample onto the double layer
    (first frames only), and the frame noise into the window clocks, shared evenly. The fixed
    terms stand at their measured size with SIGN on q0; the quantiser is in the loop.
    """
    rng = np.random.default_rng(seed)
    levels = p.reset_above_trip + p.reset_sigma * rng.standard_normal(count_frames)
    q0 = np.zeros(count_frames)
    if first_frame:
        q0 = sign * abs(q0_at(p, current)) + frozen_charge_sigma(p, current) * rng.standard_normal(count_frames)
    windows = int(np.sum(window_clocks(m)))
    # The estimate is charge of the reading, which counts each window M times.
    per_window = noise_sigma(p, current, m) / (m * math.sqrt(windows))
    noise = per_window * rng.standard_normal((count_frames, windows))

    n, pin = frames(p, current, m, q0, levels, noise)
    against_pin = signed_error_pct(n, m, pin)
    against_sensor = signed_error_pct(n, m, current)
    errors = np.maximum(np.abs(against_pin), np.abs(against_sensor))
    if not np.all(np.isfinite(errors)):
        raise ModelError(f"the Monte Carlo at {current:.4g} A, M = {m} gave an error that is not finite")
    return errors


def worst_case(p, current, m):
    """Worst error at one point: first frames and later frames at the percentile, and noiseless.

    q0 takes either sign, and the worse one stands.
    """
    first = max(np.percentile(monte_carlo(p, current, m, True, sign), PERCENTILE) for sign in (1.0, -1.0))
    later = float(np.percentile(monte_carlo(p, current, m, False), PERCENTILE))
    q0 = abs(q0_at(p, current))
    noiseless = max(abs(frame_error_pct(frame(p, current, m, charge))) for charge in (q0, -q0))
    return float(first), later, noiseless


def sweep_points(low, high, per_decade):
    decades = math.log10(high / low)
    count_points = max(2, int(math.ceil(decades * per_decade)) + 1)
    return np.geomspace(low, high, count_points)


def range_sweep(p, per_decade=20):
    """Worst errors at each point: M by the range rule, then each M over its own band."""
    rows = [(current, range_rule(current)) for current in sweep_points(I_LOW, I_HIGH, per_decade)]
    for m in RANGES:
        rows += [(current, m) for current in sweep_points(*legal_band(m), per_decade)]
    return [(current, m, *worst_case(p, current, m)) for current, m in rows]
