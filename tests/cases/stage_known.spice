* Two-select decoder netlist with a register, written for the stage tests
.subckt known clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range
+ sel_a0 sel_a_n0 vdd vss
X_1_ clk code0 rst_n vss vss vdd vdd code_q0 sky130_fd_sc_hd__dfrtn_1
X_2_ code_q0 code1 vss vss vdd vdd sel_a_n0 sky130_fd_sc_hd__nand2_1
X_3_ sel_a_n0 vss vss vdd vdd sel_a0 sky130_fd_sc_hd__clkinv_1
X_4_ sel_a0 code2 vss vss vdd vdd spare sky130_fd_sc_hd__nor2_1
.ends known
