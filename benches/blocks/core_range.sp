* Core range change bench

.param period=10n
* Coarse step of the corner, picked by its supply (1.62 V slow, 1.98 V fast)
.param step={vdd < 1.7 ? 65p : (vdd > 1.9 ? 30p : 40p)}
.param delay_a=0 delay_b={step}

.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/circuit/core.spice

* Buffer chain stand-in, tapering up to four times minimum
.subckt chain_model in out vdd vss
XM1n m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM1p m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
XM2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum
XM3n out m2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum
XM3p out m2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ four times minimum
.ends chain_model

* Supplies, the core on its own source
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vss vss 0 0

* Reference through a kit buffer
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* Timed edges one step apart
Vstep step_ps 0 {step*1e12}
Va edge_a 0 pulse({vdd} 0 {2n+delay_a} 100p 100p {period/2-100p} {period})
Vb edge_b 0 pulse({vdd} 0 {2n+delay_b} 100p 100p {period/2-100p} {period})
Xchain_a edge_a ina vdd vss chain_model
Xchain_b edge_b inb vdd vss chain_model

* Bias from a current source with 1 Mohm beside it
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Wide range for six periods, fine for six, wide again
Vwide wide 0 pwl(0 {vdd} 57n {vdd} 57.1n 0 117n 0 117.1n {vdd})
Vwide_n wide_n 0 pwl(0 0 57n 0 57.1n {vdd} 117n {vdd} 117.1n 0)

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
Xcore ina inb ibias wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref out vdd_core vss sumskew_core
Xload out vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2
Cload out vss 20f

.option reltol=1e-4 trtol=1

.control
save vdd step_ps ref out xcore.sa

tran 50p 181n
let step = v(step_ps)[0]*1e-12
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* Measure the ramp in each range
meas tran fall_wide trig v(xcore.sa) val=$&high fall=1 td=50.5n targ v(xcore.sa) val=$&low fall=1 td=50.5n
meas tran fall_fine trig v(xcore.sa) val=$&high fall=1 td=110.5n targ v(xcore.sa) val=$&low fall=1 td=110.5n
let rise_ratio_wide = fall_wide/(2*step)
let rise_ratio_fine = fall_fine/step
print rise_ratio_wide rise_ratio_fine

* Compare the first edge after each change with the settled one
meas tran settled_wide trig v(ref) val=$&half rise=1 td=50.5n targ v(out) val=$&half rise=1 td=50.5n
meas tran first_fine trig v(ref) val=$&half rise=1 td=60.5n targ v(out) val=$&half rise=1 td=60.5n
meas tran settled_fine trig v(ref) val=$&half rise=1 td=110.5n targ v(out) val=$&half rise=1 td=110.5n
meas tran first_wide trig v(ref) val=$&half rise=1 td=120.5n targ v(out) val=$&half rise=1 td=120.5n
meas tran last_wide trig v(ref) val=$&half rise=1 td=170.5n targ v(out) val=$&half rise=1 td=170.5n
let fine_error_lsb = (first_fine - settled_fine)/(step/16)
let wide_error_lsb = (first_wide - last_wide)/(step/8)
print fine_error_lsb wide_error_lsb
.endc
.end
