# Long current sources slow to turn on

## Symptom

The slope control was rebuilt with long current sources (eight fingers with 7.35/1 um
sources, reference units of 0.8/1 um) and about 6.6 pF on each source-gate line. The first
runs of `benches/blocks/slope_kick.sp` (tt, no seed, schematic) showed three faults in turn.

| Version | What was seen |
|---|---|
| Input switch at the rail side, source node left floating between ramps | the source node crept up by tens of millivolts a period, and the line's resting level crept with it (0.6 mV a period over the first 50 ns) |
| Input switch between the source and the cascode, source always on its rail | the output fell from 1.8 to 0.35 V within 75 ps of the input edge and then crept to ground |
| Rail-side switch with 14.7/1 um sources and the source node parked at `vdd` | the source drain node rose from 0.87 to 1.40 V at the input edge, and the output did not move for about 250 ps |

## Cause

With the switch at the rail side, the node between source and switch floats between ramps
and is charged only by the source's subthreshold current. The source's gate charge, and so
the line voltage, then depends on the time since the last ramp, and the operating point
(which has no last ramp) starts the line some millivolts away from its periodic level.

With the switch above the source, the source sits in triode between ramps with its drain at
ground. At the ramp start that drain must rise to its operating voltage against the full
gate-to-drain capacitance of a triode channel (about 45 fF a finger), and the cascode takes
that charge from the output.

A source that turns on from cut-off takes part of its channel charge through its drain (the
model's charge partition). The small drain node is pushed up by several hundred millivolts
and must be pulled back by the source current before the cascode conducts. The charge grows
with the gate area, so the wider source doubled the dead time.

## Fix

The input switch stays at the rail side. A 0.42 um pfet, driven by the slope input, parks
the source node at `vdd` between ramps, so every ramp starts from the same state and the
operating point is that state. The sources went back to 7.35/1 um. The same bench now reads
about 315 ps at tt from the slope input to the mid-rail crossing of the output, and about
345 ps in the first period after the operating point. Note that the turn-on still costs
about 150 ps at tt before the output moves, and this time multiplies the sources' mismatch
as the ramp does.
