# Sumskew

Sumskew is an 8-bit, two-range digital-to-time converter (DTC) hard macro on SKY130 for
the high-resolution PWM timer of a microcontroller. On every rising edge of the 100 MHz
reference it places one rising output edge a coded delay later. The four coarse bits pick
two neighbouring taps of a pre-skewed delay line, and the four fine bits interpolate
sixteen steps between them in a phase interpolator. There is no calibration. The macro
runs from the 1.8 V core supply (1.62 to 1.98 V) at -40 to 85 C, and every device in its
analog path is an nfet_01v8 or a pfet_01v8.

```
ref ─┬─ reference buffers ─ lead-in (11) ─ 32 pre-skewed elements ─ lead-out (3)
     │                                   │ e0 .. e32, a tap buffer on each
     │                                   ▼
     │              tap select: t(k) = wide ? e(2k) : e(k), matched routes
     │                                   ▼
     │              17:2 TG mux: even taps to a, odd taps to b
     │                                   ▼ a, b
     │              buffer chains ─ slope controls (own bias line each) ─ interpolator (16 pairs)
     │                                                                          ▼
     ├──────────────────────────────────────────────────────── blanking gate ─ out
     └─ decoder (falling edge): code, range ─ selects, wide, pair enables
```

## Results

Every figure below is from transistor-level simulation of the schematic (with junction
areas and estimated wire loads), made by one run of `.ci/run` on a clean clone, which ran
`signoff run signoff/sumskew.toml` (2026-12-20, on the circuits of this revision). Nothing is
extracted yet, and the model does not exist yet. The `function` and `duty` error counts were
taken again from that run's waveforms after the range-change check was corrected, which is
the only later change to a bench or script (see the note on the range-change reference).
Every other figure is as the run printed it. Rows marked open stand on the pending list,
`signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Coarse step, fine range, largest of 15 (ps) | at most 70 | 42.7 | 59.1 | 34.6 | `codes_fine` | met |
| Code steps that fall, fine range (count) | 0 | 0 | 0 | 0 | `codes_fine` | met |
| Code steps that fall, wide range (count) | 0 | 0 | 0 | 0 | `codes_wide` | met |
| Interpolated \|DNL\|, even and odd interval (LSB) | at most 0.5 (stretch 0.25) | 0.29 | 0.24 | 0.78 | `interp` | open |
| Slope 10-90 % over coarse step, lower range | at least 1.6 | 8.5 | 4.3 | 14.3 | `interp` | met |
| Coarse-tap INL, worst of 10 mismatch samples (LSB) | at most 2.5 | 11.9 | | | `tap_inl` | open |
| Full 256-code INL (LSB, model) | at most 3 | | | | `model` | not built |
| Model against transistors (LSB) | at most 1 | | | | `codes_fine` | not built |
| Wide span over fine span | 1.92 to 2.08 | 2.006 | 2.010 | 2.012 | `function` | met |
| Span change under a 20 mV supply step (%) | at most 5 (stretch 2.5) | 1.52 | 4.71 | 0.93 | `supply_step` | met |
| Power at 100 MHz over 16 codes (mW) | at most 1.8 | 1.25 | | | `power` | met |
| Periods with a missing, extra or misplaced edge | 0 | 0 | 0 | 0 | `function` | met |
| Same at 45 and 55 % reference duty | 0 | | 0 and 0 | | `duty` | met |
| Code 255 delay, wide range (ns) | at most 4.0 | 3.23 | 4.43 | 2.75 | `function` | open |
| Decoder outputs settled after the falling edge (ns) | at most 3.0 | 1.53 | 2.76 | 1.16 | `decoder` | met |
| Decoder outputs at a wrong level (count) | 0 | 0 | 0 | 0 | `decoder` | met |
| Code 0 delay, fine and wide range (ns) | | 1.70, 1.90 | 2.38, 2.57 | 1.42, 1.67 | `function` | measured |

The last four limits before the code-0 delays are the project's own (duty range, full-scale
delay and decoder settling), added for the case of the reference duty in the design review.
The logic bench, the reset test and the decoder's stock-flow rows are not built yet, and
neither are the drawn core and its configuration.

## Getting started

You need the tools of this machine's image on the PATH (ngspice, Yosys, Icarus Verilog, Python 3.11 with
NumPy) and the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). Sign-off uses the
`signoff` command, which the project needs and does not ship. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on
the pending list in `signoff/pending`.

Run the whole circuit at the typical corner and print its delay against code:

    make run

Run the tests:

    make test

`make test` builds the decoder's gate netlist and the bench inputs, then runs the tests
of the measurement scripts and the netlist writer. CI (`.ci/run`) runs the same, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V core supply, shared with the core logic |
| `ref` | input | 100 MHz reference, 45 to 55 % duty cycle |
| `code[7:0]` | input | delay code, `[7:4]` coarse, `[3:0]` fine, sampled on the falling `ref` edge |
| `range` | input | 0 selects the fine range (one element a coarse step), 1 the wide range (two) |
| `rst_n` | input | asynchronous decoder reset, active low, to code 0 in the fine range |
| `ibias` | input | 20 uA bias current into the pin; with none, `out` stays low |
| `out` | output | rises a coded delay after `ref` rises, falls with `ref` |

## Blocks

Each block is one hand-written SPICE file, and the small cells of a block sit in its file.
The block benches run outside CI with `tools/simulate DECK CORNER [SEED]`, and the notes are
in `doc/notes/`.

| Block | File | Block bench | Notes |
|---|---|---|---|
| pre-skewed inverter | `circuit/psinv.spice` | `benches/blocks/line_steps.sp` | `line-element-step` |
| delay line (line element, 11 lead-in, 32, 3 lead-out) | `circuit/line.spice` | `benches/blocks/line_steps.sp` | `line-element-step`, `line-lead-in` |
| tap select (transmission gate, tap cell) | `circuit/tapsel.spice` | `benches/blocks/coarse_path.sp` | |
| 17:2 mux (slice, restoring stage) | `circuit/mux.spice` | `benches/blocks/coarse_path.sp` | |
| buffer chain | `circuit/chain.spice` | `benches/blocks/coarse_path.sp` | |
| slope control | `circuit/slope.spice` | `benches/blocks/slope_match.sp` | `slope-cascode-bias`, `slope-mirror-mismatch` |
| bias mirror | `circuit/mirror.spice` | `benches/blocks/slope_match.sp` | `slope-mirror-mismatch` |
| interpolator cell | `circuit/picell.spice` | `benches/blocks/core_interp.sp` | `interp-cell-threshold` |
| interpolator and output stage | `circuit/interp.spice` | `benches/blocks/core_interp.sp` | `interp-boundary-step` |
| core (slope controls, mirror, interpolator) | `circuit/core.spice` | `core_interp.sp`, `core_nobias.sp`, `core_range.sp` | `core-bias-settling` |
| reference buffers | `circuit/refbuf.spice` | `benches/function.sp` | |
| supply decoupling | `circuit/decap.spice` | `benches/supply_step.sp` | `bench-supply-step-landing` |
| top | `circuit/sumskew.spice` | `benches/function.sp` | `bench-*` |
| decoder | `logic/decoder.sv` | `benches/decoder.sp`, `benches/blocks/decoder_cosim.sp` | `decoder-*` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `sumskew.spice` |
| `logic/` | the decoder in SystemVerilog and its Yosys script |
| `benches/` | the ngspice benches that `signoff` runs, and block benches under `blocks/` |
| `tools/` | bench inputs, delay measurement, the code-sweep command, the decoder's SPICE netlist writer |
| `tests/` | tests of the tools, planted faults under `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and the design notes |

## Bench times

Each bench runs ngspice on one core. The times below are the wall times of each run in the
sign-off run named above, on this machine's 8 cores with 8 runs side by side, so each is
close to that run's CPU time. The estimates of the Sumskew architecture (section Benches)
are beside them.

| Bench | Runs | Measured (core-min) | Estimate (core-min) |
|---|---|---|---|
| `function` | 3 corners, 19 to 21 min each | 60 | 26 |
| `codes_fine` | 3 corners, 28 to 33 min each | 93 | 50 |
| `codes_wide` | 3 corners, 33 to 39 min each | 110 | 45 |
| `interp` | 3 corners, 11 to 12 min each | 34 | 12 |
| `tap_inl` | 10 samples at tt, 6 to 7 min each | 66 | 36 |
| `supply_step` | 3 corners, 6 to 7 min each | 20 | 9 |
| `power` | tt | 16 | 8 |
| `duty` | ss_cold at 45 and 55 % duty | 16 | |
| `decoder` | 3 corners, 2 to 3 min each | 8 | |
| `model`, `logic`, `flow` | not built yet | | 30 |
| planted faults | `interp` at 3 corners, `function` at tt | 61 | about 40 |

The specification check took 59 minutes of wall time and the whole CI run 79 minutes, against
the 35 to 40 minutes on 8 cores that the architecture estimates. The whole circuit costs about 4.6 s of one core for
each simulated nanosecond with the decoder as transistors (2,004 MOSFETs) and about 2.3 s
with the decoder's logic in Icarus, so each of the 80-period code sweeps takes over half an
hour and the sweeps set the length of the run. This overrun stands on the pending list.

The time step was tightened once at tt, with `signoff sim` on copies of the two decks, to
show that the figures do not rest on it. Halving the maximum step of `function` from 50 ps
to 25 ps moved the span ratio from 2.0058 to 2.0028 (a tenth of its margin is 0.0074), the
code-255 wide delay by 1.2 ps, and left the error count at 0. Halving that of `interp` from
10 ps to 5 ps moved the DNL from 0.294 to 0.290 LSB (a tenth of its margin is 0.021) and the
rise ratio from 8.520 to 8.530. Neither deck was tightened at the other corners.
