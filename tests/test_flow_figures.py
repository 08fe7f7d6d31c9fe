# Figures of the controller flow script

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_route_count_is_the_last_iteration():
    assert run_flow.route_violations(CASES / "flow_route_clean") == 0


@pytest.mark.parametrize("folder", ["flow_route_mismatch", "flow_route_no_key", "flow_route_no_count"])
def test_route_count_fails_on_bad_records(folder):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(CASES / folder)


def test_route_count_fails_without_records(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path)


def test_slacks_are_read_with_their_sign():
    figures = lines("flow_sta_figures.log")
    assert run_flow.read_figure(figures, "setup_slack_ns") == pytest.approx(196.402)
    assert run_flow.read_figure(figures, "hold_slack_ns") == pytest.approx(0.121)
    negative = lines("flow_sta_negative.log")
    assert run_flow.read_figure(negative, "setup_slack_ns") == pytest.approx(-0.25)
    assert run_flow.read_figure(negative, "hold_slack_ns") == pytest.approx(0.015)


@pytest.mark.parametrize("log", ["flow_sta_missing.log", "flow_sta_garbled.log", "flow_sta_untimed.log"])
def test_setup_slack_fails_when_missing_garbled_or_untimed(log):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figure(lines(log), "setup_slack_ns")
