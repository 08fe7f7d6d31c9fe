# Counts of the controller bench script

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import controller_bench  # noqa: E402


def judge(name, scenario, returncode=0, reset_test=False):
    return controller_bench.judge_run(scenario, returncode, (CASES / name).read_text(), reset_test)


def test_passing_run_counts_nothing():
    assert judge("controller_log_pass.txt", "loop") == (0, None)


def test_failed_checks_are_counted():
    assert judge("controller_log_failed.txt", "calibration") == (3, None)


def test_count_covers_violations_not_printed():
    assert judge("controller_log_violations.txt", "loop") == (14, None)


def test_printed_failures_outweigh_a_low_count():
    assert judge("controller_log_undercount.txt", "loop") == (2, None)


def test_reset_unknowns_are_read():
    assert judge("controller_log_reset.txt", "reset", reset_test=True) == (0, 2)


@pytest.mark.parametrize("name, scenario, reset_test", [
    ("controller_log_no_count.txt", "loop", False),
    ("controller_log_two_counts.txt", "loop", False),
    ("controller_log_garbled.txt", "loop", False),
    ("controller_log_reset_missing.txt", "reset", True),
    ("controller_log_pass.txt", "reset", False),
])
def test_bad_output_fails(name, scenario, reset_test):
    with pytest.raises(controller_bench.BenchError):
        judge(name, scenario, reset_test=reset_test)


def test_crash_fails_whatever_it_printed():
    with pytest.raises(controller_bench.BenchError):
        judge("controller_log_pass.txt", "loop", returncode=1)


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(controller_bench, "SOURCES", ["tests/cases/controller_bench_broken.sv"])
    with pytest.raises(controller_bench.BenchError, match="compile"):
        controller_bench.run_bench(tmp_path)


def test_bench_passes_on_the_product(tmp_path):
    assert controller_bench.run_bench(tmp_path) == (0, 0)
