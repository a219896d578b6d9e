* Sumskew digital-to-time converter

.subckt sumskew_analog ref clock sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ibias out vdd vss

* Reference buffers
Xrefbuf ref line_in clock ref_blank vdd vss refbuf

* Coarse path
Xline line_in e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd vss line
Xtapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 a b vdd vss mux
Xchain_a a ina vdd vss chain
Xchain_b b inb vdd vss chain

* Slope controls and interpolator
Xcore ina inb ibias wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref_blank out vdd vss sumskew_core

* Select wires from the decoder
Cwire_sel_a0 sel_a0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a1 sel_a1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a2 sel_a2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a3 sel_a3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a4 sel_a4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a5 sel_a5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a6 sel_a6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a7 sel_a7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a8 sel_a8 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n0 sel_a_n0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n1 sel_a_n1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n2 sel_a_n2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n3 sel_a_n3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n4 sel_a_n4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n5 sel_a_n5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n6 sel_a_n6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n7 sel_a_n7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n8 sel_a_n8 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b0 sel_b0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b1 sel_b1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b2 sel_b2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b3 sel_b3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b4 sel_b4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b5 sel_b5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b6 sel_b6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b7 sel_b7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n0 sel_b_n0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n1 sel_b_n1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n2 sel_b_n2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n3 sel_b_n3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n4 sel_b_n4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n5 sel_b_n5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n6 sel_b_n6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n7 sel_b_n7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_pair_a0 pair_a0 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a1 pair_a1 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a2 pair_a2 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a3 pair_a3 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a4 pair_a4 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a5 pair_a5 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a6 pair_a6 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a7 pair_a7 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a8 pair_a8 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a9 pair_a9 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a10 pair_a10 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a11 pair_a11 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a12 pair_a12 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a13 pair_a13 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a14 pair_a14 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a15 pair_a15 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n0 pair_a_n0 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n1 pair_a_n1 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n2 pair_a_n2 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n3 pair_a_n3 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n4 pair_a_n4 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n5 pair_a_n5 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n6 pair_a_n6 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n7 pair_a_n7 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n8 pair_a_n8 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n9 pair_a_n9 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n10 pair_a_n10 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n11 pair_a_n11 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n12 pair_a_n12 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n13 pair_a_n13 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n14 pair_a_n14 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n15 pair_a_n15 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_wide wide vss 10f $ 100 um of met2 along the tap select row at 0.1 fF/um
Cwire_wide_n wide_n vss 10f $ 100 um of met2 along the tap select row at 0.1 fF/um

* Supply decoupling
Xdecap vdd vss decap

.ends sumskew_analog

.subckt sumskew ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd vss

* Analog path
Xanalog ref clock sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ibias out vdd vss sumskew_analog

* Decoder
Xdecoder clock rst_n code0 code1 code2 code3 code4 code5 code6 code7 range sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 vdd vss decoder

.ends sumskew
