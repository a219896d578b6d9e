* Sumskew interpolator linearity

.include $ROOT/benches/macro.spice
.include $ROOT/benches/line_piece.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/interp_stimulus.spice

* Core driven through the tap path from the start of the line
* Only taps t0 to t2 carry edges, so the line stops after e4 and the other tap inputs
* rest at ground. The select lines are static while an edge is timed, so their wire
* loads are left out.
Vsupply supply 0 {vdd}
Xdecap vdd 0 decap
Xrefbuf ref line_in clock ref_blank vdd 0 refbuf
Cclock_load clock 0 16f
Xline line_in e0 e1 e2 e3 e4 vdd 0 line_piece
Xtapsel
+ e0 e1 e2 e3 e4
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16
+ vdd 0 tapsel
Xmux
+ t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd 0 mux
Xchain_a a ina vdd 0 chain
Xchain_b b inb vdd 0 chain
Xcore
+ ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref_blank out vdd 0 sumskew_core

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(out) v(xcore.sa) v(xcore.sb)
tran 10p 404n
wrdata interp.txt v(ref) v(out) v(xcore.sa) v(xcore.sb)
.endc

.end
