# Sumskew datasheet

Sumskew is an 8-bit, two-range digital-to-time converter for the high-resolution PWM
timer of a SKY130 microcontroller. Each rising edge of the 100 MHz reference `ref`
launches one rising edge at `out`, delayed by an amount set by `code` and `range`. The
edge falls again with `ref`. The macro needs no calibration and runs from the 1.8 V core
supply that it shares with the core logic.

## Operation

The reference runs down a delay line of pre-skewed inverters. Each element is two
inverters, and every inverter is also driven by the nodes three and five inverters back,
so the wavefront moves faster and more evenly than in a plain inverter chain. Every
element output carries an identical tap buffer. In the fine range, tap `t(k)` is element
`k`; in the wide range it is element `2k`, so a coarse step is one element or two.

For code `16 i + f` the multiplexer sends tap `t(i)` and tap `t(i+1)` to its two outputs.
Even taps always travel on output a and odd taps on b. Each multiplexer slice drives its
own transmission gate from a pair of inverters, so the decoder's outputs carry only an
inverter input and every tap sees the same gate drive. Each output drives a buffer chain
and a slope control, which turns the edge into a linear ramp from a current mirrored from
`ibias`. The phase interpolator has sixteen cell pairs on the two ramps. Pair `j` takes
the later tap when `j < f` and the earlier one otherwise, so the summed edge lands `f`
sixteenths of a coarse step after tap `t(i)`. A gate with `ref` blanks the output while
the reference is low.

The decoder samples `code` and `range` on the falling `ref` edge. Its outputs settle
while `ref` is low, and the new code applies to the next rising edge.
After `rst_n` is asserted the decoder holds code 0 in the fine range. `code` and `range`
may change from 0.3 to 2.5 ns after the rising `ref` edge, the window that the stock-flow
run times at the slow and fast corners.

After the supply or `ibias` comes up, `out` gives no edges until the slope controls' bias
lines have charged, and its delays settle after that. The datasheet gives no figure for
this start-up time, so allow for it before using `out`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V core supply |
| `ref` | input | 100 MHz reference, 45 to 55 % duty cycle |
| `code[7:0]` | input | delay code, `[7:4]` coarse and `[3:0]` fine, sampled on the falling `ref` edge |
| `range` | input | 0 for the fine range (one element a coarse step), 1 for the wide range (two) |
| `rst_n` | input | asynchronous decoder reset, active low |
| `ibias` | input | 20 uA into the pin; with no current `out` stays low. After the supply or `ibias` comes up, `out` gives no edges until the slope controls' bias lines have charged, and its delays settle after that (see Operation) |
| `out` | output | rises a coded delay after `ref` rises and falls with `ref` |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 85 | C |
| Reference frequency | | 100 | | MHz |
| Reference duty cycle | 45 | 50 | 55 | % |
| Bias current into `ibias` | | 20 | | uA |
| Load on `out` | | one sky130_fd_sc_hd__buf_2 and 20 fF | | |

## Characteristics

Every figure comes from the sign-off run of 2026-12-23 on a clean clone of commit 1121d6f
(`.ci/run`, which runs `signoff run` on `signoff/sumskew.toml` and
`signoff/sumskew_core.toml`), unless its row says otherwise. The Kind column says what made
it. Transistor figures are ngspice runs in which the core (slope controls, mirror and
interpolator) is simulated from the capacitance-only extraction of its layout and the rest
of the macro is the schematic, with junction areas and estimated wire loads. Model figures
come from the timed model with parameters from block runs of the same netlists. Corners are
tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). An LSB is a sixteenth of the coarse step of the range
and corner.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit | Kind |
|---|---|---|---|---|---|---|
| Coarse step, fine range (largest of 15) | code sweep | 44.9 | 61.8 | 35.7 | ps | transistors |
| Fine LSB, fine range | span over 255 codes | 2.71 | 3.80 | 2.19 | ps | transistors |
| Code 0 delay, fine / wide range | from `ref` to `out`, code sweeps | 1.67 / 1.80 | 2.41 / 2.57 | 1.33 / 1.45 | ns | transistors |
| Code 255 delay, wide range | from `ref` to `out` | 3.19 | 4.52 | 2.57 | ns | transistors |
| Span, codes 0 to 255, fine / wide | | 692 / 1389 | 969 / 1948 | 558 / 1122 | ps | transistors |
| Wide span over fine span | | 2.008 | 2.009 | 2.010 | | transistors |
| Interpolated \|DNL\| before trim | codes 0 to 32 from the start of the line, selects from sources (`interp`); codes 0 to 16 through the tap path from kit-buffered edges, tt only (`core_path`) | 0.34; 0.33 through the tap path (`core_path`) | 0.30 | 0.48 | LSB | transistors |
| Coarse-tap INL before trim | worst of 10 mismatch samples | 2.54 | | | LSB | transistors |
| Endpoint INL before trim, codes 16 k and 255 | whole macro with its decoder, worst of 2 mismatch samples; ss_cold by `signoff sim` at 280e892 | 3.38 | 5.20 | | LSB | transistors |
| Endpoint INL before trim, 256 codes | worst of 3 mismatch samples, fine and wide range | 2.85 | 3.46 | 2.52 | LSB | model |
| Endpoint INL before trim, 256 codes | nominal devices | 0.92 | | | LSB | model |
| Code steps that fall | 64 sampled and 16 interpolated codes, both ranges | 0 | 0 | 0 | | transistors |
| Periods with a missing, extra or misplaced edge | 45 and 55 % `ref` duty, codes 0 and 255 fine and 255 wide | | 0 and 0 | | | transistors |
| Span sensitivity to supply, fine / wide | line run 20 mV up (`kv_per_volt` of the model's parameters) | -0.64 / -1.29 | -1.59 / -3.19 | -0.35 / -0.70 | ps/mV | block run, nominal devices |
| Span change under a 20 mV, 1 ns supply step | worse of rising and falling step | 1.93 | 3.47 | 1.21 | % | transistors |
| Supply power, fine / wide range | 100 MHz, 16 codes of each range, decoder included | 2.06 / 2.07 | | | mW | transistors |
| Decoder outputs settled after the falling `ref` edge | decoder gates mapped at tt | 1.53 | 2.75 | 1.22 | ns | transistors |
| Decoder outputs settled after the falling `ref` edge, routed | stock flow, 5 % derate, slack against 3.0 ns | | -0.19 (ss_n40C_1v60) | | ns | routed layout |
| Model against transistors | 64 codes of the fine range, referred to code 0, against code sweeps whose mux selects come from the decoder's select gates and whose pair enables and range come from sources | 0.92 | 0.59 | 1.27 | LSB | model and transistors |
| Core area | drawn core, LVS figure | 16,535 | | | um2 | layout |

The supply sensitivity comes from the line alone, in the model's parameter files (`make
model-parameters` at 626b811, whose circuits are those of 1121d6f), and the model applies it
to the whole delay. The step row is the whole macro.

## Timed model

`model/sumskew.sv` is a timed real-number SystemVerilog model of the macro for chip-level
simulation. It has the macro's ports, with `vdd`, `vss` and `ibias` as `real`, and it
contains the decoder of `logic/decoder.sv`, so codes and ranges are sampled on the falling
`ref` edge exactly as in the macro. For code `16 i + f` in range `r` (0 fine, 1 wide), the
rising edge of `out` is placed after the `ref` rise at

    d = [t0(r) + (1 - w) (L(i) + e(r, i)) + w (L(i + 1) + e(r, i + 1))] (1 + kv (vdd - vss - vdd0))

where `L(k)` is the sum of the first `k (r + 1)` element delays of the line, `e(r, k)` is
the error of tap `k` on its own route (even taps on a, odd taps on b), and `w` is the
interpolation weight of fine code `f` for the parity of the early tap `i`, measured at
fine codes 0, 4, 8, 12 and 16 and interpolated between them. `out` falls with `ref`, stays
low while `ibias` is under 2 uA, and goes to `x` for an undecoded select.

The parameters of a corner are read from a text file named by the plusarg
`+sumskew_parameters=FILE` (default `sumskew.params`). The files in `model/parameters/`
are written by `tools/model.py` from block simulations of the line, the mux and the core at
each corner with nominal devices, and each file names the run that wrote it. Compile the
model with the decoder:

    iverilog -g2012 -o sim.vvp logic/decoder.sv model/sumskew.sv your_testbench.sv
    vvp -n sim.vvp +sumskew_parameters=model/parameters/tt.params

| Parameter | Values | Meaning |
|---|---|---|
| `vdd0` | 1 | supply of the block runs (V) |
| `kv_per_volt` | 1 | relative change of every delay per volt of supply |
| `t0_fine_ps`, `t0_wide_ps` | 1 each | delay of tap 0 from `ref` to `out` |
| `element_ps` | 32 | delay of each line element |
| `tap_error_fine_ps`, `tap_error_wide_ps` | 17 each | each tap's delay to `out` beside the line's, on its own route |
| `weight_fine_even`, `weight_fine_odd`, `weight_wide_even`, `weight_wide_odd` | 17 each | interpolation weight of fine codes 0 to 16 |

Referred to code 0, the model's delays agree with the transistors' within 0.92, 0.59 and
1.27 LSB at tt, ss_cold and ff_hot over the 64 sampled codes of the fine range, against code
sweeps whose mux selects come from the decoder's select gates and whose pair enables and
range come from sources (`codes_fine`, which characterises its own model at its corner).
The model has no mismatch of its own. Its tap errors are those of the devices that its
block runs draw, and the files in `model/parameters/` hold nominal devices.

## Curves

![Delay against code](img/delay_vs_code.png)

Delay against code in both ranges at the three corners, from the `codes_fine` and
`codes_wide` runs above (core extracted, the rest schematic).

![Interpolated DNL](img/interp_dnl.png)

DNL of each step of codes 0 to 32 (an even interval on route a, an odd one on route b,
and the step into the next interval) at the three corners, from the `interp` runs above
(core extracted, the rest schematic). The grey lines mark the 0.5 LSB limit.

![Core layout](img/core_layout.png)

The drawn core, written by `make layout-picture` from `layout/core.py`.

![Model INL](img/model_inl.png)

Endpoint INL of the 256 codes of the fine range from the model, for the three mismatch
samples of each corner in the `model` runs above (model, with parameters from block runs of
the extracted core and the schematic line and tap path).

The delay, DNL and INL plots are written by `make plots` (`tools/plots.py`) from the run
folders of a sign-off run.

## Limitations

- With the macro's own decoder, the first edge after a change between codes 0 and 255
  misses the 0.25 LSB history limit at ss_cold, where the decoder's outputs change late in
  the period.
- The interpolated DNL meets its 0.5 LSB limit at ff_hot with 0.02 LSB to spare, so any
  change of the core or the tap path must be checked against it there.
- The supply power is 2.07 mW at tt in the larger range, over the 1.8 mW that the
  specification allows.
- Code 255 in the wide range lands 4.52 ns after `ref` at ss_cold, over the project's own
  limit of 4.0 ns. No edge was lost at 45 % duty in the `duty` run at ss_cold (the blanking
  gate sees `ref` through the reference buffers), but the margin left there was not
  measured.
- The decoder, routed by the stock flow, settles 0.19 ns later than its 3.0 ns at the slow
  corner (ss_n40C_1v60 with a 5 % derate). The mapped gates simulated as transistors settle
  in 2.75 ns at ss_cold without the routed wiring.
- Against code sweeps whose mux selects come from the decoder's select gates and whose
  pair enables and range come from sources, the model follows the transistors within
  0.92 LSB at tt and 0.59 LSB at ss_cold, but misses them by up to 1.27 LSB at ff_hot, where
  its delays bow against the transistors' across the intervals. Against the whole macro with
  its decoder as transistors, the model was compared only at tt on nominal devices, at codes
  16 k and 255, where it agrees within 0.97 LSB (the model on `model/parameters/tt.params`
  against a `macro_inl` run by `signoff sim`, referred to code 0 as `codes_fine` does).
- The coarse-tap INL before trim is 1.2 to 2.5 LSB over ten mismatch samples, four of them
  over the 2.5 LSB that the specification allows. The restoring stage, the slope control and
  the chain's last stage of each route set most of the random offset between even and odd
  taps, and the pass gates, tap buffers and line most of the scatter between taps.
- The whole macro reads 2.9 and 3.4 LSB of endpoint INL over codes 16 k and 255 in its two
  mismatch samples at tt, 5.2 and 4.8 LSB in those at ss_cold (`signoff sim` at 280e892),
  and 0.82 LSB on nominal devices at tt (`signoff sim`), against 3 LSB.
  The model's 256-code INL reaches 3.46 LSB at ss_cold in one of three samples, and 10 of
  20 samples at ss_cold exceed 3 LSB (`signoff sim` at 1121d6f). At ss_cold the pass gates
  and isolating inverters of the mux set most of the scatter between taps. More area there
  met the model's INL and the coarse-tap INL in the third of three recorded attempts but
  broke the interpolated DNL and the model's match at ss_cold, so it was not kept (note on
  the tap path mismatch).
