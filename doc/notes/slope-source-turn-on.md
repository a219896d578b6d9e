# Long current sources slow to turn on

## Design

Each slope control has eight fingers. A finger is a 4.2/0.15 um cascode, a 7.35/1 um
current source and a 2.1/0.15 um input switch at the rail side, with the range switch below
it. Between ramps a 0.42 um pfet parks the source node (y) at `vdd`, and a keeper (0.42/2 um
nfet from the cascode's source node x to ground, gate on the source-gate line) draws a few
microamperes through the cascode, which holds x at one level. The keeper also runs during
the ramp, where its size makes it about 3 % of the finger.

## Symptom

With the lines switched apart for the ramp, x had to rest at a level that does not depend
on the time since the last ramp. Parked at `vdd` by a pfet, x rose to about 2.3 V when the
source turned on, and the output did not move until the source current had pulled x back
below the cascode's turn-on level. On `benches/blocks/slope_kick.sp` at tt (no seed,
schematic) the time from the slope input to the mid-rail crossing of the output grew from
368 to 482 ps.

## Cause

A source that turns on from cut-off takes part of its channel charge through its drain (the
model's charge partition), which pushes the small node x up by about 0.5 V. From `vdd` the
source then has to discharge x by about 1.3 V before the cascode conducts, and that charge
grows with the gate area of the source.

## Fix

The pfet on x was replaced by the keeper, so x rested at about 0.75 V at tt and needed only a
few hundred millivolts to reach its ramp level. The same bench then read 336 ps. With the
reference current raised by half and the source-gate line capacitance doubled (see the note
on the cascode gate) it read 252 ps at tt, against about 240 ps in the first cut.

Note that the keepers run all the time, also on the fingers held off in the wide range.
The `power` bench at tt read 1.52 mW with this circuit and 1.28 mW with the first-cut slope
controls and mirror on the same tree, against the specification's 1.8 mW. The keepers and
the larger reference current are the static part of the difference. A longer keeper would
save power, but x would then settle more slowly after a ramp, and the line switches depend
on x being back before they close.
