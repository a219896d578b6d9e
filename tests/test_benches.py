"""Bench decks against their input sequences"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import stimulus  # noqa: E402
from sequences import CODE_CHANGE, PERIOD, REF_START, WARMUP, sequence  # noqa: E402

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



def test_power_stimulus_changes_range_into_the_wide_codes_and_back_in_the_last_period():
    line = next(line for line in stimulus.sources("power").splitlines() if line.startswith("Vrange "))
    points = [(float(time) * 1e-9, level) for time, level in re.findall(r"(\d+\.\d+)n \{(\d)\*vdd\}", line)]
    changes = [(time, level) for (time, level), (_, before) in zip(points[1:], points) if level != before]
    print(f"power: range changes at {', '.join(f'{time * 1e9:.1f} ns to {level}' for time, level in changes)}")
    first_wide, last = 1 + WARMUP + 16, len(sequence("power"))
    assert [level for _, level in changes] == ["1", "0"]
    assert changes[0][0] == pytest.approx(REF_START + (first_wide - 1) * PERIOD + CODE_CHANGE + stimulus.EDGE)
    assert changes[1][0] == pytest.approx(REF_START + last * PERIOD + CODE_CHANGE + stimulus.EDGE)


def test_power_stimulus_counts_only_the_periods_that_run():
    header = stimulus.sources("power").splitlines()[1]
    assert f"periods={1 + len(sequence('power'))} " in header
