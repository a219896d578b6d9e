# Poly contacts and wide devices near taps

## Symptom

Two drawings that KLayout's deck passed failed Magic's full rules. In the first `picell`, the
enable pad below the nfet stack sat 0.19 um from the cell's p-tap, and Magic reported
`licon.9 + psdm.5a` (poly contact to p-diffusion under 0.235 um). In the first drawing of the
slope controls, every 20 um line capacitor and every 14.7 um finger source failed `LU.2`
(n-diffusion more than 15 um from a p-tap), and the reset pfets, top-aligned with the
capacitors in their row, failed `LU.3` against their n-tap.

## Cause

Magic counts a p-tap as p-diffusion, so a poly contact must keep 0.235 um from it, not the
0.19 um that holds against n-diffusion. The latch-up rule is measured from the tap contacts to
every point of a diffusion, and a rail below a row of tall devices leaves their far ends out
of reach.

## Fix

The enable pad and the nfet stack above it were moved up by 0.045 um. In the slope control
rows, every device now stands on its rail (bottom-aligned), and a p-tap column of the row's
height stands beside every finger and every capacitor. A pfet inside a finger stands in an
n-well island of its own with an n-tap column beside it, 0.62 um clear of the n-diffusion on
either side. If you draw a device taller than about 14 um, give it a tap within reach of its
far end too.
