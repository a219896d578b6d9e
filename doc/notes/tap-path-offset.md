# Tap path offset

## Design

A coarse tap's edge leaves its line element (`e0` to `e32`) through the tap buffer and
the fine or wide transmission gate of `tapsel` onto `t0` to `t16`. In the mux, the slice's
isolating inverter drives the edge through the slice's transmission gate onto bus a (even
taps) or bus b (odd taps). The restoring stage of that route and its three-stage chain
then drive the slope control. At the timed edge `e(k)` rises, the tap buffer output and
`t(k)` fall, the isolated node and the bus rise, the restoring output falls and the chain
output rises.

The tap buffer, the transmission gates and the isolating inverter belong to one tap, so
their mismatch scatters the taps. The restoring stage and the chain are shared by every
tap of a route, so their mismatch moves all even taps against all odd taps. Both count
in the coarse-tap INL, because the endpoint line runs through taps 0 and 16, which are
both even.

Every stage now drives its timed edge hard. The device that drives the timed edge is wide
for threshold matching. The device on the other side drives the falling edge that resets
the slope controls, and is sized for that reset (see the note on the reset after a wide
code).

| Cell | Device | First cut (um) | Now (um) | Edge it drives |
|---|---|---|---|---|
| `tap` | buffer nfet / pfet | 0.84 / 1.26 | 1.68 / 1.26 | falling, timed |
| `tgate` | nfet / pfet | 0.84 / 0.84 | 1.26 / 0.84 | falling, timed |
| `mux_slice` | isolating nfet / pfet | 0.84 / 1.26 | 1.68 / 5.04 | rising, timed |
| `mux_slice` | pass nfet / pfet | 0.84 / 1.26 | 1.26 / 5.04 | rising, timed |
| `restoring_stage` | nfet / pfet | 0.84 / 1.26 | 5.04 / 1.26 | falling, timed |
| `chain` | first stage nfet / pfet | 0.84 / 1.26 | 1.68 / 3.78 | rising, timed |
| `chain` | second stage nfet / pfet | 1.68 / 2.52 | 3.78 / 2.52 | falling, timed |
| `chain` | third stage nfet / pfet | 3.36 / 5.04 | 5.04 / 10.08 | rising, timed |

All lengths are 0.15 um. The tap buffer has 0.84 um more gate than in the first cut, which
lengthens the line step at ss_cold from 58.8 to 61.0 ps (probe of code 255 wide through the
whole circuit, `tran 20p`). The restoring stage has a low threshold and trips early on the rising
bus, where the bus is steepest. The mux dummies and the pad on bus b follow the new slice
devices. The chain output carries an estimate of its wire to the slope control (4 fF).
The device count and the node count are those of the first cut.

The sizes come from the kit's threshold mismatch. For nfet_01v8 the sigma is
3.356 mV um over the square root of the area, times geometry factors that reach 2.6 at
0.84/0.15 um (24 mV) and 1.5 at 5.04/0.15 um (6 mV). For pfet_01v8 it is 5.856 mV um over
the square root of the area (13.5 mV at 1.26/0.15 um, 6.7 mV at 5.04/0.15 um). Several
sizings were compared with a nominal run at tt that shifted the threshold of each device
on one tap's path by 10 mV and scaled the change of the chain output edge by that device's
sigma. This run is not kept as a bench. For the first cut it gave 6.5 ps for the restoring
nfet, 2.5 ps each for the tap buffer nfet and the pass nfet, and 2.2 ps for the isolating
pfet. For the present sizes the largest terms were the tap buffer nfet (1.0 ps), the
restoring nfet (0.75 ps), the pass nfet (0.56 ps) and the isolating pfet (0.54 ps). A trial
with a narrow pass pfet was worse, as described in the note on the mux pass gate.

## Bench

`benches/blocks/tap_offset.sp` drives the line from the reference through a
sky130_fd_sc_hd__buf_4, with the real tap select, mux and chains in the fine range. Each
chain is loaded with the gates that a slope control input presents (eight 2.1/0.15 um
finger switches, each with its 0.42/0.15 um pull-up, the 5.04/0.15 um reset pfet and the
line-joining gates). Nine runs select one even tap on a and the next odd tap on b. The
bench takes the mid-rail crossing of every node on each tap's path and splits the delay
into stages.

| Stage | From | To |
|---|---|---|
| line | `ref` | `e(k)` |
| buffer | `e(k)` | tap buffer output |
| select | tap buffer output | `t(k)` |
| isolate | `t(k)` | isolated node |
| pass | isolated node | bus |
| restore | bus | `a` or `b` |
| chain1, chain2, chain3 | `a` or `b` | chain output |

For every stage it prints the odd-tap offset (`offset_STAGE_ps`, the mean of the odd taps
less the mean of the even taps, which is the fitted offset of a line plus an odd-tap offset
because tap parity and tap number are uncorrelated over taps 0 to 16) and the rms and
largest residual after that fit (`scatter_STAGE_ps`, `scatter_STAGE_max_ps`). The offsets
of the stages add up to that of the whole path. `path` is `e(k)` to the chain output and
`total` is `ref` to the chain output. `inl_lsb` is the endpoint INL of `total` in LSB of a
coarse step over 16. Note that this is the tap path alone, without the slope controls and
the interpolator of the `tap_inl` row. The bench first checks its fit on made-up delays
with a known offset, in both signs, and stops with an error if a crossing is missing or
out of order. Until 62eeea5 that check compared with `>`, which ngspice read as an output
redirection, so it never ran. It now compares with `gt`.

Run it with `tools/simulate benches/blocks/tap_offset.sp tt SEED`. A run at a 5 ps step
gave every offset and scatter of seed 5 within 0.06 ps of the bench's 20 ps step.

The configuration's help does not say which seeds the ten `tap_inl` samples use. Over seeds
1 to 10 the first cut's tap path alone gave an endpoint INL of 3.3 to 12.0 LSB, the same
range that the sign-off run of `tap_inl` printed, which suggests the same seeds.

## First cut

Seed 8 had the worst INL (12.0 LSB). Its odd-tap offset split by stage as below
(`tap_offset`, tt, seed 8, schematic). The last row gives the standard deviation of each
stage's offset over seeds 1 to 10, and the row before it the rms over the seeds of each
stage's per-tap scatter.

| Figure | line | buffer | select | isolate | pass | restore | chain1 | chain2 | chain3 | path | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Seed 8 offset (ps) | -0.27 | 0.37 | 0.22 | 1.15 | 1.30 | -20.03 | -2.06 | -0.11 | 0.86 | -18.31 | -18.57 |
| Per-tap scatter, rms over seeds (ps) | 0.78 | 1.81 | 0.87 | 2.52 | 4.45 | 0.20 | 0.15 | 0.02 | 0.04 | 4.63 | 4.59 |
| Offset sigma over seeds (ps) | 0.18 | 1.05 | 0.42 | 1.02 | 2.68 | 12.76 | 1.25 | 0.87 | 0.55 | 13.30 | 13.42 |

The restoring stage set the offset between the routes. Its 0.84 um nfet has 24 mV of
threshold sigma and the bus rose in about 480 ps (10 to 90 %), so the threshold offset
became a time offset of many picoseconds. The pass stage, where the isolating inverter
drives the bus through a 0.84/1.26 um gate, set most of the scatter between taps.

## Results

The table compares the first cut with the redesigned tap path (`tap_offset`, tt, seeds 1 to
10, schematic). The offset and the scatter are those of `total`. These runs, and those under
Corners, had the untimed devices at their earlier sizes (tap buffer pfet and gate pfet
0.42 um, isolating nfet 0.84 um, restoring pfet 0.42 um, chain 0.84, 0.84 and 2.52 um on
the untimed side). Those were widened afterwards for the reset, as in the table above, and
the block runs were not repeated. The `tap_inl` row of the sign-off run gives the figure of
the present circuits.

| Seed | Offset before (ps) | Offset now (ps) | Scatter before, rms / largest (ps) | Scatter now, rms / largest (ps) | INL before (LSB) | INL now (LSB) |
|---|---|---|---|---|---|---|
| 1 | 6.16 | 0.56 | 2.96 / 5.63 | 1.57 / 3.74 | 4.30 | 1.67 |
| 2 | -17.01 | -2.64 | 6.80 / 21.89 | 2.20 / 7.43 | 10.15 | 3.25 |
| 3 | 13.75 | 2.29 | 3.53 / 8.48 | 1.01 / 2.24 | 7.68 | 1.95 |
| 4 | 15.86 | 2.53 | 3.23 / 6.37 | 1.43 / 2.62 | 8.81 | 1.63 |
| 5 | 16.11 | 1.47 | 3.99 / 7.01 | 1.25 / 2.42 | 7.98 | 1.05 |
| 6 | 10.24 | 2.92 | 5.10 / 13.68 | 1.94 / 4.64 | 6.29 | 2.54 |
| 7 | 4.76 | 0.11 | 5.97 / 12.39 | 2.11 / 4.01 | 7.13 | 2.36 |
| 8 | -18.57 | -1.61 | 4.82 / 9.97 | 1.19 / 2.78 | 12.01 | 1.93 |
| 9 | -17.25 | -1.72 | 4.57 / 10.70 | 1.53 / 3.57 | 9.52 | 1.94 |
| 10 | -3.73 | -0.58 | 3.36 / 6.73 | 0.97 / 2.02 | 3.32 | 0.79 |

| Figure, seeds 1 to 10 | line | buffer | select | isolate | pass | restore | chain1 | chain2 | chain3 | path | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Per-tap scatter now, rms over seeds (ps) | 0.79 | 0.70 | 0.49 | 0.52 | 1.04 | 0.04 | 0.04 | 0.00 | 0.02 | 1.48 | 1.57 |
| Offset sigma now (ps) | 0.18 | 0.40 | 0.24 | 0.20 | 0.70 | 1.56 | 0.29 | 0.23 | 0.21 | 1.70 | 1.85 |

The offset sigma fell from 13.4 to 1.9 ps and the per-tap scatter from 4.6 to 1.6 ps rms.
The restoring stage still sets most of the offset. The tap path alone still exceeds the
specification's 2.5 LSB in two seeds (3.25 LSB in seed 2, 2.54 LSB in seed 6), and the
slope controls and the interpolator add their own offset in `tap_inl`. In seed 2, tap 6 is
slow in every per-tap stage (8 ps over the other taps, 22 ps in the first cut), so the
next step is a further cut of the per-tap stages, chiefly the pass gate and the tap buffer.

The path from the tap to the chain output takes 270 to 275 ps at tt, against 480 to
518 ps in the first cut (`tap_offset`, tt, `delay_path_a_ps`), and the bus now rises in
about 245 ps (10 to 90 %, `bus_edge_max_ps`) against 480 ps.

## Corners

The table gives the nominal figures of `benches/blocks/coarse_path.sp` and
`benches/blocks/line_steps.sp` (no seed, schematic, 50 ps step) for the present circuits.
Both chains of `coarse_path` are now loaded with the slope control input of `tap_offset`
in place of a 15 fF capacitor, and the bench prints the mean delay from `e(k)` to the
chain output over the fine taps (`tap_to_chain_ps`). ff_low is ff with 1.62 V and 85 C.

| Figure | tt | ss_cold | ff_low |
|---|---|---|---|
| Line step, mean / largest (`line_steps`, ps) | 42.06 / 42.18 | 58.99 / 59.16 | 45.70 / 45.83 |
| Fine tap step, largest (`coarse_path`, ps) | 42.17 | 59.21 | 45.83 |
| Tap to chain output (`coarse_path`, ps) | 272.6 | 444.5 | 279.6 |
| Code-0 path, `ref` to chain output (`coarse_path`, ps) | 795.5 | 1180.3 | 847.8 |
| Span ratio (`coarse_path`) | 2.003 | 2.002 | 2.004 |
| Chain output edge, 10 to 90 %, largest (`coarse_path`, ps) | 59.2 | 81.4 | 63.0 |
| Tap select and mux power (`coarse_path`, mW) | 0.267 | 0.211 | 0.224 |
| Chain power (`coarse_path`, mW) | 0.052 | 0.040 | 0.044 |

The coarse step at ss_cold stayed under the specification's 70 ps. With the tap buffer at
the first cut's gate area, the line step moved by less than 0.5 ps from the figures in the
note on the line element step. The shorter tap path takes about 230 ps off every code's delay at tt,
which also shortens the full-scale delay in the wide range.

The power bench of the whole circuit was not run. The isolating inverters and their pass
gates add about 11 fF of switched capacitance a slice, and the restoring stages, buses and
chains about 50 fF a route. At 1.8 V and 100 MHz that is about 0.09 mW, which would put the
macro near 1.61 mW against the 1.52 mW of the last `power` run.

## Split in the macro's own path

The block bench above times the tap path alone, on an ideal supply and into a lumped slope
control input. In the macro, the `tap_inl` row reads 1.29 to 3.97 LSB over its ten samples,
and the design review (Review of the second landing, finding F13) fits a route offset of
+2.84 ps on average with 2.88 ps sigma, and 1.84 ps rms of per-tap scatter. This section
splits those figures by stage in the macro's own path, from `ref` to `out`, with the core
simulated from its extraction.

### Runs

The runs use a copy of the `tap_inl` deck that also saves the timed nodes of both selected
taps: e(k), the tap buffer output, t(k), the isolated node, both buses, both restoring stage
outputs, both chains' inner nodes and outputs, and both slope outputs (`sa`, `sb`). It
writes them beside `ref` and `out` and changes nothing else. The copy runs under `signoff
sim` from a copy of `signoff/sumskew.toml` that differs only in its name, in the deck of the
`tap_inl` bench, and in a `set num_threads=1` init line that `signoff` already writes.
`signoff` seeds sample N with `.option seed=N`, and the decks that it writes for two samples
differ in that line alone. Samples 3 to 10 therefore ran in ngspice from the deck that
`signoff` wrote for sample 1, with only the seed changed, in the same init, and were read
with `tools/measure.py tap_inl`. Each sample printed the INL of the CI run of c7d58e1 to the
last digit. You can repeat samples 1 and 2 with the first command below.

| Run | Command | Corner | Seeds | Core |
|---|---|---|---|---|
| samples | `signoff sim COPY tap_inl --corner tt --samples 2`, COPY the configuration above | tt | 1, 2 | extracted |
| samples | `ngspice -b run.sp` on the deck of sample 1 with `.option seed=N` | tt | 3 to 10 | extracted |
| no package | the deck of sample 7 with 1 milliohm and 1 fH in place of the package (0.5 ohm, 0.5 nH) | tt | 7 | extracted |
| nominal | the deck of sample 1 with `MC_MM_SWITCH=0` | tt | none | extracted |

All runs were made on 2026-12-22 on commit 141a803 (the circuits of c7d58e1), one ngspice
process on one thread, at most two at once. No run used the schematic core or another
corner.

The stages follow those of `tap_offset`, with two more for the core.

| Stage | From | To |
|---|---|---|
| line | `ref` | e(k) |
| buffer, select, isolate, pass | e(k) | bus, as in `tap_offset` |
| restore | bus | `a` or `b` |
| chain1, chain2, chain3 | `a` or `b` | `ina` or `inb` |
| slope | `ina` or `inb` | `sa` or `sb` at 0.88 V |
| cells | `sa` or `sb` at 0.88 V | `out` |

Each crossing is the first at mid-rail (0.9 V) after the rising `ref` of the period, except
the slope output, which is taken at the unloaded cell threshold at tt, 0.88 V (note on the
interpolator cell threshold). Taken at 0.74 V (the threshold at ss_cold) instead, the slope
stage's mean offset moves by 0.06 ps and no sigma by more than 0.01 ps, because the level
only moves delay between the slope and the cells stages. In the period of tap k, t(k) is the
early tap and carries all cell pairs (t16 on route a, at code 255 with all pairs on a), and
its 17 delays are fitted, stage by stage, to a line plus an odd-tap offset by least squares.
The offset is route b less route a. The scatter is the rms residual of that fit. The late
tap of each period was timed as well, up to its slope output. It ran 0.4 to 1.3 ps faster
than the same tap did as the early tap of its period, and it carries no cell pair, so it
does not enter the INL.

### Offset and scatter of each sample

Route offset of each stage (ps), with the signed endpoint INL of `out` (samples run).

| Sample | line | buffer | select | isolate | pass | restore | chain1 | chain2 | chain3 | slope | cells | per-tap stages | route stages | total | INL (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +0.08 | -0.36 | -0.52 | +0.02 | -0.93 | +0.68 | +0.20 | -0.34 | -0.83 | +1.50 | -0.54 | -1.70 | +0.68 | -1.02 | -2.99 |
| 2 | +0.12 | -0.27 | +0.01 | +0.12 | -0.96 | +1.43 | +0.04 | +0.05 | +0.24 | +1.45 | -0.57 | -0.97 | +2.64 | +1.67 | +3.01 |
| 3 | -1.10 | +0.09 | +0.23 | -0.03 | -0.29 | -0.97 | +0.02 | +0.28 | +2.76 | +2.08 | -0.57 | -1.10 | +3.61 | +2.50 | +1.86 |
| 4 | +0.31 | -0.13 | -0.24 | -0.28 | +1.05 | -1.91 | +0.13 | -0.15 | +0.91 | +2.40 | -1.87 | +0.71 | -0.50 | +0.21 | -2.11 |
| 5 | -0.00 | +0.18 | +0.09 | +0.06 | +0.20 | -2.98 | +0.20 | -0.38 | +1.13 | +1.74 | -0.26 | +0.54 | -0.55 | -0.01 | +1.29 |
| 6 | +0.45 | +0.13 | +0.03 | -0.21 | +0.87 | -0.18 | -0.20 | -0.52 | +2.04 | +2.06 | +0.18 | +1.28 | +3.38 | +4.66 | +2.46 |
| 7 | +0.35 | -0.38 | +0.02 | +0.38 | +0.06 | +0.40 | +0.69 | +0.69 | +2.32 | +3.98 | +0.28 | +0.44 | +8.37 | +8.80 | +3.97 |
| 8 | -0.33 | +0.18 | -0.15 | +0.06 | +0.70 | -0.87 | +0.35 | -0.36 | +1.74 | +2.45 | +0.46 | +0.46 | +3.77 | +4.23 | +3.89 |
| 9 | +0.04 | +0.23 | +0.15 | +0.12 | +0.01 | +0.26 | +0.70 | +0.01 | +0.79 | -0.07 | +0.64 | +0.56 | +2.32 | +2.88 | +2.74 |
| 10 | +0.66 | +0.74 | -0.04 | +0.22 | +0.37 | +1.38 | +0.45 | +0.11 | +0.69 | +0.21 | -0.35 | +1.95 | +2.49 | +4.44 | +3.17 |

Per-tap scatter of each stage, rms residual (ps, samples run).

| Sample | line | buffer | select | isolate | pass | restore | chain1 | chain2 | chain3 | slope | cells | per-tap stages | route stages | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.91 | 0.71 | 0.69 | 0.57 | 0.75 | 0.09 | 0.20 | 0.06 | 0.55 | 0.45 | 0.67 | 1.91 | 1.18 | 2.27 |
| 2 | 0.63 | 0.63 | 0.63 | 0.54 | 1.15 | 0.07 | 0.18 | 0.07 | 0.53 | 0.43 | 0.54 | 1.75 | 1.12 | 2.11 |
| 3 | 0.83 | 0.81 | 0.44 | 0.74 | 0.99 | 0.11 | 0.21 | 0.05 | 0.55 | 0.47 | 0.53 | 1.99 | 1.11 | 1.71 |
| 4 | 0.59 | 0.64 | 0.48 | 0.78 | 1.02 | 0.08 | 0.17 | 0.07 | 0.57 | 0.44 | 0.68 | 1.68 | 1.09 | 1.96 |
| 5 | 0.85 | 0.61 | 0.49 | 0.72 | 1.66 | 0.09 | 0.17 | 0.07 | 0.53 | 0.41 | 0.54 | 1.29 | 0.93 | 1.46 |
| 6 | 0.85 | 0.70 | 0.39 | 0.67 | 1.45 | 0.11 | 0.23 | 0.08 | 0.54 | 0.37 | 0.51 | 1.86 | 0.96 | 1.70 |
| 7 | 0.76 | 0.93 | 0.51 | 0.81 | 1.23 | 0.09 | 0.20 | 0.07 | 0.53 | 0.39 | 0.53 | 1.57 | 0.98 | 1.74 |
| 8 | 0.70 | 0.89 | 0.50 | 0.65 | 1.34 | 0.10 | 0.25 | 0.08 | 0.54 | 0.47 | 0.59 | 1.65 | 1.16 | 1.79 |
| 9 | 1.00 | 1.01 | 0.55 | 0.61 | 0.88 | 0.10 | 0.24 | 0.06 | 0.53 | 0.42 | 0.54 | 2.23 | 1.04 | 2.22 |
| 10 | 0.78 | 0.76 | 0.45 | 0.68 | 1.25 | 0.11 | 0.24 | 0.06 | 0.55 | 0.44 | 0.58 | 1.09 | 1.09 | 1.47 |

### Over the ten samples

The nominal row is the nominal run. The scatter of each sample is split into the residual
that all ten samples share (its mean over the samples, tap by tap) and the rest, which is
each sample's own.

| Figure | line | buffer | select | isolate | pass | restore | chain1 | chain2 | chain3 | slope | cells | per-tap stages | route stages | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Mean delay (ps) | 1021.5 | 40.4 | 32.0 | 44.8 | 80.2 | 18.6 | 30.1 | 23.1 | 130.9 | 253.4 | 358.6 | 1218.9 | 814.7 | 2033.6 |
| Route offset, mean (ps) | +0.06 | +0.04 | -0.04 | +0.05 | +0.11 | -0.28 | +0.26 | -0.06 | +1.18 | +1.78 | -0.26 | +0.22 | +2.62 | +2.84 |
| Route offset, nominal run (ps) | +0.20 | -0.06 | +0.08 | -0.01 | +0.03 | -0.00 | +0.00 | -0.03 | +0.57 | +1.69 | -0.07 | +0.25 | +2.16 | +2.41 |
| Route offset, sigma (ps) | 0.49 | 0.34 | 0.22 | 0.19 | 0.69 | 1.42 | 0.29 | 0.37 | 1.07 | 1.15 | 0.72 | 1.13 | 2.57 | 2.88 |
| Per-tap scatter, rms over samples (ps) | 0.80 | 0.78 | 0.52 | 0.68 | 1.20 | 0.09 | 0.21 | 0.07 | 0.54 | 0.43 | 0.57 | 1.73 | 1.07 | 1.86 |
| Shared by all samples, rms (ps) | 0.43 | 0.27 | 0.19 | 0.36 | 0.44 | 0.07 | 0.19 | 0.05 | 0.54 | 0.43 | 0.55 | 0.51 | 1.05 | 0.82 |
| Own to each sample, rms (ps) | 0.67 | 0.73 | 0.48 | 0.58 | 1.11 | 0.06 | 0.10 | 0.04 | 0.06 | 0.05 | 0.17 | 1.65 | 0.18 | 1.67 |

The nominal route offset comes from the core and its input. The slope stage carries +1.7 to
+1.8 ps of it and the chain's last stage +0.6 to +1.2 ps, and every other stage stays within
0.3 ps in the mean. The last stage drives the core's extracted input (160.1 fF on `ina` and
161.4 fF on `inb`, note on the core's route offset), so it takes 131 ps and `ina` crosses
mid-rail at only 5.5 mV/ps. From e(k) to the chain output the path takes 400 ps here,
against 273 ps into the lumped input of `coarse_path`. The difference of the two input loads
is of the size to explain the last stage's nominal offset.

The random route offset (2.88 ps sigma) comes mostly from four stages that every tap of a
route shares, and only 1.13 ps from the per-tap stages together.

| Stage | Route offset, sigma (ps) | Share of the summed variance |
|---|---|---|
| restore | 1.42 | 33 % |
| slope | 1.15 | 22 % |
| chain3 | 1.07 | 18 % |
| cells | 0.72 | 8 % |
| pass | 0.69 | 8 % |
| line | 0.49 | 4 % |
| chain2, buffer, chain1, select, isolate | 0.37 to 0.19 | 7 % together |

The eleven variances sum to 6.1 ps², against 8.3 ps² for the total, so the stages of a
sample are partly correlated in these seeds. Note that ten samples give each sigma to about
a quarter of its value, so the order of restore, slope and chain3 is not settled.

The per-tap scatter has two parts. The per-tap stages make 1.65 ps rms of scatter that is
each sample's own, chiefly the pass stage (1.11 ps), the tap buffer (0.73 ps), the line
(0.67 ps) and the isolating inverter (0.58 ps). Their shared part (0.51 ps) is no larger
than the mean of ten random residuals (1.65 ps over the square root of 10), so it is noise.
The route stages make 1.05 ps rms that is the same in all samples. It is largest at tap 9,
where the route stages run 1.5 to 2.2 ps late in each sample, and samples 7, 8 and 10 have
their worst INL at tap 9. The no-package run shows where that part comes from. With the
package taken out of sample 7, the scatter of the route stages fell from 0.98 to 0.18 ps rms
(chain3 from 0.53 to 0.06 ps, cells from 0.53 to 0.10 ps), the offsets moved by 0.2 ps at
most, and the INL fell from 3.97 to 3.57 LSB. The supply rings behind the package (19 pF of
decoupling behind 0.5 nH rings near 1.6 GHz), and each tap's edge meets that ringing at a
different phase, as in the note on the supply ringing after a wide code. That part calls for
damping, not for area.

### What must fall

Each sample's stage delays were rebuilt from their parts (the fitted line, the mean route
offset, the sample's random offset, the route stages' shared residual and the sample's own
residual), with some parts scaled, and the endpoint INL of the sum was taken again. With no
part scaled, each sample gives back its measured INL. One LSB is 2.71 ps on average, so 2.5
LSB is 6.8 ps.

| Change to the ten samples | Worst INL (LSB) | Sample |
|---|---|---|
| none | 3.97 | 7 |
| mean route offset removed | 4.04 | 1 |
| shared residual of the route stages removed | 3.61 | 7 |
| both removed | 3.79 | 1 |
| random offsets of the route stages at zero | 3.47 | 8 |
| random offsets of the per-tap stages at zero | 3.88 | 7 |
| own scatter of all stages at zero | 4.02 | 7 |
| all random offsets and own scatter at 0.32 of present | 2.50 | |
| same with the shared residual removed, at 0.57 | 2.50 | |
| same with the mean route offset removed, at 0.60 | 2.50 | |
| same with both removed, at 0.66 | 2.50 | |
| random offsets of the route stages at half, per-tap offsets and scatter at 0.7, shared residual removed | 2.42 | 8 |
| as the row above, mean route offset also removed | 2.55 | 1 |

No single part brings the worst sample to 2.5 LSB, and removing the mean route offset alone
makes sample 1 the worst, because its random offset (-3.9 ps) had been partly cancelled by
the mean. With the mean removed (finding F9) and the ringing damped, the random route offset
and the per-tap scatter must each fall by about a third, the offset sigma from 2.88 to about
1.9 ps and the own scatter from 1.67 to about 1.1 ps rms. Note that these factors hold for
these ten seeds only.

### Where area pays

The threshold sigmas below come from the kit's expressions quoted under Design, with the
nfet's geometry factor taken from the same model file (it gives 55 mV at 0.42/0.15 um). A
route's figure averages its parallel devices, and the offset between routes is the square
root of 2 larger. The edge rate is the mean over taps of the stage input's slope between 30
and 70 % of the supply (for the slope output, within 0.1 V of 0.88 V).

| Stage | Timed devices (um) | Vt sigma a device (mV) | Input edge (mV/ps) | Route offset, sigma (ps) | Own scatter (ps) |
|---|---|---|---|---|---|
| restore | nfet 5.04/0.15 | 6.0 | 6.7 (bus) | 1.42 | 0.06 |
| chain1 | pfet 3.78/0.15 | 7.8 | 37 | 0.29 | 0.10 |
| chain2 | nfet 3.78/0.15 | 7.2 | 44 | 0.37 | 0.04 |
| chain3 | pfet 10.08/0.15 | 4.8 | 57 | 1.07 | 0.06 |
| slope | 8 finger switches 4.2/0.15, 8 sources 10.4/0.7, line-joining nfet 0.42/0.15 and pfets 0.84/0.15 | 6.7, 1.3, 55, 16.5 | 5.5 (`ina`) | 1.15 | 0.05 |
| cells | 16 cell nfets 0.84/0.15, 16 cell pfets 2.52/0.15 | 24.3, 9.5 | 7.2 (`sa` at 0.88 V) | 0.72 | 0.17 |
| buffer | nfet 1.68/0.15 | 12.9 | | 0.34 | 0.73 |
| select | gate nfet 1.26/0.15 | 16.5 | | 0.22 | 0.48 |
| isolate | pfet 5.04/0.15 | 6.7 | | 0.19 | 0.58 |
| pass | nfet 1.26/0.15, pfet 5.04/0.15 | 16.5, 6.7 | | 0.69 | 1.11 |

Area pays first in the restoring stage. Its nfet alone predicts 8.4 mV between the routes at
6.7 mV/ps, which is 1.25 ps of the 1.42 ps measured, from two devices in the macro. Four
times the gate area halves the threshold term. Note that the larger gate also loads the bus
and slows it, so part of the gain is lost unless the slices drive the bus harder.

The chain's last stage pays twice. Its offset is 1.07 ps random, and it carries the only
nominal part outside the core, because it takes 131 ps into the extracted input. Each
threshold on `ina` then costs its voltage over 5.5 mV/ps. The finger switches alone give 3.3
mV between the routes, about 0.6 ps, and each line-joining nfet (55 mV) moves the moment its
line leaves the shared reference by about 10 ps. A wider last stage, or one more stage at
the core, shortens the stage and steepens `ina` at once, for one device pair a route. These
runs do not split the slope stage between its fingers and its line-joining logic. Taking the
switches' 0.6 ps out of its 1.15 ps in quadrature leaves about 1.0 ps for the sources, the
cascodes and the joining logic together. The note on the slope controls mismatched between
routes gives 0.73 ps for the slope controls alone on the schematic.

The chain's first and second stages give 0.29 and 0.37 ps, so area there does not pay. The
cells give 0.72 ps, less than the 1.2 ps that their nfets alone would give at 7.2 mV/ps.
Area there means 32 larger cells in the drawn core and more load on `sa` and `sb`, so it
pays only after the route stages above.

For the scatter, area pays in the pass gates first (1.11 ps), then the tap buffer (0.73 ps)
and the isolating inverter (0.58 ps). Each sits in all seventeen taps, and the tap buffer's
gate loads the line (see Open items). The line's 0.67 ps comes from the line elements, whose
size the line step holds.

## Open items

- The tap path alone reaches 3.25 LSB of endpoint INL in seed 2 and 2.54 LSB in seed 6, so
  `tap_inl` is not expected to meet 2.5 LSB yet. It was not run with these circuits.
- The per-tap stages, chiefly the pass gate and the tap buffer, need a further cut. The
  tap buffer nfet is held at the first cut's gate area by the line load.
- `codes_fine`, `interp`, `supply_step`, `history` and `power` were not rerun.
