# Ramp speed at ss_cold

## Design

The review of the first cut asks for a slope-control ramp whose 10 to 90 % fall lasts 2.5
to 3 coarse steps at ss_cold, because a slower ramp turns every current mismatch into more
time. The locked `rise_ratio` row only asks for at least 1.6 steps, and it is met.

The ramp's time is its node capacitance times the swing over the finger current. On the
extracted core each slope output carries about 285 fF at ss_cold (from the ramp current
and its fall time), of which about 100 fF is wiring and about 30 fF is the fingers' own
drains. More finger current therefore buys nearly its own ratio in speed once the wiring
is in, while on the schematic the drains take back a larger share.

The source's gate area costs power as well as area. Between ramps the parking pfet holds
the source node (y) at `vdd`, and every ramp pulls it to ground, so the source's channel
and junction charge is drawn from the supply once a period.

## Attempts

| Circuit | Run | Ramp 10 to 90 % (ps) | Over the coarse step |
|---|---|---|---|
| fingers 7.35/1 um, schematic core with wire estimates | `interp`, ss_cold, sign-off run of the present slope controls | 249 | 4.24 |
| same | `benches/blocks/core_interp.sp`, ss_cold (65 ps step) | 251 | 3.86 |
| every finger device 1.4 times wider (source 10.29/1, cascode and range switch 5.88, input switch 2.94 um) | same block bench | 224 | 3.44 |
| fingers 7.35/1 um, extracted core | `interp`, ss_cold, CI run of the extracted core | 423 | 7.17 |
| every finger device twice as wide (source 14.7/1, cascode and range switch 8.4, input switch 4.2 um), line and cascode capacitors doubled | `benches/blocks/core_interp.sp`, ss_cold, schematic | 183 | 2.81 |
| same, extracted core | `core_dnl` (`signoff sim`, the same block bench on the extraction), ss_cold | 341 | 5.23 |
| same, extracted core | `interp`, ss_cold (`signoff sim` of a copy of the tree) | 298 | 4.60 |

Widening every finger device by 1.4 times kept the current density, and so the headroom,
but the ramp sped up by only 11 % on the schematic, and the change was not taken then.
Twice the width was tried once the extracted core had shown how much of the output's load
is wiring. It doubled the ramp current, but the macro's `power` at tt (`signoff sim` of
copies of the tree) rose from 2.00 to 2.22 mW, and the core block bench at tt from 436 to
601 uW, because the source gate area had doubled with it.

The fingers therefore keep twice the current at the original source area. The source is
10.4/0.7 um (W/L of 14.9 against 7.35 before), and the reference units of the mirror went
to 0.56/0.7 um so that they keep the fingers' length and current density. The cascode and
both switches keep twice their first width, and the line and cascode capacitors stay
doubled. At tt the core block bench (schematic) reads a rise ratio of 4.30 against 6.50,
a DNL of 0.070 LSB and 504 uW, and `slope_kick` a droop of 19.5 mV on the active line. The
a-to-b offset of `slope_match` at seed 4 is 0.39 ps for the slope controls (3.15 ps in all
with its stand-in chains). `slope_headroom` reads these margins (nominal / 3-sigma draw):

| Corner | Source margin (mV) | Cascode margin (mV) | Ramp current (mA) |
|---|---|---|---|
| ss_cold | 96.9 / 54.8 | 245.2 / 270.6 | 1.71 |
| ff_hot | 253.5 / 207.5 | 109.7 / 139.7 | 1.77 |

The coupling between the two ramps falls with the ramp current (note on the bias-line
coupling).

## Status

The ramp figures of the final circuit on the extracted core are those of the CI run in the
README. The delay of code 255 in the wide range barely follows the ramp (4.68 ns at
ss_cold with the doubled fingers, against 4.77 ns), because the heavier slope input slows
the chain by about as much as the ramp gains. That row is set by the line's lead-in, the
tap path and the output stage.
