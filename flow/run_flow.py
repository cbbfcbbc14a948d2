#!/usr/bin/env python3
# Calibration FSM through OpenROAD

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "report_slack.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "jorldo_cal"
STAGE = re.compile(r"^(\d_\d?_?\w+)\s+(\d+)\s+\d+\s+\w+")
SLACK_LINE = re.compile(r"^(setup|hold) (slow|fast) (\S+)$")
DERATE_EARLY = re.compile(r"set_timing_derate -early 0\.95")
DERATE_LATE = re.compile(r"set_timing_derate -late 1\.05")
DRC_METRIC = "detailedroute__route__drc_errors"
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def check_derate(sdc):
    """Fail unless the routed block's constraints carry the 5% derate."""
    if not sdc.is_file():
        raise FlowError(f"missing constraints {sdc}")
    text = sdc.read_text()
    for pattern in (DERATE_EARLY, DERATE_LATE):
        if not pattern.search(text):
            raise FlowError(f"{sdc.name} lacks '{pattern.pattern}'")


def count_violations(report, metrics):
    """Count the detailed router's violations in its DRC report and check its own count."""
    if not report.is_file():
        raise FlowError(f"missing router report {report}")
    text = report.read_text()
    count = sum(1 for line in text.splitlines() if VIOLATION.match(line))
    if text.strip() and count == 0:
        raise FlowError(f"no violation read in the non-empty {report.name}")
    if not metrics.is_file():
        raise FlowError(f"missing router metrics {metrics}")
    try:
        logged = int(json.loads(metrics.read_text())[DRC_METRIC])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {DRC_METRIC} in {metrics.name}: {error}")
    if logged != count:
        raise FlowError(f"{report.name} lists {count} violations and the router counted {logged}")
    return count


def read_slack(report):
    """Return the worst of setup and hold slack at each corner, in ns."""
    if not report.is_file():
        raise FlowError(f"missing slack report {report}")
    slack = {}
    for line in report.read_text().splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if match is None:
            raise FlowError(f"unreadable slack line '{line.strip()}'")
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no timed path for {match.group(1)} at {match.group(2)}")
        slack[(match.group(1), match.group(2))] = value
    worst = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (check, corner) not in slack:
                raise FlowError(f"no {check} slack at the {corner} corner")
        worst[corner] = min(slack[("setup", corner)], slack[("hold", corner)])
    return worst


def run_logged(command, log, cwd, env):
    """Run a command into a log, naming each stage of the flow once as it ends."""
    done = set()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            stage = STAGE.match(line)
            if stage and stage.group(1) not in done:
                done.add(stage.group(1))
                print(f"  {stage.group(1)} done", flush=True)
            elif line.startswith(("Error", "[ERROR")):
                print("  " + line.rstrip(), flush=True)
        return process.wait()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")

    # Find the tools
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("error: FLOW_HOME does not hold the OpenROAD flow", flush=True)
        return 1
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", flush=True)
            return 1

    # Clear the last run
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Yosys's abc can hang with a long TMPDIR, as under signoff's run folders.
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))

    # Run the stock flow
    print(f"running the flow in {work}", flush=True)
    start = time.monotonic()
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    code = run_logged(command, work / "flow.log", work, env)
    print(f"flow took {time.monotonic() - start:.0f} s", flush=True)
    if code != 0:
        print(f"error: the flow exited with {code}, see {work / 'flow.log'}", flush=True)
        return 1

    # Time both corners
    # The flow's run target pipes openroad through tee, which can hide its exit code, so the
    # figures are read only from a report in the folder cleared above.
    print("timing the routed block at slow and fast", flush=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "run", f"RUN_SCRIPT={SLACK_SCRIPT}"]
    code = run_logged(command, work / "slack.log", work, env)
    if code != 0:
        print(f"error: the slack report exited with {code}, see {work / 'slack.log'}", flush=True)
        return 1

    # Read the figures
    try:
        check_derate(results / "6_final.sdc")
        violations = count_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        slack = read_slack(reports / "jorldo_slack.rpt")
    except FlowError as error:
        print(f"error: {error}", flush=True)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
