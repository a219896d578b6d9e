# Slope outputs slowed by their extracted wiring

## Symptom

On the extracted core the ramps on `sa` and `sb` take 1.7 to 1.8 times as long as on the
schematic, and the measured LSB shrinks. The interpolated DNL still holds well inside its
limit. Figures from the `core_dnl` bench with `signoff sim` (then a copy of `benches/blocks/core_interp.sp` without its threshold probe; the block bench itself now serves the row and gave the same DNL at tt, 0.0983 LSB), nominal devices, on the
schematic without wire loads and on the extraction:

| Corner | Ramp 90 to 10 %, schematic (ps) | Ramp, extracted (ps) | LSB a early / b early, extracted (ps) | DNL, schematic / extracted (LSB) |
|---|---|---|---|---|
| tt | 270 | 485 to 489 | 1.96 / 1.98 | 0.044 / 0.098 |
| ss_cold | 238 | 454 to 457 | 3.37 / 3.29 | 0.058 / 0.045 |
| ff_hot | 300 | 526 to 529 | 1.48 / 1.55 | 0.077 / 0.067 |

## Cause

Magic's capacitance extraction (`signoff extract`, capacitance only) puts 102.3 fF of wiring
on `sa` and 102.1 fF on `sb`, against the 8 fF that the schematic once estimated. Each output runs on a shielded met2
track along both finger rows (about 110 um each) and along the 82 um interpolator row, and
the vss and vdd shields on either side carry most of it (54 fF to vss, 30 fF to vdd). The
two outputs couple to each other by 3.1 fF.

## Fix

None needed for the DNL row. The fingers now carry twice the current (note on the ramp
speed), which takes back most of the slowing. The present drawing puts 104.1 fF of wiring
on `sa` and 104.5 fF on `sb`, with `sb` on a met3 track of its own under the interpolator
(note on the bias-line coupling). Shorter finger rows, or unshielded tracks with more space
between them, would cut the load further.
