"""Full linearity of the model: every M at every point of a fine current grid, from the
parameters that one run of the model bench wrote (parameters.json in its run folder).

usage: sweep.py PARAMETERS_JSON OUTPUT_CSV [POINTS_PER_DECADE]
"""

import csv
import json
import sys
from pathlib import Path


import conversion

TUPLES = ("copy_phase_low_pct", "copy_phase_high_pct", "q0_currents", "q0_charge",
          "frozen_currents", "frozen_sigma", "noise_currents")


def load(path):
    try:
        raw = json.loads(Path(path).read_text())
        raw["noise_charge"] = {int(m): list(row) for m, row in raw["noise_charge"].items()}
        for name in TUPLES:
            raw[name] = tuple(raw[name])
        p = conversion.Parameters(**raw)
    except (KeyError, TypeError, ValueError) as error:
        raise conversion.ModelError(f"{path} does not hold the model's parameters ({error})") from None
    missing = [m for m in conversion.RANGES if m not in p.noise_charge]
    if missing:
        raise conversion.ModelError(f"{path} has no noise estimate for M = {missing}")
    return p


def rows(p, per_decade):
    """One row for each M at each current up to that M's full scale (0.9*M*Iref)."""
    for current in conversion.sweep_points(conversion.I_LOW, conversion.I_HIGH, per_decade):
        for m in conversion.RANGES:
            if current > conversion.RANGE_HEADROOM * m * conversion.IREF:
                continue
            result = conversion.frame(p, current, m)
            ideal = conversion.FRAME_CLOCKS * current / (m * conversion.IREF)
            first, later, noiseless = conversion.worst_case(p, current, m)
            yield {
                "iin_a": f"{current:.6e}",
                "m": m,
                "range_rule": int(conversion.range_rule(current) == m),
                "n_code": result["n"],
                "n_ideal": f"{ideal:.4f}",
                "code_error_lsb": f"{result['n'] - ideal:.4f}",
                "err_pct": f"{conversion.frame_error_pct(result):.4f}",
                "worst_noiseless_pct": f"{noiseless:.4f}",
                "worst_pct": f"{first:.4f}",
                "worst_later_pct": f"{later:.4f}",
            }


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        per_decade = int(argv[3]) if len(argv) == 4 else 100
        p = load(argv[1])
        table = list(rows(p, per_decade))
    except (OSError, ValueError, conversion.ModelError) as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1

    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    # summary for each range over its range-rule band
    for m in conversion.RANGES:
        band = [row for row in table if row["m"] == m and row["range_rule"]]
        inl = max(abs(float(row["code_error_lsb"])) for row in band)
        nominal = max(abs(float(row["err_pct"])) for row in band)
        worst = max(float(row["worst_pct"]) for row in band)
        later = max(float(row["worst_later_pct"]) for row in band)
        print(f"m{m}_code_error_lsb = {inl:.4g}")
        print(f"m{m}_err_pct = {nominal:.4g}")
        print(f"m{m}_worst_err_pct = {worst:.4g}")
        print(f"m{m}_worst_later_err_pct = {later:.4g}")
    print(f"worst_err_pct = {max(float(row['worst_pct']) for row in table if row['range_rule']):.4g}")
    print(f"worst_later_err_pct = {max(float(row['worst_later_pct']) for row in table if row['range_rule']):.4g}")
    print(f"points = {len(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
