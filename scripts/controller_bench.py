#!/usr/bin/env python3
# Controller bench around the channel model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/ms_ctrl.sv", "model/ms_channel_model.sv", "tb/ctrl_model_bench.sv"]
PARAMETERS = "tests/cases/controller_params_nominal.txt"
TOP = "ctrl_model_bench"
RUN_SECONDS = 600

# Scenario, plusargs, and whether the run holds the reset test
RUNS = [
    ("loop", [], False),
    ("calibration", ["+anod_error=0.04"], False),
    ("calibration", ["+anod_error=-0.04"], False),
    ("reset", [], True),
]


class BenchError(Exception):
    pass


def read_count(lines, name):
    """Return the one count printed as 'name = N', or fail."""
    values = [int(m.group(1)) for m in (re.match(rf"{re.escape(name)} = (\d+)$", line) for line in lines) if m]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def judge_run(scenario, returncode, text, reset_test):
    """Return (failed checks, unknown outputs or None) from one run's exit code and output."""
    lines = text.splitlines()
    if returncode != 0:
        raise BenchError(f"{scenario} stopped with exit {returncode}: " + " ".join(lines[-3:]))
    verdicts = [line for line in lines if re.match(rf"(PASS|FAIL) {re.escape(scenario)} \(", line)]
    if len(verdicts) != 1:
        raise BenchError(f"{scenario} printed {len(verdicts)} final verdicts")

    # Every violation is counted, but only the first ten are printed
    failures = read_count(lines, "failures")
    failed_lines = [line for line in lines if line.startswith("FAIL ") and line not in verdicts]
    failures = max(failures, len(failed_lines))
    unknowns = read_count(lines, "reset_unknowns") if reset_test else None
    return failures, unknowns


def run_bench(work):
    """Compile the bench and run every scenario. Return (failed checks, unknown outputs)."""
    binary = work / "ctrl_model_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", TOP, *SOURCES],
                              capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        raise BenchError("compile failed: " + (compiled.stdout + compiled.stderr).strip())

    failures = 0
    unknowns = None
    for scenario, plusargs, reset_test in RUNS:
        label = " ".join([scenario, *plusargs])
        print(f"controller: {label}", flush=True)
        command = ["vvp", "-n", str(binary), f"+params={ROOT / PARAMETERS}", f"+scenario={scenario}", *plusargs]
        try:
            ran = subprocess.run(command, capture_output=True, text=True, cwd=work, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label} ran past {RUN_SECONDS} s")
        log_name = "run_" + re.sub(r"[^A-Za-z0-9.-]+", "_", label) + ".log"
        (work / log_name).write_text(ran.stdout + ran.stderr)
        failed, unknown = judge_run(scenario, ran.returncode, ran.stdout + ran.stderr, reset_test)
        for line in ran.stdout.splitlines():
            if line.startswith("FAIL") or line.startswith("reset_unknowns"):
                print(f"  {line}")
        print(f"  {failed} failed checks, log {log_name}", flush=True)
        failures += failed
        if unknown is not None:
            unknowns = unknown
    if unknowns is None:
        raise BenchError("no run held the reset test")
    return failures, unknowns


def main():
    parser = argparse.ArgumentParser(description="Run the controller's bench around the channel model.")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/controller)")
    args = parser.parse_args()

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknowns = run_bench(work)
    except BenchError as error:
        print(f"FAIL {error}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
