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

## Attempts

| Circuit | Run | Ramp 10 to 90 % (ps) | Over the coarse step |
|---|---|---|---|
| fingers 7.35/1 um, schematic core with wire estimates | `interp`, ss_cold, sign-off run of the present slope controls | 249 | 4.24 |
| same | `benches/blocks/core_interp.sp`, ss_cold (65 ps step) | 251 | 3.86 |
| every finger device 1.4 times wider (source 10.29/1, cascode and range switch 5.88, input switch 2.94 um) | same block bench | 224 | 3.44 |
| fingers 7.35/1 um, extracted core | `interp`, ss_cold, CI run of the extracted core | 423 | 7.17 |
| every finger device twice as wide (source 14.7/1, cascode and range switch 8.4, input switch 4.2 um), line and cascode capacitors doubled | `benches/blocks/core_interp.sp`, ss_cold, schematic | 183 | 2.81 |
| same, extracted core | `core_dnl` (`signoff sim`, the same block bench on the extraction), ss_cold | 341 | 5.23 |
| same, extracted core | `interp`, ss_cold (`signoff sim` of the tree before the CI run) | 298 | 4.60 |

Widening every finger device by 1.4 times kept the current density, and so the headroom,
but the ramp sped up by only 11 % on the schematic, and the change was not taken then.
Twice the width was taken once the extracted core had shown how much of the output's load
is wiring. It doubles the ramp current (1.58 mA at ss_cold in `slope_headroom`), and the
line and cascode capacitors were doubled with it, so that the droop of each line during a
ramp stays where it was. The headroom at ss_cold with a 3-sigma draw is 61.6 mV for the
source and 267 mV for the cascode, and at ff_hot with 1.2 times the bias 198 mV and 80 mV.

The coupling between the two ramps falls with the ramp current, and the step into the
next interval at tt fell from 5.13 to 3.72 ps against about 2.8 ps inside the interval
(note on the bias-line coupling).

## Status

The schematic reaches 2.8 coarse steps at ss_cold, and the extracted core 4.6 in
`interp`. The rest is the wiring of the slope outputs. The delay of code 255 in the wide
range fell by only 0.09 ns at ss_cold (4.68 ns in `function`), so the ramp is not what
sets that row.
