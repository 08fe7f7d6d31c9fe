"""Electrical characteristics table"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402


def build():
    rows = datasheet_table.read_rows([CASES / "table_rows.toml"])
    values = datasheet_table.read_values(CASES / "table_values.csv")
    status = datasheet_table.read_status(CASES / "table_status.md")
    return datasheet_table.table(rows, values, "signoff run signoff/maystim.toml", status).splitlines()


def line_of(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_min_typ_max_over_corners_and_samples():
    cells = line_of(build(), "idac_inl")
    assert cells[2:7] == ["-1.5 to 1.5", "-0.9", "0.1", "0.7", "LSB"]


def test_typ_is_the_tt_value_whatever_the_order():
    cells = line_of(build(), "residual_typical")
    assert cells[2:7] == ["at most 5", "1.5", "1.5", "3", "mV"]
    assert cells[7] == "tt"


def test_row_without_tt_has_no_typ_and_names_its_source():
    cells = line_of(build(), "threshold_error_drawn")
    assert cells[3:6] == ["-0.1", "", "-0.1"]
    assert cells[8] == "extracted"


def test_unmeasured_row_says_so():
    cells = line_of(build(), "flow_setup")
    assert cells[2] == "at least 0"
    assert cells[8] == "not measured"


@pytest.mark.parametrize("name", ["table_garbled.csv", "table_no_columns.csv", "no_such_values.csv"])
def test_bad_values_fail(name):
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.read_values(CASES / name)


def test_missing_rows_file_fails():
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.read_rows([CASES / "no_such_rows.toml"])


def test_command_bench_names_its_own_source():
    cells = line_of(build(), "trim_after_calibration")
    assert cells[8] == "model, parameters from schematic block runs"
    assert line_of(build(), "idac_inl")[8] == "schematic"


def test_status_comes_from_the_table_by_characteristic():
    assert line_of(build(), "residual_typical")[9] == "met on the schematic"
    assert line_of(build(), "flow_setup")[9] == "not in the run"


@pytest.mark.parametrize("name", ["table_status_short.md", "table_values.csv", "no_such_table.md"])
def test_bad_tables_fail(name):
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.read_status(CASES / name)
