# Summing trunk coupled unequally to the two inputs

## Symptom

In the first drawing of `interp` the three met2 tracks ran over the pfets in the order `sa`,
`sb`, `sum`, at 0.7 um pitch, and every cell's input and drain stubs ran the full height of the
pfet stack. Magic's capacitance extraction of that drawing gave 12.1 fF between `sum` and `sb`
but 5.9 fF between `sum` and `sa`. The loads of the inputs differed as well (29.3 fF on `sa`,
32.4 fF on `sb`), and `sum` carried 45 fF of wiring against the 10 fF that the schematic
estimates.

## Cause

The summing trunk had `sb` for a neighbour on one side and nothing on the other, so only the
`b` input coupled to it along its whole 80 um. A fixed difference between the routes alternates
the LSB of even and odd intervals, and a ramp that couples straight into the summing node is
the feedthrough that the cascode in each cell is there to keep out.

## Fix

Each input track now lies between two met2 shields tied to vdd on the end dummies, in the order
shield, `sa`, shield, `sb`, shield, `sum`. The input stubs stop below the summing track, and the
drain stub of each cell reaches up only to it. The summing track is 0.14 um wide and 0.42 um
clear of the top shield, because its load sets how far the summed edge lags the two ramps. The
extraction of `interp` (Magic, capacitance only) gives:

| Net pair | First drawing (fF) | Present drawing (fF) |
|---|---|---|
| `sum` to `sa` | 5.9 | 0.69 |
| `sum` to `sb` | 12.1 | 0.72 |
| `sa` total | 29.3 | 31.9 |
| `sb` total | 32.4 | 31.9 |
| `sum` total | 45.4 | 33.3 |

The extracted netlist, not the 10 fF estimate, is what the `interp` row is judged on once the
core is drawn.
