* Sumskew function at the duty limits

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/duty_stimulus.spice

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames

save v(ref) v(out)
tran 50p 134n
wrdata duty.txt v(ref) v(out)
.endc

.end
