# Interpolator cell threshold at ss_cold

## Symptom

With the pfet side of `picell` only twice the nfet width, the summing node at ss_cold did not
leave 0 V until both slope outputs had fallen below about 0.3 V. The cells then switched in
the tail of the ramp, where the finger current collapses and the ramp is no longer linear.

## Cause

The pull-up is a stack of three pfets whose bodies sit at vdd, so the cascode and switch run
with a large body effect. The cell threshold of the three-high stack was far below mid-rail,
and the inner nodes of the pfet side rest about 0.4 V above the summing node, so they must be
charged before the output moves.

## Fix

All three pfets were widened to 2.52 um, three times the nfets. The unloaded cell threshold is
now 0.88 V at tt (mid-rail 0.90 V), 0.74 V at ss_cold (0.81 V) and 1.01 V at ff_hot (0.99 V).
`core_interp` prints the threshold it finds and the early input's voltage at the moment the
late input crosses it.
