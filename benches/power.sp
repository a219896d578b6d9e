* Sumskew power over a code sweep

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/power_stimulus.spice

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1
.save i(vsupply)
.tran 50p 204n

* Average over the sixteen swept periods
.meas tran supply_current avg i(Vsupply) from=42n to=202n
.meas tran power_mw param='-supply_current*vdd*1e3'

.end
