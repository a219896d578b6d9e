#!/usr/bin/env python3
"""Sumskew model parameters from block runs, and the model over every code"""

import math
import os
import subprocess
import sys
from pathlib import Path

import dtc
import decks
from decode import complement
from sequences import FINE, PERIOD, REF_START, SELECT_CHANGE, WIDE
from stimulus import line_sources, through_stage

ROOT = Path(__file__).resolve().parents[1]
LINE_DECK = ROOT / "benches" / "model_line.sp"
CORE_DECK = ROOT / "benches" / "model_core.sp"
MUX_DECK = ROOT / "benches" / "model_mux.sp"
MODEL_SOURCES = [ROOT / "model" / "sumskew.sv", ROOT / "model" / "sweep_tb.sv", ROOT / "logic" / "decoder.sv"]

ELEMENTS, TAPS, PAIRS = 32, 17, 16
SUPPLY_SHIFT = 0.02
EDGE = 100e-12

# Periods before the first measured one
# The line needs one edge after the operating point. The core's bias lines need two, and two
# more after a range change.
LINE_WARMUP = 1
CORE_WARMUP = 2
CORE_SETTLE = 2

# Fine codes whose weight the core run measures
# Every fourth code holds the model to the transistors over the sampled codes, and the codes
# between are interpolated.
WEIGHT_CODES = list(range(0, TAPS, 4))

# Times in each period
TAP_FALL = 1e-9
TAP_RISE = 4e-9


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Block runs

def mux_code(m):
    """The fine-range code whose selects put t(2m) on route a and t(2m+1) on route b, t16 with t15."""
    return 32 * m if m < 8 else 240


def mux_levels(m):
    """Select levels of one mux-run period: t(2m) on route a and t(2m+1) on route b, t16 with t15."""
    levels = {f"sel_a{n}": int(n == m) for n in range(9)}
    levels |= {f"sel_b{n}": int(n == min(m, 7)) for n in range(8)}
    return levels | {complement(name): 1 - level for name, level in levels.items()}


def line_steps(ranges):
    """(range, supply shift) of each line-run period: the warm-up, each range, then the fine range 20 mV up."""
    return [(ranges[0], 0.0)] * LINE_WARMUP + [(wide, 0.0) for wide in ranges] + [(FINE, SUPPLY_SHIFT)]


def core_steps(ranges):
    """(range, early route, fine code) of each core-run period, with the warm-up and settling periods."""
    steps = []
    for wide in ranges:
        measured = [(wide, early, code) for early in (0, 1) for code in WEIGHT_CODES]
        steps += measured[:1] * (CORE_WARMUP if not steps else CORE_SETTLE) + measured
    return steps


def core_levels(wide, early, code):
    """Pair enables and range of one core-run period: pairs below the code on the late route."""
    levels = {f"pair_a{j}": int((j < code) == bool(early)) for j in range(PAIRS)}
    levels["wide"] = wide
    return levels | {complement(name): 1 - level for name, level in levels.items()}


def select_sources(levels, header, codes=None):
    """PWL sources through their own impedance for lines that change 1 ns after each falling reference edge.

    With the (code, range) of each period, the mux selects come from the decoder's select gates.
    """
    stage = None
    if codes:
        levels, stage = through_stage(levels, codes)
    lines = [header] + line_sources(levels)
    if stage:
        lines += ["* Select gates of the decoder", stage]
    return lines


def line_stimulus(ranges):
    """Range, selects and supply of the line run.

    The supply steps during the low half period before the shifted period, while the line is idle.
    """
    steps = line_steps(ranges)
    levels = [mux_levels(0) | {"wide": wide, "wide_n": 1 - wide} for wide, _ in steps]
    lines = select_sources(levels, "* Range, selects and supply of the model's line run, written by tools/model.py",
                           [(mux_code(0), wide) for wide, _ in steps])
    points = [(0.0, 0.0)]
    for period, (_, shift) in enumerate(steps):
        if shift != points[-1][1]:
            change = REF_START + (period - 1) * PERIOD + SELECT_CHANGE
            points += [(change, points[-1][1]), (change + EDGE, shift)]
    lines.append("Vsupply supply 0 pwl(" + " ".join(f"{time * 1e9:.4f}n {{vdd+{shift}}}" for time, shift in points) + ")")
    lines.append(f".param periods={len(steps)} period={PERIOD} ref_start={REF_START}")
    return "\n".join(lines) + "\n", steps


def mux_stimulus():
    """Selects of each pair of taps, and every tap edge falling at once in each period."""
    steps = [0] * LINE_WARMUP + list(range(9))
    levels = [mux_levels(m) for m in steps]
    lines = select_sources(levels, "* Selects and tap edges of the model's mux run, written by tools/model.py",
                           [(mux_code(m), FINE) for m in steps])
    points = [(0.0, 1)]
    for period in range(len(steps)):
        start = REF_START + period * PERIOD
        points += [(start + TAP_FALL, 1), (start + TAP_FALL + EDGE, 0), (start + TAP_RISE, 0), (start + TAP_RISE + EDGE, 1)]
    text = " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in points)
    lines += [f"Vtap{k} tap_source{k} 0 pwl({text})" for k in range(TAPS)]
    lines.append(f".param periods={len(steps)} period={PERIOD} ref_start={REF_START}")
    return "\n".join(lines) + "\n", steps


def core_stimulus(ranges, arrival, steps_of_range):
    """Pair enables, range and the two route edges of the core run.

    Each route edge falls at the chain input, as the mux's restoring stage drives it, the early one
    at the tap's arrival and the late one a coarse step of its range later, and rises again after
    the reference falls.
    """
    steps = core_steps(ranges)
    levels = [core_levels(*step) for step in steps]
    lines = select_sources(levels, "* Inputs of the model's core run, written by tools/model.py")
    for route in (0, 1):
        points = []
        for period, (wide, early, _) in enumerate(steps):
            start = REF_START + period * PERIOD
            fall = start + arrival + (0.0 if route == early else steps_of_range[wide])
            rise = start + PERIOD / 2 + arrival
            points += [(fall, 1), (fall + EDGE, 0), (rise, 0), (rise + EDGE, 1)]
        text = " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in [(0.0, 1)] + points)
        lines.append(f"Vedge_{'ab'[route]} edge_{'ab'[route]} 0 pwl({text})")
    lines.append(f".param periods={len(steps)} period={PERIOD} ref_start={REF_START}")
    return "\n".join(lines) + "\n", steps


def run_deck(folder, template, stimulus, header, netlist, result):
    """Write one block run and run it."""
    decks.write(folder, folder.name, header, netlist, template, stimulus)
    log(f"{folder.name} run started")
    failure = decks.run(folder, result)
    if failure:
        raise dtc.MeasureError(failure)
    log(f"{folder.name} run done")


# Measures of the block runs

def period_starts(time, ref, vdd, count):
    rises = dtc.crossings(time, ref, vdd / 2, True)
    if len(rises) < count:
        raise dtc.MeasureError(f"the reference rose {len(rises)} times where the run has {count} periods")
    return rises[:count]


def first_crossing(time, volts, level, rising, start, end, what):
    found = [moment for moment in dtc.crossings(time, volts, level, rising) if start <= moment < end]
    if not found:
        raise dtc.MeasureError(f"{what} has no {'rising' if rising else 'falling'} edge between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return found[0]


def line_measure(path, vdd, steps):
    """{(range, supply shift): element delays} and {(tap, range): arrival at the mux}, in seconds after ref rises."""
    names = ["v(ref)"] + [f"v(e{k})" for k in range(ELEMENTS + 1)] + [f"v(t{k})" for k in range(TAPS)]
    columns = dtc.read_wrdata(path, names)
    time = columns["time"]
    starts = period_starts(time, columns["v(ref)"], vdd, len(steps))
    elements, arrival = {}, {}
    for period, (wide, shift) in enumerate(steps):
        if period < LINE_WARMUP:
            continue
        start, fall = starts[period], starts[period] + PERIOD / 2
        level = (vdd + shift) / 2
        taps = [first_crossing(time, columns[f"v(e{k})"], level, True, start, fall, f"e{k}") for k in range(ELEMENTS + 1)]
        elements[(wide, shift)] = [later - earlier for earlier, later in zip(taps, taps[1:])]
        if shift:
            continue
        for k in range(TAPS):
            arrival[(k, wide)] = first_crossing(time, columns[f"v(t{k})"], vdd / 2, False, start, fall, f"t{k}") - start
    return elements, arrival


def mux_measure(path, vdd, steps):
    """{tap: delay from the tap's mux input to its route's chain input} in seconds."""
    names = [f"v(t{k})" for k in range(TAPS)] + ["v(a)", "v(b)"]
    columns = dtc.read_wrdata(path, names)
    time = columns["time"]
    delays = {}
    for period, m in enumerate(steps):
        if period < LINE_WARMUP:
            continue
        start = REF_START + period * PERIOD
        end = start + TAP_RISE
        for tap, route in ((2 * m, "v(a)"), (2 * min(m, 7) + 1, "v(b)")):
            edge = first_crossing(time, columns[f"v(t{tap})"], vdd / 2, False, start, end, f"t{tap}")
            delays[tap] = first_crossing(time, columns[route], vdd / 2, False, start, end, route) - edge
    return delays


def line_span(elements):
    return sum(elements)


def core_measure(path, vdd, steps):
    """{(range, early route, code): (output delay after the early route edge, late minus early route edge)}."""
    columns = dtc.read_wrdata(path, ["v(ref)", "v(a)", "v(b)", "v(out)"])
    time = columns["time"]
    found = dtc.periods(time, columns["v(ref)"], columns["v(out)"], vdd)
    if len(found) < len(steps):
        raise dtc.MeasureError(f"{path}: {len(found)} reference periods where the run has {len(steps)}")
    delays = {}
    for k, (step, period) in enumerate(zip(steps, found)):
        if fault := dtc.edge_faults(period):
            raise dtc.MeasureError(f"{path}: core run period {k} {step}: output edge {fault}")
        routes = [first_crossing(time, columns[name], vdd / 2, False, period.start, period.fall, name) for name in ("v(a)", "v(b)")]
        _, early, _ = step
        delays[step] = (period.out_rises[0] - routes[early], routes[1 - early] - routes[early])
    return delays


# Parameters

def weights_of(delays, wide, early, codes):
    """Interpolation weights of fine codes 0 to 16, the codes between measured ones interpolated."""
    out = [delays[(wide, early, code)][0] for code in codes]
    span = out[-1] - out[0]
    if span <= 0:
        raise dtc.MeasureError(f"the core run's output does not move with the code (range {wide}, early route {'ab'[early]})")
    measured = [(value - out[0]) / span for value in out]
    weights = []
    for code in range(TAPS):
        upper = next(k for k, known in enumerate(codes) if known >= code)
        if codes[upper] == code:
            weights.append(measured[upper])
        else:
            share = (code - codes[upper - 1]) / (codes[upper] - codes[upper - 1])
            weights.append(measured[upper - 1] + share * (measured[upper] - measured[upper - 1]))
    return weights


def route_delays(delays, wide, codes):
    """Core delay of routes a and b: from each early-route code 0 and each late-route code 16."""
    route = []
    for name in (0, 1):
        early_estimate = delays[(wide, name, codes[0])][0]
        late_out, late_step = delays[(wide, 1 - name, codes[-1])]
        route.append((early_estimate + late_out - late_step) / 2)
    return route


def parameters(elements, arrival, mux, route, weights, vdd, kv, ranges):
    """Model parameters in ps: T0, element delays, tap errors on their own routes, weights.

    A tap reaches the output after its arrival at the mux, its trip through the mux to its
    route, and that route's core delay. Its error is what that leaves beside the line.
    """
    def line_delay(k, wide):
        return sum(elements[:k * (wide + 1)])

    def reached(k, wide):
        return arrival[(k, wide)] + mux[k] + route[wide][k % 2]

    result = {"vdd0": [vdd], "kv_per_volt": [kv], "element_ps": [value * 1e12 for value in elements]}
    for wide in ranges:
        word = "fine" if wide == FINE else "wide"
        result[f"t0_{word}_ps"] = [reached(0, wide) * 1e12]
        result[f"tap_error_{word}_ps"] = [(reached(k, wide) - reached(0, wide) - line_delay(k, wide)) * 1e12 for k in range(TAPS)]
        for early in (0, 1):
            result[f"weight_{word}_{('even', 'odd')[early]}"] = weights[(wide, early)]
    return result


def write_parameters(path, values, corner, copied):
    lines = [f"# Sumskew model parameters at {corner}, written by tools/model.py from its block runs"]
    if copied:
        lines.append("# The wide range was not run here, so its entries repeat the fine range's.")
    for name, numbers in values.items():
        lines.append(f"{name} " + " ".join(f"{number:.6g}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")


def characterise(folder, header, netlist, vdd, corner, ranges):
    """Run the model's block runs in folder and write folder/model.params."""
    folder.mkdir(parents=True, exist_ok=True)

    # Line and tap select, and the line 20 mV up
    stimulus, steps = line_stimulus(ranges)
    run_deck(folder / "line", LINE_DECK, stimulus, header, netlist, "line.txt")
    elements, arrival = line_measure(folder / "line" / "line.txt", vdd, steps)
    kv = (line_span(elements[(FINE, SUPPLY_SHIFT)]) / line_span(elements[(FINE, 0.0)]) - 1) / SUPPLY_SHIFT

    # Mux to each route
    stimulus, steps = mux_stimulus()
    run_deck(folder / "mux", MUX_DECK, stimulus, header, netlist, "mux.txt")
    mux = mux_measure(folder / "mux" / "mux.txt", vdd, steps)

    # Core through its chains
    step = {wide: line_span(elements[(FINE, 0.0)]) * (wide + 1) / ELEMENTS for wide in ranges}
    stimulus, steps = core_stimulus(ranges, arrival[(0, ranges[0])] + mux[0], step)
    run_deck(folder / "core", CORE_DECK, stimulus, header, netlist, "core.txt")
    delays = core_measure(folder / "core" / "core.txt", vdd, steps)
    route, weights = {}, {}
    for wide in ranges:
        route[wide] = route_delays(delays, wide, WEIGHT_CODES)
        for early in (0, 1):
            weights[(wide, early)] = weights_of(delays, wide, early, WEIGHT_CODES)

    values = parameters(elements[(FINE, 0.0)], arrival, mux, route, weights, vdd, kv, ranges)
    if WIDE not in ranges:
        for name in ("t0", "tap_error"):
            values[f"{name}_wide_ps"] = values[f"{name}_fine_ps"]
        for parity in ("even", "odd"):
            values[f"weight_wide_{parity}"] = values[f"weight_fine_{parity}"]
    write_parameters(folder / "model.params", values, corner, WIDE not in ranges)
    return folder / "model.params"


# Model runs

def run_model(folder, parameters_path, vdd):
    """{(range, code): delay in seconds} of the model over every code of both ranges."""
    binary = folder / "sweep.vvp"
    delays_path = folder / "model_delays.txt"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise dtc.MeasureError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}", f"+sumskew_parameters={parameters_path}",
                          f"+delays={delays_path}"], capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or "FATAL" in ran.stdout + ran.stderr:
        raise dtc.MeasureError(f"the model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_delays(delays_path)


def read_delays(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise dtc.MeasureError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["range", "code", "delay_ps"]:
        raise dtc.MeasureError(f"{path}: the first line must be 'range code delay_ps'")
    delays = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            wide, code, delay = int(words[0]), int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise dtc.MeasureError(f"{path}:{number}: not 'range code delay_ps': {line[:60]!r}") from None
        if len(words) != 3 or not math.isfinite(delay):
            raise dtc.MeasureError(f"{path}:{number}: not 'range code delay_ps': {line[:60]!r}")
        delays[(wide, code)] = delay * 1e-12
    missing = [key for key in ((wide, code) for wide in (FINE, WIDE) for code in range(256)) if key not in delays]
    if missing:
        raise dtc.MeasureError(f"{path}: {len(missing)} codes have no delay, the first range {missing[0][0]} code {missing[0][1]}")
    return delays


def inl_lsb(delays, wide):
    """Endpoint INL of the 256 codes of a range, in that range's LSB."""
    return dtc.endpoint_inl_lsb([delays[(wide, code)] for code in range(256)], 1)


def model_error_lsb(model, transistors, codes):
    """Worst |model - transistors| of the codes, each referred to the first code, in LSB of the transistors' span."""
    first, last = codes[0], codes[-1]
    lsb = (transistors[last] - transistors[first]) / (last - first)
    if lsb <= 0:
        raise dtc.MeasureError("the transistors' delays do not rise over the sampled codes")
    return [((model[code] - model[first]) - (transistors[code] - transistors[first])) / lsb for code in codes]


# Bench

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"model: run under signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _CORNER ({error})")
    try:
        path = characterise(folder, header, netlist, vdd, corner, [FINE, WIDE])
        delays = run_model(folder, path, vdd)
        worst = {}
        for wide, word in ((FINE, "fine"), (WIDE, "wide")):
            inl = inl_lsb(delays, wide)
            worst[word] = dtc.worst(inl)
            print(f"inl_{word}_lsb = {abs(worst[word]):.6g}")
            print(f"inl_{word}_signed_lsb = {worst[word]:.6g}")
        print(f"inl_lsb = {max(abs(value) for value in worst.values()):.6g}")
    except dtc.MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
