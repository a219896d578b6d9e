* Core through its tap path from kit-buffered line edges

* Line edges a coarse step apart
* Kit buffers stand in for the line at e0 to e2, and at e30 and e32 for code 255 in the wide
* range, so a run takes minutes. The other tap inputs rest at ground. The coarse step of the
* corner is picked by its supply.
.param step={vdd < 1.7 ? 60p : (vdd > 1.9 ? 35p : 43p)} line_delay=0.6n
Vedge0 edge0 0 pulse(0 {vdd} {ref_start+line_delay} 100p 100p {duty*period-100p} {period})
Vedge1 edge1 0 pulse(0 {vdd} {ref_start+line_delay+step} 100p 100p {duty*period-100p} {period})
Vedge2 edge2 0 pulse(0 {vdd} {ref_start+line_delay+2*step} 100p 100p {duty*period-100p} {period})
Xedge0 edge0 0 0 vdrv vdrv e0 sky130_fd_sc_hd__buf_2
Xedge1 edge1 0 0 vdrv vdrv e1 sky130_fd_sc_hd__buf_2
Xedge2 edge2 0 0 vdrv vdrv e2 sky130_fd_sc_hd__buf_2
Vedge30 edge30 0 pulse(0 {vdd} {ref_start+line_delay+30*step} 100p 100p {duty*period-100p} {period})
Vedge32 edge32 0 pulse(0 {vdd} {ref_start+line_delay+32*step} 100p 100p {duty*period-100p} {period})
Xedge30 edge30 0 0 vdrv vdrv e30 sky130_fd_sc_hd__buf_2
Xedge32 edge32 0 0 vdrv vdrv e32 sky130_fd_sc_hd__buf_2

* Tap select, mux, chains and core
Vsupply supply 0 {vdd}
Xdecap vdd 0 decap
Xrefbuf ref line_in clock ref_blank vdd 0 refbuf
Cclock_load clock 0 16f
Xtapsel e0 e1 e2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 e30 0 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd 0 tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd 0 mux
Xchain_a a ina vdd 0 chain
Xchain_b b inb vdd 0 chain
Xcore ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref_blank out vdd 0 sumskew_core
