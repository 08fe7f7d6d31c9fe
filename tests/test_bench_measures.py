# Measures of the ls and baldac benches under pytest

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

def control_block(bench):
    text = (ROOT / "tb" / bench).read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert match, f"tb/{bench} has no .control block"
    return match.group(0)


def run_measures(tmp_path, bench, case, params=None, drop=()):
    """Run a bench's own measures on an ideal circuit and return its figures and log."""
    body = (CASES / case).read_text()
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", body)
        assert count == 1, f"{case} has no parameter {name}"
    for prefix in drop:
        body = re.sub(rf"(?m)^{prefix} .*\n(\+.*\n)*", "", body)
    deck = tmp_path / "measures.sp"
    deck.write_text(f"measures of tb/{bench} on ideal signals\n{body}\n{control_block(bench)}\n.end\n")
    print(f"running the measures of tb/{bench} with {params or {}} and without {list(drop)}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.split()
        if equals and re.fullmatch(r"\w+", name) and value:
            try:
                figures[name] = float(value[0])
            except ValueError:
                pass
    return figures, log


# level shifter: known delays, both edges
def test_ls_delays_and_skew(tmp_path):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", {"rise_ns": 7, "fall_ns": 3})
    assert figures["delay_rise_ns"] == pytest.approx(7, abs=0.05), log
    assert figures["delay_fall_ns"] == pytest.approx(3, abs=0.05), log
    assert figures["skew_ns"] == pytest.approx(4, abs=0.1), log


def test_ls_slow_fall_gives_the_same_skew_sign(tmp_path):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", {"rise_ns": 3, "fall_ns": 12})
    assert figures["delay_rise_ns"] == pytest.approx(3, abs=0.05), log
    assert figures["delay_fall_ns"] == pytest.approx(12, abs=0.05), log
    assert figures["skew_ns"] == pytest.approx(9, abs=0.1), log


# level shifter: static current, the larger of the two levels in both orders
@pytest.mark.parametrize("high, low", [(0.03, 0.07), (0.07, 0.03)])
def test_ls_static_takes_the_larger_level(tmp_path, high, low):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", {"i_high_ua": high, "i_low_ua": low})
    assert figures["static_high_ua"] == pytest.approx(high, rel=0.01), log
    assert figures["static_low_ua"] == pytest.approx(low, rel=0.01), log
    assert figures["static_ua"] == pytest.approx(0.07, rel=0.01), log


# level shifter: the worst power-up peak wherever it lies
@pytest.mark.parametrize("worst", ["peak1", "peak3", "peak4", "peak6"])
def test_ls_powerup_takes_the_worst_ramp(tmp_path, worst):
    peaks = {f"peak{index}": 0.01 * index for index in range(1, 7)}
    peaks[worst] = 0.27
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", peaks)
    assert figures["powerup_out_v"] == pytest.approx(0.27, abs=0.002), log


def test_ls_release_level(tmp_path):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", {"release_v": 0.65})
    assert figures["release_vddl_v"] == pytest.approx(0.65, abs=0.01), log


# level shifter: a missing signal leaves no figure
def test_ls_missing_ramp_leaves_no_powerup_figure(tmp_path):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", drop=["vout5"])
    assert "powerup_out_v" not in figures, log
    assert "error" in log.lower()


def test_ls_missing_supply_leaves_no_static_figure(tmp_path):
    figures, log = run_measures(tmp_path, "ls.sp", "ls_known.cir", drop=["vddh_dut", "idraw"])
    assert "static_ua" not in figures, log


# balancing DAC: one clock's charge as a mean current, with its sign
def test_baldac_clock_charges(tmp_path):
    figures, log = run_measures(tmp_path, "baldac.sp", "baldac_known.cir")
    assert figures["push15_ua"] == pytest.approx(16.3, rel=0.002), log
    assert figures["pull15_ua"] == pytest.approx(15.8, rel=0.002), log
    assert figures["push0_ua"] == pytest.approx(0.97, rel=0.002), log
    assert figures["pull0_ua"] == pytest.approx(1.02, rel=0.002), log
    assert figures["push15_settled_ua"] == pytest.approx(16.0, rel=0.002), log
    assert figures["pull15_settled_ua"] == pytest.approx(15.9, rel=0.002), log
    assert figures["rest_ua"] == pytest.approx(1.5, rel=0.002), log


def test_baldac_reversed_currents_read_negative(tmp_path):
    figures, log = run_measures(tmp_path, "baldac.sp", "baldac_known.cir", {"push15": -16.3, "pull15": -15.8})
    assert figures["push15_ua"] == pytest.approx(-16.3, rel=0.002), log
    assert figures["pull15_ua"] == pytest.approx(-15.8, rel=0.002), log


def test_baldac_missing_electrode_leaves_no_figure(tmp_path):
    figures, log = run_measures(tmp_path, "baldac.sp", "baldac_known.cir", drop=["velec", "idac"])
    for name in ("push15_ua", "pull15_ua", "push0_ua", "pull0_ua"):
        assert name not in figures, log
