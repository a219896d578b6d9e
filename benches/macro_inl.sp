* Sumskew whole-macro linearity

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/macro_inl_stimulus.spice

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(out)

* Run the first code of every interval and full scale, one a period
tran 50p 224n
wrdata macro_inl.txt v(ref) v(out)
.endc

.end
