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
while `ref` is low, and the new code applies to the next rising edge. After `rst_n` is
asserted the decoder holds code 0 in the fine range.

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

Every figure is from transistor-level ngspice simulation of the schematic, with junction
areas and estimated wire loads, in the sign-off run of 2026-12-21 on a clean clone of this
revision (`signoff run signoff/sumskew.toml`). None is from an extracted layout or from the
model yet. Corners are tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V,
85 C). An LSB is a sixteenth of the coarse step of the range and corner.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Coarse step, fine range (largest of 15) | code sweep | 43.5 | 60.2 | 35.2 | ps |
| Fine LSB, fine range | span over 255 codes | 2.63 | 3.68 | 2.12 | ps |
| Code 0 delay, fine / wide range | from `ref` to `out` | 1.73 / 1.84 | 2.53 / 2.67 | 1.38 / 1.48 | ns |
| Code 255 delay, wide range | from `ref` to `out` | 3.18 | 4.55 | 2.56 | ns |
| Span, codes 0 to 255, fine / wide | | 671 / 1342 | 938 / 1878 | 540 / 1085 | ps |
| Wide span over fine span | | 2.000 | 2.002 | 2.008 | |
| Interpolated \|DNL\| before trim | codes 0 to 32 | 0.14 | 0.07 | 0.33 | LSB |
| Coarse-tap INL before trim | worst of 10 mismatch samples | 12.0 | | | LSB |
| Code steps that fall | 64 sampled and 16 interpolated codes, fine | 0 | 0 | 0 | |
| Span change under a 20 mV, 1 ns supply step | worse of rising and falling step | 2.02 | 3.93 | 1.36 | % |
| Supply power | 100 MHz, 16 codes, decoder included | 1.52 | | | mW |
| Decoder outputs settled after the falling `ref` edge | | 1.53 | 2.76 | 1.16 | ns |

The full-scale INL over 256 codes is to come from the model, which is not built yet.

## Curves

![Delay against code](img/delay_vs_code.png)

Delay against code in both ranges at the three corners, from the `codes_fine` and
`codes_wide` runs above (schematic).

![Interpolated DNL](img/interp_dnl.png)

DNL of each step of codes 0 to 32 (an even interval on route a, an odd one on route b,
and the step into the next interval) at the three corners, from the `interp` runs above
(schematic). The grey lines mark the 0.5 LSB limit.

Both plots are written by `make plots` (`tools/plots.py`) from the run folders of a
sign-off run.

## Limitations

- The coarse-tap INL before trim is far over the 2.5 LSB that the specification allows.
  The slope controls now match to about 0.7 ps (one sigma, a to b, at tt), and the offset
  of the tap path through the mux and buffer chains sets the figure.
- Code 255 in the wide range lands 4.55 ns after `ref` at ss_cold. At 45 % duty that is
  still inside the high phase of `ref`, but with little margin.
- At ff_hot, code 4 taken right after code 255 in the wide range lands 0.34 LSB from its
  settled repeat. Every other code and corner stays within 0.1 LSB.
- No layout exists yet, so there is no area and no extracted figure.
