"""Committed circuit files against their generator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("name", ["psinv", "line", "tapsel", "mux", "chain"])
def test_coarse_path_file_is_the_generator_output(tmp_path, name):
    subprocess.run([sys.executable, ROOT / "tools" / "coarse_netlist.py", tmp_path], check=True, capture_output=True)
    assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "circuit" / f"{name}.spice").read_text()
