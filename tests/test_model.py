# Channel model and its parameter script under pytest

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "model_params.py"

sys.path.insert(0, str(ROOT / "scripts"))
import model_blocks  # noqa: E402
import model_params  # noqa: E402


def sink_bit(bit):
    return (4 + 0.01 * bit) * 2 ** bit


def source_bit(bit):
    return (4 - 0.02 * bit) * 2 ** bit


@pytest.fixture(scope="module")
def known():
    return model_params.parameters(CASES / "model_idac_known.txt", CASES / "model_baldac_known.txt",
                                   CASES / "model_quantizer_known.log")


# known answers
@pytest.mark.parametrize("bit", range(8))
def test_bit_currents(known, bit):
    assert known[f"sink_bit{bit}_ua"] == pytest.approx(sink_bit(bit), rel=1e-7)
    assert known[f"source_bit{bit}_ua"] == pytest.approx(source_bit(bit), rel=1e-7)


def test_offsets_in_microamperes(known):
    assert known["sink_offset_ua"] == pytest.approx(0.001, rel=1e-6)
    assert known["source_offset_ua"] == pytest.approx(0.002, rel=1e-6)


def test_lost_time_keeps_its_sign(known):
    assert known["sink_lost_ns"] == pytest.approx(20.0, abs=0.01)
    assert known["source_lost_ns"] == pytest.approx(-30.0, abs=0.01)


def test_shifter_delay(known):
    assert known["shifter_ns"] == pytest.approx(1.5)


@pytest.mark.parametrize("code", [0, 7, 15])
def test_balancing_currents(known, code):
    assert known[f"push{code}_ua"] == pytest.approx((code + 1) * 1.01, rel=1e-6)
    assert known[f"pull{code}_ua"] == pytest.approx((code + 1) * 0.99, rel=1e-6)


def test_threshold_errors_keep_their_signs(known):
    assert known["error_up_mv"] == pytest.approx(0.12)
    assert known["error_sp_mv"] == pytest.approx(-0.05)
    assert known["error_sn_mv"] == pytest.approx(0.07)
    assert known["error_un_mv"] == pytest.approx(-0.2)


# bad inputs
@pytest.mark.parametrize("idac, baldac, quantizer", [
    ("model_idac_garbled.txt", "model_baldac_known.txt", "model_quantizer_known.log"),
    ("model_idac_missing.txt", "model_baldac_known.txt", "model_quantizer_known.log"),
    ("model_idac_swapped.txt", "model_baldac_known.txt", "model_quantizer_known.log"),
    ("model_idac_excess_charge.txt", "model_baldac_known.txt", "model_quantizer_known.log"),
    ("model_idac_known.txt", "model_baldac_garbled.txt", "model_quantizer_known.log"),
    ("model_idac_known.txt", "model_baldac_missing.txt", "model_quantizer_known.log"),
    ("model_idac_known.txt", "model_baldac_swapped.txt", "model_quantizer_known.log"),
    ("model_idac_known.txt", "model_baldac_known.txt", "model_quantizer_garbled.log"),
    ("model_idac_known.txt", "model_baldac_known.txt", "model_quantizer_missing.log"),
    ("model_idac_known.txt", "model_baldac_known.txt", "absent.log"),
])
def test_bad_input_fails(tmp_path, idac, baldac, quantizer):
    output = tmp_path / "params.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / idac), str(CASES / baldac), str(CASES / quantizer),
                             str(output)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "model_params:" in result.stderr
    assert not output.exists()


# the model on ideal parameters
def ideal_parameters(path, changes=None, drop=None):
    values = {f"sink_bit{bit}_ua": 4 * 2 ** bit for bit in range(8)}
    values |= {f"source_bit{bit}_ua": 4 * 2 ** bit for bit in range(8)}
    values |= {f"push{code}_ua": code + 1 for code in range(16)} | {f"pull{code}_ua": code + 1 for code in range(16)}
    values |= {f"error_{name}_mv": 0 for name in ("up", "sp", "sn", "un")}
    values |= {"shifter_ns": 2, "sink_lost_ns": 0, "source_lost_ns": 0, "sink_offset_ua": 0, "source_offset_ua": 0}
    values |= changes or {}
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items() if name != drop))
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model_blocks.compile_model(tmp_path_factory.mktemp("model") / "model.vvp")


def run(compiled, params, *arguments):
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={params}", *arguments], capture_output=True, text=True)
    return done.returncode, done.stdout


def test_proof_pulse_on_ideal_parameters(compiled, tmp_path):
    code, text = run(compiled, ideal_parameters(tmp_path / "p.txt"), "+scenario=proof", "+cath=100", "+anod=105", "+verbose")
    assert code == 0
    assert "anodic minus cathodic 5.0000 LSB" in text
    assert "start_mv = 10.000000" in text
    # two 8-clock bursts above 8 mV, then eight 4-clock steps of 0.64 mV
    assert "pull_mv = -7.680000" in text
    assert "residual_mv = 2.320000" in text


def test_injected_error_scales_the_source(compiled, tmp_path):
    code, text = run(compiled, ideal_parameters(tmp_path / "p.txt"), "+scenario=proof", "+cath=100", "+anod=105",
                     "+anod_error=-0.04", "+verbose")
    assert code == 0
    assert "anodic minus cathodic 0.8000 LSB" in text


def test_threshold_error_moves_the_safe_edge(compiled, tmp_path):
    params = ideal_parameters(tmp_path / "p.txt", {"error_sp_mv": 0.5})
    code, text = run(compiled, params, "+scenario=proof", "+cath=100", "+anod=105")
    assert "residual_mv = 2.960000" in text


def test_push_recovers_a_negative_start(compiled, tmp_path):
    code, text = run(compiled, ideal_parameters(tmp_path / "p.txt"), "+scenario=recovery", "+v_start=-0.004")
    assert code == 0
    assert "start_mv = -4.000000" in text
    assert "push_mv = 1.920000" in text
    assert "residual_mv = -2.080000" in text


@pytest.mark.parametrize("injected, trim", [("0.04", "-4"), ("-0.04", "4")])
def test_calibration_trims_the_anodic_code(compiled, tmp_path, injected, trim):
    code, text = run(compiled, ideal_parameters(tmp_path / "p.txt"), "+scenario=calibration", f"+anod_error={injected}")
    assert code == 0
    assert f"trim = {trim}" in text
    assert "trim_error_lsb = -0.160000" in text


@pytest.mark.parametrize("changes, drop", [({"push3_ua": "4.0x"}, None), ({"pull3_ua": "abc"}, None),
                                           ({"pull4_ua": "nan"}, None), (None, "error_un_mv"), ({"extra_ua": 1}, None)])
def test_bad_parameter_file_stops_the_model(compiled, tmp_path, changes, drop):
    code, text = run(compiled, ideal_parameters(tmp_path / "p.txt", changes, drop), "+scenario=proof")
    assert code != 0
    assert "ms_channel_model:" in text


def test_absent_parameter_file_stops_the_model(compiled, tmp_path):
    code, text = run(compiled, tmp_path / "absent.txt", "+scenario=proof")
    assert code != 0
    assert "cannot open" in text


# long records
RECORDS = ROOT / "scripts" / "model_records.py"


def record(kind, params, folder):
    return subprocess.run([sys.executable, str(RECORDS), kind, str(params), str(folder)], capture_output=True, text=True)


def test_linearity_of_a_doubled_bit(tmp_path):
    params = ideal_parameters(tmp_path / "p.txt", {"source_bit3_ua": 64})
    done = record("linearity", params, tmp_path)
    assert done.returncode == 0
    assert "sink endpoint INL worst +0.000 LSB, DNL worst +0.000 LSB" in done.stdout.replace("-0.000", "+0.000")
    rows = (tmp_path / "linearity.csv").read_text().splitlines()
    code8 = rows[1 + 8].split(",")
    # 36 uA across the 7/8 step against an endpoint LSB of 1052 uA / 255
    assert float(code8[6]) == pytest.approx(36 / (1052 / 255) - 1, abs=1e-4)
    assert float(code8[5]) == pytest.approx(0.0, abs=1e-9)


def test_residual_record_on_ideal_parameters(tmp_path):
    done = record("residual", ideal_parameters(tmp_path / "p.txt"), tmp_path)
    assert done.returncode == 0
    assert "53 of 61 starts end within 5 mV" in done.stdout
    rows = (tmp_path / "residual_start.csv").read_text().splitlines()
    assert rows[1 + 40] == "10,2.32,-7.68,0,0"


def test_record_without_parameters_fails(tmp_path):
    done = record("linearity", tmp_path / "absent.txt", tmp_path)
    assert done.returncode == 1
    assert "no parameter file" in done.stderr


# ports connected by name
PORTS = (".subckt ms_baldac ELEC IN_BAL IP_BAL B_3_H B_2_H B_1_H B_0_H B_3_HB B_2_HB B_1_HB B_0_HB PUSH_H PUSH_HB\n"
         "+ PULL_H PULL_HB VDDH VSS\n.ends\n")
INSTANCE = ["xdut ms_baldac ELEC=elec IN_BAL=in_bal IP_BAL=ip_bal B_0_H=b0 B_1_H=b1 B_2_H=b2 B_3_H=b3",
            "+ B_0_HB=b0b B_1_HB=b1b B_2_HB=b2b B_3_HB=b3b PUSH_H=push PUSH_HB=pushb PULL_H=pull PULL_HB=pullb",
            "+ VDDH=vddh VSS=0"]


def test_ports_in_the_netlist_order():
    assert model_blocks.connect_by_name(INSTANCE, PORTS) == [
        "xdut elec in_bal ip_bal b3 b2 b1 b0 b3b b2b b1b b0b push pushb pull pullb vddh 0 ms_baldac"]


def test_ports_match_without_case():
    lower = [line.replace("B_0_H=", "b_0_h=") for line in INSTANCE]
    assert model_blocks.connect_by_name(lower, PORTS) == model_blocks.connect_by_name(INSTANCE, PORTS)


def test_unconnected_port_fails():
    with pytest.raises(model_blocks.RunError, match="PULL_HB"):
        model_blocks.connect_by_name([INSTANCE[0], INSTANCE[1].replace(" PULL_HB=pullb", ""), INSTANCE[2]], PORTS)


def test_port_of_another_name_fails():
    with pytest.raises(model_blocks.RunError, match="B0"):
        model_blocks.connect_by_name([INSTANCE[0].replace("B_0_H=", "B0="), *INSTANCE[1:]], PORTS)


def test_plain_instances_pass_unchanged():
    lines = ["xbuf x a vddl 0 sg13g2_buf_1", "rload a 0 1k"]
    assert model_blocks.connect_by_name(lines, PORTS) == lines


# command benches outside signoff
@pytest.mark.parametrize("script", ["model_calibration.py", "model_agreement.py"])
def test_command_without_signoff_fails(script, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
