# Controller cases with the kit's own view of the strobe clock gate

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "ctrl"))
import run_ctrl  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CASES = ["ctrl_proof_pulse", "ctrl_reset", "ctrl_reset_mid_pulse", "ctrl_contradiction", "ctrl_cosim_map"]


@pytest.fixture(scope="module")
def kit_gate(tmp_path_factory):
    """Copy sg13g2_lgcp_1 out of the kit's cell file, which Icarus can't compile as a whole."""
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    found = re.search(r"^module sg13g2_lgcp_1 .*?^endmodule", text, re.S | re.M)
    assert found, "the kit's cell file has no sg13g2_lgcp_1"
    path = tmp_path_factory.mktemp("kit") / "sg13g2_lgcp_1.v"
    path.write_text("`timescale 1ns/10ps\n" + found.group(0) + "\n")
    return path


@pytest.mark.parametrize("name", CASES)
def test_case_with_kit_gate(name, kit_gate, tmp_path):
    # Compile as the flow reads the RTL, so that the kit's view replaces the simulation stand-in
    binary = tmp_path / (name + ".vvp")
    sources = [*map(str, run_ctrl.SOURCES), str(run_ctrl.CASES / (name + ".sv")), str(kit_gate),
               str(KIT_VERILOG / "sg13g2_udp.v")]
    compiled = subprocess.run(["iverilog", "-g2012", "-DSYNTHESIS", "-o", str(binary), "-s", "ctrl_case", *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    lines = ran.stdout.splitlines()
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "failures = 0" in lines and any(line.startswith(f"PASS {name} (") for line in lines), ran.stdout
