# One ramp's start moved the other ramp's edge

## Design

Both slope controls take their source-gate line and their cascode-gate line from one
shared reference in `mirror`. Inside `slope`, each line leaves the shared node through a
small transmission gate (0.42/0.15 um nfet and pfet) into its own decoupling, about 6.6 pF
on the source-gate line and 0.8 pF on the cascode line. The gates conduct only while the
slope input is low and the slope output is back high. A NOR of the input and the inverted
output drives them, and the inverter on the output has 1 um channels, so the lines rejoin a
little after the output has reset.

During a ramp each line is therefore a closed node. The channel charge that the fingers
draw at the ramp start comes from that line alone and returns to it when the fingers turn
off, so the line ends each period at the voltage it started with. The charge never reaches
the other slope control, and the shared node sees only the switching charge of the small
gates.

The return is exact only if every finger node is back at its resting level before the
gates close. The source node rests at `vdd` through a 0.42 um pfet, and a keeper (0.42/2 um
nfet, gate on the line) draws a few microamperes through the cascode between ramps, so the
cascode's source node settles at one level (see the note on the source turn-on).

## Symptom

In the first cut the two lines were joined to one reference node through 4.2/0.15 um
transmission gates that were always on. At ff_hot the running ramp reached mid-rail 3.9 to
4.4 ps later when the other ramp started, against a fine LSB of about 2 ps.
`benches/blocks/slope_kick.sp` drives the early edge into route a and the late edge a
coarse step later into route b. It runs with both edges, with the early edge alone and with
the late edge alone, and compares each ramp's mid-rail crossing in the sixth period with and
without the other edge. With the first-cut circuit the early ramp moved by -3.98 ps at tt
(no seed, schematic).

## Cause

The start of a ramp pulls channel charge from its line, and the always-on gates spread
that charge to the other line within about 0.1 ns, while the other ramp was running.

## Attempts

Gates that open for the ramp were tried first with nothing else changed. The early ramp
then moved by 0.29 ps at tt, because each line ended the ramp about 4 mV low and each
cascode line about 12 mV low. The cascode's source node (x) rested near 0.89 V, reached by
a slow subthreshold creep through the cascode, and was near 0 V when the ramp ended.
Through the source's gate-to-drain capacitance the line lost charge, which the shared node
made up over several periods, so the other slope control's activity still moved the line
level before a ramp (by 0.2 mV on the source line and 1.8 mV on the cascode line).

Parking x at `vdd` with a pfet made the return exact (the line before a ramp then moved by
7 uV with the other ramp present or absent), but it added about 115 ps of dead time. The
keeper replaced the pfet.

## Results

The table gives `slope_kick` on the finished circuit (no seed, schematic). The early shift
is the early ramp's crossing with the late edge present less the same without it, and the
late shift the same for the late ramp and the early edge. The droop is the fall of the
source-gate line during the ramp.

| Corner | Early shift (ps) | Late shift (ps) | Droop (mV) | Input to mid-rail (ps) | Output fall 10-90 % (ps) |
|---|---|---|---|---|---|
| tt | 0.005 | 0.003 | 34.5 | 251.7 | 282.6 |
| ss_cold | -0.004 | -0.028 | 29.7 | 266.5 | 249.5 |
| ff_hot | -0.020 | 0.149 | 38.7 | 253.6 | 314.0 |

Against the fine LSB of the `interp` bench (2.63 ps at tt, 3.67 ps at ss_cold, 2.11 ps at
ff_hot) every shift is below the 0.1 LSB that the design allows. The late shift at ff_hot
(0.07 LSB) is the largest. A likely path is the switching charge of the early slope
control's gates, which reaches the late line through the shared node before the late gates
open.

With this circuit the `interp` bench read a DNL of 0.14 LSB at tt, 0.33 LSB at ff_hot and
0.07 LSB at ss_cold, against 0.29, 0.78 and 0.24 LSB in the first cut. The step into the
next interval is still the shortest of the 16 at every corner (2.26 ps at tt against a mean
of 2.63 ps, 1.41 ps at ff_hot against 2.11 ps). The late shift above accounts for at most
0.15 ps of the 0.7 ps that this step lacks at ff_hot, so most of it arises outside the slope
controls' lines.
