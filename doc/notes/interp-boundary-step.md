# Short step into the next interval at ff_hot

## Symptom

In the `interp` bench at ff_hot, with the slope controls on their shared reference, the
interpolated steps inside an interval grew from about 1.8 to 2.4 ps, and the step from
code 15 to 16 (and from 31 to 32) was only 0.58 ps (0.45 ps), against an LSB of 2.07 ps.
The DNL read 0.78 LSB against the 0.5 LSB limit. At tt and ss_cold it read 0.29 and 0.24 LSB.
The same bench with each slope control on its own reference, on taps t6 to t8, had no such
step at ff_hot (0.35 LSB, steps into the next interval of 2.0 ps).

## Cause (not yet confirmed)

Between codes 15 and 16 the multiplexer moves route a from tap t0 to tap t2 while every
cell pair sits on route b, so the ramp on a starts a coarse step after the ramp on b
instead of a step before it. With the shared reference the two bias lines are joined
through their transmission gates, and the charge that the late ramp draws at its start can
reach the line of the ramp that is still running. That is the coupling that finding R2
warns of, and it would slow the timed ramp only at codes where route a carries the later
tap. A run that holds route a on t0 across the boundary, and one with a larger line
capacitor or a longer gate, would tell.

## Fix

None yet. The `interp_dnl` row stands on the pending list with the figures above, and the
planted fault aimed at it is listed as a miss while the row fails without it.
