# One ramp's start moved the other ramp's edge

## Symptom

In the first cut the two slope controls took their source-gate lines from one shared
reference node through 4.2/0.15 um transmission gates. At ff_hot the running ramp reached
mid-rail 3.9 to 4.4 ps later when the other ramp started, against a fine LSB of about
2.2 ps. `benches/blocks/slope_kick.sp` repeats the case. It drives the early edge into route
a and the late edge a coarse step later into route b, or holds the late tap still, and
compares the early ramp's mid-rail crossing in the sixth period. With the first-cut circuit
it read -3.97 ps at tt (deck `slope_kick`, tt, no seed, schematic).

A first fix split each line from the shared node with a 1 kohm poly resistor into its own
6.6 pF, and gave every finger a dummy of its source gate whose channel was switched off by a
driver as the source turned on, so that a line held the same charge before and after a ramp.
On `slope_kick` the early edge then moved by 0.06 ps at tt and 0.02 ps at ff_hot. The
`interp` bench at tt (schematic) then read a DNL of 1.19 LSB, because the step from code 15
to 16 (and from 31 to 32) was -0.5 ps while the steps inside the interval were 2.6 to 3.0 ps.

## Cause

Each ramp start drew channel charge from its line (see the note on long current sources),
and the transmission gates joined the two lines within about 0.1 ns, so the late ramp's
draw reached the line of the ramp that was still running.

In the first fix the dummy drivers took about 0.3 pC from `vdd` at every ramp start. A copy
of `slope_kick` fed through the package model of the benches (0.5 ohm, 0.5 nH and the macro
decoupling) showed a 29 mV supply dip at the early ramp's start, and the late ramp's crossing
moved by 1.96 ps when the early edge was present (tt, no seed, schematic). Between codes 15
and 16 the early ramp changes sides, so that dip delayed the late ramp of code 15 and not the
ramp of code 16.

## Fix

The dummies and their drivers were removed. The reference stays shared, so that its mismatch
moves both ramps alike, and each line leaves it through a long kit poly resistor
(`res_high_po_0p35`, l=100 um, about 93 kohm) into its own decoupling (two 20/20 um nfet
capacitors, about 6.6 pF, and about 2 pF on the cascode line). No DC current flows into a
line, so the resistors drop nothing. The line time constant is about 0.6 us, so a ramp's
charge returns to its own line when the input falls and almost none of it reaches the other
line. The package copy of the bench then read an 11 mV supply dip and a 0.09 ps move of the
late ramp.

The table gives the early edge with the late tap carrying an edge, less the same without one,
on `slope_kick` with this circuit (no seed, schematic). The fine LSB is the `interp` bench's
coarse step over 16 at the same corner.

| Corner | Fine LSB (ps) | Shift (ps) | Shift (LSB) |
|---|---|---|---|
| tt | 2.34 | 0.083 | 0.04 |
| ff_hot | 1.91 | 0.130 | 0.07 |

Both are below the 0.1 LSB that the design allows.

Note that a line now reaches its periodic level only after several microseconds. The line
falls by about 30 mV during a ramp and returns when the input falls, and its level before a
ramp drifts by about 0.3 mV over the first 50 ns after the operating point.

With this circuit the `interp` bench (schematic, with the coarse path as it then stood) read
a DNL of 0.23 LSB at tt and 0.40 LSB at ff_hot, against 0.29 and 0.78 LSB in the first cut.
The step into the next interval is still the shortest of the 16 at both corners (1.81 and
1.86 ps at tt against a mean of 2.34 ps, 1.28 and 1.15 ps at ff_hot against about 1.95 ps),
so part of the coupling remains. The 11 mV supply dip at each ramp start is the next
suspect.
