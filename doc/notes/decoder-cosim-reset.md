# Reset of the co-simulated decoder

In Icarus the decoder register resets on a falling edge of `rst_n`. A reset that is held low from time 0 has no edge, so the co-simulated decoder drives every output low until the first falling clock edge instead of code 0 in the fine range. The transistor netlist resets in its operating point and does not show this.

## Fix

A deck that uses `decoder_cosim` must start `rst_n` high and pull it low after time 0 (for example from 0.5 ns to 2 ns, as `benches/blocks/decoder_cosim.sp` does). The register is still latched correctly on every falling clock edge, so a deck that only needs the decoded code after the first clock edge is not affected.
