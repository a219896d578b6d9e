* Sumskew power over a code sweep in each range

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/power_stimulus.spice

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames

* Keep only the reference, the output and the supply current
save v(ref) v(out) i(vsupply)

* Run sixteen codes in the fine range, then the same codes in the wide range
tran 50p 364n
wrdata power.txt v(ref) v(out) i(vsupply)
.endc

.end
