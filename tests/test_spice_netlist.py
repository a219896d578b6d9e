# Tests of the kit-cell SPICE writer

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "spice_netlist.py"


def run(verilog, top):
    print(f"converting {Path(verilog).name}, top {top}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(verilog), top],
                            capture_output=True, text=True, env=os.environ.copy())
    print(result.stderr.strip())
    return result


def subckt_line(spice):
    return spice.replace("\n+ ", " ").splitlines()[1]


def test_kit_pin_order():
    result = run(CASES / "netlist_known.v", "known")
    assert result.returncode == 0
    assert result.stdout == (CASES / "netlist_known.spice").read_text()


def test_constants_go_to_rails():
    result = run(CASES / "netlist_constants.v", "constants")
    assert result.returncode == 0
    cells = [line for line in result.stdout.splitlines() if line.startswith("X")]
    assert cells == [
        "X_0_ a vdd vss vss vdd vdd y sky130_fd_sc_hd__nand2_1",
        "X_1_ vdd vss vss vss vdd vdd z sky130_fd_sc_hd__nor2_1",
    ]


def test_bus_is_bit_blasted_lowest_first():
    result = run(CASES / "netlist_bus.v", "bus")
    assert result.returncode == 0
    assert subckt_line(result.stdout) == ".subckt bus d0 d1 d2 d3 q0 q1 q2 q3 vdd vss"
    cells = [line for line in result.stdout.splitlines() if line.startswith("X")]
    assert cells == [
        "X_0_ d0 vss vss vdd vdd q0 sky130_fd_sc_hd__inv_1",
        "X_1_ d1 vss vss vdd vdd q2 sky130_fd_sc_hd__inv_1",
        "X_2_ d2 vss vss vdd vdd q1 sky130_fd_sc_hd__inv_1",
        "X_3_ d3 vss vss vdd vdd q3 sky130_fd_sc_hd__inv_1",
    ]


@pytest.mark.parametrize("case, top, message", [
    ("netlist_missing.v", "missing", "can't read"),
    ("netlist_garbled.v", "garbled", "can't parse"),
    ("netlist_unknown_cell.v", "unknown_cell", "unknown cell sky130_fd_sc_hd__inv_7"),
    ("netlist_bad_pin.v", "bad_pin", "pin IN can't be mapped"),
    ("netlist_port_join.v", "port_join", "assign joins ports y and z"),
    ("netlist_open_pin.v", "open_pin", "pin B is not connected"),
    ("netlist_known.v", "absent", "no module absent"),
])
def test_bad_input_fails(case, top, message):
    result = run(CASES / case, top)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
