"""Tests of the decoder reference"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))

from decode import decode, tap  # noqa: E402


def chosen(levels, stem, count):
    return [k for k in range(count) if levels[f"{stem}{k}"]]


@pytest.mark.parametrize("code, even, odd", [(0, 0, 0), (16, 1, 0), (32, 1, 1), (48, 2, 1), (255, 8, 7)])
def test_even_tap_on_a_and_odd_tap_on_b(code, even, odd):
    levels = decode(code, 0)
    assert chosen(levels, "sel_a", 9) == [even]
    assert chosen(levels, "sel_b", 8) == [odd]


def test_late_pairs_follow_the_fine_code_and_the_interval_parity():
    even_interval = decode(0x23, 0)
    assert chosen(even_interval, "pair_a", 16) == list(range(3, 16))
    odd_interval = decode(0x33, 0)
    assert chosen(odd_interval, "pair_a", 16) == [0, 1, 2]


def test_complements_and_range():
    levels = decode(200, 1)
    assert levels["wide"] == 1 and levels["wide_n"] == 0
    assert all(levels[f"sel_a{m}"] + levels[f"sel_a_n{m}"] == 1 for m in range(9))
    assert all(levels[f"pair_a{j}"] + levels[f"pair_a_n{j}"] == 1 for j in range(16))


def test_last_tap_takes_every_pair_on_a():
    levels = tap(16)
    assert chosen(levels, "sel_a", 9) == [8]
    assert chosen(levels, "pair_a", 16) == list(range(16))


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        decode(256, 0)
