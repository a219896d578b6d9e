#!/usr/bin/env python3
"""Figures of the Sumskew benches"""

import argparse
import math
import os
import sys
from pathlib import Path

import dtc
from sequences import (FINE, HISTORY, HISTORY_CODES, INTERP, INTERP_CODES, MACRO_INL, MACRO_INL_CODES, SETTLE, SWEEP_PARTS,
                       WARMUP, WIDE, sequence)

MISPLACED_LSB = 8
RANGE_CHANGE_LSB = 1
UNBIASED_LEVEL = 0.1


def say(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"measure: {text}", file=sys.stderr)


def measured_periods(path, name, vdd, columns=None, part=None):
    """The measured periods of a run and their steps, after the reset and warm-up periods."""
    steps = [(0, FINE)] + sequence(name, part)
    columns = columns or dtc.read_wrdata(path, ["v(ref)", "v(out)"])
    found = dtc.periods(columns["time"], columns["v(ref)"], columns["v(out)"], vdd)
    if len(found) < len(steps):
        raise dtc.MeasureError(f"{path}: {len(found)} reference periods where the sequence has {len(steps)}")
    return steps[1 + WARMUP:], found[1 + WARMUP:len(steps)]


def settled_delays(steps, found):
    """{(code, range): delay} of the first period of each step whose range has held for SETTLE periods.

    The warm-up before the measured periods runs at the range of the first step.
    """
    delays = {}
    for k, ((code, wide), period) in enumerate(zip(steps, found)):
        held = all(steps[j][1] == wide for j in range(max(k - SETTLE, 0), k))
        if held and math.isfinite(period.delay):
            delays.setdefault((code, wide), period.delay)
    return delays


# Function

def function_errors(steps, found):
    """Periods with a missing, extra or misplaced output edge, and the fine and wide spans."""
    errors = 0
    delays = settled_delays(steps, found)
    spans = {wide: delays[(255, wide)] - delays[(0, wide)]
             for wide in (FINE, WIDE) if (0, wide) in delays and (255, wide) in delays}
    for k, ((code, wide), period) in enumerate(zip(steps, found)):
        fault = dtc.edge_faults(period)
        if not fault and wide not in spans:
            fault = "no span to place it against"
        elif not fault:
            lsb = spans[wide] / 255
            expected = delays[(0, wide)] + code * lsb
            if abs(period.delay - expected) > MISPLACED_LSB * lsb:
                fault = f"misplaced by {(period.delay - expected) / lsb:.1f} LSB"
            elif k > 0 and steps[k - 1][1] != wide:
                settled = settled_repeat(steps, found, k)
                if abs(period.delay - settled) > RANGE_CHANGE_LSB * lsb:
                    fault = f"first edge after the range change is {(period.delay - settled) / lsb:.2f} LSB off"
        if fault:
            errors += 1
            note(f"period {k} (code {code}, {'wide' if wide else 'fine'}): {fault}")
    return errors, spans


def settled_repeat(steps, found, k):
    """The delay of the last period that holds step k, which must hold it for SETTLE periods after k."""
    end = k
    while end + 1 < len(steps) and steps[end + 1] == steps[k]:
        end += 1
    if end - k < SETTLE:
        raise dtc.MeasureError(f"period {k} follows a range change, and its code is held {end - k} periods after it where {SETTLE} settle the lines")
    return found[end].delay


def unbiased_errors(path, vdd):
    """Periods with no bias current in which the output leaves its low level."""
    columns = dtc.read_wrdata(path, ["v(ref)", "v(out)"])
    time, out = columns["time"], columns["v(out)"]
    rises = dtc.crossings(time, columns["v(ref)"], vdd / 2, True)
    if len(rises) < 2:
        raise dtc.MeasureError(f"{path}: the reference rose {len(rises)} times, where two periods were run")
    errors = 0
    for start, end in zip(rises, rises[1:] + [time[-1]]):
        highest = max(volts for moment, volts in zip(time, out) if start <= moment <= end)
        if highest > UNBIASED_LEVEL * vdd:
            errors += 1
            note(f"with no bias, out reached {highest:.3f} V in the period at {start * 1e9:.2f} ns")
    return errors


def function(folder, vdd):
    steps, found = measured_periods(folder / "function.txt", "function", vdd)
    errors, spans = function_errors(steps, found)
    errors += unbiased_errors(folder / "function_unbiased.txt", vdd)
    for k, ((code, wide), period) in enumerate(zip(steps, found)):
        print(f"period {k:2d} code {code:3d} {'wide' if wide else 'fine'} delay {period.delay * 1e12:9.2f} ps")
    say("errors", errors)
    for wide, word in ((FINE, "fine"), (WIDE, "wide")):
        if wide in spans:
            say(f"span_{word}_ps", spans[wide] * 1e12)
    if len(spans) == 2 and spans[FINE] > 0:
        say("span_ratio", spans[WIDE] / spans[FINE])
    delays = settled_delays(steps, found)
    if (255, WIDE) in delays:
        say("delay_wide_255_ns", delays[(255, WIDE)] * 1e9)


def duty(folder, vdd):
    steps, found = measured_periods(folder / "duty.txt", "duty", vdd)
    errors, _ = function_errors(steps, found)
    for k, ((code, wide), period) in enumerate(zip(steps, found)):
        print(f"period {k:2d} code {code:3d} {'wide' if wide else 'fine'} delay {period.delay * 1e12:9.2f} ps")
    say("errors", errors)


# Code sweeps

def first_delays(steps, found):
    """{code: delay} of the first period of each code."""
    delays = {}
    for (code, _), period in zip(steps, found):
        delays.setdefault(code, period.delay)
    return delays


def sweep_parts(folder, vdd, name):
    """{code: delay}, code steps that fall and coarse steps of a code sweep run in folders part0, part1 and so on."""
    delay_of_code, reversals, steps_found = {}, 0, []
    for part in range(len(SWEEP_PARTS)):
        steps, found = measured_periods(folder / f"part{part}" / "sweep.txt", name, vdd, part=part)
        faults = [(k, fault) for k, period in enumerate(found) if (fault := dtc.edge_faults(period))]
        if faults:
            raise dtc.MeasureError(f"part {part}: {len(faults)} periods have no single output edge, the first period {faults[0][0]}: {faults[0][1]}")
        delays = first_delays(steps, found)
        codes = sorted(delays)
        reversals += dtc.reversals([delays[code] for code in codes])
        steps_found += dtc.coarse_steps(delays)
        for code in codes:
            delay_of_code.setdefault(code, delays[code])
    if len(steps_found) != 15:
        raise dtc.MeasureError(f"the parts hold {len(steps_found)} coarse steps where the sweep has 15")
    return delay_of_code, reversals, steps_found


def sweep(folder, vdd, name):
    delay_of_code, reversals, steps_found = sweep_parts(folder, vdd, name)
    for code in sorted(delay_of_code):
        print(f"code {code:3d} delay {delay_of_code[code] * 1e12:9.2f} ps")
    say("reversals", reversals)
    say("step_max_ps", max(steps_found) * 1e12)
    say("step_min_ps", min(steps_found) * 1e12)
    say("span_0_to_240_ps", sum(steps_found) * 1e12)
    return delay_of_code


# Supply step

def supply_step(folder, vdd):
    steps, found = measured_periods(folder / "supply_step.txt", "supply_step", vdd)
    delays = [period.delay for period in found]
    if [code for code, _ in steps] != [0, 255] * 3 or not all(map(math.isfinite, delays)):
        raise dtc.MeasureError("the supply-step run needs single edges at codes 0 and 255 in its six measured periods")
    quiet, rising, falling = (delays[k + 1] - delays[k] for k in (0, 2, 4))
    say("span_quiet_ps", quiet * 1e12)
    say("span_rising_ps", rising * 1e12)
    say("span_falling_ps", falling * 1e12)
    say("span_change_pct", 100 * max(abs(rising - quiet), abs(falling - quiet)) / quiet)


# Interpolator

def interp(folder, vdd):
    names = ["v(ref)", "v(out)", "v(xcore.sa)", "v(xcore.sb)"]
    columns = dtc.read_wrdata(folder / "interp.txt", names)
    time = columns["time"]
    steps, found = measured_periods(folder / "interp.txt", "interp", vdd, columns)
    if steps != INTERP or not all(math.isfinite(period.delay) for period in found):
        raise dtc.MeasureError("the interpolator run needs a single output edge in every period")
    fine = {code: period.delay for (code, wide), period in zip(steps, found) if wide == FINE}
    wide = {code: period.delay for (code, wide), period in list(zip(steps, found))[-2:]}

    # Take DNL over an even and an odd interval
    worst_dnl = 0.0
    for first in (INTERP_CODES[0], INTERP_CODES[0] + 16):
        dnl = dtc.dnl_lsb([fine[code] for code in range(first, first + 17)])
        say(f"dnl_{first}_lsb", dtc.worst(dnl))
        worst_dnl = max(worst_dnl, abs(dtc.worst(dnl)))
    say("dnl_lsb", worst_dnl)

    # Compare the ramps with the coarse step of each range
    steps_found = {FINE: fine[INTERP_CODES[0] + 16] - fine[INTERP_CODES[0]], WIDE: wide[INTERP_CODES[0] + 16] - wide[INTERP_CODES[0]]}
    ratios, slopes, early = [], [], []
    for (code, wide_range), period in zip(steps, found):
        for name in names[2:]:
            ramp, _ = dtc.transition(time, columns[name], period.start, period.fall, vdd, 0.1, 0.9)
            middle, _ = dtc.transition(time, columns[name], period.start, period.fall, vdd, 0.3, 0.7)
            ratios.append((ramp / steps_found[wide_range], code, wide_range))
            slopes.append((0.4 / middle) / (0.8 / ramp))
        if wide_range == FINE and code < INTERP_CODES[-1]:
            ramp_a, ramp_b = names[2:]
            early.append(early_voltage(time, columns, period, vdd, (ramp_a, ramp_b) if (code >> 4) % 2 == 0 else (ramp_b, ramp_a)))
    say("step_fine_ps", steps_found[FINE] * 1e12)
    say("step_wide_ps", steps_found[WIDE] * 1e12)
    say("rise_fine_ps", min(ratio * steps_found[FINE] for ratio, _, wide_range in ratios if wide_range == FINE) * 1e12)
    say("rise_wide_ps", min(ratio * steps_found[WIDE] for ratio, _, wide_range in ratios if wide_range == WIDE) * 1e12)
    say("rise_ratio", min(ratio for ratio, _, _ in ratios))
    say("slope_ratio_min", min(slopes))
    say("early_at_late_threshold_v", min(early))


def early_voltage(time, columns, period, vdd, names):
    """The early ramp's voltage when the late ramp crosses half the supply."""
    early, late = names
    crossing = [moment for moment in dtc.crossings(time, columns[late], vdd / 2, False) if period.start <= moment <= period.fall]
    if not crossing:
        raise dtc.MeasureError(f"the late ramp {late} never crossed half the supply in the period at {period.start * 1e9:.2f} ns")
    k = next(index for index, moment in enumerate(time) if moment >= crossing[0])
    share = (crossing[0] - time[k - 1]) / (time[k] - time[k - 1])
    return columns[early][k - 1] + share * (columns[early][k] - columns[early][k - 1])


# Core through its tap path

def core_path(folder, vdd):
    steps, found = measured_periods(folder / "core_path.txt", "core_path", vdd)
    errors = 0
    for k, ((code, _), period) in enumerate(zip(steps, found)):
        if fault := dtc.edge_faults(period):
            errors += 1
            note(f"period {k} (code {code}): {fault}")
    delays = [period.delay for period in found]
    for (code, _), delay in zip(steps, delays):
        print(f"code {code:3d} delay {delay * 1e12:9.2f} ps")
    finite = [delay for delay in delays if math.isfinite(delay)]
    reversals = dtc.reversals(finite)
    say("errors", errors + reversals)
    say("reversals", reversals)
    if len(finite) == len(delays) and delays[-1] > delays[0]:
        say("dnl_lsb", abs(dtc.worst(dtc.dnl_lsb(delays))))
    else:
        note("no DNL, because the interval has a missing edge or does not rise")


# Code history

def history(folder, vdd):
    steps, found = measured_periods(folder / "history.txt", "history", vdd)
    hold = len(HISTORY) // len(HISTORY_CODES)
    faults = [(k, fault) for k, period in enumerate(found) if (fault := dtc.edge_faults(period))]
    if faults:
        raise dtc.MeasureError(f"{len(faults)} periods have no single output edge, the first period {faults[0][0]}: {faults[0][1]}")
    delays = [period.delay for period in found]
    settled = {code: delays[k * hold + hold - 1] for k, code in enumerate(HISTORY_CODES)}
    lsb = (settled[HISTORY_CODES[-1]] - settled[HISTORY_CODES[0]]) / (HISTORY_CODES[-1] - HISTORY_CODES[0])
    if lsb <= 0:
        raise dtc.MeasureError("the settled codes of the interval do not rise")
    shifts = []
    for k, code in enumerate(HISTORY_CODES):
        shifts.append((delays[k * hold + 1] - settled[code]) / lsb)
        print(f"code {code:3d} settled {settled[code] * 1e12:9.2f} ps, after 255 wide {shifts[-1]:+6.3f} LSB")
    repeats = [delays[k * hold + hold - 1] - delays[k * hold + hold - 2] for k in range(len(HISTORY_CODES))]
    say("lsb_ps", lsb * 1e12)
    say("repeat_spread_ps", abs(dtc.worst(repeats)) * 1e12)
    say("shift_signed_lsb", dtc.worst(shifts))
    say("shift_lsb", abs(dtc.worst(shifts)))


# Coarse taps

def tap_inl(folder, vdd):
    steps, found = measured_periods(folder / "tap_inl.txt", "tap_inl", vdd)
    delays = [period.delay for period in found]
    if not all(map(math.isfinite, delays)):
        raise dtc.MeasureError("the tap run needs a single output edge in every period")
    for k, delay in enumerate(delays):
        print(f"tap {k:2d} delay {delay * 1e12:9.2f} ps")
    inl = dtc.endpoint_inl_lsb(delays, 16)
    say("step_ps", (delays[-1] - delays[0]) / (len(delays) - 1) * 1e12)
    say("inl_signed_lsb", dtc.worst(inl))
    say("inl_lsb", abs(dtc.worst(inl)))


# Whole-macro linearity

def macro_inl(folder, vdd):
    steps, found = measured_periods(folder / "macro_inl.txt", "macro_inl", vdd)
    faults = [(k, fault) for k, period in enumerate(found) if (fault := dtc.edge_faults(period))]
    if steps != MACRO_INL or faults:
        raise dtc.MeasureError(f"the linearity run needs a single output edge in each of its {len(MACRO_INL)} periods"
                               + (f", and period {faults[0][0]} has an edge {faults[0][1]}" if faults else ""))
    delays = first_delays(steps, found)
    inl = dtc.code_inl_lsb(delays, MACRO_INL_CODES[0], MACRO_INL_CODES[-1])
    for code in MACRO_INL_CODES:
        print(f"code {code:3d} delay {delays[code] * 1e12:9.2f} ps, INL {inl[code]:+6.3f} LSB")
    signed = dtc.worst([inl[code] for code in MACRO_INL_CODES])
    say("lsb_ps", (delays[MACRO_INL_CODES[-1]] - delays[MACRO_INL_CODES[0]]) / (MACRO_INL_CODES[-1] - MACRO_INL_CODES[0]) * 1e12)
    say("repeat_ps", (found[-1].delay - found[0].delay) * 1e12)
    say("inl_worst_code", next(code for code in MACRO_INL_CODES if inl[code] == signed))
    say("inl_signed_lsb", signed)
    say("inl_lsb", abs(signed))


# Power

def power(folder, vdd):
    columns = dtc.read_wrdata(folder / "power.txt", ["v(ref)", "v(out)", "i(vsupply)"])
    steps, found = measured_periods(folder / "power.txt", "power", vdd, columns)
    time, current = columns["time"], columns["i(vsupply)"]

    # Sum the charge and time of each range
    charge, duration = {FINE: 0.0, WIDE: 0.0}, {FINE: 0.0, WIDE: 0.0}
    for k, ((code, wide), period) in enumerate(zip(steps, found)):
        drawn = -dtc.integral(time, current, period.start, period.end)
        length = period.end - period.start
        print(f"period {k:2d} code {code:3d} {'wide' if wide else 'fine'} power {drawn / length * vdd * 1e3:7.4f} mW")
        charge[wide] += drawn
        duration[wide] += length
    if not all(duration.values()):
        raise dtc.MeasureError("the power run needs measured periods in both ranges")

    # Take the range that draws more
    fine, wide = (charge[kind] / duration[kind] * vdd * 1e3 for kind in (FINE, WIDE))
    say("power_fine_mw", fine)
    say("power_wide_mw", wide)
    say("power_mw", max(fine, wide))


# Command line

def main(arguments):
    parser = argparse.ArgumentParser(description="Print the figures of a bench run.")
    parser.add_argument("bench", choices=["function", "duty", "codes_fine", "codes_wide", "supply_step", "interp", "tap_inl", "core_path", "history", "macro_inl", "power"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(arguments)
    if not options.folder or not math.isfinite(options.vdd):
        parser.error("give the run folder and --vdd, or run under signoff")
    try:
        folder = Path(options.folder)
        {"function": lambda: function(folder, options.vdd),
         "duty": lambda: duty(folder, options.vdd),
         "codes_fine": lambda: sweep(folder, options.vdd, "codes_fine"),
         "codes_wide": lambda: sweep(folder, options.vdd, "codes_wide"),
         "supply_step": lambda: supply_step(folder, options.vdd),
         "interp": lambda: interp(folder, options.vdd),
         "tap_inl": lambda: tap_inl(folder, options.vdd),
         "core_path": lambda: core_path(folder, options.vdd),
         "history": lambda: history(folder, options.vdd),
         "macro_inl": lambda: macro_inl(folder, options.vdd),
         "power": lambda: power(folder, options.vdd)}[options.bench]()
    except dtc.MeasureError as error:
        sys.exit(f"measure: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
