# Drive of the range lines

The first check of the decoder loaded `wide` and `wide_n` with 50 fF each. A count of the gates on these lines gave higher loads: both drive 34 tap-select gates of 0.84 um and about 10 fF of wire, and `wide_n` also drives the eight 2.1 um range switches of the two slope controls. At 1.8 fF per um of gate that is about 60 fF on `wide` and 90 fF on `wide_n`.

With these loads, `benches/decoder.sp` at ss_cold measured 3.16 ns from the falling clock edge until `wide_n` settled after a range change. This is inside the 3.5 ns budget, but with only 0.34 ns to spare, and `wide_n` was the slowest output of the decoder.

## Cause

ABC maps for area and does not know the loads outside the decoder, so it drove `wide_n` from the register output through a `clkinv_1`.

## Fix

`logic/synth.ys` changes the cell that drives `wide_n` to a `clkinv_4` after mapping, and stops with an error if that driver is not a single `clkinv_1`. The register still drives `wide` directly. With the same loads, `wide_n` settles in 2.26 ns and `wide` in 2.32 ns at ss_cold, and the slowest output is again a select line at 2.76 ns. The cell count is unchanged.

If another flow synthesises `logic/decoder.sv` again, such as the stock OpenROAD flow, it sizes the drivers for its own load estimates and does not see this change.
