#!/usr/bin/env python3
"""Input sources for a Sumskew bench"""

import sys

import decoder_stage
from decode import decode, tap, tap_code
from sequences import CODE_CHANGE, FINE, PERIOD, REF_START, SELECT_CHANGE, WARMUP, WRAP, sequence

EDGE = 100e-12
DIRECT = ("interp", "tap_inl", "core_path", "history")
STAGED = ("tap_inl",)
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


def direct_sources(name, part=None, staged=False):
    """Select, range and pair-enable lines of the analog path, driven from sources through their own impedance.

    The lines change 1 ns after the falling reference edge, as the decoder's outputs would, so that
    no select moves while a timed edge is in flight. Staged, the mux selects come from the decoder's
    own select gates (tools/decoder_stage.py), and the sources drive the inputs of those gates.
    """
    steps = sequence(name, part)
    levels = [tap(k) if kind == "tap" else decode(kind, k) for kind, k in steps]
    if staged:
        levels, stage = through_stage(levels, [(tap_code(k), FINE) if kind == "tap" else (kind, k) for kind, k in steps])
    steps_levels = [levels[0]] + levels
    title = name if part is None else f"{name} part {part}"
    lines = [f"* Select lines of the {title} bench, written by tools/stimulus.py", f".param periods={len(steps_levels)} warmup={WARMUP}"]
    lines += line_sources(steps_levels)
    if staged:
        lines += ["* Select gates of the decoder", stage]
    return "\n".join(lines) + "\n"


def line_sources(levels):
    """PWL sources through their own impedance for lines that hold levels[k] from 1 ns after the falling reference edge before period k."""
    times = [0.0] + [REF_START + period * PERIOD + SELECT_CHANGE for period in range(len(levels) - 1)]
    return [text for line in levels[0]
            for text in (f"V{line} {line}_source 0 pwl({pwl([step[line] for step in levels], times)})",
                         f"R{line} {line}_source {line} {SOURCE_OHMS}")]


def through_stage(levels, codes):
    """Each period's levels with the mux selects traded for the inputs of the decoder's select gates, and the gates' instance.

    codes holds the (code, range) of each period, whose selects must be those of its levels.
    """
    stage = decoder_stage.Stage()
    staged = []
    for step, (code, wide) in zip(levels, codes):
        selects = {line: level for line, level in step.items() if decoder_stage.SELECT.match(line)}
        if selects != {line: level for line, level in decode(code, wide).items() if line in selects}:
            raise decoder_stage.StageError(f"code {code} does not give the selects of its period")
        staged.append({line: level for line, level in step.items() if line not in selects} | stage.levels(code, wide))
    return staged, stage.instance()


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: stimulus.py SEQUENCE")
    try:
        name = arguments[0]
        sys.stdout.write(direct_sources(name, staged=name in STAGED) if name in DIRECT else sources(name))
    except KeyError as error:
        sys.exit(f"stimulus.py: {error.args[0]}")
    except decoder_stage.StageError as error:
        sys.exit(f"stimulus.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
