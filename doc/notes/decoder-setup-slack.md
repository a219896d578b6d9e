# The decoder misses its settling time in the stock flow

## Symptom

The routed decoder reads -0.19 ns of setup slack at the slow corner (ss_n40C_1v60, 5 %
derate, `logic/flow.sh`), so its slowest outputs settle 3.19 ns after the falling reference
edge against the 3.0 ns that the transmission gates leave them. Hold slack is +0.49 ns at
the fast corner and the route has no violation. The transistor-level `decoder` bench, on the
netlist that Yosys maps at tt without the flow's placement and wiring, reads 2.75 ns at
ss_cold.

## Cause

The decoder latches `code` and `range` in nine registers and decodes after them. The worst
path runs through the clock tree (two clkbuf_1, 0.48 ns), the register's clock-to-output
(dfrtn_1, 1.17 ns into a repair buffer for the fan-out of `code[4]`), the buffer and three
gates to `sel_a[6]`. The kit has its falling-edge register with a reset in one size only.

## Attempts

1. Flow settings on the first cut: OR and three- and four-input NOR gates kept out, port
   buffers left out, clock tree of clkbuf_1 instead of clkbuf_16, a setup repair margin of
   0.3 ns. The first cut read -0.19 to -0.35 ns over these settings; the present
   `logic/flow/config.mk` keeps the best of them.
2. Decoding ahead of the registers, so that every select, range and pair-enable line came
   from a register of its own (34 dfrtn_1). The routed decoder read +0.667 ns of setup and
   +0.492 ns of hold slack with no violation. The 25 extra registers, as transistors, made
   `function` 38 to 41 minutes a corner against 26, `power` 22 and `supply_step` 14 to 21,
   and the CI run of 4a3b2e8 took 131 minutes, over the 120-minute landing limit. The
   reference buffer's clock driver, widened three times for the 34 clock pins, also delayed
   the blanking edge, and `function_duty` read 3 errors at ss_cold and 45 % duty. The change
   was reverted in d57d6c7.
3. Eight stock-flow runs on the present decoder (2026-12-22): clock tree of clkbuf_4
   (-0.31 ns), cell footprints free for the repair (-0.23), both (-0.34), sink clusters of 20
   (-0.19), a repair margin of 0.6 ns (-0.20), the last three together (-0.20), the
   falling-edge register kept out so that a rising-edge one with a clock inverter is mapped
   (-0.25), and that with free footprints (-0.27).

## Status

`slack_setup` stands on the pending list at -0.19 ns. A fix must shorten the path by
0.2 ns without adding much to the transistor count of the whole-circuit benches: registers
only for the outputs on the failing paths (`sel_a` and the pair enables of the odd
interval), or one clock buffer in place of the two-level tree for the nine registers.
