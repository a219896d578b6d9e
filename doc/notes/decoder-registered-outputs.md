# The decoder missed its settling time in the stock flow

## Symptom

The first stock-flow run of the decoder routed cleanly but read a setup slack of -0.19 ns
at the slow corner (ss_n40C_1v60, 5 % derate). 21 outputs settled up to 3.19 ns after the
falling reference edge, against the 3.0 ns that the transmission gates leave them. Every
flow setting that was tried (cells kept out, port buffers, clock-tree buffers, repair
margins) gave -0.19 to -0.35 ns.

## Cause

The decoder latched the code and range and decoded them after the registers. Each output
then paid the clock tree (0.48 ns), the register's clock-to-output (1.17 ns), a repair
buffer and three gates within the 3.0 ns. The code inputs, launched on the rising edge,
had about 2 ns to spare before the falling edge.

## Fix

The code is decoded ahead of the registers, and every select, range and pair-enable line
comes from a register of its own (34 dfrtn_1), with an inverter for its complement. The
lines that reset high are held inverted, because the kit's falling-edge register with a
reset clears. The routed decoder now reads +0.667 ns of setup slack at the slow corner and
+0.492 ns of hold slack at the fast corner, with no routing violation (`logic/flow.sh`,
2026-12-22). The registers also keep the selects from glitching while an edge is in the
line. The reference buffer's clock driver was widened three times for the 34 clock pins
(about 61 fF), and the benches' stand-in for the decoder clock load went from 16 to 61 fF.
