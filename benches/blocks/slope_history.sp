* Slope control history bench

.param period=10n
* Coarse step of the corner, picked by its supply (1.62 V slow, 1.98 V fast)
.param step={vdd < 1.7 ? 59p : (vdd > 1.9 ? 35p : 43p)}

.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/circuit/core.spice

* Supplies, the core on its own source
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vss vss 0 0

* Reference through a kit buffer
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* Fine periods of code 8, one period of code 255 wide, then fine again
* The chain inverts, so the edges into it fall. Each edge stays low for half a period, as
* the tap does, and the wide period comes 2.5 ns late with b early and a two steps later.
Va edge_a 0 pwl(0 {vdd}
+ {2n} {vdd} {2n+100p} 0 {2n+4.9n} 0 {2n+5n} {vdd}
+ {12n} {vdd} {12n+100p} 0 {12n+4.9n} 0 {12n+5n} {vdd}
+ {22n} {vdd} {22n+100p} 0 {22n+4.9n} 0 {22n+5n} {vdd}
+ {32n} {vdd} {32n+100p} 0 {32n+4.9n} 0 {32n+5n} {vdd}
+ {42n} {vdd} {42n+100p} 0 {42n+4.9n} 0 {42n+5n} {vdd}
+ {52n} {vdd} {52n+100p} 0 {52n+4.9n} 0 {52n+5n} {vdd}
+ {64.5n+2*step} {vdd} {64.5n+2*step+100p} 0 {64.5n+2*step+4.9n} 0 {64.5n+2*step+5n} {vdd}
+ {72n} {vdd} {72n+100p} 0 {72n+4.9n} 0 {72n+5n} {vdd}
+ {82n} {vdd} {82n+100p} 0 {82n+4.9n} 0 {82n+5n} {vdd}
+ {92n} {vdd} {92n+100p} 0 {92n+4.9n} 0 {92n+5n} {vdd})
Vb edge_b 0 pwl(0 {vdd}
+ {2n+step} {vdd} {2n+step+100p} 0 {2n+step+4.9n} 0 {2n+step+5n} {vdd}
+ {12n+step} {vdd} {12n+step+100p} 0 {12n+step+4.9n} 0 {12n+step+5n} {vdd}
+ {22n+step} {vdd} {22n+step+100p} 0 {22n+step+4.9n} 0 {22n+step+5n} {vdd}
+ {32n+step} {vdd} {32n+step+100p} 0 {32n+step+4.9n} 0 {32n+step+5n} {vdd}
+ {42n+step} {vdd} {42n+step+100p} 0 {42n+step+4.9n} 0 {42n+step+5n} {vdd}
+ {52n+step} {vdd} {52n+step+100p} 0 {52n+step+4.9n} 0 {52n+step+5n} {vdd}
+ {64.5n} {vdd} {64.5n+100p} 0 {64.5n+4.9n} 0 {64.5n+5n} {vdd}
+ {72n+step} {vdd} {72n+step+100p} 0 {72n+step+4.9n} 0 {72n+step+5n} {vdd}
+ {82n+step} {vdd} {82n+step+100p} 0 {82n+step+4.9n} 0 {82n+step+5n} {vdd}
+ {92n+step} {vdd} {92n+step+100p} 0 {92n+step+4.9n} 0 {92n+step+5n} {vdd})
Xchain_a edge_a ina vdd vss chain
Xchain_b edge_b inb vdd vss chain

* Wide range for one period
Vwide wide 0 pwl(0 0 60n 0 60.1n {vdd} 70.5n {vdd} 70.6n 0)
Vwide_n wide_n 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 70.5n 0 70.6n {vdd})

* Bias from a current source with 1 Mohm beside it
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Code 8, pairs 0 to 7 on the late route
Vpa0 pair_a0 0 0
Vpa1 pair_a1 0 0
Vpa2 pair_a2 0 0
Vpa3 pair_a3 0 0
Vpa4 pair_a4 0 0
Vpa5 pair_a5 0 0
Vpa6 pair_a6 0 0
Vpa7 pair_a7 0 0
Vpa8 pair_a8 0 {vdd}
Vpa9 pair_a9 0 {vdd}
Vpa10 pair_a10 0 {vdd}
Vpa11 pair_a11 0 {vdd}
Vpa12 pair_a12 0 {vdd}
Vpa13 pair_a13 0 {vdd}
Vpa14 pair_a14 0 {vdd}
Vpa15 pair_a15 0 {vdd}
Vpn0 pair_a_n0 0 {vdd}
Vpn1 pair_a_n1 0 {vdd}
Vpn2 pair_a_n2 0 {vdd}
Vpn3 pair_a_n3 0 {vdd}
Vpn4 pair_a_n4 0 {vdd}
Vpn5 pair_a_n5 0 {vdd}
Vpn6 pair_a_n6 0 {vdd}
Vpn7 pair_a_n7 0 {vdd}
Vpn8 pair_a_n8 0 0
Vpn9 pair_a_n9 0 0
Vpn10 pair_a_n10 0 0
Vpn11 pair_a_n11 0 0
Vpn12 pair_a_n12 0 0
Vpn13 pair_a_n13 0 0
Vpn14 pair_a_n14 0 0
Vpn15 pair_a_n15 0 0

* Core and output load
Xcore ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd_core vss sumskew_core
Xload out vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2
Cload out vss 20f

.option reltol=1e-4 trtol=1

.control
save vdd ina inb out xcore.sa xcore.sb xcore.xslope_a.line xcore.xslope_b.line xcore.iref xcore.icas
tran 50p 100n 0 5p
let half = v(vdd)[0]/2

* Time both ramps and the output after the wide period and two periods later
meas tran a_after trig v(ina) val=$&half rise=1 td=71.5n targ v(xcore.sa) val=$&half fall=1 td=71.5n
meas tran a_settled trig v(ina) val=$&half rise=1 td=91.5n targ v(xcore.sa) val=$&half fall=1 td=91.5n
meas tran b_after trig v(inb) val=$&half rise=1 td=71.5n targ v(xcore.sb) val=$&half fall=1 td=71.5n
meas tran b_settled trig v(inb) val=$&half rise=1 td=91.5n targ v(xcore.sb) val=$&half fall=1 td=91.5n
meas tran out_after trig v(ina) val=$&half rise=1 td=71.5n targ v(out) val=$&half rise=1 td=71.5n
meas tran out_settled trig v(ina) val=$&half rise=1 td=91.5n targ v(out) val=$&half rise=1 td=91.5n
let a_shift_ps = (a_after - a_settled)*1e12
let b_shift_ps = (b_after - b_settled)*1e12
let out_shift_ps = (out_after - out_settled)*1e12
let out_ps = out_settled*1e12
print a_shift_ps b_shift_ps out_shift_ps out_ps
.endc
.end
