* Sumskew line and tap path for the model

.include stimulus.spice

* Supply through the package, and reference
* The stimulus steps the supply source 20 mV up for the last period.
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n
Xdecap vdd 0 decap
Vdriver vdrv supply 0
Vref ref_source 0 pulse(0 {vdd} {ref_start} 100p 100p {period/2-100p} {period})
Xref_driver ref_source 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Xrefbuf ref line_in clock ref_blank vdd 0 refbuf
Cclock_load clock 0 16f
Cblank_load ref_blank 0 10f
Croute_a a 0 10f $ first chain stage
Croute_b b 0 10f $ as route a

* Line, tap select and mux
Xline line_in
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ vdd 0 line
Xtapsel
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd 0 tapsel
Xmux
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd 0 mux
.option reltol=1e-3 trtol=1
.tran 20p {ref_start+periods*period}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(e16) v(e17) v(e18) v(e19) v(e20) v(e21) v(e22) v(e23) v(e24) v(e25) v(e26) v(e27) v(e28) v(e29) v(e30) v(e31) v(e32) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
run
wrdata line.txt v(ref) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(e16) v(e17) v(e18) v(e19) v(e20) v(e21) v(e22) v(e23) v(e24) v(e25) v(e26) v(e27) v(e28) v(e29) v(e30) v(e31) v(e32) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
.endc

.end
