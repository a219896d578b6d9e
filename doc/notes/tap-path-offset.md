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
out of order.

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

## Open items

- The tap path alone reaches 3.25 LSB of endpoint INL in seed 2 and 2.54 LSB in seed 6, so
  `tap_inl` is not expected to meet 2.5 LSB yet. It was not run with these circuits.
- The per-tap stages, chiefly the pass gate and the tap buffer, need a further cut. The
  tap buffer nfet is held at the first cut's gate area by the line load.
- `codes_fine`, `interp`, `supply_step`, `history` and `power` were not rerun.
