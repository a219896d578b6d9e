* known gate netlist
.subckt known clk rst_n a b s q y vdd vss
X_1_ a b s vss vss vdd vdd _0_ sky130_fd_sc_hd__a21oi_1
X_2_ a _0_ s vss vss vdd vdd y sky130_fd_sc_hd__mux2_1
X_3_ clk y rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtn_1
.ends known
