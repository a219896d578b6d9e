* Sumskew mux and chains for the model

.include stimulus.spice

* Supply through the package
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n
Xdecap vdd 0 decap
Vdriver vdrv 0 {vdd}

* Tap edges from kit buffers in place of the tap select
* Every tap falls at once, and the selects of the period pick the pair that is timed.
Xtap0 tap_source0 0 0 vdrv vdrv t0 sky130_fd_sc_hd__buf_1
Xtap1 tap_source1 0 0 vdrv vdrv t1 sky130_fd_sc_hd__buf_1
Xtap2 tap_source2 0 0 vdrv vdrv t2 sky130_fd_sc_hd__buf_1
Xtap3 tap_source3 0 0 vdrv vdrv t3 sky130_fd_sc_hd__buf_1
Xtap4 tap_source4 0 0 vdrv vdrv t4 sky130_fd_sc_hd__buf_1
Xtap5 tap_source5 0 0 vdrv vdrv t5 sky130_fd_sc_hd__buf_1
Xtap6 tap_source6 0 0 vdrv vdrv t6 sky130_fd_sc_hd__buf_1
Xtap7 tap_source7 0 0 vdrv vdrv t7 sky130_fd_sc_hd__buf_1
Xtap8 tap_source8 0 0 vdrv vdrv t8 sky130_fd_sc_hd__buf_1
Xtap9 tap_source9 0 0 vdrv vdrv t9 sky130_fd_sc_hd__buf_1
Xtap10 tap_source10 0 0 vdrv vdrv t10 sky130_fd_sc_hd__buf_1
Xtap11 tap_source11 0 0 vdrv vdrv t11 sky130_fd_sc_hd__buf_1
Xtap12 tap_source12 0 0 vdrv vdrv t12 sky130_fd_sc_hd__buf_1
Xtap13 tap_source13 0 0 vdrv vdrv t13 sky130_fd_sc_hd__buf_1
Xtap14 tap_source14 0 0 vdrv vdrv t14 sky130_fd_sc_hd__buf_1
Xtap15 tap_source15 0 0 vdrv vdrv t15 sky130_fd_sc_hd__buf_1
Xtap16 tap_source16 0 0 vdrv vdrv t16 sky130_fd_sc_hd__buf_1

* Mux and chains
Xmux
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd 0 mux
Xchain_a a ina vdd 0 chain
Xchain_b b inb vdd 0 chain

* Stand in for the slope control inputs
Cslope_a ina 0 60f $ eight finger switches, their pull-ups and the reset pfet
Cslope_b inb 0 60f $ as route a

.option reltol=1e-3 trtol=1
.tran 20p {ref_start+periods*period}

.control
set wr_singlescale
set wr_vecnames
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(a) v(b)
run
wrdata mux.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(a) v(b)
.endc

.end
