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

## Long sources and switched lines

With the long sources (7.35/1 um fingers, reference units of 0.8/1 um at 18 uA each) and
the cascodes at 4.2/0.15 um, the cascode diodes are 0.42/10 um. The cascode line sits at
about 1.41 V at ss_cold during a ramp, and the source-gate line at about 0.99 V.

`benches/blocks/slope_headroom.sp` holds the output at 0.45 of the supply (the cells'
threshold), steps the input high and compares each stack device with its saturation voltage
0.5 ns later, while the lines are apart and carry their droop. It runs first nominal and then
with the reference sources' threshold raised by 20 mV and the cascode diodes' lowered by
30 mV. Both shifts are at least 3 sigma of those devices, taking the kit's 24 mV at
0.84/0.15 um and scaling it by the square root of the gate area, and both move the source
towards triode. The table gives the margins above the saturation voltage (no seed,
schematic).

| Corner | Draw | Source margin (mV) | Cascode margin (mV) | Ramp current (uA) |
|---|---|---|---|---|
| ss_cold | nominal | 149 | 196 | 766 |
| ss_cold | 3 sigma | 111 | 216 | 847 |
| tt | nominal | 236 | 100 | 862 |
| tt | 3 sigma | 198 | 121 | 907 |
| ff_hot | nominal | 324 | 14 | 881 |
| ff_hot | 3 sigma | 285 | 37 | 939 |

Diodes of l=8 left the source 56 mV with the draw at ss_cold, and diodes of l=12 put the
cascode 37 mV into triode at ff_hot, where the threshold point is highest.

