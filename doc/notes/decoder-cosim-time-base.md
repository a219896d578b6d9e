# Decoder co-simulation needs a time base

The first run of `benches/blocks/decoder_cosim.sp` left every output of `decoder_cosim` low, so 238 levels differed from the transistor netlist. The clock reached Icarus, but the decoder outputs never changed.

## Cause

The ngspice Icarus shim takes the length of one Verilog tick from the time unit that Icarus reports. `logic/decoder.sv` had no `timescale` directive, so the unit was 1 s, and the shim could never advance Icarus by a whole tick within a nanosecond run.

## Fix

`logic/decoder.sv` now sets `timescale 1ps / 1ps`. With this change, and with the reset pulse that `decoder-cosim-reset.md` describes, the same bench found no difference in any of its 7 windows at tt and at ss_cold. If you write another module for `d_cosim`, give it a time unit of 1 ps as well.
