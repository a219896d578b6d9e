"""Bench decks against their input sequences"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from sequences import PERIOD, REF_START, sequence  # noqa: E402

UNITS = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def stop_time(deck):
    """The stop time of the last transient in a deck, in seconds."""
    found = re.findall(r"^\.?tran\s+\S+\s+(\d+(?:\.\d+)?)([npu])\s*$", deck.read_text(), re.M)
    if not found:
        raise AssertionError(f"{deck.name} has no transient with a plain stop time")
    value, unit = found[-1] if deck.name != "function.sp" else found[0]
    return float(value) * UNITS[unit]


@pytest.mark.parametrize("name", ["function", "duty", "supply_step", "power", "interp", "tap_inl", "core_path", "history"])
def test_deck_runs_every_period_of_its_sequence(name):
    periods = 1 + len(sequence(name))
    stop = stop_time(ROOT / "benches" / f"{name}.sp")
    print(f"{name}: {periods} periods, stop at {stop * 1e9:.0f} ns")
    assert stop >= REF_START + periods * PERIOD


def test_a_deck_without_a_transient_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(AssertionError, match="no transient"):
        stop_time(deck)


def test_a_short_deck_is_seen(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("* short\n.control\ntran 50p 100n\n.endc\n")
    assert stop_time(deck) == pytest.approx(100e-9)
    assert stop_time(deck) < REF_START + (1 + len(sequence("function"))) * PERIOD
