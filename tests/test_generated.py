"""Committed circuit files against their generator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("name", ["circuit/psinv", "circuit/line", "circuit/tapsel", "circuit/mux", "circuit/chain", "benches/line_piece"])
def test_coarse_path_file_is_the_generator_output(tmp_path, name):
    piece = tmp_path / "line_piece.spice"
    subprocess.run([sys.executable, ROOT / "tools" / "coarse_netlist.py", tmp_path, piece], check=True, capture_output=True)
    assert (tmp_path / f"{Path(name).name}.spice").read_text() == (ROOT / f"{name}.spice").read_text()
