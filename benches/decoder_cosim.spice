* Decoder with its logic in Icarus

.subckt decoder_cosim clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1
+ sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2
+ sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4
+ sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5
+ pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ vdd vss

* Receive the inputs
Xin_clk clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_1
Xin_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
Xin_code0 code0 vss vss vdd vdd code0_in sky130_fd_sc_hd__buf_1
Xin_code1 code1 vss vss vdd vdd code1_in sky130_fd_sc_hd__buf_1
Xin_code2 code2 vss vss vdd vdd code2_in sky130_fd_sc_hd__buf_1
Xin_code3 code3 vss vss vdd vdd code3_in sky130_fd_sc_hd__buf_1
Xin_code4 code4 vss vss vdd vdd code4_in sky130_fd_sc_hd__buf_1
Xin_code5 code5 vss vss vdd vdd code5_in sky130_fd_sc_hd__buf_1
Xin_code6 code6 vss vss vdd vdd code6_in sky130_fd_sc_hd__buf_1
Xin_code7 code7 vss vss vdd vdd code7_in sky130_fd_sc_hd__buf_1
Xin_range range vss vss vdd vdd range_in sky130_fd_sc_hd__buf_1

* Bridge to the logic
.model decoder_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model decoder_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)
Aadc [ clk_in rst_n_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in
+ code0_in range_in ]
+ [ clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ range_d ] decoder_adc

* Run the decoder
* The deck defines the d_cosim model decoder_vlog, because only the deck knows the path
* of build/logic/decoder_cosim.vvp. Each Verilog vector is listed most significant bit
* first, which is the order Icarus expects.
Adecoder [ clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ range_d ]
+ [ sel_a8_q sel_a7_q sel_a6_q sel_a5_q sel_a4_q sel_a3_q sel_a2_q sel_a1_q sel_a0_q
+ sel_a_n8_q sel_a_n7_q sel_a_n6_q sel_a_n5_q sel_a_n4_q sel_a_n3_q sel_a_n2_q
+ sel_a_n1_q sel_a_n0_q sel_b7_q sel_b6_q sel_b5_q sel_b4_q sel_b3_q sel_b2_q sel_b1_q
+ sel_b0_q sel_b_n7_q sel_b_n6_q sel_b_n5_q sel_b_n4_q sel_b_n3_q sel_b_n2_q sel_b_n1_q
+ sel_b_n0_q wide_q wide_n_q pair_a15_q pair_a14_q pair_a13_q pair_a12_q pair_a11_q
+ pair_a10_q pair_a9_q pair_a8_q pair_a7_q pair_a6_q pair_a5_q pair_a4_q pair_a3_q
+ pair_a2_q pair_a1_q pair_a0_q pair_a_n15_q pair_a_n14_q pair_a_n13_q pair_a_n12_q
+ pair_a_n11_q pair_a_n10_q pair_a_n9_q pair_a_n8_q pair_a_n7_q pair_a_n6_q pair_a_n5_q
+ pair_a_n4_q pair_a_n3_q pair_a_n2_q pair_a_n1_q pair_a_n0_q ] decoder_vlog

* Drive the outputs through their source impedance
* A resistor stands for the output resistance of a small kit cell (about 500 ohm), so the
* select lines carry real edges without the cells' transistors in every sweep period.
Adac [ sel_a8_q sel_a7_q sel_a6_q sel_a5_q sel_a4_q sel_a3_q sel_a2_q sel_a1_q sel_a0_q
+ sel_a_n8_q sel_a_n7_q sel_a_n6_q sel_a_n5_q sel_a_n4_q sel_a_n3_q sel_a_n2_q
+ sel_a_n1_q sel_a_n0_q sel_b7_q sel_b6_q sel_b5_q sel_b4_q sel_b3_q sel_b2_q sel_b1_q
+ sel_b0_q sel_b_n7_q sel_b_n6_q sel_b_n5_q sel_b_n4_q sel_b_n3_q sel_b_n2_q sel_b_n1_q
+ sel_b_n0_q wide_q wide_n_q pair_a15_q pair_a14_q pair_a13_q pair_a12_q pair_a11_q
+ pair_a10_q pair_a9_q pair_a8_q pair_a7_q pair_a6_q pair_a5_q pair_a4_q pair_a3_q
+ pair_a2_q pair_a1_q pair_a0_q pair_a_n15_q pair_a_n14_q pair_a_n13_q pair_a_n12_q
+ pair_a_n11_q pair_a_n10_q pair_a_n9_q pair_a_n8_q pair_a_n7_q pair_a_n6_q pair_a_n5_q
+ pair_a_n4_q pair_a_n3_q pair_a_n2_q pair_a_n1_q pair_a_n0_q ]
+ [ sel_a8_v sel_a7_v sel_a6_v sel_a5_v sel_a4_v sel_a3_v sel_a2_v sel_a1_v sel_a0_v
+ sel_a_n8_v sel_a_n7_v sel_a_n6_v sel_a_n5_v sel_a_n4_v sel_a_n3_v sel_a_n2_v
+ sel_a_n1_v sel_a_n0_v sel_b7_v sel_b6_v sel_b5_v sel_b4_v sel_b3_v sel_b2_v sel_b1_v
+ sel_b0_v sel_b_n7_v sel_b_n6_v sel_b_n5_v sel_b_n4_v sel_b_n3_v sel_b_n2_v sel_b_n1_v
+ sel_b_n0_v wide_v wide_n_v pair_a15_v pair_a14_v pair_a13_v pair_a12_v pair_a11_v
+ pair_a10_v pair_a9_v pair_a8_v pair_a7_v pair_a6_v pair_a5_v pair_a4_v pair_a3_v
+ pair_a2_v pair_a1_v pair_a0_v pair_a_n15_v pair_a_n14_v pair_a_n13_v pair_a_n12_v
+ pair_a_n11_v pair_a_n10_v pair_a_n9_v pair_a_n8_v pair_a_n7_v pair_a_n6_v pair_a_n5_v
+ pair_a_n4_v pair_a_n3_v pair_a_n2_v pair_a_n1_v pair_a_n0_v ] decoder_dac

Rout_sel_a0 sel_a0_v sel_a0 500
Rout_sel_a1 sel_a1_v sel_a1 500
Rout_sel_a2 sel_a2_v sel_a2 500
Rout_sel_a3 sel_a3_v sel_a3 500
Rout_sel_a4 sel_a4_v sel_a4 500
Rout_sel_a5 sel_a5_v sel_a5 500
Rout_sel_a6 sel_a6_v sel_a6 500
Rout_sel_a7 sel_a7_v sel_a7 500
Rout_sel_a8 sel_a8_v sel_a8 500
Rout_sel_a_n0 sel_a_n0_v sel_a_n0 500
Rout_sel_a_n1 sel_a_n1_v sel_a_n1 500
Rout_sel_a_n2 sel_a_n2_v sel_a_n2 500
Rout_sel_a_n3 sel_a_n3_v sel_a_n3 500
Rout_sel_a_n4 sel_a_n4_v sel_a_n4 500
Rout_sel_a_n5 sel_a_n5_v sel_a_n5 500
Rout_sel_a_n6 sel_a_n6_v sel_a_n6 500
Rout_sel_a_n7 sel_a_n7_v sel_a_n7 500
Rout_sel_a_n8 sel_a_n8_v sel_a_n8 500
Rout_sel_b0 sel_b0_v sel_b0 500
Rout_sel_b1 sel_b1_v sel_b1 500
Rout_sel_b2 sel_b2_v sel_b2 500
Rout_sel_b3 sel_b3_v sel_b3 500
Rout_sel_b4 sel_b4_v sel_b4 500
Rout_sel_b5 sel_b5_v sel_b5 500
Rout_sel_b6 sel_b6_v sel_b6 500
Rout_sel_b7 sel_b7_v sel_b7 500
Rout_sel_b_n0 sel_b_n0_v sel_b_n0 500
Rout_sel_b_n1 sel_b_n1_v sel_b_n1 500
Rout_sel_b_n2 sel_b_n2_v sel_b_n2 500
Rout_sel_b_n3 sel_b_n3_v sel_b_n3 500
Rout_sel_b_n4 sel_b_n4_v sel_b_n4 500
Rout_sel_b_n5 sel_b_n5_v sel_b_n5 500
Rout_sel_b_n6 sel_b_n6_v sel_b_n6 500
Rout_sel_b_n7 sel_b_n7_v sel_b_n7 500
Rout_wide wide_v wide 500
Rout_wide_n wide_n_v wide_n 500
Rout_pair_a0 pair_a0_v pair_a0 500
Rout_pair_a1 pair_a1_v pair_a1 500
Rout_pair_a2 pair_a2_v pair_a2 500
Rout_pair_a3 pair_a3_v pair_a3 500
Rout_pair_a4 pair_a4_v pair_a4 500
Rout_pair_a5 pair_a5_v pair_a5 500
Rout_pair_a6 pair_a6_v pair_a6 500
Rout_pair_a7 pair_a7_v pair_a7 500
Rout_pair_a8 pair_a8_v pair_a8 500
Rout_pair_a9 pair_a9_v pair_a9 500
Rout_pair_a10 pair_a10_v pair_a10 500
Rout_pair_a11 pair_a11_v pair_a11 500
Rout_pair_a12 pair_a12_v pair_a12 500
Rout_pair_a13 pair_a13_v pair_a13 500
Rout_pair_a14 pair_a14_v pair_a14 500
Rout_pair_a15 pair_a15_v pair_a15 500
Rout_pair_a_n0 pair_a_n0_v pair_a_n0 500
Rout_pair_a_n1 pair_a_n1_v pair_a_n1 500
Rout_pair_a_n2 pair_a_n2_v pair_a_n2 500
Rout_pair_a_n3 pair_a_n3_v pair_a_n3 500
Rout_pair_a_n4 pair_a_n4_v pair_a_n4 500
Rout_pair_a_n5 pair_a_n5_v pair_a_n5 500
Rout_pair_a_n6 pair_a_n6_v pair_a_n6 500
Rout_pair_a_n7 pair_a_n7_v pair_a_n7 500
Rout_pair_a_n8 pair_a_n8_v pair_a_n8 500
Rout_pair_a_n9 pair_a_n9_v pair_a_n9 500
Rout_pair_a_n10 pair_a_n10_v pair_a_n10 500
Rout_pair_a_n11 pair_a_n11_v pair_a_n11 500
Rout_pair_a_n12 pair_a_n12_v pair_a_n12 500
Rout_pair_a_n13 pair_a_n13_v pair_a_n13 500
Rout_pair_a_n14 pair_a_n14_v pair_a_n14 500
Rout_pair_a_n15 pair_a_n15_v pair_a_n15 500

.ends decoder_cosim
