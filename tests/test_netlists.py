"""Typed-out netlists match their generators"""

import subprocess
import sys
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"


@pytest.mark.parametrize("cell", ["heila_gm", "heila_dac"])
def test_generated_netlist_is_current(cell, tmp_path):
    print(f"typing out {cell}")
    subprocess.run([sys.executable, str(SPICE / f"gen_{cell}.py"), str(tmp_path)], check=True)
    assert (tmp_path / f"{cell}.spice").read_text() == (SPICE / f"{cell}.spice").read_text()
