# Bias lines settle over several periods

## Symptom

The first `core_interp` run measured code 0 in the second period after the operating point.
Its first step read -4 LSB, and the slope outputs crossed 0.5 V about 6 ps later in that period
than three periods on.

## Cause

Each ramp start draws channel charge from the source gate line, and the line returns through
the reference diode with a time constant of about 9 ns (500 fF against the diode at 10 uA).
The lines therefore settle to their periodic level over roughly five periods after the bias
current appears. In steady operation every period sees the same charge, so the edges repeat.

## Fix

The core benches run four periods at a fixed code before they measure. With that the 16
interpolated steps at tt read within 0.25 LSB. Note that the first few edges after `ibias` is
turned on land a few picoseconds early or late, and whole-circuit benches should allow for the
same settling before they measure.

## Switched lines

Since the lines are switched apart for each ramp (see the note on one ramp's start moving
the other), no charge is left on a line or on the shared reference after a period, and a
line needs no time to recover. Two earlier versions are kept here as warnings. Lines split
from the shared reference by 93 kohm poly resistors into about 6.6 pF approached their
periodic level with a time constant of about 0.6 us, so the `history` row read 0.274 LSB at
tt and every code sweep was biased by about 0.1 LSB a step. Lines switched apart with the
cascode's source node left to creep between ramps still moved by about 0.2 mV with the
activity of the other slope control.

`benches/blocks/slope_history.sp` runs code 8 in the fine range, one period of code 255 in
the wide range (2.5 ns late, with the late ramp on a two steps after b), then code 8 again,
and compares each ramp in the first period after the wide one with the same ramp two periods
later. The table gives the shifts (tt, no seed, schematic).

| Figure | Shift (ps) |
|---|---|
| ramp a, input to mid-rail | -0.077 |
| ramp b, input to mid-rail | -0.058 |
| output edge | -1.51 |

The ramps move by less than 0.03 LSB. The output edge moves by 0.57 LSB in this bench
because the pfet inner nodes of the enabled interpolator cells (between input device,
cascode and switch) rested about 50 mV apart in the two periods, as a saved run of an
earlier version of this bench showed. They creep between edges and
so remember the time since the last one. The bench holds the pair enables at code 8 through
the wide period, which the decoder does not do.

The project's `history` bench (codes 0, 4, 8, 12 and 16, each right after code 255 in the wide
range, against the same code two periods later) read 0.034 LSB at tt (LSB 2.73 ps), against
0.25 LSB allowed, so the cells' memory does not show there at tt. At ff_hot the same bench
read 0.337 LSB, all of it at code 4 (the other codes within 0.1 LSB), while `slope_history`
at ff_hot moved the ramps by 0.043 and 0.057 ps and the output edge by -0.63 ps. The shift
at ff_hot therefore lies outside the slope controls' lines, most likely in the cells, and
the `history` row misses there. The first ramp after the
operating point is within 0.6 ps of the settled one at every corner on
`benches/blocks/slope_kick.sp`, so the warm-up of the benches is enough for the slope
controls.

