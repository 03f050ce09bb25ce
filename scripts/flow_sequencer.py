#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/sequencer/config.mk"
WORK = ROOT / "build/flow"
RUN = "sky130hd/sequencer/base"
CORNERS = ("slow", "fast")

# OpenSTA gives 1e30 for the slack of a corner with no constrained path
UNCONSTRAINED = 1e20

CORNER_LINE = re.compile(r"(\w+) setup (\S+) hold (\S+)")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def slack(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
        raise FlowError(f"{path}: slack {text!r} means an unconstrained corner")
    return value


def corner_slack(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"corner report unreadable: {error}") from None

    corners = {}
    for line in filter(str.strip, lines):
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        name, setup, hold = match.groups()
        if name in corners:
            raise FlowError(f"{path}: corner {name} given twice")
        corners[name] = slack(setup, path), slack(hold, path)

    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(corners)}, expected {sorted(CORNERS)}")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None

    total = 0
    for name in ROUTE_METRICS:
        count = metrics.get(name) if isinstance(metrics, dict) else None
        if type(count) is not int or count < 0:
            raise FlowError(f"{path}: {name} is {count!r}, not a count")
        total += count
    return total


def figures(work):
    setup, hold = corner_slack(work / "reports" / RUN / "6_corner_slack.rpt")
    violations = route_violations(work / "logs" / RUN / "5_2_route.json")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def run_flow():
    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    flow_home = environment.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               "NUM_CORES=2", "finish"]

    # start clean, because the flow tracks no change to config.mk
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    if result.returncode:
        raise FlowError(f"make stopped with status {result.returncode}, see {log}")


def main():
    try:
        run_flow()
        values = figures(WORK)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
