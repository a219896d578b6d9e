* Sumskew mux and chains for the model

.include stimulus.spice

* Supply through the package
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n
Xdecap vdd 0 decap
Vdriver vdrv 0 {vdd}

* Tap edges from tap cells
* A kit buffer stands in for each line node, and a tap cell like those of the tap select
* drives the tap through its fine gate, so that each tap falls as steeply as in the macro.
* Every tap falls at once, and the selects of the period pick the pair that is timed.
Xnode0 tap_source0 0 0 vdrv vdrv node0 sky130_fd_sc_hd__buf_1
Xcell0 node0 t0 vdd 0 0 0 vdd vdd 0 tap
Xnode1 tap_source1 0 0 vdrv vdrv node1 sky130_fd_sc_hd__buf_1
Xcell1 node1 t1 vdd 0 0 0 vdd vdd 0 tap
Xnode2 tap_source2 0 0 vdrv vdrv node2 sky130_fd_sc_hd__buf_1
Xcell2 node2 t2 vdd 0 0 0 vdd vdd 0 tap
Xnode3 tap_source3 0 0 vdrv vdrv node3 sky130_fd_sc_hd__buf_1
Xcell3 node3 t3 vdd 0 0 0 vdd vdd 0 tap
Xnode4 tap_source4 0 0 vdrv vdrv node4 sky130_fd_sc_hd__buf_1
Xcell4 node4 t4 vdd 0 0 0 vdd vdd 0 tap
Xnode5 tap_source5 0 0 vdrv vdrv node5 sky130_fd_sc_hd__buf_1
Xcell5 node5 t5 vdd 0 0 0 vdd vdd 0 tap
Xnode6 tap_source6 0 0 vdrv vdrv node6 sky130_fd_sc_hd__buf_1
Xcell6 node6 t6 vdd 0 0 0 vdd vdd 0 tap
Xnode7 tap_source7 0 0 vdrv vdrv node7 sky130_fd_sc_hd__buf_1
Xcell7 node7 t7 vdd 0 0 0 vdd vdd 0 tap
Xnode8 tap_source8 0 0 vdrv vdrv node8 sky130_fd_sc_hd__buf_1
Xcell8 node8 t8 vdd 0 0 0 vdd vdd 0 tap
Xnode9 tap_source9 0 0 vdrv vdrv node9 sky130_fd_sc_hd__buf_1
Xcell9 node9 t9 vdd 0 0 0 vdd vdd 0 tap
Xnode10 tap_source10 0 0 vdrv vdrv node10 sky130_fd_sc_hd__buf_1
Xcell10 node10 t10 vdd 0 0 0 vdd vdd 0 tap
Xnode11 tap_source11 0 0 vdrv vdrv node11 sky130_fd_sc_hd__buf_1
Xcell11 node11 t11 vdd 0 0 0 vdd vdd 0 tap
Xnode12 tap_source12 0 0 vdrv vdrv node12 sky130_fd_sc_hd__buf_1
Xcell12 node12 t12 vdd 0 0 0 vdd vdd 0 tap
Xnode13 tap_source13 0 0 vdrv vdrv node13 sky130_fd_sc_hd__buf_1
Xcell13 node13 t13 vdd 0 0 0 vdd vdd 0 tap
Xnode14 tap_source14 0 0 vdrv vdrv node14 sky130_fd_sc_hd__buf_1
Xcell14 node14 t14 vdd 0 0 0 vdd vdd 0 tap
Xnode15 tap_source15 0 0 vdrv vdrv node15 sky130_fd_sc_hd__buf_1
Xcell15 node15 t15 vdd 0 0 0 vdd vdd 0 tap
Xnode16 tap_source16 0 0 vdrv vdrv node16 sky130_fd_sc_hd__buf_1
Xcell16 node16 t16 vdd 0 0 0 vdd vdd 0 tap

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
