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

Every figure below is from transistor-level simulation, made by one run of `.ci/run` on a
clean clone of this project (2026-12-21, commit fca4de1), which ran `signoff run` on both
configurations. The core (slope controls, mirror and interpolator) is simulated from the
capacitance-only extraction of its drawing. The rest of the macro is the schematic with
junction areas and estimated wire loads. The model does not exist yet. Rows marked open
stand on the pending list, `signoff/pending`. The commits after that run change no
circuit. They bring the pending list and the documents to that run's figures, and halve the
time step of the `history` bench, whose row is then given from `signoff sim` of that bench
alone at every corner on the final revision (core extracted, as in CI).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Coarse step, fine range, largest of 15 (ps) | at most 70 | 46.3 | 65.2 | 37.0 | `codes_fine` | met |
| Code steps that fall, fine range (count) | 0 | 0 | 0 | 0 | `codes_fine` | met |
| Code steps that fall, wide range (count) | 0 | 0 | 0 | 0 | `codes_wide` | met |
| Interpolated \|DNL\|, even and odd interval (LSB) | at most 0.5 (stretch 0.25) | 0.23 | 0.40 | 0.55 | `interp` | open |
| Slope 10-90 % over coarse step, lower range | at least 1.6 | 6.27 | 3.86 | 8.61 | `interp` | met |
| Coarse-tap INL, worst of 10 mismatch samples (LSB) | at most 2.5 | 3.97 | | | `tap_inl` | open |
| Full 256-code INL (LSB, model) | at most 3 | | | | `model` | not built |
| Model against transistors (LSB) | at most 1 | | | | `codes_fine` | not built |
| Wide span over fine span | 1.92 to 2.08 | 2.005 | 2.008 | 2.012 | `function` | met |
| Span change under a 20 mV supply step (%) | at most 5 (stretch 2.5) | 1.82 | 3.88 | 1.20 | `supply_step` | met |
| Power at 100 MHz over 16 codes (mW) | at most 1.8 | 2.10 | | | `power` | open |
| Periods with a missing, extra or misplaced edge | 0 | 0 | 0 | 0 | `function` | met |
| Same at 45 and 55 % reference duty | 0 | | 0 and 0 | | `duty` | met |
| Code 255 delay, wide range (ns) | at most 4.0 | 3.21 | 4.56 | 2.59 | `function` | open |
| Decoder outputs settled after the falling edge (ns) | at most 3.0 | 1.53 | 2.75 | 1.22 | `decoder` | met |
| Decoder outputs at a wrong level (count) | 0 | 0 | 0 | 0 | `decoder` | met |
| Core path from kit-buffered edges, errors (count) | 0 | 0 | | | `core_path` | met |
| Core path from kit-buffered edges, \|DNL\| (LSB) | at most 0.5 | 0.31 | | | `core_path` | met |
| Edge after code 255 wide against settled, every fourth code of an interval (LSB) | at most 0.25 | 0.09 | 0.04 | 0.04 | `history`, by `signoff sim` | met |
| Code 0 delay, fine / wide range (ns) | | 1.69 / 1.82 | 2.45 / 2.61 | 1.35 / 1.46 | `codes_fine`, `codes_wide` | measured |
| Drawn core alone, interpolated \|DNL\| (LSB, extracted) | at most 0.5 | 0.07 | 0.05 | 0.10 | `core_dnl` | met |

The limits from the duty row down to the history row, and the drawn core's row, are the
project's own. The duty range, full-scale delay and decoder settling follow the case of the
reference duty in the design review. The core-path rows run at tt only and carry the
planted mux fault. The history row holds each edge after an unlike code to its settled
repeat. At the CI run's 20 ps step its settled repeats differed by up to 0.26 ps and it
read 0.33, 0.03 and 0.37 LSB. At 10 ps the repeats agree within 0.05 ps and the figure is
the one above (note on the history row after the finger redesign). The logic bench, the
reset test and the decoder's stock-flow rows are not built yet.

Most of what is open comes from the drawn core and the tap path. The first drawing of the
core coupled the two slope controls through its wiring and gave an interpolated DNL of 2.4
to 2.8 LSB. The present drawing shields them from each other, and its fingers carry twice
the current, which cut the DNL to 0.23 to 0.55 LSB (notes on the bias-line coupling and on
the ramp speed). What is left of it is the step into each next interval, short at tt and
ff_hot and long at ss_cold. A run on the schematic core was already short at tt, so the
routes of the tap path probably carry a share of it. The same tap path sets the
coarse-tap INL (note on the tap path offset). The faster fingers cost
about 0.1 mW of the 2.10 mW.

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
| tap select (transmission gate, tap cell) | `circuit/tapsel.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp` | `tap-path-offset` |
| 17:2 mux (slice, restoring stage) | `circuit/mux.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp` | `tap-path-offset`, `tap-mux-pass-pfet` |
| buffer chain | `circuit/chain.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp` | `tap-path-offset`, `slope-reset-after-wide-code` |
| slope control | `circuit/slope.spice` | `benches/blocks/slope_match.sp` | `slope-cascode-bias`, `slope-mirror-mismatch` |
| bias mirror | `circuit/mirror.spice` | `benches/blocks/slope_match.sp` | `slope-mirror-mismatch` |
| interpolator cell | `circuit/picell.spice` | `benches/blocks/core_interp.sp` | `interp-cell-threshold` |
| interpolator and output stage | `circuit/interp.spice` | `benches/blocks/core_interp.sp` | `interp-boundary-step` |
| core (slope controls, mirror, interpolator) | `circuit/core.spice`, drawn by `layout/core.py` | `benches/blocks/core_interp.sp` (also the `core_dnl` row), `core_nobias.sp`, `core_range.sp` | `core-bias-settling`, `layout-*` |
| reference buffers | `circuit/refbuf.spice` | `benches/function.sp` | `slope-reset-after-wide-code` |
| supply decoupling | `circuit/decap.spice` | `benches/supply_step.sp`, `benches/history.sp` | `bench-supply-step-landing`, `supply-ringing-history` |
| top | `circuit/sumskew.spice` | `benches/function.sp` | `bench-*` |
| decoder | `logic/decoder.sv` | `benches/decoder.sp`, `benches/blocks/decoder_cosim.sp` | `decoder-*` |

## Drawn core

The core (both slope controls, their mirror and the interpolator array, cell
`sumskew_core`) is drawn by `layout/core.py` with klayout.db and judged on its own by
`signoff/sumskew_core.toml`: DRC in KLayout and Magic, LVS in netgen, a capacitance-only
extraction, and the interpolated DNL of the extracted core at every corner
(the `core_dnl` bench, which is the block bench `benches/blocks/core_interp.sp` with its stand-in chains). The macro's configuration simulates the
core from the same extraction. The core measures 125.3 by 140.3 um (17,588 um2, the LVS
figure). Build the GDS and its picture with:

    make layout layout-picture

![Core layout](doc/img/core_layout.png)

The fingers of the two slope controls are interleaved, a and b, in two rows with a dummy
finger at each end, and the 32 interpolator cells alternate a and b in one row with a dummy
cell at each end. Every slope input, bias line and cascode line runs between vss shields,
so that nothing of one slope control lies next to the other's, and the two slope outputs
run on separate shielded tracks in the interpolator (`sa` on met2 over the pfets, `sb` on
met3 over the nfets). The two sides couple by 14 fF in all, against 255 fF in the first
drawing (note on the bias-line coupling). The rows are long, and each slope output carries
about 104 fF of wiring (note on the slope output load).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `sumskew.spice` |
| `logic/` | the decoder in SystemVerilog and its Yosys script |
| `benches/` | the ngspice benches that `signoff` runs, and block benches under `blocks/` |
| `tools/` | bench inputs, delay measurement, the code-sweep command, the decoder's SPICE netlist writer |
| `tests/` | tests of the tools, planted faults under `faults/` |
| `layout/` | the core's layout script and its picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and the design notes |

## Bench times

Each run is one ngspice process on one core. `signoff run` holds as many runs as the
machine has cores, and each code sweep runs its three parts side by side beside them, so
the machine is oversubscribed while the sweeps run. The run named above took 93 minutes
for the whole `.ci/run` (74 minutes for the specification check of the macro, 3.5 for its
planted fault, then 15 for the core's configuration) and 606 minutes of CPU on 8 cores,
against the 45 minutes that CI should take. One block-bench run shared the machine at the
lowest priority for most of that time. The overrun stands on the pending list. The wall
times below are from the same run, taken from the times of each run's files.

| Bench | Runs | Periods a run | Wall time a run (min) | Deck |
|---|---|---|---|---|
| `function` | 3 corners | 25, and 2 with no bias | 25 to 26 | whole macro, decoder as transistors |
| `duty` | ss_cold at 45 and 55 % duty | 13 | 9 | whole macro, decoder as transistors |
| `codes_fine`, `codes_wide` | 3 corners, 3 parts each | 23, 27 and 34 | 19 to 37 a part | whole macro, decoder in Icarus |
| `interp` | 3 corners | 40 at a 10 ps step | 26 | start of the line, tap path and core |
| `tap_inl` | 10 samples at tt | 21 | 11 to 14 | analog path, selects from sources |
| `supply_step` | 3 corners | 10 | 10 to 12 | whole macro, decoder as transistors |
| `power` | tt | 20 | 16 | whole macro, decoder as transistors |
| `core_path` | tt, and once for the planted fault | 21 | 5 | tap path and core from kit-buffered edges |
| `history` | 3 corners | 24 at a 10 ps step | 5 at 20 ps, 8 to 10 at 10 ps (`signoff sim`) | tap path and core from kit-buffered edges |
| `decoder` | 3 corners | 19 | 2 to 3 | decoder as transistors |
| `core_dnl` | 3 corners | 22, twice | about 15 | extracted core from stand-in chains |

A period of the whole macro on the schematic core cost about 27 s of one core at tt with KLU, most of it in
device evaluation (note on the whole-circuit cost), so the code sweeps and the ten tap
samples set the length of the run. The extracted core was not timed on its own. Every run starts with a reset period and three
warm-up periods at its first code, while the bias lines settle.

The time step was tightened once at tt on the first cut, with `signoff sim` on copies of two
decks, to show that the figures do not rest on it. Halving the maximum step of `function`
from 50 ps to 25 ps moved the span ratio from 2.0058 to 2.0028 (a tenth of its margin is
0.0074), the code-255 wide delay by 1.2 ps, and left the error count at 0. Halving that of
`interp` from 10 ps to 5 ps moved the DNL from 0.294 to 0.290 LSB (a tenth of its margin is
0.021) and the rise ratio from 8.520 to 8.530. Neither deck was tightened at the other
corners, and neither was tightened again on the present slope controls.
