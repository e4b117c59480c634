#!/usr/bin/env python3
"""Controller bench and reset test in Icarus; prints failures and reset_unknowns."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RUNS = [
    # name, defines, sources, figure
    ("controller_tb", [], ["rtl/controller.sv", "tb/controller_tb.sv"], "failures"),
    ("reset_tb", ["NO_POWER_UP_PRESET"], ["rtl/controller.sv", "tb/reset_tb.sv"], "reset_unknowns"),
]


def note(text):
    print(text, file=sys.stderr)


def run_one(work, name, defines, sources, figure):
    image = work / f"{name}.vvp"
    compile_log = work / f"{name}.compile.log"
    run_log = work / f"{name}.log"

    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(ROOT / source) for source in sources]
    with open(compile_log, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not image.exists():
        note(compile_log.read_text())
        raise RuntimeError(f"{name}: iverilog failed with exit code {result.returncode}")

    # the benches bound themselves in simulated clocks and stop with $fatal past that
    with open(run_log, "w") as log:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    text = run_log.read_text()
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "section", "frames", "checks", "FATAL")):
            note(f"{name}: {line}")
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {result.returncode}, see {run_log}")

    values = re.findall(rf"^{figure} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{name}: expected one '{figure} = N' line, found {len(values)}")
    return int(values[0])


def run_all(work, runs):
    """Each run in turn, then its figure as "name = value"; 1 if any run fails."""
    figures = []
    try:
        for name, defines, sources, figure in runs:
            figures.append((figure, run_one(work, name, defines, sources, figure)))
    except RuntimeError as error:
        note(str(error))
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            note(f"{tool} is not on PATH")
            return 1

    return run_all(work, RUNS)


if __name__ == "__main__":
    sys.exit(main())
