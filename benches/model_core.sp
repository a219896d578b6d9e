* Sumskew core through its chains for the model

.include stimulus.spice

* Supply through the package, and reference
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n
Xdecap vdd 0 decap
Vdriver vdrv 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {ref_start} 100p 100p {period/2-100p} {period})
Xref_driver ref_source 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Xrefbuf ref line_in clock ref_blank vdd 0 refbuf
Cline_load line_in 0 10f
Cclock_load clock 0 16f

* Bias current with its source impedance
Ibias 0 ibias 20u
Rbias ibias 0 1meg

* Route edges from kit buffers in place of the mux
Xedge_a edge_a 0 0 vdrv vdrv a sky130_fd_sc_hd__buf_2
Xedge_b edge_b 0 0 vdrv vdrv b sky130_fd_sc_hd__buf_2

* Chains and core
Xchain_a a ina vdd 0 chain
Xchain_b b inb vdd 0 chain
Xcore ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref_blank out vdd 0 sumskew_core

* Output load
Xout_load out 0 0 vdrv vdrv out_load sky130_fd_sc_hd__buf_2
Cout out 0 20f

.option reltol=1e-3 trtol=1
.tran 20p {ref_start+periods*period+1n}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(a) v(b) v(out)
run
wrdata core.txt v(ref) v(a) v(b) v(out)
.endc

.end
