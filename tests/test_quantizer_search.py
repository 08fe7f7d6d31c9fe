# Quantizer bench's threshold search under pytest

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "quantizer_core.sp"
IDEAL = ROOT / "tests" / "cases" / "quantizer_ideal.cir"
LAGGING = ROOT / "tests" / "cases" / "quantizer_lagging.cir"
NAMES = ("up", "sp", "sn", "un")
NOMINAL = {"up": 8.0, "sp": 2.5, "sn": -2.5, "un": -8.0}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def search_block():
    text = BENCH.read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert match, "tb/quantizer_core.sp has no .control block"
    return match.group(0)


def run_search(tmp_path, trips, circuit=None, tstop=None, cases=None):
    """Run the bench's own search on ideal comparators and return its figures and log."""
    body = (circuit or IDEAL.read_text())
    params = " ".join(f"trip_{name}={value}" for name, value in trips.items())
    body = re.sub(r"(?m)^\.param trip_.*$", f".param {params}", body)
    if tstop:
        body = re.sub(r"(?m)^\.tran .*$", f".tran 50n {tstop}", body)
    if cases:
        body = re.sub(r"(?m)^\.csparam cases=.*$", f".csparam cases={cases}", body)
        # A step grid of 20 ns lands on the pause times, and ngspice can step over a stop there.
        if not tstop:
            body = re.sub(r"(?m)^\.tran .*$", ".tran 50n 600u 0 17n", body)
    deck = tmp_path / "search.sp"
    deck.write_text(f"quantizer search on ideal comparators\n{body}\n{search_block()}\n.end\n")
    print(f"searching trip points {trips}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        name, equals, value = line.strip().partition(" = ")
        if equals and re.fullmatch(r"\w+", name):
            figures.setdefault(name, []).append(float(value))
    return figures, log


def trips_for(errors):
    return {name: NOMINAL[name] + errors[name] for name in NAMES}


# known answers, both signs
def test_known_trip_points(tmp_path):
    errors = {"up": 0.37, "sp": -1.13, "sn": 0.07, "un": -1.9}
    figures, log = run_search(tmp_path, trips_for(errors))
    for name in NAMES:
        assert figures[f"err_{name}_mv"][0] == pytest.approx(errors[name], abs=0.0151), log
    assert figures["threshold_error_mv"] == pytest.approx([errors[name] for name in NAMES], abs=0.0151)


def test_signs_swapped(tmp_path):
    errors = {"up": -0.61, "sp": 1.02, "sn": -2.2, "un": 0.004}
    figures, log = run_search(tmp_path, trips_for(errors))
    for name in NAMES:
        assert figures[f"err_{name}_mv"][0] == pytest.approx(errors[name], abs=0.0151), log


def test_resolution_is_finer_than_0_03_mv(tmp_path):
    # Two trip points 0.04 mV apart must read apart by about 0.04 mV.
    first, _ = run_search(tmp_path, trips_for({"up": 0.100, "sp": 0.0, "sn": 0.0, "un": 0.0}))
    second, _ = run_search(tmp_path, trips_for({"up": 0.140, "sp": 0.0, "sn": 0.0, "un": 0.0}))
    assert second["err_up_mv"][0] - first["err_up_mv"][0] == pytest.approx(0.04, abs=0.0302)
    assert second["err_up_mv"][0] > first["err_up_mv"][0]


def test_edge_of_reach_trips(tmp_path):
    figures, log = run_search(tmp_path, trips_for({"up": 2.4, "sp": -2.4, "sn": 2.4, "un": -2.4}))
    assert figures["err_up_mv"][0] == pytest.approx(2.4, abs=0.0151), log
    assert figures["err_un_mv"][0] == pytest.approx(-2.4, abs=0.0151), log


# failures leave no figure
def test_comparator_that_never_trips(tmp_path):
    figures, log = run_search(tmp_path, trips_for({"up": 0.2, "sp": 3.5, "sn": -0.3, "un": 0.5}))
    assert "err_sp_mv" not in figures
    assert "comparator 1 did not trip within 2.5 mV" in log
    assert len(figures["threshold_error_mv"]) == 3
    assert figures["err_sn_mv"][0] == pytest.approx(-0.3, abs=0.0151)


def test_stuck_output_never_trips(tmp_path):
    circuit = re.sub(r"(?m)^bup .*$", "bup up 0 v = vddl", IDEAL.read_text())
    figures, log = run_search(tmp_path, trips_for({"up": 0.0, "sp": 0.0, "sn": 0.0, "un": 0.0}), circuit)
    assert "err_up_mv" not in figures
    assert "comparator 0 did not trip" in log


def test_transient_stopped_short(tmp_path):
    figures, log = run_search(tmp_path, trips_for({"up": 0.37, "sp": -1.13, "sn": 0.07, "un": -1.9}), tstop="5u")
    assert "the transient stopped before clock" in log
    assert "threshold_error_mv" not in figures
    assert not any(name.startswith("err_") for name in figures)


def test_missing_output_leaves_no_figure(tmp_path):
    circuit = re.sub(r"(?m)^(bun|rload_un) .*$", "", IDEAL.read_text())
    figures, log = run_search(tmp_path, trips_for({"up": 0.37, "sp": -1.13, "sn": 0.07, "un": -1.9}), circuit)
    assert "err_un_mv" not in figures
    assert len(figures.get("threshold_error_mv", [])) == 3


# after a step: no memory gives the trip point from rest, a lag moves it the loop's way
def test_steps_without_memory(tmp_path):
    errors = {"up": 0.37, "sp": -1.13, "sn": 0.07, "un": -1.9}
    figures, log = run_search(tmp_path, trips_for(errors), cases=3)
    expected = [errors[name] for name in NAMES]
    assert figures["loop_error_mv"] == pytest.approx(expected, abs=0.0302), log
    assert figures["stimulation_error_mv"] == pytest.approx(expected, abs=0.0302), log
    assert all(abs(shift) < 0.0302 for shift in figures["loop_shift_mv"] + figures["stimulation_shift_mv"])


def test_lag_moves_trip_points_outward(tmp_path):
    # A 16 mV step seen through a 0.2 us lag is 16 exp(-0.98 / 0.2) = 0.119 mV short at the read, 0.98 us on:
    # UP and SP are pulled from below and trip higher, SN and UN pushed from above and trip lower. Each trip
    # point holds 0.015 mV of bracket, and the lag leaves up to 0.018 mV of the rest search's own steps.
    errors = {"up": 0.21, "sp": -0.44, "sn": 0.63, "un": -0.08}
    figures, log = run_search(tmp_path, trips_for(errors), LAGGING.read_text(), cases=3)
    assert figures["loop_shift_mv"] == pytest.approx([0.119, 0.119, -0.119, -0.119], abs=0.0452), log
    assert figures["loop_error_mv"] == pytest.approx(
        [errors["up"] + 0.119, errors["sp"] + 0.119, errors["sn"] - 0.119, errors["un"] - 0.119], abs=0.0602), log

    # The 420 mV step is 2.98 us old at the read and leaves 0.0001 mV.
    assert all(abs(shift) < 0.0302 for shift in figures["stimulation_shift_mv"]), log


def test_step_search_that_never_trips(tmp_path):
    # A comparator stuck high trips at rest for no level, so none of its cases prints a figure.
    circuit = re.sub(r"(?m)^bsp .*$", "bsp sp 0 v = vddl", IDEAL.read_text())
    figures, log = run_search(tmp_path, trips_for({"up": 0.0, "sp": 0.0, "sn": 0.0, "un": 0.0}), circuit, cases=3)
    assert "comparator 1 did not trip within 2.5 mV" in log
    assert len(figures["loop_error_mv"]) == 3
    assert len(figures["stimulation_error_mv"]) == 3
