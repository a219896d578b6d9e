"""Tests of the bench figures"""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import measure  # noqa: E402
import waves  # noqa: E402
from sequences import FINE, WARMUP, sequence  # noqa: E402

SKIPPED = 1 + WARMUP

STEP = {FINE: 2.5e-12, 1: 5.0e-12}


def function_delays(shift=None):
    """Delays of an ideal macro over the function sequence, with one period moved by shift = (period, seconds)."""
    steps = [(0, FINE)] + sequence("function")
    delays = [1e-9 + code * STEP[wide] for code, wide in steps]
    if shift:
        delays[shift[0]] += shift[1]
    return delays


def write_function(folder, delays, unbiased_pulse=False):
    time, ref, out = waves.run(delays)
    waves.write(folder / "function.txt", time, {"v(ref)": ref, "v(out)": out})
    time, ref, out = waves.run([None, None], extra=[(15e-9, 16e-9)] if unbiased_pulse else [])
    waves.write(folder / "function_unbiased.txt", time, {"v(ref)": ref, "v(out)": out})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if " = " in line)}


def test_ideal_macro_has_no_errors_and_twice_the_span(tmp_path, capsys):
    write_function(tmp_path, function_delays())
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    found = figures(capsys.readouterr().out)
    assert found["errors"] == 0
    assert found["span_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert found["span_fine_ps"] == pytest.approx(255 * 2.5, abs=0.1)
    assert found["delay_wide_255_ns"] == pytest.approx(1 + 255 * 5e-3, abs=1e-4)


def test_edge_a_coarse_step_off_is_misplaced(tmp_path, capsys):
    write_function(tmp_path, function_delays(shift=(6, 16 * STEP[FINE])))
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == 1


@pytest.mark.parametrize("lsb, errors", [(2.0, 1), (-2.0, 1), (0.5, 0)])
def test_first_edge_after_a_range_change_is_held_to_one_lsb(tmp_path, capsys, lsb, errors):
    period = len(sequence("function")) - 1
    write_function(tmp_path, function_delays(shift=(period, lsb * STEP[FINE])))
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == errors


def test_slow_drift_is_not_taken_for_a_range_change_error(tmp_path, capsys):
    delays = function_delays()
    last = len(delays) - 1
    delays[last - 1] += 2 * STEP[FINE]
    delays[last] += 2 * STEP[FINE]
    write_function(tmp_path, delays)
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == 0


def test_output_pulse_with_no_bias_is_an_error(tmp_path, capsys):
    write_function(tmp_path, function_delays(), unbiased_pulse=True)
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == 1


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="measure:"):
        measure.main(["function", str(tmp_path), "--vdd", "1.8"])


def test_short_run_fails(tmp_path):
    write_function(tmp_path, function_delays()[:5])
    with pytest.raises(SystemExit, match="reference periods"):
        measure.main(["function", str(tmp_path), "--vdd", "1.8"])


# Code sweeps

def sweep_delays(bow=0.0):
    """Delays of a macro over the fine sweep, 40 ps a coarse step, with a bow of the given size at mid-range."""
    steps = [(0, FINE)] + sequence("codes_fine")
    return [1e-9 + code * 2.5e-12 + bow * code * (255 - code) / 128 ** 2 for code, _ in steps]


def run_sweep(folder, delays, capsys):
    time, ref, out = waves.run(delays)
    waves.write(folder / "codes_fine.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main(["codes_fine", str(folder), "--vdd", "1.8"])
    return figures(capsys.readouterr().out)


def test_straight_sweep_has_forty_picosecond_steps(tmp_path, capsys):
    found = run_sweep(tmp_path, sweep_delays(), capsys)
    assert found["reversals"] == 0
    assert found["step_max_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["span_ps"] == pytest.approx(630.0, abs=0.1)


def test_reversed_code_is_counted(tmp_path, capsys):
    delays = sweep_delays()
    position = SKIPPED + sequence("codes_fine")[WARMUP:].index((120, FINE))
    delays[position] -= 12e-12
    assert run_sweep(tmp_path, delays, capsys)["reversals"] == 1


def test_largest_coarse_step_is_taken_from_a_bowed_sweep(tmp_path, capsys):
    found = run_sweep(tmp_path, sweep_delays(bow=20e-12), capsys)
    assert found["step_max_ps"] > found["step_min_ps"] + 4


def test_sweep_with_a_missing_edge_fails(tmp_path):
    delays = sweep_delays()
    delays[10] = None
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "codes_fine.txt", time, {"v(ref)": ref, "v(out)": out})
    with pytest.raises(SystemExit, match="no single output edge"):
        measure.main(["codes_fine", str(tmp_path), "--vdd", "1.8"])


# Supply step

@pytest.mark.parametrize("rising, falling, change", [(0.0, 0.0, 0.0), (20e-12, -5e-12, 4.0), (-5e-12, 20e-12, 4.0)])
def test_span_change_is_the_worse_step(tmp_path, capsys, rising, falling, change):
    span = 500e-12
    delays = [1e-9] * SKIPPED + [1e-9, 1e-9 + span, 1e-9, 1e-9 + span + rising, 1e-9, 1e-9 + span + falling]
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "supply_step.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main(["supply_step", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["span_change_pct"] == pytest.approx(change, abs=0.01)


# Coarse taps

def test_tap_inl_of_a_bowed_line(tmp_path, capsys):
    steps = [(0, FINE)] + sequence("tap_inl")
    bow = [0.0] * len(steps)
    bow[SKIPPED + 8] = 10e-12
    delays = [1e-9 + 40e-12 * max(k - SKIPPED, 0) + bow[k] for k in range(len(steps))]
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "tap_inl.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main(["tap_inl", str(tmp_path), "--vdd", "1.8"])
    found = figures(capsys.readouterr().out)
    assert found["step_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["inl_lsb"] == pytest.approx(4.0, abs=0.02)
    assert found["inl_signed_lsb"] == pytest.approx(4.0, abs=0.02)


def test_early_tap_gives_negative_signed_inl(tmp_path, capsys):
    steps = [(0, FINE)] + sequence("tap_inl")
    delays = [1e-9 + 40e-12 * max(k - SKIPPED, 0) - 5e-12 * (k == SKIPPED + 3) for k in range(len(steps))]
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "tap_inl.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main(["tap_inl", str(tmp_path), "--vdd", "1.8"])
    found = figures(capsys.readouterr().out)
    assert found["inl_signed_lsb"] == pytest.approx(-2.0, abs=0.02)
    assert found["inl_lsb"] == pytest.approx(2.0, abs=0.02)


# Interpolator

def ramp_wave(starts, length, end, step=5e-12):
    """A signal that falls linearly from the supply to zero over length after each start, and returns before the next."""
    corners = [(0.0, waves.VDD)]
    for start in starts:
        corners += [(start, waves.VDD), (start + length, 0.0), (start + 5e-9, 0.0), (start + 5.05e-9, waves.VDD)]
    corners.append((end, waves.VDD))
    time = [k * step for k in range(int(end / step) + 1)]
    return [waves.level(corners, moment) for moment in time]


def test_interpolator_figures_of_known_ramps(tmp_path, capsys):
    from sequences import INTERP
    steps = [INTERP[0]] * SKIPPED + INTERP
    delays = [1e-9 + code * (2.5e-12 if wide == FINE else 5e-12) for code, wide in steps]
    delays[SKIPPED + 4] += 1.25e-12
    time, ref, out = waves.run(delays)
    starts = [2e-9 + k * 10e-9 + 0.3e-9 for k in range(len(steps))]
    lengths = {FINE: 250e-12, 1: 360e-12}
    offsets = {FINE: 40e-12, 1: 80e-12}
    end = time[-1]
    sa, sb = [waves.VDD] * len(time), [waves.VDD] * len(time)
    for k, (code, wide) in enumerate(steps):
        first = ramp_wave([starts[k]], lengths[wide], end)
        second = ramp_wave([starts[k] + offsets[wide]], lengths[wide], end)
        on_a, on_b = (first, second) if (code >> 4) % 2 == 0 else (second, first)
        window = [index for index, moment in enumerate(time) if starts[k] - 0.2e-9 <= moment < starts[k] + 9e-9]
        for index in window:
            sa[index], sb[index] = on_a[index], on_b[index]
    waves.write(tmp_path / "interp.txt", time, {"v(ref)": ref, "v(out)": out, "v(xcore.sa)": sa, "v(xcore.sb)": sb})
    measure.main(["interp", str(tmp_path), "--vdd", "1.8"])
    found = figures(capsys.readouterr().out)
    assert found["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert found["step_fine_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["step_wide_ps"] == pytest.approx(80.0, abs=0.05)
    assert found["rise_ratio"] == pytest.approx(0.8 * 360 / 80, abs=0.02)
    assert found["slope_ratio_min"] == pytest.approx(1.0, abs=0.01)
    assert found["early_at_late_threshold_v"] == pytest.approx(1.8 * (0.5 - 40 / 250), abs=0.01)


# Duty limits

@pytest.mark.parametrize("lsb, errors", [(0.0, 0), (2.0, 1), (-2.0, 1)])
def test_duty_run_holds_the_first_wide_edge_to_one_lsb(tmp_path, capsys, lsb, errors):
    steps = [(0, FINE)] + sequence("duty")
    delays = [1e-9 + code * STEP[wide] for code, wide in steps]
    delays[SKIPPED + 2] += lsb * STEP[1]
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "duty.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main(["duty", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == errors
