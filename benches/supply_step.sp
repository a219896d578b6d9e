* Sumskew span under a supply step

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/supply_step_stimulus.spice

* Supply steps of 20 mV with 1 ns edges
* The third and fourth measured periods step up and the fifth and sixth step down as the
* edge passes e0, each returning 6.5 ns after the reference rose, while no timed edge is in
* flight. Of landings at e0, e8, e16 and e24 at ss_cold, the one at e0 moved the span most.
.param step_volts=0.02 step_at=1.5n back_at=6.5n
.param up3={ref_start+(warmup+3)*period+step_at} back3={ref_start+(warmup+3)*period+back_at}
.param up4={ref_start+(warmup+4)*period+step_at} back4={ref_start+(warmup+4)*period+back_at}
.param down5={ref_start+(warmup+5)*period+step_at} back5={ref_start+(warmup+5)*period+back_at}
.param down6={ref_start+(warmup+6)*period+step_at} back6={ref_start+(warmup+6)*period+back_at}
Vsupply supply 0 pwl(0 {vdd}
+ {up3} {vdd} {up3+1n} {vdd+step_volts} {back3} {vdd+step_volts} {back3+1n} {vdd}
+ {up4} {vdd} {up4+1n} {vdd+step_volts} {back4} {vdd+step_volts} {back4+1n} {vdd}
+ {down5} {vdd} {down5+1n} {vdd-step_volts} {back5} {vdd-step_volts} {back5+1n} {vdd}
+ {down6} {vdd} {down6+1n} {vdd-step_volts} {back6} {vdd-step_volts} {back6+1n} {vdd})

Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames

* Keep only the measured nodes
save v(ref) v(out) v(vdd) v(supply) v(xdut.xanalog.e0)

* Find when the launched edge passes e0, with no step
alterparam step_volts=0
reset
tran 50p 14n
let half = v(supply)[0] / 2
meas tran e0_at when v(xdut.xanalog.e0)=$&half rise=2
let e0_delay = e0_at - 12n
let e0_delay_ns = e0_delay * 1e9
echo "e0_delay_ns = $&e0_delay_ns"

* Run the sequence with the steps placed there
alterparam step_volts=0.02
alterparam step_at=$&e0_delay
reset
tran 25p 104n
wrdata supply_step.txt v(ref) v(out) v(vdd)
.endc

.end
