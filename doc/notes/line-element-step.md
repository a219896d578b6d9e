# Delay line element step

## Design

A line element is two pre-skewed inverters (`psinv`). Each inverter has a main pair on
the previous node and two pre-skew pairs on the nodes three and five inverters back. All
nfets are 0.84 um wide for threshold matching and all pfets 1.26 um. The element step is
the coarse step of the fine range, and the specification limits it to 70 ps at every
corner. The design aims at 55 to 60 ps at ss_cold, because a shorter step shrinks the
fine LSB and raises every mismatch figure in LSB.

## Problem

With every device at the minimum length of 0.15 um the pre-skew pairs start each
transition early and add their drive to that of the main pair, so the step at ss_cold
was 31.1 ps. That is half the aimed step and would make the fine LSB 1.9 ps at ss_cold.

## Fix

The pre-skew pairs were lengthened while the main pair kept the minimum length. This
slows the element without adding load that only burns power, and the longer pre-skew
devices also match better. A pre-skew length of 0.27 um gives 57 to 58 ps at ss_cold.

## Results

The sizes were tried on a 30-element study line, with every element output loaded by a
tap buffer (0.84/1.26 um) with 5 fF on its output and 1 fF of wire. The step is the mean
of elements 12 to 26. The last row is the finished line in
`benches/blocks/coarse_path.sp`, with every wire estimate and the real tap select, mux
and chains.

| Main pair length (um) | Pre-skew length (um) | ss_cold (ps) | tt (ps) | ff_hot (ps) |
|---|---|---|---|---|
| 0.15 | 0.15 | 31.1 | | |
| 0.20 | 0.20 | 47.5 | | |
| 0.22 | 0.22 | 53.7 | | |
| 0.25 | 0.25 | 63.3 | | |
| 0.15 | 0.25 | 53.2 | 38.0 | |
| 0.15 | 0.27 | 57.4 | 41.2 | 33.3 |
| 0.15 | 0.30 | 63.7 | | |
| 0.15 | 0.27, finished line | 57.7 | 41.3 | 33.4 |

Lengthening every device can give the same step, but the wavefront then settles more
slowly after the line input. Eleven elements in, the study line's step was still 0.95 ps
off its mean with every device at 0.25 um, against 0.2 ps with only the pre-skew pairs
at 0.25 um, so the main pair stayed at 0.15 um.

The wire estimates of the coarse path were later put at one rate of 0.1 fF/um for met1 and
met2, where the line and tap select had used 0.08 fF/um. `benches/blocks/line_steps.sp` (no
seed, 50 ps step, schematic) then read a mean step of 58.6 ps at ss_cold (largest 58.7 ps)
and 41.9 ps at tt, against 57.7 and 41.3 ps before.
