#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM_PATH = Path("sky130hd") / "cal_fsm" / "base"
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # Results of an earlier run must never be read as this run's.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    environment = dict(os.environ, CAL_FSM_WORK_HOME=str(work))
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        done = subprocess.run(
            ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}"],
            cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"make stopped with exit code {done.returncode}, see {log_path}")


def read_slack(work):
    path = work / "reports" / PLATFORM_PATH / "6_corner_slack.rpt"
    if not path.is_file():
        fail(f"missing slack report {path}")
    slack = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            fail(f"unreadable line in {path}: {line!r}")
        try:
            slack[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            fail(f"unreadable slack in {path}: {line!r}")
        if not math.isfinite(slack[(fields[0], fields[1])]):
            fail(f"no constrained path behind {fields[0]} in {path}")
    for key in [("setup_slack_ns", "slow"), ("hold_slack_ns", "fast")]:
        if key not in slack:
            fail(f"{path} has no {key[0]} at the {key[1]} corner")
    return slack[("setup_slack_ns", "slow")], slack[("hold_slack_ns", "fast")]


def read_violations(work):
    path = work / "logs" / PLATFORM_PATH / "5_2_route.json"
    if not path.is_file():
        fail(f"missing routing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"unreadable routing report {path}: {error}")
    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if not isinstance(value, int):
            fail(f"{path} has no count {key}")
        total += value
    return total


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if len(sys.argv) == 2:
        work = Path(sys.argv[1]).resolve()
    elif len(sys.argv) > 2:
        fail("usage: flow.py [WORK_FOLDER]")
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)
    setup, hold = read_slack(work)
    violations = read_violations(work)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
