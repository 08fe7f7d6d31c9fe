# Controller cases under pytest

import sys
import tempfile
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "ctrl"))
import run_ctrl  # noqa: E402


@pytest.mark.parametrize("case", run_ctrl.case_files(), ids=lambda path: path.stem)
def test_ctrl_case(case):
    with tempfile.TemporaryDirectory(prefix="ms_ctrl_") as workdir:
        passed, failures, lines = run_ctrl.run_case(case, workdir)
    assert passed, f"{failures} failed checks\n" + "\n".join(lines)
