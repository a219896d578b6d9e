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

Not found yet. The shift changes sign from code to code of one interval, which a slow
recovery of a bias line or of the finger nodes after the long wide ramp would not do, and
ss_cold, where the ramps are slowest, is clean. The same revision changed the fingers
(twice the current, 10.4/0.7 um sources with the keeper unchanged), the mirror's cascode
diodes and reference units, and the drawing of the core, and none of them was tried alone
on this row.

## Next

Run `history` at tt with each change of that revision backed out in turn, and save the
finger nodes x and y and both lines, to see which node still moves when the first edge
after code 255 arrives.
