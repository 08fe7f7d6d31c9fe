"""Datasheet plot inputs"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402


def test_columns_pair_each_value_with_time():
    time, first, second = datasheet_plots.read_columns(CASES / "wave_two_columns.txt", 2)
    assert time == [0.0, 1e-6, 2e-6]
    assert first == [1e-3, 1.5e-3, 2.5e-3]
    assert second == [2e-3, -2e-3, 4e-3]


@pytest.mark.parametrize("name", ["wave_short_line.txt", "wave_time_falls.txt", "wave_nan.txt",
                                  "no_such_wave.txt"])
def test_bad_waves_fail(name):
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_columns(CASES / name, 2)


def test_wave_with_other_column_count_fails():
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_columns(CASES / "wave_two_columns.txt", 1)


def test_trip_points_add_error_to_nominal_by_corner():
    points = datasheet_plots.trip_points(CASES / "quantizer_runs")
    assert sorted(points) == ["ff_hot", "tt"]
    assert points["tt"]["up"] == [8.5, 7.5]
    assert points["tt"]["sn"] == [-1.75, -3.25]
    assert points["ff_hot"]["up"] == [6.75]
    assert points["ff_hot"]["un"] == [-9.0]


@pytest.mark.parametrize("name", ["quantizer_short", "quantizer_garbled", "no_such_runs"])
def test_bad_quantizer_runs_fail(name):
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.trip_points(CASES / name)


def test_folder_without_samples_fails():
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.trip_points(CASES / "quantizer_runs" / "tt_sample_1")


def test_bursts_read_in_order_for_each_injected_error():
    records = datasheet_plots.read_bursts(CASES / "bursts_two.txt")
    assert records[0.04] == [(1, 192, -4), (2, 0, -4)]
    assert records[-0.04] == [(1, -180, 4), (2, -4, 4)]


@pytest.mark.parametrize("name", ["bursts_garbled.txt", "bursts_empty.txt", "no_such_bursts.txt"])
def test_bad_bursts_fail(name):
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_bursts(CASES / name)


def test_sweep_keeps_only_its_window():
    time = [index * 1e-6 for index in range(400)]
    volts = [0.9 + index * 1e-3 for index in range(400)]
    amperes = [index * 1e-6 for index in range(400)]
    selected_volts, selected_amperes = datasheet_plots.sweep((time, volts, amperes), (154.0, 184.0))
    assert selected_amperes[0] == pytest.approx(154e-6)
    assert selected_amperes[-1] == pytest.approx(184e-6)
    assert len(selected_volts) == 31


def test_sweep_outside_the_record_fails():
    time = [index * 1e-6 for index in range(100)]
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.sweep((time, time, time), (154.0, 184.0))
