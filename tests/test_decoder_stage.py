"""Tests of the decoder's select gates and their input levels"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path[:0] = [str(ROOT / "tools")]

import decoder_stage  # noqa: E402
from decode import decode  # noqa: E402
from decoder_stage import Expression, StageError  # noqa: E402
from stimulus import through_stage  # noqa: E402

CASES = ROOT / "tests" / "cases"


# Cell functions

@pytest.mark.parametrize("text, levels, value", [
    ("(!A&!B&!C)", {"A": 0, "B": 0, "C": 0}, 1),
    ("(!A&!B&!C)", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A1&A2) | (B1)", {"A1": 1, "A2": 0, "B1": 0}, 0),
    ("(A1&A2) | (B1)", {"A1": 0, "A2": 0, "B1": 1}, 1),
    ("!A&B|C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!A&B|C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("(A B)'", {"A": 1, "B": 1}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_liberty_functions_give_their_truth_table(text, levels, value):
    assert Expression(text)(levels) == value


@pytest.mark.parametrize("text", ["(A&B", "A&#B", "A&"])
def test_garbled_function_fails(text):
    with pytest.raises(StageError):
        Expression(text)({"A": 1, "B": 1})


def test_function_of_a_pin_with_no_level_fails():
    with pytest.raises(StageError, match="needs B"):
        Expression("A&B")({"A": 1})


# Known netlist

def test_known_netlist_latches_the_code_and_decodes_it():
    decoder = decoder_stage.Decoder(CASES / "stage_known.spice")
    assert decoder.selects == ["sel_a0", "sel_a_n0"]
    levels = decoder.levels(0b011, 0)
    assert levels["code_q0"] == 1 and levels["sel_a_n0"] == 0 and levels["sel_a0"] == 1 and levels["spare"] == 0
    levels = decoder.levels(0b010, 0)
    assert levels["code_q0"] == 0 and levels["sel_a_n0"] == 1 and levels["sel_a0"] == 0


def test_known_stage_copies_the_drivers_and_loads_the_selects():
    stage = decoder_stage.Stage(CASES / "stage_known.spice")
    lines = stage.text.splitlines()
    assert stage.inputs == ["code1", "code2", "code_q0"]
    assert "X_2_ level_code_q0 level_code1 vss vss vdd vdd sel_a_n0 sky130_fd_sc_hd__nand2_1" in lines
    assert "X_3_ sel_a_n0 vss vss vdd vdd sel_a0 sky130_fd_sc_hd__clkinv_1" in lines
    assert "X_4_ sel_a0 level_code2 vss vss vdd vdd load_spare sky130_fd_sc_hd__nor2_1" in lines
    assert not any(line.startswith("X_1_") for line in lines)
    assert stage.levels(0b111, 0) == {"level_code1": 1, "level_code2": 1, "level_code_q0": 1}
    assert stage.instance().split()[-1] == "decoder_stage"


@pytest.mark.parametrize("old, new, message", [
    ("X_3_", "*X_3_", "no driver for the selects sel_a0"),
    ("nor2_1", "nor9_1", "no Liberty cell sky130_fd_sc_hd__nor9_1"),
    (".ends known", "", "no .ends"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "broken.spice"
    path.write_text((CASES / "stage_known.spice").read_text().replace(old, new))
    with pytest.raises(StageError, match=message):
        decoder_stage.Decoder(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StageError, match="can't read"):
        decoder_stage.Decoder(tmp_path / "none.spice")


def test_code_out_of_range_fails():
    with pytest.raises(StageError, match="no code 256"):
        decoder_stage.Decoder(CASES / "stage_known.spice").levels(256, 0)


# The decoder's own netlist

def test_decoder_netlist_decodes_every_code_as_the_benches_do():
    decoder = decoder_stage.Decoder()
    for wide in (0, 1):
        for code in range(256):
            levels = decoder.levels(code, wide)
            assert {line: levels[line] for line in decode(code, wide)} == decode(code, wide), (code, wide)


def test_decoder_stage_drives_every_select_from_its_own_gate():
    stage = decoder_stage.Stage()
    driven = {line.split()[-2] for line in stage.text.splitlines() if line.startswith("X")}
    assert set(stage.decoder.selects) <= driven and len(stage.decoder.selects) == 34
    assert not any(name.startswith("level_sel") for name in stage.inputs)


def test_staged_levels_must_match_their_code():
    levels, instance = through_stage([decode(16, 0)], [(16, 0)])
    assert "sel_a1" not in levels[0] and "pair_a0" in levels[0] and instance.startswith("Xstage")
    with pytest.raises(StageError, match="code 32"):
        through_stage([decode(16, 0)], [(32, 0)])
