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

## Long sources

With the long current sources (7.35/1 um fingers, reference units of 0.8/1 um) and the
cascodes shortened to 4.2/0.15 um, the cascode gate from the l=4 diodes left each source only
about 20 mV above its saturation voltage at tt. The diodes were lengthened to l=8, which puts
the cascode gate at 1.47 V at tt and 1.36 V at ss_cold.

`benches/blocks/slope_headroom.sp` holds the output at 0.45 of the supply (the cells'
threshold) and compares each stack device with its saturation voltage, first nominal and then
with the reference sources' threshold raised by 20 mV and the cascode diodes' lowered by 30 mV.
Both shifts are at least 3 sigma of those devices, taking the kit's 24 mV at 0.84/0.15 um and
scaling it by the square root of the gate area, and both move the source towards triode. At
ss_cold (no seed, schematic) the source sits 160 mV above its saturation voltage nominally and
116 mV with the shifts, and the cascode 230 and 255 mV.
