# Reset of the last taps too slow at ss_cold

## Symptom

With the redesigned slope controls and tap path, `function` at ss_cold counted 9 errors.
Codes 254 and 255 in the wide range each gave two rising edges at `out`, and the range
change that followed was misplaced against them. A debug run of the whole circuit at
ss_cold with 55 % reference duty and code 255 in the wide range held `out` high into the
next period in every period after the first.

## Cause

After the falling reference edge the reset wavefront must cross the line, the tap path and
the slope control, and the summing node must fall before the next rising reference edge.
At ss_cold with 55 % duty that leaves 4.44 ns. For taps t15 and t16 in the wide range
(elements e30 and e32) the times after the falling reference edge were:

| Node | Reset time (ns) |
|---|---|
| e30 | 2.66 |
| t15 | 2.96 |
| mux output a | 3.75 |
| chain output `ina` | 3.97 |
| slope output `sa` | 5.23 |
| summing node | 5.55 |

The tap path had been sized on the timed edge with light devices for the reset edge, and
the slope control's 1.68 um reset pfet now charged the larger drains of the long-source
fingers. The summing node was still high when the reference rose, so the blanking gate
opened onto it.

## Fix

The reset devices of the mux slice (4.2 um pfet), the mux gate (3.36 um pfet, as wide as
its nfet), the restoring buffer (3.36 um nfet), the chain (5.04 um pfet and 6.72 um nfet)
and the slope control (5.04 um pfet) were widened. In the same debug run the summing node
then fell 4.24 ns after the falling reference edge, 0.19 ns before the next rising edge,
and every period had one edge. Code 255 in the wide range took 4.34 ns. These runs used
`tools/simulate` at ss_cold on the schematic, with no mismatch seed.
