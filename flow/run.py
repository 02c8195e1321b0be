#!/usr/bin/env python3
"""The SAR engine through the stock OpenROAD flow on sky130hd, then timed at the slow and fast libraries."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.cpu_seconds import process_seconds  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sar_engine.sdc"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def flow_environment():
    """Our environment less the settings of any make that runs this script, which would reach the flow's own."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def run_logged(command, log, cwd):
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=cwd, env=flow_environment(), stdout=file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_variable(make, name, cwd):
    result = subprocess.run(make + [f"print-{name}"], cwd=cwd, env=flow_environment(), capture_output=True,
                            text=True)
    found = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        raise FlowError(f"the flow's {name} could not be read: {result.stderr.strip()}")
    return found.group(1).split()


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def figure(name, text, source):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} not found once in {source}")
    value = float(found[0])
    # OpenSTA reports an unconstrained design as an infinite slack.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} = {found[0]} in {source} is no timed path")
    return value


def final_timing(corner, liberty, results, run_dir):
    environment = dict(os.environ,
                       FLOW_LIBERTY=str(existing(Path(liberty))),
                       FLOW_ODB=str(existing(results / "6_final.odb")),
                       FLOW_SPEF=str(existing(results / "6_final.spef")),
                       FLOW_SDC=str(SDC),
                       FLOW_REPORT=str(run_dir / f"timing_{corner}.rpt"))
    log = run_dir / f"timing_{corner}.log"
    with open(log, "w") as file:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(FLOW / "final_timing.tcl")],
                                cwd=run_dir, env=environment, stdout=file, stderr=subprocess.STDOUT)
    text = log.read_text()
    # A warning here is most often an SDC object that matches nothing, which would leave a path untimed.
    if result.returncode != 0 or re.search(r"^\[?(ERROR|WARNING|Error|Warning)", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} library failed, see {log}")
    return figure("setup_slack", text, log), figure("hold_slack", text, log)


def route_violations(reports, logs):
    metrics = json.loads(existing(logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the detailed router's metrics give no final violation count")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = existing(reports / "5_route_drc.rpt").read_text().count("violation type:")
    if listed != count:
        raise FlowError(f"the router's metrics give {count} violations and its report lists {listed}")
    return count


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # A rerun starts from synthesis, so that no stale stage is reused.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run_dir / folder, ignore_errors=True)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
            "NUM_CORES=2"]
    run_logged(make + ["finish"], run_dir / "flow.log", run_dir)

    design = Path("sky130hd") / "sar_engine" / "base"
    results = run_dir / "results" / design
    slack = {}
    for corner in CORNERS:
        liberty = make_variable(make, f"{corner.upper()}_LIB_FILES", run_dir)
        if len(liberty) != 1:
            raise FlowError(f"expected one {corner} Liberty file, the flow has {liberty}")
        slack[corner] = final_timing(corner, liberty[0], results, run_dir)
    violations = route_violations(run_dir / "reports" / design, run_dir / "logs" / design)

    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_seconds = {process_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
