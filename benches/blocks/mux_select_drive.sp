* Mux select drive

.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/decap.spice
.include $ROOT/circuit/mux.spice

* Supply through the package
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n
Xdecap vdd 0 decap
Vdriver vdrv 0 {vdd}

* Tap edges, every tap falling at once
Vtap tap_source 0 pulse({vdd} 0 3n 100p 100p 3n 10n)

* Mux and chains with t4 on route a
* Only slice 4's selects come from the driver under test, and the other selects sit at
* their rails.
.subckt mux_copy source select select_n out_a out_b vdd vdrv
Xt0 source 0 0 vdrv vdrv t0 sky130_fd_sc_hd__buf_1
Xt1 source 0 0 vdrv vdrv t1 sky130_fd_sc_hd__buf_1
Xt2 source 0 0 vdrv vdrv t2 sky130_fd_sc_hd__buf_1
Xt3 source 0 0 vdrv vdrv t3 sky130_fd_sc_hd__buf_1
Xt4 source 0 0 vdrv vdrv t4 sky130_fd_sc_hd__buf_1
Xt5 source 0 0 vdrv vdrv t5 sky130_fd_sc_hd__buf_1
Xt6 source 0 0 vdrv vdrv t6 sky130_fd_sc_hd__buf_1
Xt7 source 0 0 vdrv vdrv t7 sky130_fd_sc_hd__buf_1
Xt8 source 0 0 vdrv vdrv t8 sky130_fd_sc_hd__buf_1
Xt9 source 0 0 vdrv vdrv t9 sky130_fd_sc_hd__buf_1
Xt10 source 0 0 vdrv vdrv t10 sky130_fd_sc_hd__buf_1
Xt11 source 0 0 vdrv vdrv t11 sky130_fd_sc_hd__buf_1
Xt12 source 0 0 vdrv vdrv t12 sky130_fd_sc_hd__buf_1
Xt13 source 0 0 vdrv vdrv t13 sky130_fd_sc_hd__buf_1
Xt14 source 0 0 vdrv vdrv t14 sky130_fd_sc_hd__buf_1
Xt15 source 0 0 vdrv vdrv t15 sky130_fd_sc_hd__buf_1
Xt16 source 0 0 vdrv vdrv t16 sky130_fd_sc_hd__buf_1
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ 0 0 select 0 0 0 0 0 0
+ vdd vdd select_n vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ a b vdd 0 mux
Cwire_select select 0 6f $ 60 um of met2 from the decoder, as in the macro
Cwire_select_n select_n 0 6f $ as the select
Xchain_a a out_a vdd 0 chain
Xchain_b b out_b vdd 0 chain
Cslope_a out_a 0 60f $ eight finger switches, their pull-ups and the reset pfet
Cslope_b out_b 0 60f $ as route a
.ends mux_copy

* Drive the selects from the decoder's weakest gates
* sel_a is a nor3_1 with its inputs low and sel_a_n a nand4_1 with its inputs high, each
* holding its line through its series stack.
Xgates tap_source kit_select kit_select_n kit_a kit_b vdd vdrv mux_copy
Xnor 0 0 0 0 0 vdd vdd kit_select sky130_fd_sc_hd__nor3_1
Xnand vdd vdd vdd vdd 0 0 vdd vdd kit_select_n sky130_fd_sc_hd__nand4_1

* Drive the same selects from sources through 500 ohm
Xsources tap_source source_select source_select_n source_a source_b vdd vdrv mux_copy
Rselect vdd source_select 500
Rselect_n 0 source_select_n 500

.option reltol=1e-3 trtol=1

.control
tran 5p 24n
let half = v(supply)[0] / 2

* Time the second period's chain edge
meas tran kit_edge when v(kit_a)=$&half rise=2
meas tran source_edge when v(source_a)=$&half rise=2
let shift_ps = (kit_edge - source_edge) * 1e12

* Take the kicks while the edge passes
meas tran kit_select_n_peak max v(kit_select_n) from=13n to=16n
meas tran source_select_n_peak max v(source_select_n) from=13n to=16n
meas tran gate_n_peak max v(xgates.xmux.xslice4.gate_n) from=13n to=16n
meas tran gate_dip min v(xgates.xmux.xslice4.gate) from=13n to=16n
print shift_ps
.endc

.end
