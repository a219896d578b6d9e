# Interval boundary step on the extracted core

## Symptom

The sign-off run with the macro simulated on the extracted core read an interpolated DNL
of 2.77, 2.43 and 2.82 LSB at tt, ss_cold and ff_hot in `interp`, against 0.14, 0.07 and
0.33 LSB on the schematic. The sixteen interpolated steps of each interval stayed even
(1.9 to 2.5 ps at tt), and the step from code 15 into the next interval was 9.6 to 9.9 ps
at tt. The block row `core_dnl` of `signoff/sumskew_core.toml`, which drives the extracted
core from stand-in chains, read 0.10 LSB at tt.

## Cause

Three short runs of the `interp` deck at tt (codes 13 to 18 only, `signoff sim`, copies of
the tree) separate the tap path from the core:

| Tap path | Core | Steps 13-14, 14-15, 15-16, 16-17, 17-18 (ps) |
|---|---|---|
| redesigned | extracted | 2.20, 2.15, 9.55, 2.30, 2.26 |
| first cut | extracted | 2.07, 2.15, 10.59, 2.01, 2.01 |
| redesigned | schematic with estimated wire loads | 2.82, 2.81, 1.44, 2.63, 2.61 |

The boundary step follows the extracted core. Inside an interval the early route's input
rises about a coarse step before the late one, and in the drawing the slope inputs and the
bias lines of the two slope controls run side by side across the interleaved finger rows.
The extraction (capacitance only) gives 33.1 fF between `ina` and `inb`, 19.5 fF between
`ina` and the bias line of slope control b, 31.7 fF between the two bias lines and 26.3 fF
between the two cascode lines. The early input's edge therefore kicks the late slope
control's bias through wiring, which the idle-only join of the lines was built to prevent,
and the late ramp comes early by a share of the coarse step in every code of the interval
but not in the first code of the next. The stand-in chains of `core_dnl` drive their inputs
with slower edges, and that bench does not separate the two cases the same way.

## Fix

Not made in this revision. The slope inputs must be shielded from both bias and cascode
lines, and each control's bias and cascode lines from the other control's, in the finger
rows of `layout/core.py`, and the slope-output wiring shortened (see the note on the slope
output load). The `interp_dnl` row stands on the pending list with the figures above. The
schematic run above also shows the redesigned tap path's boundary step 1.4 ps short of the
others (0.5 LSB), which is to be checked once the drawing is mended.
