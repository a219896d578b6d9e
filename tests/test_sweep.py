"""Tests of the code sweep command"""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).parents[1] / "tools")]

import sweep  # noqa: E402


def test_levels_leave_out_the_cells_that_the_netlist_holds():
    netlist = ".subckt chain in out vdd vss\n.ends chain\n.subckt PICELL in en en_n sum vdd vss\n.ends picell\n"
    kept = sweep.defined(sweep.levels(netlist))
    assert {"line", "interp", "sumskew_core", "sumskew_analog"} <= kept
    assert "chain" not in kept and "picell" not in kept


def test_every_part_deck_names_its_header_netlist_and_inputs(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt chain in out vdd vss\n.ends chain\n")
    sweep.write_part(tmp_path / "part2", "codes_wide", 2, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = (tmp_path / "part2" / "run.sp").read_text()
    assert deck.startswith("* codes_wide part 2\n")
    assert f".include {tmp_path / 'header.spice'}" in deck and f".include {tmp_path / 'cells.spice'}" in deck
    assert "$ROOT" not in deck
    assert "sumskew_analog" in sweep.defined((tmp_path / "part2" / "levels.spice").read_text())
    inputs = (tmp_path / "part2" / "stimulus.spice").read_text()
    assert "Vwide wide_source 0 pwl(0.0000n {1*vdd})" in inputs


def test_every_part_takes_its_mux_selects_from_the_decoder_select_gates(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt chain in out vdd vss\n.ends chain\n")
    sweep.write_part(tmp_path / "part1", "codes_fine", 1, tmp_path / "header.spice", tmp_path / "cells.spice")
    inputs = (tmp_path / "part1" / "stimulus.spice").read_text()
    assert "decoder_stage" in sweep.defined((tmp_path / "part1" / "levels.spice").read_text())
    assert "\nXstage " in inputs and "Vsel_" not in inputs and "Vlevel_" in inputs


def test_sweep_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="run under signoff"):
        sweep.main(["codes_fine"])


def test_unknown_sweep_fails():
    with pytest.raises(SystemExit, match="usage"):
        sweep.main(["codes_middle"])


def test_a_part_whose_deck_fails_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    part = tmp_path / "part0"
    part.mkdir()
    (part / "run.sp").write_text("* broken part\nXmissing a b no_such_cell\n.tran 1n 10n\n.end\n")
    failures = []
    sweep.run_part(part, 1, failures)
    assert len(failures) == 1 and failures[0].startswith("part0:")
