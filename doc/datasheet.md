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

CHARACTERISTICS

## Curves

CURVES

## Limitations

LIMITATIONS
