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
the README. The code sweeps then ran the decoder's logic in Icarus through `d_cosim` with
500 ohm source resistors on its outputs, which took its 806 MOSFETs out of the 80-period
sweeps. They now run a copy of the decoder's select gates alone, at about the same cost (note
on the mux select drive). The interpolator bench keeps a 10 ps step limit, because at 50 ps the solver's own
scatter moved the DNL by up to 0.1 LSB.

## Solver trials for the CI time

The configuration solves with KLU. A later trial took the first 62 ns of part 2 of
`codes_fine` at tt (the whole circuit with the co-simulated decoder, about 1,220 MOSFETs,
codes 112 to 115 after the reset and warm-up periods), one run a core with other runs on the
machine. The table gives the CPU time and the largest move of an output edge against the
first row.

| Settings | CPU (s) | Largest edge move (ps) |
|---|---|---|
| `tran 20p`, reltol 1e-3, trtol 1 | 163.9 | |
| same with the default trtol | 160.4 | 0.00 |
| `tran 50p`, trtol 1 | 157.9 | 0.95 |
| `tran 50p`, default trtol | 164.6 | 0.95 |

The first 32 ns were run again with the solver's statistics (`rusage all`).

| Settings | CPU (s) | Time points | Iterations | Device load (s) | Largest edge move (ps) |
|---|---|---|---|---|---|
| `tran 20p`, reltol 1e-3, trtol 1 | 87.2 | 2,097 | 7,573 | 60.4 | |
| reltol 3e-3 | 70.8 | 1,709 | 6,160 | 48.2 | 3.72 |
| `method=gear` | 104.3 | 2,895 | 9,690 | 72.9 | 0.54 |
| `bypass=1` | 66.2 | 2,105 | 7,593 | 43.9 | 4.38 |

Device evaluation takes about 70 % of the time, and the step is set by the circuit's
activity rather than by the step limit or trtol. The options that save time move edges by
more than an LSB, so the benches keep `tran 20p` at reltol 1e-3. A period of the whole
circuit therefore costs about 27 s of one core at tt, and CI time follows from the number
of periods that the rows need.

The same 32 ns were run side by side with and without KLU, on a machine loaded with other
runs. Both took 2,097 time points and 7,573 iterations and gave the same output edges to
1 fs. KLU took 99.6 s of CPU against 192.6 s with the default solver, and ngspice's own timer
gave 5.6 s against 58.7 s for the matrix solution.

The `interp` bench, the longest run of CI at about 27 minutes a corner, was tried once at
`tran 20p` in place of its 10 ps limit (`signoff sim` at tt on the circuits of the sign-off
run of the present slope controls). Its DNL read 0.30 LSB with the interval boundary step
largest, against 0.14 LSB at 10 ps, so the bench keeps its 10 ps limit.
