# Channel profiler under pytest

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import channel_profile  # noqa: E402


def counters(case):
    return channel_profile.read_counters((CASES / case).read_text())


# known answers
def test_per_clock_differences():
    steps = channel_profile.per_clock(counters("profile_log_three_stops.txt"))
    assert [step["Accepted timepoints"] for step in steps] == [40, 60, 30]
    assert [step["Rejected timepoints"] for step in steps] == [2, 10, 0]
    assert [step["Transient iterations"] for step in steps] == [150, 250, 80]
    assert [step["Transient analysis time"] for step in steps] == pytest.approx([0.5, 0.75, 0.25])


def test_kinds_of_clocks():
    times, controls = channel_profile.read_controls(CASES / "profile_controls_pulse_sample_balance.txt")
    assert channel_profile.classify(times, controls, 3, 1.2) == ["pulse", "sample", "balance"]


def test_half_swing_strobe_is_not_a_sample():
    times, controls = channel_profile.read_controls(CASES / "profile_controls_pulse_sample_balance.txt")
    controls["pull_l"] = [0.0] * len(times)
    assert channel_profile.classify(times, controls, 3, 1.2)[2] == "idle"


def test_summary_means():
    steps = channel_profile.per_clock(counters("profile_log_three_stops.txt"))
    summary = channel_profile.summarise(["idle", "sample", "idle"], steps)
    assert summary["idle"][0] == 2
    assert summary["idle"][1]["Accepted timepoints"] == pytest.approx(35)
    assert summary["sample"][1]["Accepted timepoints"] == pytest.approx(60)


def test_deck_gets_stops_and_keeps_the_circuit():
    deck = "title\n.param vddl=1.08\nr1 a 0 1k\n.control\nrun\n.endc\n.end\n"
    text = channel_profile.profile_deck(deck, 2)
    assert "r1 a 0 1k" in text and text.count(".control") == 1
    assert "stop when time = 1.5e-06" in text and "stop when time = 2.5e-06" in text
    assert "profile_vddl = 1.08" in text


# missing or garbled input must fail
@pytest.mark.parametrize("case", [
    "profile_log_short_record.txt",
    "profile_log_falling.txt",
    "profile_log_nan.txt",
])
def test_bad_logs_fail(case):
    with pytest.raises(channel_profile.ProfileError):
        channel_profile.per_clock(counters(case))


def test_empty_log_fails():
    with pytest.raises(channel_profile.ProfileError, match="no profile stop"):
        channel_profile.read_counters("ngspice stopped\n")


@pytest.mark.parametrize("case", ["profile_controls_garbled.txt", "profile_controls_columns.txt",
                                  "profile_controls_absent.txt"])
def test_bad_controls_fail(case):
    with pytest.raises(channel_profile.ProfileError):
        channel_profile.read_controls(CASES / case)


def test_deck_without_control_fails():
    with pytest.raises(channel_profile.ProfileError, match="no .control"):
        channel_profile.profile_deck("title\n.param vddl=1.2\n.end\n", 2)


def test_a_window_outside_the_saved_points_fails():
    times, controls = channel_profile.read_controls(CASES / "profile_controls_pulse_sample_balance.txt")
    with pytest.raises(channel_profile.ProfileError, match="no saved point"):
        channel_profile.classify(times, controls, 4, 1.2)
