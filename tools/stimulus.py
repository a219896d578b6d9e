#!/usr/bin/env python3
"""Input sources for a Sumskew bench"""

import sys

from decode import decode, tap
from sequences import CODE_CHANGE, PERIOD, REF_START, SELECT_CHANGE, WARMUP, WRAP, sequence

EDGE = 100e-12
DIRECT = ("interp", "tap_inl", "core_path", "history")
SOURCE_OHMS = 500


def pwl(levels, times):
    """A PWL source that holds each level from its time, with 100 ps edges."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in points)


def sources(name, part=None):
    """Kit-buffered code, range and reset inputs of the macro for the named sequence."""
    steps = [(0, 0)] + sequence(name, part)
    periods = len(steps)

    # Add the wrap step, whose own period is not run
    steps += WRAP.get(name, [])
    times = [0.0] + [REF_START + (period - 1) * PERIOD + CODE_CHANGE for period in range(1, len(steps))]
    title = name if part is None else f"{name} part {part}"
    lines = [f"* Inputs of the {title} bench, written by tools/stimulus.py", f".param periods={periods} warmup={WARMUP}"]

    # Drive each code bit and the range
    for bit in range(8):
        levels = [(code >> bit) & 1 for code, _ in steps]
        lines += [f"Vcode{bit} code{bit}_source 0 pwl({pwl(levels, times)})",
                  f"Xcode{bit}_driver code{bit}_source 0 0 vdrv vdrv code{bit} sky130_fd_sc_hd__buf_2"]
    levels = [wide for _, wide in steps]
    lines += [f"Vrange range_source 0 pwl({pwl(levels, times)})",
              "Xrange_driver range_source 0 0 vdrv vdrv range sky130_fd_sc_hd__buf_2"]

    # Pulse reset before the first falling reference edge
    # The reset starts high so that an event-driven decoder also sees its falling edge.
    lines += ["Vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
              "Xreset_driver reset_source 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines) + "\n"


def direct_sources(name, part=None):
    """Select, range and pair-enable lines of the analog path, driven from sources through their own impedance.

    The lines change 1 ns after the falling reference edge, as the decoder's outputs would, so that
    no select moves while a timed edge is in flight.
    """
    steps = sequence(name, part)
    levels = [tap(k) if kind == "tap" else decode(kind, k) for kind, k in steps]
    steps_levels = [levels[0]] + levels
    times = [0.0] + [REF_START + (period - 1) * PERIOD + SELECT_CHANGE for period in range(1, len(steps_levels))]
    lines = [f"* Select lines of the {name} bench, written by tools/stimulus.py", f".param periods={len(steps_levels)} warmup={WARMUP}"]
    for line in levels[0]:
        lines += [f"V{line} {line}_source 0 pwl({pwl([step[line] for step in steps_levels], times)})",
                  f"R{line} {line}_source {line} {SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: stimulus.py SEQUENCE")
    try:
        name = arguments[0]
        sys.stdout.write(direct_sources(name) if name in DIRECT else sources(name))
    except KeyError as error:
        sys.exit(f"stimulus.py: {error.args[0]}")


if __name__ == "__main__":
    main(sys.argv[1:])
