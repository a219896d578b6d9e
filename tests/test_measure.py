"""Tests of the bench figures"""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import measure  # noqa: E402
import waves  # noqa: E402
from sequences import FINE, SETTLE, SWEEP_PARTS, WARMUP, WIDE, sequence  # noqa: E402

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


def run_bench(name, folder, delays, capsys):
    """The figures of a bench whose run file holds ref and out for the given delays."""
    time, ref, out = waves.run(delays)
    waves.write(folder / f"{name}.txt", time, {"v(ref)": ref, "v(out)": out})
    measure.main([name, str(folder), "--vdd", "1.8"])
    return figures(capsys.readouterr().out)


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
    first = len(sequence("function")) - SETTLE
    write_function(tmp_path, function_delays(shift=(first, lsb * STEP[FINE])))
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == errors


def test_recovery_longer_than_a_period_is_an_error(tmp_path, capsys):
    delays = function_delays()
    first = len(delays) - 1 - SETTLE
    delays[first] += 2 * STEP[FINE]
    delays[first + 1] += 2 * STEP[FINE]
    write_function(tmp_path, delays)
    measure.main(["function", str(tmp_path), "--vdd", "1.8"])
    assert figures(capsys.readouterr().out)["errors"] == 1


def test_range_change_with_a_short_hold_fails():
    steps = [(0, FINE), (0, WIDE)] + [(0, WIDE)] * (SETTLE - 1) + [(4, WIDE)]
    found = [measure.dtc.Period(0.0, 5e-9, 10e-9, [1e-9], [5.1e-9])] * len(steps)
    with pytest.raises(measure.dtc.MeasureError, match="held"):
        measure.settled_repeat(steps, found, 1)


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

def sweep_delays(part, bow=0.0):
    """Delays of a macro over one part of the fine sweep, 40 ps a coarse step, with a bow of the given size at mid-range."""
    steps = [(0, FINE)] + sequence("codes_fine", part)
    return [1e-9 + code * 2.5e-12 + bow * code * (255 - code) / 128 ** 2 for code, _ in steps]


def write_sweep(folder, change=None, bow=0.0):
    """Every part of a sweep, with change(part, delays) applied to each part's delays."""
    for part in range(len(SWEEP_PARTS)):
        delays = sweep_delays(part, bow)
        if change:
            change(part, delays)
        time, ref, out = waves.run(delays)
        (folder / f"part{part}").mkdir()
        waves.write(folder / f"part{part}" / "sweep.txt", time, {"v(ref)": ref, "v(out)": out})


def run_sweep(folder, capsys, change=None, bow=0.0):
    write_sweep(folder, change, bow)
    measure.main(["codes_fine", str(folder), "--vdd", "1.8"])
    return figures(capsys.readouterr().out)


def position(part, code):
    return SKIPPED + SWEEP_PARTS[part].index(code)


def part_holding(code):
    return next(part for part, codes in enumerate(SWEEP_PARTS) if code in codes)


def test_straight_sweep_has_forty_picosecond_steps(tmp_path, capsys):
    found = run_sweep(tmp_path, capsys)
    assert found["reversals"] == 0
    assert found["step_max_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["span_0_to_240_ps"] == pytest.approx(600.0, abs=0.1)


def test_reversed_code_inside_a_part_is_counted(tmp_path, capsys):
    def lower(part, delays):
        if part == part_holding(118):
            delays[position(part, 118)] -= 12e-12
    assert run_sweep(tmp_path, capsys, lower)["reversals"] == 1


def test_reversed_code_at_a_seam_is_counted(tmp_path, capsys):
    seam = SWEEP_PARTS[1][0]
    assert seam in SWEEP_PARTS[0]

    def raise_first(part, delays):
        if part == 1:
            delays[position(1, seam)] += 12e-12
    assert run_sweep(tmp_path, capsys, raise_first)["reversals"] == 1


def test_largest_coarse_step_is_taken_from_a_bowed_sweep(tmp_path, capsys):
    found = run_sweep(tmp_path, capsys, bow=20e-12)
    assert found["step_max_ps"] > found["step_min_ps"] + 4


@pytest.mark.parametrize("code, shift, largest", [(48, 10e-12, 50.0), (144, -10e-12, 50.0)])
def test_one_long_step_in_either_direction_is_the_largest(tmp_path, capsys, code, shift, largest):
    part = part_holding(code)

    def move(this_part, delays):
        if this_part == part:
            delays[position(part, code)] += shift
    assert run_sweep(tmp_path, capsys, move)["step_max_ps"] == pytest.approx(largest, abs=0.05)


def test_sweep_with_a_missing_edge_fails(tmp_path):
    def drop(part, delays):
        if part == 2:
            delays[SKIPPED + 3] = None
    write_sweep(tmp_path, drop)
    with pytest.raises(SystemExit, match="no single output edge"):
        measure.main(["codes_fine", str(tmp_path), "--vdd", "1.8"])


def test_sweep_with_a_missing_part_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / f"part{len(SWEEP_PARTS) - 1}" / "sweep.txt").unlink()
    with pytest.raises(SystemExit, match="measure:"):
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


# Whole-macro linearity

def macro_inl_delays(moved=None, repeat=0.0):
    """Delays of a straight macro over the linearity run, 2.5 ps an LSB, with codes moved by {code: LSB}."""
    steps = [(0, FINE)] + sequence("macro_inl")
    delays = [1e-9 + code * 2.5e-12 + (moved or {}).get(code, 0.0) * 2.5e-12 for code, _ in steps]
    delays[-1] += repeat
    return delays


def test_macro_inl_of_a_straight_macro_is_zero_with_its_lsb(tmp_path, capsys):
    found = run_bench("macro_inl", tmp_path, macro_inl_delays(repeat=0.4e-12), capsys)
    assert found["lsb_ps"] == pytest.approx(2.5, abs=0.005)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=0.02)
    assert found["repeat_ps"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("moved, signed, code", [
    ({64: -3.0, 192: 2.0}, -3.0, 64),
    ({64: 2.0, 192: -3.0}, -3.0, 192),
    ({64: 3.0, 192: -2.0}, 3.0, 64),
])
def test_macro_inl_takes_the_larger_code_error_with_its_sign(tmp_path, capsys, moved, signed, code):
    found = run_bench("macro_inl", tmp_path, macro_inl_delays(moved), capsys)
    assert found["inl_signed_lsb"] == pytest.approx(signed, abs=0.02)
    assert found["inl_lsb"] == pytest.approx(abs(signed), abs=0.02)
    assert found["inl_worst_code"] == code


def test_macro_inl_with_a_missing_edge_fails(tmp_path, capsys):
    delays = macro_inl_delays()
    delays[SKIPPED + 5] = None
    with pytest.raises(SystemExit, match="single output edge"):
        run_bench("macro_inl", tmp_path, delays, capsys)


def test_macro_inl_of_a_short_run_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="reference periods"):
        run_bench("macro_inl", tmp_path, macro_inl_delays()[:10], capsys)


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


# Core through its tap path

def core_path_delays():
    steps = [(0, FINE)] + sequence("core_path")
    return [1e-9 + code * 2.5e-12 for code, _ in steps]


def test_straight_core_path_has_no_error(tmp_path, capsys):
    found = run_bench("core_path", tmp_path, core_path_delays(), capsys)
    assert found["errors"] == 0
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("code, shift, dnl", [(5, 1.25e-12, 0.5), (9, -1.25e-12, 0.5)])
def test_core_path_dnl_of_a_moved_code(tmp_path, capsys, code, shift, dnl):
    delays = core_path_delays()
    delays[SKIPPED + code] += shift
    found = run_bench("core_path", tmp_path, delays, capsys)
    assert found["errors"] == 0
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=0.02)


def test_core_path_counts_a_falling_step_and_a_missing_edge(tmp_path, capsys):
    delays = core_path_delays()
    delays[SKIPPED + 6] -= 5e-12
    delays[SKIPPED + 12] = None
    found = run_bench("core_path", tmp_path, delays, capsys)
    assert found["errors"] == 2
    assert "dnl_lsb" not in found


def test_core_path_without_a_run_fails(tmp_path):
    (tmp_path / "core_path.txt").write_text("time v(ref)\n0 0\n")
    with pytest.raises(SystemExit, match="measure:"):
        measure.main(["core_path", str(tmp_path), "--vdd", "1.8"])


# Code history

def history_delays(shifts=()):
    """Delays of the history run, 2.5 ps an LSB, with (code, LSB) moved in the period after code 255 wide."""
    steps = [(0, FINE)] + sequence("history")
    delays = [1e-9 + code * STEP[wide] for code, wide in steps]
    hold = len(measure.HISTORY) // len(measure.HISTORY_CODES)
    for code, lsb in shifts:
        delays[SKIPPED + measure.HISTORY_CODES.index(code) * hold + 1] += lsb * STEP[FINE]
    return delays


@pytest.mark.parametrize("shifts, signed", [([(8, 0.5), (4, -0.3)], 0.5), ([(4, -0.5), (8, 0.3)], -0.5)])
def test_history_takes_the_largest_shift_of_either_sign(tmp_path, capsys, shifts, signed):
    found = run_bench("history", tmp_path, history_delays(shifts), capsys)
    assert found["lsb_ps"] == pytest.approx(2.5, abs=0.01)
    assert found["shift_signed_lsb"] == pytest.approx(signed, abs=0.02)
    assert found["shift_lsb"] == pytest.approx(abs(signed), abs=0.02)
    assert found["repeat_spread_ps"] == pytest.approx(0.0, abs=0.02)


def test_history_reports_the_spread_of_settled_repeats(tmp_path, capsys):
    delays = history_delays()
    hold = len(measure.HISTORY) // len(measure.HISTORY_CODES)
    delays[SKIPPED + 1 * hold + hold - 1] += 0.3e-12
    delays[SKIPPED + 3 * hold + hold - 2] += 0.2e-12
    found = run_bench("history", tmp_path, delays, capsys)
    assert found["repeat_spread_ps"] == pytest.approx(0.3, abs=0.03)


def test_history_with_a_missing_edge_fails(tmp_path):
    delays = history_delays()
    delays[SKIPPED + 10] = None
    time, ref, out = waves.run(delays)
    waves.write(tmp_path / "history.txt", time, {"v(ref)": ref, "v(out)": out})
    with pytest.raises(SystemExit, match="no single output edge"):
        measure.main(["history", str(tmp_path), "--vdd", "1.8"])


# Power

def write_power(folder, fine_amps, wide_amps, warmup_amps=5e-3):
    """A power run that draws a constant current in each range, and more in the periods before the measured ones."""
    steps = [(0, FINE)] + sequence("power")
    time, ref, out = waves.run([1e-9 + code * STEP[wide] for code, wide in steps])
    amps = {FINE: fine_amps, WIDE: wide_amps}

    def drawn(moment):
        k = min(max(int((moment - 2e-9) // 10e-9), 0), len(steps) - 1)
        return warmup_amps if k < SKIPPED else amps[steps[k][1]]
    waves.write(folder / "power.txt", time, {"v(ref)": ref, "v(out)": out, "i(vsupply)": [-drawn(moment) for moment in time]})


@pytest.mark.parametrize("fine_amps, wide_amps", [(1.0e-3, 1.2e-3), (1.2e-3, 1.0e-3)])
def test_power_is_the_larger_of_the_two_ranges(tmp_path, capsys, fine_amps, wide_amps):
    write_power(tmp_path, fine_amps, wide_amps)
    measure.main(["power", str(tmp_path), "--vdd", "1.8"])
    found = figures(capsys.readouterr().out)
    assert found["power_fine_mw"] == pytest.approx(fine_amps * 1.8e3, abs=1e-3)
    assert found["power_wide_mw"] == pytest.approx(wide_amps * 1.8e3, abs=1e-3)
    assert found["power_mw"] == pytest.approx(2.16, abs=1e-3)


def test_power_run_holds_sixteen_codes_in_each_range():
    steps = sequence("power")[WARMUP:]
    assert [code for code, wide in steps if wide == FINE] == [code for code, wide in steps if wide == WIDE]
    assert len(steps) == 32 and steps[15] == (255, FINE) and steps[16] == (0, WIDE)


def test_short_power_run_fails(tmp_path):
    write_power(tmp_path, 1e-3, 1e-3)
    lines = (tmp_path / "power.txt").read_text().splitlines()
    (tmp_path / "power.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SystemExit, match="reference periods"):
        measure.main(["power", str(tmp_path), "--vdd", "1.8"])
