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

Every figure below comes from one run of `.ci/run` on a clean clone of this project
(2026-12-23, commit 1121d6f), which ran `signoff run` on both configurations. The transistor
figures are ngspice runs in which the core (slope controls, mirror and interpolator) is
simulated from the capacitance-only extraction of its drawing, and the rest of the macro is
the schematic with junction areas and estimated wire loads. The benches that bypass the
decoder (the code sweeps, `tap_inl` and the model's line and mux runs) drive the mux selects
through a copy of the decoder's own select gates, and the pair enables and the range from
sources through 500 ohm. The model's figures come from the timed model with parameters from
block runs of the same netlists, the logic figures from Icarus, and the decoder's timing
from the stock OpenROAD flow on its routed layout. Rows marked open stand on the pending
list, `signoff/pending`. The commits after that run add design notes, these documents and
tests of the whole macro's INL figure, bring the pending list's texts to that run and add
its `model_inl` row, and shorten `tools/decoder_stage.py`, `tools/stimulus.py` and
`tools/model.py` with the same output to the byte, and the clean-clone runs of c60ee81 and
ea3a448 gave the same figures. Commit 280e892 adds ss_cold to the whole macro's INL row,
whose ss_cold figure below comes from `signoff sim` at that commit. Commit 1c1cbd3 widened
the tap path and 378aa66 returned it, so the circuits are again those of that run (note on
the tap path mismatch).

| Figure | Limit | tt | ss_cold | ff_hot | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|
| Coarse step, fine range, largest of 15 (ps) | at most 70 | 44.9 | 61.8 | 35.7 | transistors | `codes_fine` | met |
| Code steps that fall, fine range (count) | 0 | 0 | 0 | 0 | transistors | `codes_fine` | met |
| Code steps that fall, wide range (count) | 0 | 0 | 0 | 0 | transistors | `codes_wide` | met |
| Interpolated \|DNL\|, even and odd interval, start of the line with selects from sources (LSB) | at most 0.5 (stretch 0.25) | 0.34; 0.33 through the tap path (`core_path`) | 0.30 | 0.48 | transistors | `interp` | met |
| Slope 10-90 % over coarse step, lower range | at least 1.6 | 6.47 | 4.00 | 8.76 | transistors | `interp` | met |
| Coarse-tap INL, worst of 10 mismatch samples (LSB) | at most 2.5 | 2.54 | | | transistors | `tap_inl` | open |
| Full 256-code INL before trim, worst of 3 mismatch samples (LSB) | at most 3 | 2.85 | 3.46 | 2.52 | model | `model` | open |
| Whole macro, INL at codes 16 k and 255, worst of 2 mismatch samples (LSB) | at most 3 | 3.38 | 5.20 (`signoff sim` at 280e892) | | transistors, decoder as transistors | `macro_inl` | open |
| Model against code sweeps with the decoder's select gates and other decoder outputs from sources, 64 codes referred to code 0 (LSB) | at most 1 | 0.92 | 0.59 | 1.27 | model and transistors | `codes_fine` | open |
| Wide span over fine span | 1.92 to 2.08 | 2.008 | 2.009 | 2.010 | transistors | `function` | met |
| Span change under a 20 mV supply step (%) | at most 5 (stretch 2.5) | 1.93 | 3.47 | 1.21 | transistors | `supply_step` | met |
| Power at 100 MHz over 16 codes, larger of the two ranges (mW) | at most 1.8 | 2.07 | | | transistors | `power` | open |
| Periods with a missing, extra or misplaced edge | 0 | 0 | 0 | 0 | transistors | `function` | met |
| Same at 45 and 55 % reference duty | 0 | | 0 and 0 | | transistors | `duty` | met |
| Code 255 delay, wide range (ns) | at most 4.0 | 3.19 | 4.52 | 2.57 | transistors | `function` | open |
| Decoder outputs settled after the falling edge (ns) | at most 3.0 | 1.53 | 2.75 | 1.22 | decoder gates as transistors | `decoder` | met |
| Decoder outputs at a wrong level (count) | 0 | 0 | 0 | 0 | decoder gates as transistors | `decoder` | met |
| Core path from kit-buffered edges, errors (count) | 0 | 0 | | | transistors | `core_path` | met |
| Core path from kit-buffered edges, \|DNL\| (LSB) | at most 0.5 | 0.33 | | | transistors | `core_path` | met |
| Edge after code 255 wide against settled, every fourth code of an interval, taps from kit buffers and decoder outputs from sources (LSB) | at most 0.25 | 0.13 | 0.03 | 0.10 | transistors | `history` | met |
| Full 256-code INL before trim, nominal devices (LSB) | at most 3 | 0.92 | | | model | `model` | met |
| Decoder testbench failures (count) | 0 | 0 | | | Icarus | `logic` | met |
| Decoder outputs unknown after reset (count) | 0 | 0 | | | Icarus | `logic` | met |
| Decoder setup slack, worse of slow and fast corner (ns) | at least 0 | -0.19 (slow) | | | routed layout, stock flow | `flow` | open |
| Decoder hold slack, worse of slow and fast corner (ns) | at least 0 | 0.49 (fast) | | | routed layout, stock flow | `flow` | met |
| Decoder routing violations (count) | 0 | 0 | | | routed layout, stock flow | `flow` | met |
| Code 0 delay, fine / wide range (ns) | | 1.67 / 1.80 | 2.41 / 2.57 | 1.33 / 1.45 | transistors | `codes_fine`, `codes_wide` | measured |
| Drawn core alone, interpolated \|DNL\| (LSB) | at most 0.5 | 0.07 | 0.06 | 0.10 | extracted core | `core_dnl` | met |

The logic and flow rows have no transistor corner, and the table gives them under tt. The
flow times the decoder at its own Liberty corners (ss_n40C_1v60 and ff_n40C_1v95) with a
5 % derate. The limits from the duty row down to the history row, the whole macro's INL row,
the model's nominal row and the drawn core's row are the project's own; the whole macro's
INL row holds the transistors to the specification's 3 LSB for the model. The duty range,
full-scale delay and decoder settling follow the case of the reference duty in the design
review. The core-path rows and the nominal model row run at tt only and carry the planted
circuit faults.

Most of what is open comes from the tap path and the line. Each mux slice holds its pass
gates from its own inverters, so no tap's delay depends on the decoder gate that drives its
select (note on the mux select drive), and on nominal devices the whole macro reads 0.82 LSB
of INL at codes 16 k and 255 (`signoff sim`). What is left of the tap INL is random, mostly
an offset between the two routes from the restoring stage, the slope stage and the chain's
last stage (note on the tap path offset), and the second sample of `macro_inl` misses
through that offset. The model's 256-code INL misses at ss_cold on one of its three samples,
and 10 of 20 samples at ss_cold miss it (`signoff sim`). There the pass stage and the
isolating inverter set most of the scatter between taps. Three attempts with more area in
the tap path met the model's INL and the coarse-tap INL, but broke the interpolated DNL and
the model's match to the code sweeps at ss_cold, and were not kept (note on the tap path
mismatch). The drawn core parts the routes by 1.6, 2.6 and 1.4 ps at tt, ss_cold and ff_hot
(note on the core's route offset). The power splits block by block in the note on power and
delay by block, where the line takes 0.67 mW, and code 255 wide spends 0.74 ns of its time
at ss_cold in the lead-in. The model misses the code sweeps by 1.27 LSB at ff_hot (note on
the model match at ff_hot), and the routed decoder misses its settling time by 0.19 ns at
the slow corner (note on the decoder setup slack).

## Getting started

You need ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`,
KLayout's Python module and Python 3.11 with NumPy on the PATH, and the SKY130 kit in
`$PDK_ROOT` (default `/opt/pdk`). Sign-off uses the `signoff` command, which the project
needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands on the pending list in
`signoff/pending`.

Run the whole circuit at the typical corner and print its delay against code:

    make run

`make run` builds the decoder's gate netlist, the bench inputs and the drawn core, then
runs the `function` bench at tt through `signoff sim`. The simulation takes about 11
minutes on one core. While it runs, a line `run: N min, still simulating` appears every
minute. When it ends, the run prints what `signoff sim` printed (the bench's figures
`errors` and `span_ratio` with the row verdicts), then one line for each measured
period:

    period  3 code  16 fine delay   1715.47 ps

which gives the index of the measured period, the code and range that the decoder held,
and the delay from the rising `ref` edge to the rising `out` edge (this line is from the
CI run named under Results). Any error is printed above these lines with its period.

Run the tests:

    make test

`make test` installs pytest if it is missing, builds the same inputs, then runs the tests
of the measurement scripts, the model's reader and the netlist writer. CI (`.ci/run`) runs
the same, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V core supply, shared with the core logic |
| `ref` | input | 100 MHz reference, 45 to 55 % duty cycle |
| `code[7:0]` | input | delay code, `[7:4]` coarse, `[3:0]` fine, sampled on the falling `ref` edge |
| `range` | input | 0 selects the fine range (one element a coarse step), 1 the wide range (two) |
| `rst_n` | input | asynchronous decoder reset, active low, to code 0 in the fine range |
| `ibias` | input | 20 uA bias current into the pin; with none, `out` stays low. After the supply or `ibias` comes up, `out` gives no edges until the slope controls' bias lines have charged, and its delays settle after that. No figure is given for this start-up time, so allow for it before using `out` |
| `out` | output | rises a coded delay after `ref` rises, falls with `ref` |

## Blocks

Each block is one hand-written SPICE file, and the small cells of a block sit in its file.
The block benches run outside CI with `tools/simulate DECK CORNER [SEED]`, and the notes are
in `doc/notes/`.

| Block | File | Block bench | Notes |
|---|---|---|---|
| pre-skewed inverter | `circuit/psinv.spice` | `benches/blocks/line_steps.sp` | `line-element-step` |
| delay line (line element, 11 lead-in, 32, 3 lead-out) | `circuit/line.spice` | `benches/blocks/line_steps.sp` | `line-element-step`, `line-lead-in` |
| tap select (transmission gate, tap cell) | `circuit/tapsel.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp` | `tap-path-offset`, `tap-path-mismatch` |
| 17:2 mux (slice with its gate drivers, restoring stage) | `circuit/mux.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp`, `mux_select_drive.sp` | `tap-path-offset`, `tap-mux-pass-pfet`, `mux-select-drive`, `tap-path-mismatch` |
| buffer chain | `circuit/chain.spice` | `benches/blocks/tap_offset.sp`, `coarse_path.sp` | `tap-path-offset`, `slope-reset-after-wide-code` |
| slope control | `circuit/slope.spice` | `benches/blocks/slope_match.sp` | `slope-cascode-bias`, `slope-mirror-mismatch`, `slope-finger-source` |
| bias mirror | `circuit/mirror.spice` | `benches/blocks/slope_match.sp` | `slope-mirror-mismatch` |
| interpolator cell | `circuit/picell.spice` | `benches/blocks/core_interp.sp` | `interp-cell-threshold` |
| interpolator and output stage | `circuit/interp.spice` | `benches/blocks/core_interp.sp` | `interp-boundary-step` |
| core (slope controls, mirror, interpolator) | `circuit/core.spice`, drawn by `layout/core.py` | `benches/blocks/core_interp.sp` (also the `core_dnl` row), `core_nobias.sp`, `core_range.sp` | `core-bias-settling`, `core-route-offset`, `layout-*` |
| reference buffers | `circuit/refbuf.spice` | `benches/function.sp` | `slope-reset-after-wide-code` |
| supply decoupling | `circuit/decap.spice` | `benches/supply_step.sp`, `benches/history.sp` | `bench-supply-step-landing`, `supply-ringing-history` |
| top | `circuit/sumskew.spice` | `benches/function.sp`, `benches/blocks/power_budget*.sp`, `delay_stages.sp` | `bench-*`, `power-delay-budget` |
| decoder | `logic/decoder.sv`, stock flow by `logic/flow.sh`, select gates for the benches by `tools/decoder_stage.py` | `benches/decoder.sp`, `benches/blocks/decoder_cosim.sp`, `logic/decoder_tb.sv`, `logic/reset_tb.sv` | `decoder-*`, `mux-select-drive` |
| timed model | `model/sumskew.sv`, parameters in `model/parameters/` | `tools/model.py` (the `model` bench), `model/sweep_tb.sv` | `model-*` |

## Timed model and decoder flow

`model/sumskew.sv` is a timed real-number SystemVerilog model of the macro with its ports.
It contains the decoder and places the edge of `out` from the element delays, tap errors,
interpolation weights and supply coefficient of one corner (datasheet, section Timed
model). The `model` bench measures those parameters from block runs of the line, the mux
and the core at each corner, runs the model over all 256 codes of both ranges in Icarus
and gives its INL, and `codes_fine` compares the model with the transistors over its 64
sampled codes. The parameter files in `model/parameters/` come from the same block runs
with nominal devices. Write them again after a circuit change with:

    make model-parameters

The decoder's own testbench (`logic/decoder_tb.sv`) drives random and corner codes through
the decoder and the model and checks every select, pair enable and output delay, and the
reset test (`logic/reset_tb.sv`) looks for an unknown output after `rst_n`. Both run under
`tools/logic_bench.py`. `make flow` takes the decoder through the stock OpenROAD flow for
sky130hd from synthesis to the routed and filled layout, and times it at its slow and fast
corners with a 5 % derate (`logic/flow.sh`, about 4 minutes on two cores). The flow's own
`make lvs` fails on sky130hd as installed, so the flow stops at the GDS and no LVS of the
decoder is run.

## Drawn core

The core (both slope controls, their mirror and the interpolator array, cell
`sumskew_core`) is drawn by `layout/core.py` with klayout.db and judged on its own by
`signoff/sumskew_core.toml`: DRC in KLayout and Magic, LVS in netgen, a capacitance-only
extraction, and the interpolated DNL of the extracted core at every corner
(the `core_dnl` bench, which is the block bench `benches/blocks/core_interp.sp` with its stand-in chains). The macro's configuration simulates the
core from the same extraction. The core measures 125.3 by 131.9 um (16,535 um2, the LVS
figure). Build the GDS and its picture with:

    make layout layout-picture

![Core layout](doc/img/core_layout.png)

The fingers of the two slope controls are interleaved, a and b, in two rows with a dummy
finger at each end, and the 32 interpolator cells alternate a and b in one row with a dummy
cell at each end. Every slope input, bias line and cascode line runs between vss shields,
so that nothing of one slope control lies next to the other's, and the two slope outputs
run on separate shielded tracks in the interpolator (`sa` on met2 over the pfets, `sb` on
met3 over the nfets). The logic rows of the two controls are mirror images, and over them
each net of a runs on the same level as its twin of b, so that both have stubs of the same
length beside the same neighbours (note on the route offset). The two sides couple by 11 fF
in all, against 255 fF in the first drawing (note on the bias-line coupling). The rows are
long, and each slope output carries about 104 fF of wiring (note on the slope output load).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `sumskew.spice` |
| `logic/` | the decoder in SystemVerilog, its Yosys script, its testbenches and its stock-flow script |
| `model/` | the timed real-number model, its code-sweep testbench and its parameters at each corner |
| `benches/` | the ngspice benches that `signoff` runs, and block benches under `blocks/` |
| `tools/` | bench inputs, delay measurement, the code-sweep command, the decoder's SPICE netlist writer and the copy of its select gates for the benches |
| `tests/` | tests of the tools, planted faults under `faults/` |
| `layout/` | the core's layout script and its picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and the design notes |

## Bench times

Each run is one ngspice process on one core. `signoff run` holds as many runs as the
machine has cores, and each code sweep runs its three parts and its model block runs side
by side beside them, so the machine is oversubscribed while the sweeps run. The run named
under Results took 57 minutes for the whole `.ci/run` on 8 cores (51 minutes for the
specification check of the macro, 1.8 for its three planted faults, then about 3.5 for the core's
configuration), and about 375 CPU-minutes of ngspice. The later runs of c60ee81 and
ea3a448 took 51 and 46 minutes, and earlier runs took 64 minutes (ba98a2f), 74 minutes
(c7d58e1) and 93 minutes (d57d6c7). The budget is 80 minutes, so `ci_time` stays
on the pending list until the margin holds from run to run. The CPU times below were read
every 5 s from each ngspice process of that run, so a run's figure can be up to 5 s short.
The wall time of a run includes the time that it waited for a core.

| Bench | Runs | Periods a run | CPU a run (min) | CPU in all (min) | Wall time a run (min) | Deck |
|---|---|---|---|---|---|---|
| `codes_fine` | 3 corners, 3 parts and the model's 3 block runs each | 25, 29 and 36 | 6.4 to 11.2 a part, 0.3 to 0.7 a block run | 83 | 9 to 17 | analog path, mux selects from the decoder's select gates |
| `codes_wide` | 3 corners, 3 parts each | 25, 29 and 36 | 6.9 to 10.5 | 77 | 10 to 16 | analog path, mux selects from the decoder's select gates |
| `tap_inl` | 10 samples at tt | 21 | 5.5 to 6.4 | 58 | 6 to 9 | analog path, mux selects from the decoder's select gates |
| `function` | 3 corners | 25, and 2 with no bias | 10.0 to 10.7 | 31 | 15 to 16 | whole macro, decoder as transistors |
| `interp` | 3 corners | 40 at a 10 ps step | 9.6 to 10.2 | 30 | 15 to 16 | start of the line, tap path and core |
| `model` | 3 mismatch samples at each corner, and tt nominal for the planted fault | 3 block runs of 4, 10 and 24 periods | 1.5 to 2.3 a sample | 20 | 1.4 to 3.5 a sample | line, mux and core, then the model in Icarus |
| `macro_inl` | 2 samples at tt (ss_cold added at 280e892, not timed in a CI run) | 22 | 6.7 to 7.2 | 14 | 7 | whole macro, decoder as transistors |
| `power` | tt | 36, 16 codes in each range | 12.7 | 13 | 14 | whole macro, decoder as transistors |
| `supply_step` | 3 corners | 10 | 3.8 to 4.2 | 12 | 6 to 7 | whole macro, decoder as transistors |
| `duty` | ss_cold at 45 and 55 % duty | 13 | 4.5 to 5.0 | 10 | 5 | whole macro, decoder as transistors |
| `history` | 3 corners | 24 at a 10 ps step | 2.7 to 3.5 | 9 | 3 | tap path and core from kit-buffered edges |
| `core_dnl` | 3 corners | 22, twice | 2.7 to 3.0 | 9 | 3 | extracted core from stand-in chains |
| `decoder` | 3 corners | 19 | 1.3 to 1.4 | 4 | 1.4 | decoder as transistors |
| `core_path` | tt, and once for the planted fault | 21 | 1.6 to 2.1 | 4 | 2 | tap path and core from kit-buffered edges |
| `logic` | once | | under 0.1 | under 0.1 | under 0.1 | decoder and model in Icarus |
| `flow` | once | | 1.1 (OpenROAD) | 1.1 | 1.8 | stock OpenROAD flow, two cores |

The code sweeps and the ten tap samples set the length of the run. In that run a
whole-macro period cost about 21 s of one core with the decoder as transistors, and a
period of the analog path with the select gates about 18 s. Every run starts with a reset period and three
warm-up periods at its first code, while the bias lines settle.

The time step was tightened once at tt on the first cut, with `signoff sim` on copies of two
decks, to show that the figures do not rest on it. Halving the maximum step of `function`
from 50 ps to 25 ps moved the span ratio from 2.0058 to 2.0028 (a tenth of its margin is
0.0074), the code-255 wide delay by 1.2 ps, and left the error count at 0. Halving that of
`interp` from 10 ps to 5 ps moved the DNL from 0.294 to 0.290 LSB (a tenth of its margin is
0.021) and the rise ratio from 8.520 to 8.530. Neither deck was tightened at the other
corners, and neither was tightened again on the present slope controls.
