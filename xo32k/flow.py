"""The calibration logic through the stock OpenROAD flow on sky130hd, and its timing at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "sky130hd/xo_cal/base"
CORNERS = ("slow", "fast")

# a worst slack this large means that no path was timed
NO_PATH_NS = 1e6


class FlowError(RuntimeError):
    pass


def route_violations(reports, logs):
    """Detailed-route violations of the final route, from the router's report and its metric, which must agree."""
    report = Path(reports) / "5_route_drc.rpt"
    metrics = Path(logs) / "5_2_route.json"
    try:
        listed = sum(1 for line in report.read_text().splitlines() if line.lstrip().startswith("violation type:"))
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the route's violations: {error}") from None
    if type(counted) is not int or counted < 0:
        raise FlowError(f"{metrics}: drc_errors is {counted!r}")
    if counted != listed:
        raise FlowError(f"{metrics} counts {counted} violations, {report} lists {listed}")
    return counted


def read_slacks(path):
    """Worst setup and hold slack in ns from the last lines of one corner's timing report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    slacks = {}
    for line in lines:
        if not line.startswith(("setup_slack_ns", "hold_slack_ns")):
            continue
        match = re.fullmatch(r"(setup|hold)_slack_ns = (-?\d+\.\d+)", line.strip())
        if match is None:
            raise FlowError(f"{path}: cannot parse '{line.strip()}'")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}: {match.group(1)} slack {value} ns, so no path was timed")
        if match.group(1) in slacks:
            raise FlowError(f"{path}: {match.group(1)} slack given twice")
        slacks[match.group(1)] = value
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"{path}: no {kind} slack")
    return slacks


def make(work, log, *targets, **env):
    makefile = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "Makefile"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    # yosys-abc can hang on a long TMPDIR
    environment = {**os.environ, "TMPDIR": "/tmp", **env}
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{' '.join(targets) or 'flow'} failed with exit code {result.returncode}:\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    try:
        make(work, work / "flow.log")
        for corner in CORNERS:
            make(work, work / f"timing_{corner}.log", "run", f"RUN_SCRIPT={TIMING}",
                 f"RUN_LOG_NAME_STEM=7_timing_{corner}", TIMING_CORNER=corner)
        violations = route_violations(reports, logs)
        slacks = {corner: read_slacks(reports / f"7_timing_{corner}.rpt") for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"slack_ns = {min(min(slack.values()) for slack in slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
