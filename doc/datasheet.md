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
Even taps always travel on output a and odd taps on b. Each output drives a buffer chain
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

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V core supply |
| `ref` | input | 100 MHz reference, 45 to 55 % duty cycle |
| `code[7:0]` | input | delay code, `[7:4]` coarse and `[3:0]` fine, sampled on the falling `ref` edge |
| `range` | input | 0 for the fine range (one element a coarse step), 1 for the wide range (two) |
| `rst_n` | input | asynchronous decoder reset, active low |
| `ibias` | input | 20 uA into the pin; with no current `out` stays low |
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

Every figure is from transistor-level ngspice simulation in the sign-off run of 2026-12-21
on a clean clone of commit fca4de1 (`signoff run signoff/sumskew.toml`). The core (slope
controls, mirror and interpolator) is simulated from the capacitance-only extraction of
its layout. The rest of the macro is the schematic, with junction areas and estimated wire
loads. No figure is from the model yet. Corners are tt (1.8 V, 25 C), ss_cold (ss, 1.62 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C). An LSB is a sixteenth of the coarse step of the range
and corner.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Coarse step, fine range (largest of 15) | code sweep | 46.3 | 65.2 | 37.0 | ps |
| Fine LSB, fine range | span over 255 codes | 2.72 | 3.80 | 2.19 | ps |
| Code 0 delay, fine / wide range | from `ref` to `out`, code sweeps | 1.69 / 1.82 | 2.45 / 2.61 | 1.35 / 1.46 | ns |
| Code 255 delay, wide range | from `ref` to `out` | 3.21 | 4.56 | 2.59 | ns |
| Span, codes 0 to 255, fine / wide | | 693 / 1389 | 970 / 1949 | 559 / 1124 | ps |
| Wide span over fine span | | 2.005 | 2.008 | 2.012 | |
| Interpolated \|DNL\| before trim | codes 0 to 32 | 0.23 | 0.40 | 0.55 | LSB |
| Coarse-tap INL before trim | worst of 10 mismatch samples | 3.97 | | | LSB |
| Code steps that fall | 64 sampled and 16 interpolated codes, both ranges | 0 | 0 | 0 | |
| Span change under a 20 mV, 1 ns supply step | worse of rising and falling step | 1.82 | 3.88 | 1.20 | % |
| Supply power | 100 MHz, 16 codes, decoder included | 2.10 | | | mW |
| Decoder outputs settled after the falling `ref` edge | | 1.53 | 2.75 | 1.22 | ns |
| Core area | drawn core, LVS figure | 17,588 | | | um2 |

The full-scale INL over 256 codes is to come from the model, which is not built yet.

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

The first two plots are written by `make plots` (`tools/plots.py`) from the run folders of a
sign-off run.

## Limitations

- The step from code 15 into the next interval is 0.9 to 1.1 ps short at ff_hot against
  about 2.3 ps inside the interval, so the interpolated DNL there is 0.55 LSB, over the
  0.5 LSB limit. At tt the same step is 0.6 ps short and at ss_cold 1.6 ps long.
- The supply power is 2.10 mW at tt, over the 1.8 mW that the specification allows.
- Code 255 in the wide range lands 4.56 ns after `ref` at ss_cold, over the project's own
  limit of 4.0 ns. No edge was lost at 45 % duty in the `duty` run at ss_cold (the blanking
  gate sees `ref` through the reference buffers), but the margin left there was not
  measured.
- The coarse-tap INL before trim is 1.3 to 4.0 LSB over ten mismatch samples, over the
  2.5 LSB that the specification allows. The restoring stage of each route sets most of the
  offset between even and odd taps, and the pass gates most of the scatter between taps.
