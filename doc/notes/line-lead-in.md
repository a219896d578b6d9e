# Delay line lead-in

## Design

Near the line input the pre-skew inputs have no node three or five inverters back. Each
missing input is tied to the earliest node of the same polarity, which is the line input
for odd inverters and the first inverter output (`n1`) for even ones. Tying an even
inverter's pre-skew input to the line input itself would drive it with the wrong
polarity. The wavefront therefore starts with an error that dies out over the lead-in,
and the first tap step (e1 - e0) must lie within 0.1 LSB of the mean step at ss_cold.

## Problem

With 10 lead-in elements the first step at ss_cold was 0.12 LSB short of the mean
(57.26 ps against 57.69 ps). The same figure at a 25 ps time step (-0.12 LSB) showed that
it was not a time-step artefact.

## Fix

The lead-in was lengthened to 11 elements, so the line has 46 elements in all. Every
lead-in and lead-out element output carries a dummy tap buffer with the same drop, routes
and off gates as a tapped one.

## Results

`benches/blocks/line_steps.sp` at ss_cold, fine range, with `tran 50p` and `tran 25p`:

| Lead-in elements | Mean step (ps) | e1 - e0 against mean (LSB) | Last step against mean (LSB) |
|---|---|---|---|
| 10 | 57.69 | -0.118 (-0.123 at 25 ps) | 0.023 |
| 11 | 57.70 | 0.028 (0.029 at 25 ps) | 0.019 |
| 12 | 57.70 | 0.043 (0.044 at 25 ps) | 0.022 |

At ff_hot the 11-element lead-in gives 0.011 LSB.
