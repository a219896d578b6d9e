* Sumskew function

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/function_stimulus.spice

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames

* Keep only the measured nodes
save v(ref) v(out)

* Run the code sequence with bias
tran 50p 254n
wrdata function.txt v(ref) v(out)

* Run two periods from power-up with no bias
alterparam ibias_amps=0
reset
tran 50p 24n
wrdata function_unbiased.txt v(ref) v(out)
.endc

.end
