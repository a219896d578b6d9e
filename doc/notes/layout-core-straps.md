# Supply straps over the interpolator's enables

## Symptom

In the first drawing of the whole core, LVS reported the ports `pair_a7`, `pair_a_n7` and
`vss` shorted (`signoff run signoff/sumskew_core.toml --only drc,lvs`), and Magic found 14
`met3.2` errors (met3 spacing under 0.3 um) near the middle of the cell row.

## Cause

The middle of the row was taken as 16.5 cell pitches, half a pitch left of the true middle
of the 34 slots. The vss strap's via stack on the cell row's vss rail then landed on the met2
enable column of cell 16, and the sb column stood 0.07 um from the vss strap that the
interpolator already draws at its middle.

## Fix

The middle is 17 cell pitches. The vss strap lands on the interpolator's own strap, the vdd
strap stands 1.6 um left of the middle, clear of the summing riser, and the sa and sb columns
stand 3.2 um either side of it.
