# Ramp speed at ss_cold

## Design

The review of the first cut asks for a slope-control ramp whose 10 to 90 % fall lasts 2.5
to 3 coarse steps at ss_cold, because a slower ramp turns every current mismatch into more
time. The locked `rise_ratio` row only asks for at least 1.6 steps, and it is met.

## Attempts

| Circuit | Run | Ramp 10 to 90 % (ps) | Over the coarse step |
|---|---|---|---|
| fingers 7.35/1 um, schematic core with wire estimates | `interp`, ss_cold, sign-off run of the present slope controls | 249 | 4.24 |
| same | `benches/blocks/core_interp.sp`, ss_cold (65 ps step) | 251 | 3.86 |
| every finger device 1.4 times wider (source 10.29/1, cascode and range switch 5.88, input switch 2.94 um) | same block bench | 224 | 3.44 |
| fingers 7.35/1 um, extracted core | `interp`, ss_cold, CI run of the extracted core | 423 | 7.17 |

Widening every finger device by 1.4 times keeps the current density, and so the headroom,
of the first row, but the ramp sped up by only 11 %. The wider cascodes add drain junction
to the output, and the larger input switches slow the chain edge that starts the ramp. The
delay from `ref` to `out` grew by 10 ps and the core's power by 51 uW (same block bench),
so the change was not taken. The extracted core then slowed the ramp by 1.7 times through
the wiring of the slope outputs.

## Status

The ramp stays at 7.2 coarse steps at ss_cold on the extracted core. A shorter drawing of
the finger rows, which cuts the output wiring, is the first step. More finger current
alone does not reach 2.5 to 3 steps.
