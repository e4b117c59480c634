#!/usr/bin/env python3
"""Controller bench and reset test on the flow's gate-level netlist, with the PDK's cell models."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

ROOT = logic.ROOT
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "controller" / "base"

# Flops switch one ns after their edge (UNIT_DELAY) and gates at once, so the bench allows
# outputs that much lag behind CLK, PD and RESET_N.
DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1", "OUTPUT_LAG=5", "MIN_PULSE=1.5"]


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else RESULTS / "6_final.v"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    for path in (netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            logic.note(f"missing {path}")
            return 1
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            logic.note(f"{tool} is not on PATH")
            return 1

    work = ROOT / "build" / "logic-gates"
    work.mkdir(parents=True, exist_ok=True)
    gates = [netlist.resolve(), models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    runs = [
        ("controller_tb", DEFINES, ["tb/controller_tb.sv", *gates], "failures"),
        ("reset_tb", DEFINES, ["tb/reset_tb.sv", *gates], "reset_unknowns"),
    ]

    logic.note(f"netlist {netlist}")
    return logic.run_all(work, runs)


if __name__ == "__main__":
    sys.exit(main())
