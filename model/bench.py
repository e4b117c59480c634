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


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import conversion  # noqa: E402
from measure import MeasureError, frame, need, read_values  # noqa: E402
from noise import noise_figures, read_spectrum  # noqa: E402

PARALLEL_RUNS = 3
AGREEMENT_CURRENT = 10e-6
AGREEMENT_M = 32
NOISE_CURRENTS = (100e-9, 300e-9, 1e-6, 3e-6, 10e-6)
PARAMETERS_FILE = "parameters.json"

# The blocks print the reset level against the trip point at nominal only. Its mismatch
# sigma is the error budget's figure (OTA1's and the comparator's offsets together).
RESET_SIGMA = 3e-3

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


def write_deck(source, params, folder, header, netlist, cells):
    """Title, the corner's header and netlist, the bench's body, then PARAMS, which win."""
    body = expand(source, cells)
    title, body = body[0], body[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or not _END.match(body[-1]):
        raise BenchError(f"{source} does not end with .end")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *body[:-1]]
    lines += [f".param {name}={value}" for name, value in params.items()]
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
    "frame": ("benches/convert.sp", {"iin": "10u", "m": AGREEMENT_M}),
    "core_10u_m32": ("benches/blocks/core.sp", {"iin": "10u", "m": 32}),
    "core_10u_m1": ("benches/blocks/core.sp", {"iin": "10u", "m": 1}),
    "core_100n_m1": ("benches/blocks/core.sp", {"iin": "100n", "m": 1}),
    "comparator": ("benches/blocks/comparator.sp", {}),
    "ota2": ("benches/blocks/ota2.sp", {}),
    "reference": ("benches/blocks/reference.sp", {}),
    "integrator": ("benches/blocks/integrator.sp", {}),
    "leak": ("model/leak.sp", {"iin": "10u"}),
    **{f"noise_{index}": ("benches/noise_conveyor.sp", {"iin": f"{current:g}"})
       for index, current in enumerate(NOISE_CURRENTS)},
}


def run_all(workdir, header, netlist):
    cells = netlist_cells(netlist)
    for name, (source, params) in RUNS.items():
        write_deck(ROOT / source, params, workdir / name, header, netlist, cells)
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


def parameters(workdir, values_of):
    frame_values = values_of["frame"]
    ts, rs, cdl = need(frame_values, "tclk", "sensor_rs", "sensor_cdl")

    core = values_of["core_10u_m32"]
    copy_m32, window_pct = need(core, "copy_err_pct", "win_err_pct")
    high = copy_phases_pct(values_of["core_10u_m1"])
    low = copy_phases_pct(values_of["core_100n_m1"])
    qmf1, qmf2 = need(core, "qmf1", "qmf2")
    switch_charge = (copy_m32 - sum(high) / 2) / 100 * (qmf1 + qmf2) / 2

    i_mid, i_ref, qerr_pct = need(values_of["reference"], "i_mid", "i_ref", "qerr_pct")
    edge_charge = qerr_pct / 100 * REFERENCE_PERIODS * i_ref * ts / REFERENCE_RUNS

    (integrator_pct,) = need(values_of["integrator"], "charge_err_pct")
    (delta_mv,) = need(values_of["comparator"], "delta_mv")
    core_leak, reference_leak = need(values_of["leak"], "core_leak", "reference_leak")
    (residual_uv,) = need(values_of["ota2"], "residual_uv")

    return conversion.Parameters(
        ts=ts, rs=rs, cdl=cdl,
        copy_phase_low_pct=low, copy_phase_high_pct=high,
        switch_charge=switch_charge, window_pct=window_pct,
        reference_current=i_mid, reference_edge_charge=edge_charge,
        integrator_pct=integrator_pct,
        reset_above_trip=delta_mv * 1e-3, reset_sigma=RESET_SIGMA,
        core_leak=core_leak, reference_leak=reference_leak,
        autozero_residue=residual_uv * 1e-6,
        noise_currents=NOISE_CURRENTS, noise_charge=noise_rows(workdir, values_of),
    )


def transistor_frame(values):
    """Pin and sensor currents, N and M of the convert frame, as measure.py reads them."""
    supply, period, range_code = need(values, "frame_dvdd", "tclk", "frame_mcode")
    result = frame(values, 1, supply, period, range_code)
    if result["m"] != AGREEMENT_M:
        raise BenchError(f"the transistor frame ran at M = {result['m']}, not {AGREEMENT_M}")
    return result


def figures(workdir, values_of):
    p = parameters(workdir, values_of)
    transistors = transistor_frame(values_of["frame"])
    p.handover_charge = transistors["q0"]

    # the same frame in the model: its own sensor current and starting charge
    modelled = conversion.frame(p, transistors["sensor"], AGREEMENT_M, transistors["q0"])
    model_error = conversion.frame_error_pct(modelled)
    transistor_error = conversion.frame_error_pct(transistors)

    sweep = conversion.range_sweep(p)
    worst_current, worst_m, worst_error, _ = max(sweep, key=lambda row: row[2])
    noiseless_current, noiseless_m, _, noiseless_error = max(sweep, key=lambda row: row[3])
    (workdir / PARAMETERS_FILE).write_text(json.dumps(asdict(p), indent=1) + "\n")

    noise_10u = conversion.noise_sigma(p, AGREEMENT_CURRENT, AGREEMENT_M) \
        / (AGREEMENT_CURRENT * conversion.FRAME_CLOCKS * p.ts) * 100
    noise_100n = conversion.noise_sigma(p, conversion.I_LOW, 1) \
        / (conversion.I_LOW * conversion.FRAME_CLOCKS * p.ts) * 100
    return {
        "agreement_pct": abs(model_error - transistor_error),
        "worst_err_pct": worst_error,
        "worst_at_ua": worst_current * 1e6,
        "worst_at_m": worst_m,
        "worst_noiseless_err_pct": noiseless_error,
        "worst_noiseless_at_ua": noiseless_current * 1e6,
        "worst_noiseless_at_m": noiseless_m,
        "model_err_pct": model_error,
        "transistor_err_pct": transistor_error,
        "model_n_code": modelled["n"],
        "transistor_n_code": transistors["n"],
        "q0_pc": transistors["q0"] * 1e12,
        "copy_100n_phase1_pct": p.copy_phase_low_pct[0],
        "copy_100n_phase2_pct": p.copy_phase_low_pct[1],
        "copy_10u_phase1_pct": p.copy_phase_high_pct[0],
        "copy_10u_phase2_pct": p.copy_phase_high_pct[1],
        "switch_charge_fc": p.switch_charge * 1e15,
        "window_pct": p.window_pct,
        "reference_ua": p.reference_current * 1e6,
        "reference_edge_fc": p.reference_edge_charge * 1e15,
        "integrator_pct": p.integrator_pct,
        "reset_above_trip_mv": p.reset_above_trip * 1e3,
        "reset_sigma_assumed_mv": p.reset_sigma * 1e3,
        "core_leak_pa": p.core_leak * 1e12,
        "reference_leak_pa": p.reference_leak * 1e12,
        "autozero_residue_uv": p.autozero_residue * 1e6,
        "noise_estimate_10u_m32_pct": noise_10u,
        "noise_estimate_100n_m1_pct": noise_100n,
    }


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
