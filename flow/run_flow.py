#!/usr/bin/env python3
# Controller flow on ihp-sg13g2

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# OpenSTA reports a slack of 1e30 when no path is constrained
UNTIMED_NS = 1e6

# The flow's own `make lvs` fails as installed, and the platform names no KLayout LVS deck, so the script
# stops at 6_final and takes no LVS from the flow. The layout figure is the detailed router's count.


class FlowError(Exception):
    pass


def read_figure(lines, name):
    """Return the one value printed as 'name = number', or fail."""
    pattern = re.compile(rf"^{re.escape(name)} = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
    values = [float(m.group(1)) for m in map(pattern.match, lines) if m]
    if len(values) != 1:
        raise FlowError(f"expected one '{name}' line, found {len(values)}")
    if abs(values[0]) >= UNTIMED_NS:
        raise FlowError(f"{name} of {values[0]:g} ns: no path was timed")
    return values[0]


def route_violations(logs):
    """Return the detailed router's final violation count, read from its metrics and its log."""
    metrics_path = logs / "5_2_route.json"
    log_path = logs / "5_2_route.log"
    if not metrics_path.is_file() or not log_path.is_file():
        raise FlowError("detailed routing left no metrics or log")
    metrics = json.loads(metrics_path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("5_2_route.json has no detailedroute__route__drc_errors")
    from_metrics = int(metrics["detailedroute__route__drc_errors"])

    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log_path.read_text())
    if not counts:
        raise FlowError("5_2_route.log has no DRT-0199 violation count")
    if int(counts[-1]) != from_metrics:
        raise FlowError(f"router log says {counts[-1]} violations, metrics say {from_metrics}")
    return from_metrics


def time_corner(corner, liberty, results, work):
    """Time 6_final at one corner alone and return (setup, hold) in ns."""
    env = dict(os.environ, CORNER_LIB=str(liberty), RESULTS=str(results))
    log_path = work / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta_corner.tcl")],
                             stdout=log, stderr=subprocess.STDOUT, env=env, cwd=work)
    lines = log_path.read_text().splitlines()
    errors = [line for line in lines if line.startswith("Error")]
    if ran.returncode != 0 or errors:
        raise FlowError(f"OpenSTA at {corner} failed ({ran.returncode}): {'; '.join(errors[:3])}, see {log_path}")
    return read_figure(lines, "setup_slack_ns"), read_figure(lines, "hold_slack_ns")


def main():
    parser = argparse.ArgumentParser(description="Run ms_ctrl through the stock ORFS flow and time it.")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--threads", type=int, default=4, help="OpenROAD threads")
    args = parser.parse_args()

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        kit_lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    except KeyError as missing:
        print(f"FAIL {missing} is not set")
        return 1

    # Check the inputs
    libraries = {corner: kit_lib / name for corner, name in CORNERS.items()}
    for path in [flow_home / "Makefile", *libraries.values()]:
        if not path.is_file():
            print(f"FAIL missing {path}")
            return 1

    # Run the stock flow one stage at a time
    orfs = work / "orfs"
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={orfs}", f"NUM_CORES={args.threads}"]
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        with open(work / f"make_{stage}.log", "w") as log:
            ran = subprocess.run(make + [stage], stdout=log, stderr=subprocess.STDOUT, cwd=work)
        if ran.returncode != 0:
            print(f"FAIL {stage} stopped with exit {ran.returncode}, see {work / f'make_{stage}.log'}")
            return 1

    logs = orfs / "logs" / "ihp-sg13g2" / "ms_ctrl" / "base"
    results = orfs / "results" / "ihp-sg13g2" / "ms_ctrl" / "base"
    try:
        # Count the detailed router's violations
        violations = route_violations(logs)
        print(f"drc_violations = {violations}", flush=True)

        # Time each corner in its own session
        for corner, liberty in libraries.items():
            for name in ["6_final.v", "6_final.spef", "6_final.sdc"]:
                if not (results / name).is_file():
                    raise FlowError(f"the flow left no {name}")
            print(f"flow: timing at {corner}", flush=True)
            setup, hold = time_corner(corner, liberty, results, work)
            print(f"setup_slack_ns = {setup:.3f}")
            print(f"hold_slack_ns = {hold:.3f}", flush=True)
    except FlowError as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
