#!/usr/bin/env python3
# Controller case runner

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "ms_ctrl.sv", ROOT / "rtl" / "ms_ctrl_cosim.sv", ROOT / "tests" / "ctrl" / "ctrl_bench.sv"]
CASES = ROOT / "tests" / "cases"


def case_files(names=None):
    found = sorted(CASES.glob("ctrl_*.sv"))
    if not names:
        return found
    chosen = []
    for name in names:
        path = CASES / (Path(name).stem + ".sv")
        if path not in found:
            raise SystemExit(f"no controller case {name}")
        chosen.append(path)
    return chosen


def run_case(case, workdir):
    """Compile and run one case. Return (passed, failed checks, output lines)."""
    binary = Path(workdir) / (case.stem + ".vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-s", "ctrl_case", *map(str, SOURCES), str(case)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        lines = (compiled.stdout + compiled.stderr).splitlines()
        return False, 1, ["FAIL compile"] + lines

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=workdir)
    lines = (ran.stdout + ran.stderr).splitlines()

    # Trust only an explicit final verdict and a printed failure count
    fail_lines = [line for line in lines if line.startswith("FAIL")]
    verdict = [line for line in lines if re.match(rf"(PASS|FAIL) {re.escape(case.stem)} \(", line)]
    counts = [int(m.group(1)) for m in (re.match(r"failures = (\d+)$", line) for line in lines) if m]
    failures = counts[-1] if counts else max(1, len(fail_lines))
    passed = (ran.returncode == 0 and not fail_lines and len(verdict) == 1
              and verdict[0].startswith("PASS") and counts == [0])
    if not passed and failures == 0:
        failures = 1
    return passed, failures, lines


def main():
    parser = argparse.ArgumentParser(description="Run the controller's Icarus cases.")
    parser.add_argument("cases", nargs="*", help="case names (default: every tests/cases/ctrl_*.sv)")
    parser.add_argument("--verbose", action="store_true", help="print every line of every case")
    args = parser.parse_args()

    cases = case_files(args.cases)
    if not cases:
        print("FAIL no controller case found")
        return 1

    failed_cases = []
    failed_checks = 0
    with tempfile.TemporaryDirectory(prefix="ms_ctrl_") as workdir:
        for case in cases:
            print(f"running {case.stem}", flush=True)
            passed, failures, lines = run_case(case, workdir)
            failed_checks += failures
            for line in lines:
                if args.verbose or not passed or line.startswith("reset_unknowns"):
                    print(f"  {line}")
            print(f"{'PASS' if passed else 'FAIL'} {case.stem}", flush=True)
            if not passed:
                failed_cases.append(case.stem)

    print(f"cases = {len(cases)}")
    print(f"failed_cases = {len(failed_cases)}")
    print(f"failures = {failed_checks}")
    return 1 if failed_cases else 0


if __name__ == "__main__":
    sys.exit(main())
