# Slope control cascode gate too low

## Symptom

In the first run of `core_interp` at tt the reference node of each slope control sat at 1.6 V
instead of about 0.9 V. The fingers then carried several times their design current, and the
ramps curved from the start.

## Cause

The cascode gate was set by a diode of w=0.42 l=0.6 at 5 uA, which gave 0.84 V. That is below
the source gate voltage plus a saturation voltage, so the reference source device was pushed
into triode and its gate rose until the branch took its current.

## Fix

The diode was lengthened to l=4. The cascode gate now sits at 1.19 V at tt and 1.15 V at
ss_cold, with the reference node at 0.92 V and 1.02 V. If you change the reference current or
the unit size, check that the reference node stays well below the cascode gate.
