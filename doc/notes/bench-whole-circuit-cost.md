# Whole-circuit runs were too slow for CI

## Symptom

The first `function` run at tt, with the decoder as transistors (2,004 MOSFETs) and
`.option reltol=1e-4 trtol=1`, had not finished its 204 ns after 45 minutes and was stopped
by the sign-off time-out. A 14 ns slice of the same deck took 2,248 time points and 7,258
iterations, about 10 us of one core per MOSFET and iteration while the machine was busy.

## Cause

The whole circuit is never idle for long. The rising and the falling wavefront each take
about 2 ns to cross the 45 elements, the decoder switches after the falling edge, and the
slope outputs ramp and reset, so the step rarely grows past 15 ps. At a relative tolerance
of 1e-4 every node's small motion also forces short steps, and a third of the time points
were rejected.

## Fix

The timing benches run at `reltol=1e-3 trtol=1`. On the same slice this needed 3,016
iterations instead of 7,258 and moved the code-0 delay by 5.5 ps (0.3 %), which is common to
every code to within the figures' needs; the tightening run that shows this is recorded in
the README. The code sweeps run the decoder's logic in Icarus through `d_cosim` with
500 ohm source resistors on its outputs, which takes its 806 MOSFETs out of the 80-period
sweeps. The interpolator bench keeps a 10 ps step limit, because at 50 ps the solver's own
scatter moved the DNL by up to 0.1 LSB.
