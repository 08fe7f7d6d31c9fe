# IDAC linearity script under pytest

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "idac_inl.py"

sys.path.insert(0, str(ROOT / "scripts"))
import idac_inl  # noqa: E402


def run_script(case):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return result, figures


def steps(weights, msb_alone=None):
    """Currents at codes 0, 1, 3, 7 ... 255 and 128 for the given bit currents, LSB first."""
    currents = {"c0": 0.0, "max": 1.0, "min": 1.0, "c128": weights[7] if msb_alone is None else msb_alone}
    total = 0.0
    for bit, weight in enumerate(weights):
        total += weight
        currents[f"c{2 ** (bit + 1) - 1}"] = total
    return currents


IDEAL = [4e-6 * 2 ** bit for bit in range(8)]


# known answers
def test_ideal_bits_have_no_inl():
    assert abs(idac_inl.endpoint_inl(steps(IDEAL))) < 1e-9


def test_doubled_lsb_reads_plus_0_99():
    weights = [8e-6] + IDEAL[1:]
    assert idac_inl.endpoint_inl(steps(weights)) == pytest.approx(1 - 1 / 128, abs=1e-9)


def test_halved_lsb_reads_minus_0_50():
    weights = [2e-6] + IDEAL[1:]
    assert idac_inl.endpoint_inl(steps(weights)) == pytest.approx(2 * 255 / 1018 - 1, abs=1e-9)


def test_msb_one_percent_high_reads_at_code_127():
    weights = IDEAL[:7] + [IDEAL[7] * 1.01]
    expected = 508e-6 * 255 / (508e-6 + 512e-6 * 1.01) - 127
    assert expected == pytest.approx(-0.6343, abs=1e-4)
    assert idac_inl.endpoint_inl(steps(weights)) == pytest.approx(expected, abs=1e-9)


def test_worst_code_between_simulated_codes():
    # Alternate bits 1 and 2 uA off make code 85 (0101 0101) worst, at +5 uA or 1.25 LSB,
    # while no simulated code (1, 3, 7 ... 255) reads beyond 0.5 LSB.
    errors = [1e-6, -1e-6, 1e-6, -1e-6, 1e-6, -1e-6, 2e-6, -2e-6]
    weights = [ideal + error for ideal, error in zip(IDEAL, errors)]
    assert idac_inl.endpoint_inl(steps(weights)) == pytest.approx(1.25, abs=1e-9)


def test_msb_alone_enters_the_inl():
    currents = steps(IDEAL, msb_alone=512e-6 + 6e-6)
    assert idac_inl.endpoint_inl(currents) == pytest.approx(1.5, abs=1e-9)
    assert idac_inl.superposition_lsb(currents) == pytest.approx(1.5, abs=1e-9)


def test_msb_alone_low_reads_negative():
    currents = steps(IDEAL, msb_alone=512e-6 - 2e-6)
    assert idac_inl.endpoint_inl(currents) == pytest.approx(-0.5, abs=1e-9)
    assert idac_inl.superposition_lsb(currents) == pytest.approx(-0.5, abs=1e-9)


def test_compliance_known_answer():
    assert idac_inl.compliance_pct(1.0e-3, 1.01e-3, 0.98e-3) == pytest.approx(2.0)


def test_gain_ratio_sign():
    assert idac_inl.gain_ratio_pct(1.02e-3, 1.00e-3) == pytest.approx(2.0)
    assert idac_inl.gain_ratio_pct(1.00e-3, 1.02e-3) == pytest.approx(-100 * 0.02 / 1.02)


# worst of unequal values, in both orders
@pytest.mark.parametrize("values, worst", [
    ([0.2, -0.7, 0.5], -0.7),
    ([0.5, -0.7, 0.2], -0.7),
    ([-0.2, 0.7, -0.5], 0.7),
    ([-0.5, 0.7, -0.2], 0.7),
    ([0.5, -0.5], 0.5),
    ([-0.5, 0.5], -0.5),
])
def test_signed_worst_keeps_sign(values, worst):
    assert idac_inl.signed_worst(values) == worst


@pytest.mark.parametrize("highest, lowest", [(1.01e-3, 0.97e-3), (1.03e-3, 0.99e-3)])
def test_compliance_takes_larger_side(highest, lowest):
    assert idac_inl.compliance_pct(1.0e-3, highest, lowest) == pytest.approx(3.0)


# whole script on written cases
def test_script_on_ideal_case():
    result, figures = run_script("idac_currents_ideal.txt")
    assert result.returncode == 0, result.stderr
    assert [abs(value) for value in figures["inl_lsb"]] == pytest.approx([0, 0], abs=1e-9)
    assert figures["compliance_pct"] == pytest.approx([3.0, 3.0])
    assert figures["full_scale_ma"] == pytest.approx([1.02, 1.02])
    assert figures["gain_ratio_pct"] == pytest.approx([0.0], abs=1e-9)
    assert figures["superposition_lsb"] == pytest.approx([0, 0], abs=1e-9)


def test_script_on_lsb_errors_case():
    result, figures = run_script("idac_currents_lsb_errors.txt")
    assert result.returncode == 0, result.stderr
    assert figures["inl_lsb"] == pytest.approx([0.992188, -0.499018], abs=1e-6)
    assert figures["compliance_pct"] == pytest.approx([1.0, 2.0])
    assert figures["gain_ratio_pct"] == pytest.approx([100 * (1018 / 1024 - 1)], abs=1e-5)


# missing or garbled input must fail
@pytest.mark.parametrize("case", [
    "idac_currents_absent.txt",
    "idac_currents_empty.txt",
    "idac_currents_missing.txt",
    "idac_currents_truncated.txt",
    "idac_currents_garbled.txt",
    "idac_currents_nan.txt",
    "idac_currents_infinite.txt",
    "idac_currents_duplicate.txt",
    "idac_currents_unknown.txt",
    "idac_currents_falling.txt",
])
def test_script_rejects_bad_input(case):
    result, figures = run_script(case)
    assert result.returncode != 0
    assert not figures
    assert "idac_inl:" in result.stderr

