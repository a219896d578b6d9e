# History row after the finger redesign

## Symptom

The `history` row compares codes 0, 4, 8, 12 and 16 right after a period of code 255 in
the wide range with the same codes settled. It read 0.07, 0.16 and 0.13 LSB at tt,
ss_cold and ff_hot on the tree before the core was shielded and its fingers given twice
the current. The CI run of commit fca4de1 read these shifts (LSB):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | -0.327 | -0.003 | +0.044 |
| 4 | +0.156 | -0.003 | -0.034 |
| 8 | -0.164 | +0.013 | +0.374 |
| 12 | -0.146 | -0.012 | +0.016 |
| 16 | -0.063 | -0.029 | +0.082 |

Settled repeats of one code differed by 0.05 ps at tt, 0.06 ps at ss_cold and 0.26 ps at
ff_hot (0.11 LSB there).

## Cause

The bench's time step. Two copies of the tree were run with `signoff sim ... history`
after the CI run, with the core extracted as in CI, and then the tree itself at half the
step:

| Tree | Step | tt (LSB) | ss_cold (LSB) | ff_hot (LSB) | Repeat spread, tt / ff_hot (ps) |
|---|---|---|---|---|---|
| fca4de1 (CI run) | 20 ps | 0.33 | 0.03 | 0.37 | 0.05 / 0.26 |
| fca4de1 with keepers of twice the width (0.84/2 um) | 20 ps | 0.28 | | 0.22 | 0.10 / 0.23 |
| 81b550e (shielded drawing, first fingers, l=8 diodes) | 20 ps | 0.17 | | 0.16 | 0.09 / 0.48 |
| fca4de1 | 10 ps | 0.088 | 0.040 | 0.037 | 0.02 / 0.01 |

At 20 ps every tree changed sign from code to code, and its settled repeats spread by more
than the 0.1 ps that the row needs. At 10 ps the repeats agree within 0.05 ps at every
corner (0.053 ps at ss_cold), and the shifts at tt run smoothly from -0.088 LSB at code 0
to -0.055 LSB at code 16, a small recovery of one sign.

## Fix

`benches/history.sp` now runs at a 10 ps step. Each run takes 8 to 10 minutes against 5.
The wider keeper is not taken.
