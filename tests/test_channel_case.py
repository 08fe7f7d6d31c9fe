# Fixed-draw channel case script under pytest

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import channel_case  # noqa: E402
import model_blocks  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* ff_hot
.lib {MODELS}/cornerMOSlv.lib mos_ff
.lib {MODELS}/cornerMOShv.lib mos_ff
.lib {MODELS}/cornerRES.lib res_bcs
.lib {MODELS}/cornerCAP.lib cap_bcs
.lib {MODELS}/cornerHBT.lib hbt_bcs
.lib {MODELS}/cornerDIO.lib dio_ff
.option seed=1 reltol=1e-4 method=gear
.temp 85
"""
LOG = """start_mv = -9.2797
pull_clocks = 0.00056146
push_clocks = 43.999
fault_v = 0
residual_mv = 2.2082
"""


# known answers
def test_sections_take_their_mismatch_variants():
    text = channel_case.mismatch_header(HEADER, 7)
    assert f".lib {MODELS}/cornerMOShv.lib mos_ff_mismatch" in text
    assert f".lib {MODELS}/cornerRES.lib res_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_ff\n" in text
    assert text.count("_mismatch") == 5


def test_seed_replaced_and_other_options_kept():
    text = channel_case.mismatch_header(HEADER, 7)
    assert ".option seed=7 reltol=1e-4 method=gear" in text
    assert "seed=1" not in text


def test_seed_added_where_none_is_set():
    text = channel_case.mismatch_header(HEADER.replace("seed=1 ", ""), 7)
    assert text.rstrip().endswith(".option seed=7")


def test_header_already_mismatched_stays_single():
    text = channel_case.mismatch_header(HEADER.replace("mos_ff\n", "mos_ff_mismatch\n"), 7)
    assert "mismatch_mismatch" not in text
    assert text.count("mos_ff_mismatch") == 2


def test_figures_read_with_signs():
    found = channel_case.figures(LOG, "run.log")
    assert found["start_mv"] == pytest.approx(-9.2797)
    assert found["push_clocks"] == pytest.approx(43.999)
    assert found["residual_mv"] == pytest.approx(2.2082)


# missing or garbled inputs fail
def test_header_without_mos_section_fails():
    with pytest.raises(model_blocks.RunError, match="mos"):
        channel_case.mismatch_header(HEADER.replace("mos_ff", "typical"), 7)


def test_header_with_two_seeds_fails():
    with pytest.raises(model_blocks.RunError, match="seed"):
        channel_case.mismatch_header(HEADER + ".options seed=3\n", 7)


def test_missing_figure_fails():
    with pytest.raises(model_blocks.RunError, match="residual_mv"):
        channel_case.figures(LOG.replace("residual_mv = 2.2082\n", ""), "run.log")


def test_figure_printed_twice_fails():
    with pytest.raises(model_blocks.RunError, match="push_clocks"):
        channel_case.figures(LOG + "push_clocks = 12\n", "run.log")


def test_garbled_figure_fails():
    with pytest.raises(model_blocks.RunError, match="start_mv"):
        channel_case.figures(LOG.replace("-9.2797", "-9.27.97"), "run.log")
