"""Command bench `model`: block runs and one transistor frame at the corner, then the model."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import conversion  # noqa: E402
from measure import MeasureError, frame, need, read_values  # noqa: E402
from noise import noise_figures, read_spectrum  # noqa: E402

PARALLEL_RUNS = 4
PARAMETERS_FILE = "parameters.json"

# transistor frames, each compared with the model's frame at its own sensor current and q0
FRAMES = {"10u": (10e-6, 32), "1u": (1e-6, 4), "100n": (100e-9, 1)}
NOISE_CURRENTS = (100e-9, 300e-9, 1e-6, 1.29e-6, 3e-6, 10e-6)
FROZEN_POINTS = ((100e-9, 1), (1e-6, 4), (1.29e-6, 8), (10e-6, 32))

# Mismatch samples of the comparator behind the integrator, whose reset level against the
# trip point holds OTA1's and the comparator's offsets together.
RESET_SAMPLES = 8

# The reference bench's D pattern holds eight periods high in five runs.
REFERENCE_PERIODS = 8
REFERENCE_RUNS = 5

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_END = re.compile(r"^\s*\.end\s*$", re.I)
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


class BenchError(Exception):
    pass


# decks

def netlist_cells(netlist):
    return {match[1].lower() for line in netlist.read_text().splitlines() if (match := _SUBCKT.match(line))}


def expand(path, cells):
    """The deck's lines with the project's includes inlined, leaving out the cells' own files."""
    lines = []
    for line in path.read_text().splitlines():
        if match := _INCLUDE.match(line):
            target = Path(match[1])
            if target.parent == Path("ip") and target.stem.lower() in cells:
                continue
            lines += expand(ROOT / target, cells)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(source, params, folder, header, netlist, cells, seed=None):
    """Title, the corner's header and netlist, the bench's body, then PARAMS, which win.

    With SEED the deck draws the kit's mismatch with that seed.
    """
    body = expand(source, cells)
    title, body = body[0], body[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or not _END.match(body[-1]):
        raise BenchError(f"{source} does not end with .end")
    # The first seed option wins, so a sample's own goes ahead of the header's.
    seeded = [f".option seed={seed}"] if seed is not None else []
    lines = [title, *seeded, f'.include "{header}"', f'.include "{netlist}"', *body[:-1]]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(".end")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)


def simulate(folder):
    """Run ngspice on the folder's deck; the log's figures, or the reason there are none."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if _ERROR.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{folder.name}: ngspice failed ({reason})")
    return read_values(text)


RUNS = {
    **{f"frame_{name}": ("benches/convert.sp", {"iin": f"{current:g}", "m": m}, None)
       for name, (current, m) in FRAMES.items()},
    "core_10u_m32": ("benches/blocks/core.sp", {"iin": "10u", "m": 32}, None),
    "core_10u_m1": ("benches/blocks/core.sp", {"iin": "10u", "m": 1}, None),
    "core_100n_m1": ("benches/blocks/core.sp", {"iin": "100n", "m": 1}, None),
    "reset_level": ("model/reset_level.sp", {}, None),
    **{f"reset_level_{seed}": ("model/reset_level.sp", {}, seed) for seed in range(1, RESET_SAMPLES + 1)},
    "reference": ("benches/blocks/reference.sp", {}, None),
    "integrator": ("benches/blocks/integrator.sp", {}, None),
    "leak": ("model/leak.sp", {"iin": "10u"}, None),
    **{f"noise_{index}": ("benches/noise_conveyor.sp", {"iin": f"{current:g}"}, None)
       for index, current in enumerate(NOISE_CURRENTS)},
    **{f"zero_{index}": ("benches/zero_noise.sp", {"iin": f"{current:g}", "m": m}, None)
       for index, (current, m) in enumerate(FROZEN_POINTS)},
}


def run_all(workdir, header, netlist):
    cells = netlist_cells(netlist)
    for name, (source, params, seed) in RUNS.items():
        write_deck(ROOT / source, params, workdir / name, header, netlist, cells, seed)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(simulate, workdir / name) for name in RUNS}
    return {name: future.result() for name, future in futures.items()}


# parameters of the model from the block runs

def copy_phases_pct(values):
    qmf1, qmf2, qsum1, qsum2 = need(values, "qmf1", "qmf2", "qsum1", "qsum2")
    return ((qsum1 / qmf1 - 1) * 100, (qsum2 / qmf2 - 1) * 100)


def noise_rows(workdir, values_of):
    """Counted charge at 1 sigma for each range at each .noise current."""
    charge = {m: [] for m in conversion.RANGES}
    for index, current in enumerate(NOISE_CURRENTS):
        folder = workdir / f"noise_{index}"
        iin, cdl, ts = need(values_of[f"noise_{index}"], "iin", "sensor_cdl", "tclk")
        if not math.isclose(iin, current, rel_tol=1e-6):
            raise BenchError(f"noise run {index} ran at {iin:g} A, not {current:g} A")
        spectrum = read_spectrum(folder / "noise_spectrum.txt")
        for m in conversion.RANGES:
            share = noise_figures(*spectrum, iin, cdl, ts, m)["noise_pct"] / 100
            charge[m].append(share * iin * conversion.FRAME_CLOCKS * ts)
    return charge


def reset_levels(values_of):
    """Reset level above the trip point at nominal, and its sigma over the mismatch samples."""
    (nominal,) = need(values_of["reset_level"], "delta_mv")
    samples = [need(values_of[f"reset_level_{seed}"], "delta_mv")[0] for seed in range(1, RESET_SAMPLES + 1)]
    if len(set(samples)) < 2:
        raise BenchError("the reset level's mismatch samples do not differ, so mismatch did not act")
    return nominal * 1e-3, float(np.std(samples, ddof=1)) * 1e-3


def frozen_rows(values_of):
    """Frozen auto-zero sample at WE, 1 sigma, at each of its currents."""
    sigma = []
    for index, (current, m) in enumerate(FROZEN_POINTS):
        iin, mgroup, frozen_uv = need(values_of[f"zero_{index}"], "iin", "mgroup", "frozen_uv")
        if not math.isclose(iin, current, rel_tol=1e-6) or mgroup != m:
            raise BenchError(f"zero-noise run {index} ran at {iin:g} A and M = {mgroup:g}, not {current:g} A and M = {m}")
        sigma.append(frozen_uv * 1e-6)
    return tuple(current for current, _ in FROZEN_POINTS), tuple(sigma)


def transistor_frames(values_of):
    """Pin and sensor currents, N, M and q0 of each convert frame, as measure.py reads them."""
    results = {}
    for name, (current, m) in FRAMES.items():
        values = values_of[f"frame_{name}"]
        supply, period, range_code, iin = need(values, "frame_dvdd", "tclk", "frame_mcode", "frame_iin")
        result = frame(values, 1, supply, period, range_code)
        if result["m"] != m or not math.isclose(iin, current, rel_tol=1e-6):
            raise BenchError(f"the transistor frame {name} ran at {iin:g} A and M = {result['m']}, not {current:g} A and M = {m}")
        results[name] = result
    return results


def parameters(workdir, values_of, transistors):
    frame_values = values_of["frame_10u"]
    ts, rs, cdl = need(frame_values, "tclk", "sensor_rs", "sensor_cdl")
    handover = [need(values_of[f"frame_{name}"], "t_start1", "t_handover") for name in FRAMES]
    handover_lead = float(np.mean([start - hand for start, hand in handover]))

    core = values_of["core_10u_m32"]
    copy_m32, window_pct = need(core, "copy_err_pct", "win_err_pct")
    high = copy_phases_pct(values_of["core_10u_m1"])
    low = copy_phases_pct(values_of["core_100n_m1"])
    qmf1, qmf2 = need(core, "qmf1", "qmf2")
    switch_charge = (copy_m32 - sum(high) / 2) / 100 * (qmf1 + qmf2) / 2

    i_mid, i_ref, qerr_pct = need(values_of["reference"], "i_mid", "i_ref", "qerr_pct")
    edge_charge = qerr_pct / 100 * REFERENCE_PERIODS * i_ref * ts / REFERENCE_RUNS

    integrator_pct, cf_pf = need(values_of["integrator"], "charge_err_pct", "cf_pf")
    reset_above_trip, reset_sigma = reset_levels(values_of)
    core_leak, reference_leak = need(values_of["leak"], "core_leak", "reference_leak")

    # q0 at the first integration clock, in the order of the frames' currents
    measured = sorted((result["sensor"], result["q0"]) for result in transistors.values())
    frozen_currents, frozen_sigma = frozen_rows(values_of)

    return conversion.Parameters(
        ts=ts, cf=cf_pf * 1e-12, rs=rs, cdl=cdl,
        copy_phase_low_pct=low, copy_phase_high_pct=high,
        switch_charge=switch_charge, window_pct=window_pct,
        reference_current=i_mid, reference_edge_charge=edge_charge,
        integrator_pct=integrator_pct,
        reset_above_trip=reset_above_trip, reset_sigma=reset_sigma,
        core_leak=core_leak, reference_leak=reference_leak,
        q0_currents=tuple(current for current, _ in measured), q0_charge=tuple(q0 for _, q0 in measured),
        handover_lead=handover_lead,
        frozen_currents=frozen_currents, frozen_sigma=frozen_sigma,
        noise_currents=NOISE_CURRENTS, noise_charge=noise_rows(workdir, values_of),
    )


def agreement_pct(p, result):
    """The model's reading of a transistor frame against the transistors', in % of its sensor current.

    The model runs the frame at the transistors' own sensor current and q0, without noise.
    """
    modelled = conversion.frame(p, result["sensor"], result["m"], result["q0"])
    reading = result["m"] * conversion.IREF / conversion.FRAME_CLOCKS
    return (modelled["n"] - result["n"]) * reading / result["sensor"] * 100, modelled["n"]


def noise_pct(p, current, m):
    return conversion.noise_sigma(p, current, m) / (current * conversion.FRAME_CLOCKS * p.ts) * 100


def frozen_pct(p, current, m):
    """The frozen sample at the first clock, 1 sigma, as the frame's windows count it, in % of a frame."""
    counted = conversion.frozen_charge_sigma(p, current) * conversion.q0_weight(p, m)
    return counted / (current * conversion.FRAME_CLOCKS * p.ts) * 100


def figures(workdir, values_of):
    transistors = transistor_frames(values_of)
    p = parameters(workdir, values_of, transistors)
    (workdir / PARAMETERS_FILE).write_text(json.dumps(asdict(p), indent=1) + "\n")

    results = {}
    for name, result in transistors.items():
        difference, model_n = agreement_pct(p, result)
        results[f"agreement_{name}_pct"] = abs(difference)
        results[f"model_{name}_n_code"] = model_n
        results[f"transistor_{name}_n_code"] = result["n"]
        results[f"q0_{name}_pc"] = result["q0"] * 1e12
    results["agreement_pct"] = results["agreement_10u_pct"]

    sweep = conversion.range_sweep(p)
    first = max(sweep, key=lambda row: row[2])
    later = max(sweep, key=lambda row: row[3])
    noiseless = max(sweep, key=lambda row: row[4])
    results |= {
        "worst_err_pct": first[2],
        "worst_at_ua": first[0] * 1e6,
        "worst_at_m": first[1],
        "worst_later_err_pct": later[3],
        "worst_later_at_ua": later[0] * 1e6,
        "worst_later_at_m": later[1],
        "worst_noiseless_err_pct": noiseless[4],
        "worst_noiseless_at_ua": noiseless[0] * 1e6,
        "worst_noiseless_at_m": noiseless[1],
        "copy_100n_phase1_pct": p.copy_phase_low_pct[0],
        "copy_100n_phase2_pct": p.copy_phase_low_pct[1],
        "copy_10u_phase1_pct": p.copy_phase_high_pct[0],
        "copy_10u_phase2_pct": p.copy_phase_high_pct[1],
        "switch_charge_fc": p.switch_charge * 1e15,
        "window_pct": p.window_pct,
        "reference_ua": p.reference_current * 1e6,
        "reference_edge_fc": p.reference_edge_charge * 1e15,
        "integrator_pct": p.integrator_pct,
        "cf_pf": p.cf * 1e12,
        "reset_above_trip_mv": p.reset_above_trip * 1e3,
        "reset_sigma_mv": p.reset_sigma * 1e3,
        "core_leak_pa": p.core_leak * 1e12,
        "reference_leak_pa": p.reference_leak * 1e12,
        "handover_lead_us": p.handover_lead * 1e6,
    }
    # noise of the frame and the frozen sample, 1 sigma in % of a frame, at the noise decks' points
    for (current, m), sigma in zip(FROZEN_POINTS, p.frozen_sigma):
        label = f"{current * 1e9:.0f}na_m{m}"
        results[f"noise_{label}_pct"] = noise_pct(p, current, m)
        results[f"frozen_{label}_pct"] = frozen_pct(p, current, m)
        results[f"frozen_{label}_uv"] = sigma * 1e6
    return results


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        values_of = run_all(workdir, header, netlist)
        results = figures(workdir, values_of)
    except (OSError, BenchError, MeasureError, conversion.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a finite number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
