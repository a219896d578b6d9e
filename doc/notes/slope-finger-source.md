# Finger source node between ramps

## Design

Each finger of a slope control stacks the cascode, the long source and the input switch,
with the range switch below. Between ramps the input switch is open, and the pull-up `XMu`
(a 0.42/0.15 um pfet with its gate on the slope input) holds the source node (y) at `vdd`.
When the input rises, the switch pulls y to ground, and the source conducts only once y
has fallen below the line less a threshold. The charge of y (the source's gate-to-source
charge and the node's junctions) is drawn from `vdd` every period in all eight fingers,
including the four that are held off in the wide range. On the schematic core at tt the
pull-ups of both slope controls draw 0.104 mW in the macro (note on power and delay by block).

Parking y at ground is not an option. The finger would then conduct its full current from
the output's reset pfet for the whole time between ramps.

## Variants

Each variant changes only `XMu` in a copy of the slope control, and the joined variant also
takes `join` into each finger. The resting level of y is the level of finger 0 of slope
control a before the ramp of the code-8 period of `core_interp` at tt.

| Variant | `XMu` | y at rest, tt (V) |
|---|---|---|
| Drawn | 0.42/0.15 um pfet from y to `vdd`, gate on the slope input | 1.800 |
| Long pull-up | the same pfet with l = 1 um | 1.800 |
| Floating | removed | 0.459 |
| Joined to x | 0.42/0.15 um nfet from y to the cascode node (x), gate on the line-joining signal `join` | 0.791 |

In the joined variant, `join` is high only while the input is low and the output is back
high, so y is tied to x, which the keeper holds, exactly while the lines are joined. The
source then has no drain-to-source voltage and draws no current.

## Runs

Each variant is a copy of `circuit/slope.spice` with the change in the table above, kept
under `build/` and never in `circuit/`. Each bench is a copy of its deck in
`benches/blocks/` that includes that copy in place of the slope control, and the
`core_interp` copy also probes the line, x and y of slope control a. To repeat a run, make
the same copies and run `tools/simulate DECK CORNER`. Every run was made that way on
2026-12-22 on the circuit of commit 97d93fb, schematic core, as one single-threaded ngspice
process under `nice`. A `core_interp` run took 3 to 4 minutes, and a kick, history or
range-change run 1 to 2 minutes. No variant was run in the macro or on the extracted core.

The core power is the average of the core's own supply over the 17 measured periods of
`core_interp` (`power_uw`). The DNL is the bench's `dnl_lsb`, and the rise ratio is the
smaller of its two `rise_ratio` values. The code 0 delay is from `ref` to `out` in the first
measured period of the pass with input a early. The line drift is how far the source-gate
line of slope control a moves between the rests before the code-8 and the code-16 periods,
eight periods apart.

## Results

### Core interpolation

| Variant | Corner | Core power (uW) | Against drawn (uW) | \|DNL\| (LSB) | Rise ratio | Code 0 delay against drawn (ps) | y at rest (V) | Line drift (uV) |
|---|---|---|---|---|---|---|---|---|
| Drawn | tt | 503.8 | | 0.070 | 4.30 | | 1.800 | 13 |
| Drawn | ss_cold | 390.3 | | 0.078 | 2.36 | | 1.620 | 8 |
| Drawn | ff_hot | 627.7 | | 0.039 | 6.52 | | 1.980 | 13 |
| Long pull-up | tt | 505.6 | +1.8 | 0.070 | 4.32 | +35.6 | 1.800 | 34 |
| Long pull-up | ss_cold | 391.0 | +0.7 | 0.069 | 2.38 | +45.8 | 1.584 | 19 |
| Long pull-up | ff_hot | 627.7 | 0.0 | 0.043 | 6.54 | +29.2 | 1.980 | 39 |
| Floating | tt | 454.7 | -49.1 | 0.072 | 4.31 | -46.4 | 0.459 | 129 |
| Floating | ss_cold | 347.8 | -42.5 | 0.071 | 2.38 | -65.5 | 0.397 | 37 |
| Floating | ff_hot | 569.9 | -57.8 | 0.049 | 6.50 | -39.5 | 0.508 | 267 |
| Joined to x | tt | 474.8 | -29.0 | 0.084 | 4.32 | -41.1 | 0.791 | 20 |
| Joined to x | ss_cold | 361.8 | -28.5 | 0.078 | 2.37 | -56.5 | 0.605 | 13 |
| Joined to x | ff_hot | 596.3 | -31.4 | 0.060 | 6.58 | -39.1 | 0.971 | 20 |

### Kick, history and range change

The kick figures are `kick_ps` and `reverse_ps` of `benches/blocks/slope_kick.sp`, the
shift of one ramp's mid-rail crossing with the other ramp present. The history figure is
`a_shift_ps` of `benches/blocks/slope_history.sp`, the ramp of route a right after a
period of code 255 in the wide range against the same ramp two periods later. The range
figures are `fine_error_lsb` and `wide_error_lsb` of `benches/blocks/core_range.sp`, the
first edge after each range change against the settled one.

| Variant | Corner | Kick, early / late (ps) | History, route a (ps) | First fine / first wide edge (LSB) |
|---|---|---|---|---|
| Drawn | tt | 0.011 / -0.020 | -0.027 | 0.040 / 0.016 |
| Drawn | ss_cold | 0.067 / 0.022 | -0.015 | 0.034 / 0.018 |
| Drawn | ff_hot | -0.006 / 0.027 | 0.039 | -0.001 / 0.001 |
| Floating | tt | 0.028 / -0.005 | -2.636 | 0.066 / 0.005 |
| Floating | ss_cold | 0.031 / -0.026 | -3.429 | 0.032 / 0.017 |
| Floating | ff_hot | 0.045 / 0.063 | -2.403 | 0.102 / 0.030 |
| Joined to x | tt | -0.006 / -0.025 | -0.161 | 0.028 / 0.003 |
| Joined to x | ss_cold | 0.024 / -0.071 | -3.562 | -0.126 / -0.001 |
| Joined to x | ff_hot | -0.008 / 0.000 | 0.029 | 0.003 / -0.049 |
| Joined to x, keepers 0.84/2 um | tt | | -0.040 | |
| Joined to x, keepers 0.84/2 um | ss_cold | | -2.973 | 0.075 / -0.030 |
| Joined to x, join switch 0.84/0.15 um | tt | | -0.147 | |
| Joined to x, join switch 0.84/0.15 um | ss_cold | | -3.198 | |

The long pull-up was not run on these benches. The last four rows are the two attempts to
mend the joined variant at ss_cold, each with one more change to the joined copy. The variant with keepers of twice the width drew
542.7 uW at tt in `core_interp` (DNL 0.072 LSB, rise ratio 4.35), 39 uW more than the drawn
circuit.

## What the figures support

None of the variants can replace the drawn pull-up on this evidence.

The long pull-up saves nothing. The charge of y does not depend on the pull-up's drive, and
the longer gate on the slope input delays every edge by 29 to 46 ps. At ss_cold it leaves y
at 1.584 V before the next ramp, so the resting level then depends on the time since the
last ramp.

The floating node saves the most, 49 uW of the core's 504 uW at tt. That is less than the
pull-ups' 104 uW in the macro, partly because y still swings by about 0.46 V and is then
charged from the output through the cascode. The DNL and the ramp are unchanged, and the
kick shifts stay below 0.07 ps, well inside the 0.1 LSB of the note on the line kick. But
y rests wherever the source leaves it. The ramp after a wide period moves by 2.4 to 3.4 ps
(0.8 to 1.3 LSB) against at most 0.04 ps on the drawn circuit, and the line drifts by up to
0.27 mV over eight periods at ff_hot. The history finding (note on the history row after
the finger redesign) would not hold.

Joining y to x saves 28.5 to 31.4 uW and keeps the rise ratio. The DNL grows by 0.014 LSB
at tt and 0.021 LSB at ff_hot, and the kick shifts stay at the drawn circuit's size. At tt
and ff_hot the ramp after a wide period moves by 0.16 and 0.03 ps. At ss_cold it moves by
3.6 ps (0.88 LSB), as much as with the floating node, and the first fine edge after the wide
range is 0.13 LSB off against 0.03 LSB. Neither keepers of twice the width nor a join switch
of twice the width brought it back (3.0 and 3.2 ps), so the switch between y and x is not
the only cause, and the keepers cost more power than the variant saves. The cause at
ss_cold was not traced further. The history finding is therefore at risk at ss_cold, while
the kick finding holds at all three corners.

Every variant that parks y lower also removes the dead time of pulling y down from `vdd`,
so code 0 arrives 39 to 66 ps earlier. That bears on the code-0 and full-scale delays of
finding F11 (Review of the second landing).

Even if the joined variant were mended at ss_cold, its saving of about 0.03 mW would leave
the `power` row near 2.1 mW against 1.8 mW. Any variant that is taken up must first be run
on the drawn core through the `history`, `interp` and `power` benches, because the
extraction adds wiring to x and y that these schematic runs do not include. The drawn core
is not changed here.
