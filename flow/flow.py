#!/usr/bin/env python3
"""Controller through the stock ORFS flow; prints routed slack and route violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tool_folder(name, default):
    folder = Path(os.environ.get(name, default))
    if not folder.is_dir():
        fail(f"{name} ({folder}) is not a folder")
    return folder


def metric(path, key):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        value = float(json.loads(path.read_text())[key])
    except (KeyError, ValueError, TypeError, json.JSONDecodeError) as error:
        fail(f"no {key} in {path} ({error!r})")
    if not math.isfinite(value) or abs(value) >= 1e29:
        fail(f"{key} in {path} reads {value}")
    return value


def main():
    flow_home = tool_folder("FLOW_HOME", "/opt/orfs/flow")
    tool_folder("PDK_ROOT", "/opt/pdk")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # work folder
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = ROOT / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

    # stock flow, synthesis to final report
    # make runs in the work folder with the Makefile named, so that nothing the flow writes
    # lands under FLOW_HOME.
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
        fail(f"make exited with {result.returncode}, see {log}")

    logs = work / "logs" / "sky130hd" / "controller" / "base"
    reports = work / "reports" / "sky130hd" / "controller" / "base"
    results = work / "results" / "sky130hd" / "controller" / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.sdc", "1_2_yosys.v"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")

    # both corners, the routed parasitics and the derate in the final report's session
    # The final report writes 6_final.spef only on its way to reading it back.
    report_log = logs / "6_report.log"
    if not report_log.is_file():
        fail(f"missing {report_log}")
    report_text = report_log.read_text(errors="replace")
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} ", report_text):
            fail(f"the final report did not load the {corner} corner")
    sdc_text = (results / "6_final.sdc").read_text()
    for side, factor in (("early", 0.95), ("late", 1.05)):
        if not re.search(rf"set_timing_derate -{side} {factor:.4f}", sdc_text):
            fail(f"the final SDC lacks the {side} derate of {factor}")

    # figures
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    # The router's count is checked against its own report, which lists one violation
    # type line for each violation.
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"missing {drc_report}")
    listed = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type"))
    if listed != int(violations):
        fail(f"{drc_report} lists {listed} violations and the router counted {int(violations)}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
