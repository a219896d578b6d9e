# The model's parameter reader crashed Icarus

## Symptom

The first cut of `model/sumskew.sv` compiled, and `vvp` ended with a segmentation fault
at time 0 before printing anything. An earlier form stopped with "sorry: unpacked array
parameters are not supported yet", and another read parameter names as numbers.

## Cause

Icarus 13 here crashes when an automatic task writes a `real` array element through an
`output` argument, does not support string-keyed associative arrays or unpacked array
parameters, and mishandles `$fscanf` into `string` variables. `$isunknown` on a
concatenation also returned 1 for known values, so every code read as undecoded.

## Fix

Values are read by a function that returns each `real`, names are read into plain vectors,
a bit vector records which parameters were seen, and an unknown select or pair enable is
found with the reduction `^{wide, pair_a} === 1'bx`.
