# Output buffers in decoder synthesis

The first synthesis script ran `insbuf -buf sky130_fd_sc_hd__buf_1 A X` so that no output would be left as an `assign`. The script then failed `check -assert` with 68 outputs reported as having no driver.

## Cause

`insbuf` inserted the kit buffer before the Liberty had been read, so Yosys knew the buffer only as a black box with no pin directions. Every output that the buffers touched then looked undriven.

## Fix

`logic/synth.ys` reads the Liberty with `read_liberty -lib` before `check -assert` and no longer runs `insbuf`. Every output is driven by a cell. The only `assign` left joins the register output `code_q[4]` to the port `pair_a_n[15]`, and `tools/spice_netlist.py` merges those two nets into the node `pair_a_n15`, so the netlist needs no 0 V source and no extra buffer. The script stops with an error if an `assign` ever joins two ports. If you need a netlist with no `assign` at all, run `insbuf` after `read_liberty -lib`, which adds one `buf_1`.
