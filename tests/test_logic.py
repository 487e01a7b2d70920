# Loop logic in Icarus, d_cosim and kit cells

import subprocess
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "logic" / "run_logic.py"


@pytest.mark.parametrize("group", ["rtl", "cosim", "gates"])
def test_logic_group(group):
    print(f"running the {group} logic tests")
    result = subprocess.run([sys.executable, str(RUNNER), "--only", group],
                            capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"{group} logic tests failed:\n{result.stdout[-3000:]}"
    assert "0 failed" in result.stdout
