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

The boundary step follows the extracted core. Within an interval the early slope control
starts about a coarse step before the late one. Anything that lets one ramp move the other
shifts the late ramp in every code of the interval but not in the first code of the next,
where the roles change. That step is then too long or too short by the shift.

The first drawing gave the ramps two such paths. The slope inputs and the bias and cascode
lines of both controls ran side by side in the channels over the finger rows, and the
extraction (capacitance only) gave 33.1 fF between `ina` and `inb`, 19.5 fF between `ina`
and the bias line of control b, 31.7 fF between the bias lines and 26.3 fF between the
cascode lines. The side columns that join the rows also put `ina` between the columns of
`iref` and `icas`. Second, the two slope outputs met at every crossing of a stub or riser
with the other output's track, 3.1 fF in all.

The slope-kick block bench shows the mechanism without the tap path. A copy of
`benches/blocks/slope_kick.sp` was pointed at the extracted netlist and shortened to three
periods (tt). It reports how far each ramp's mid-rail crossing moves when the other
control also ramps.

| Core in the copy | Early ramp moved (ps) | Late ramp moved (ps) |
|---|---|---|
| schematic with 100 fF on each slope output and 150 fF on each slope input | -0.02 | -0.03 |
| first drawing, extracted | -14.3 | -13.4 |
| drawing below, extracted | -1.56 | -3.21 |
| drawing below, extracted, with the 2.2 fF between `sa` and `sb` deleted | 0.18 | -0.55 |

The loads alone do nothing, and the remaining shift comes from the slope outputs'
coupling. Each ramp runs from a current source into a node of about 250 fF, so a few
femtofarads to the other ramp pull it along. The shift is the coupled charge over the
ramp current, which is why more current also reduces it.

## Fix

The channels and the side columns were reordered in `layout/core.py`.

- Each slope input runs between vss shields in every channel and in the side columns.
- Each control's bias and cascode lines keep a vss shield between them and every net of the
  other control. The shared mirror nets (`iref`, `icas`, `pg`) sit behind a vss column on
  the left, away from both inputs.
- Only the slope inputs and outputs extend their stubs for equal length, and then only to
  the shield below the twin's track, so no stub ends under the other control's track.
- In the interpolator `sb` leaves the pfets to `sa` and runs on met3 over the nfets,
  between two met3 vss shields, and the b risers go down to it. The two outputs then meet
  only where the sa stubs of the finger rows cross the sb track. They carry 104.1 and
  104.5 fF of wiring, and 0.76 fF between them.

The coupling between the two sides (every net of one control and its interpolator cells
to every net of the other) fell from 255 fF to 14 fF, of which the largest
terms are the two bias lines (1.7 fF) and each output to the other control's bias line
(1.2 fF). `interp` (codes 13 to 18, as above) then read these steps:

| Change | Corner | Steps 13-14, 14-15, 15-16, 16-17, 17-18 (ps) |
|---|---|---|
| shielded channels | tt | 2.49, 2.45, 5.32, 2.39, 2.42 |
| and the side columns | tt | 2.49, 2.44, 5.25, 2.48, 2.46 |
| and the slope outputs' stubs and risers, with the cascode diodes at l=8 | tt | 2.77, 2.75, 5.13, 2.23, 2.23 |
| and fingers of twice the width at l=1 (note on the ramp speed) | tt | 2.81, 2.79, 3.72, 2.38, 2.39 |
| same, from the run of all codes | ss_cold | 4.00, 3.92, 6.77, 3.36, 3.44 |
| fingers of twice the current at 10.4/0.7 um, and `sb` on its own met3 track | tt | 2.90, 2.94, 2.19, 2.49, 2.49 |
| same | ss_cold | 4.07, 4.14, 5.74, 3.46, 3.44 |

In the last two rows the step into the next interval is 0.7 ps short at tt and 1.6 ps
long at ss_cold, against 0.9 and 2.9 ps long before `sb` was moved. The run of the
redesigned tap path on the schematic core (first table) was also 1.4 ps short at tt, so
part of what is left belongs to the routes rather than the drawing. The figures of the
final tree at every corner are those of the CI run in the README.
