* Decoder co-simulation against transistors
.include $ROOT/build/logic/decoder.spice
.include $ROOT/benches/decoder_cosim.spice
.model decoder_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/decoder_cosim.vvp"]
+ delay=10p
.option reltol=1e-4 trtol=1

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock, reset, code and range
Vclk clk_in 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* Start reset high, because Icarus misses a reset that is held low from time 0
Vrst rst_in 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Xrst rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
Vcode0 code_in0 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
Vcode1 code_in1 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 35n 0 35.1n {vdd})
Vcode2 code_in2 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 35n 0 35.1n {vdd})
Vcode3 code_in3 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 35n 0 35.1n {vdd})
Vcode4 code_in4 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
Vcode5 code_in5 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
Vcode6 code_in6 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
Vcode7 code_in7 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
Vrange range_in 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd})
Xcode0 code_in0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
Xcode1 code_in1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xcode2 code_in2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xcode3 code_in3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xcode4 code_in4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xcode5 code_in5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
Xcode6 code_in6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
Xcode7 code_in7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
Xrange range_in vss vss vdd vdd range sky130_fd_sc_hd__buf_1

* Both decoders on the same inputs
Xgates clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range g_sel_a0 g_sel_a1
+ g_sel_a2 g_sel_a3 g_sel_a4 g_sel_a5 g_sel_a6 g_sel_a7 g_sel_a8 g_sel_a_n0 g_sel_a_n1
+ g_sel_a_n2 g_sel_a_n3 g_sel_a_n4 g_sel_a_n5 g_sel_a_n6 g_sel_a_n7 g_sel_a_n8 g_sel_b0
+ g_sel_b1 g_sel_b2 g_sel_b3 g_sel_b4 g_sel_b5 g_sel_b6 g_sel_b7 g_sel_b_n0 g_sel_b_n1
+ g_sel_b_n2 g_sel_b_n3 g_sel_b_n4 g_sel_b_n5 g_sel_b_n6 g_sel_b_n7 g_wide g_wide_n
+ g_pair_a0 g_pair_a1 g_pair_a2 g_pair_a3 g_pair_a4 g_pair_a5 g_pair_a6 g_pair_a7
+ g_pair_a8 g_pair_a9 g_pair_a10 g_pair_a11 g_pair_a12 g_pair_a13 g_pair_a14 g_pair_a15
+ g_pair_a_n0 g_pair_a_n1 g_pair_a_n2 g_pair_a_n3 g_pair_a_n4 g_pair_a_n5 g_pair_a_n6
+ g_pair_a_n7 g_pair_a_n8 g_pair_a_n9 g_pair_a_n10 g_pair_a_n11 g_pair_a_n12
+ g_pair_a_n13 g_pair_a_n14 g_pair_a_n15 vdd vss decoder
Xcosim clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range c_sel_a0 c_sel_a1
+ c_sel_a2 c_sel_a3 c_sel_a4 c_sel_a5 c_sel_a6 c_sel_a7 c_sel_a8 c_sel_a_n0 c_sel_a_n1
+ c_sel_a_n2 c_sel_a_n3 c_sel_a_n4 c_sel_a_n5 c_sel_a_n6 c_sel_a_n7 c_sel_a_n8 c_sel_b0
+ c_sel_b1 c_sel_b2 c_sel_b3 c_sel_b4 c_sel_b5 c_sel_b6 c_sel_b7 c_sel_b_n0 c_sel_b_n1
+ c_sel_b_n2 c_sel_b_n3 c_sel_b_n4 c_sel_b_n5 c_sel_b_n6 c_sel_b_n7 c_wide c_wide_n
+ c_pair_a0 c_pair_a1 c_pair_a2 c_pair_a3 c_pair_a4 c_pair_a5 c_pair_a6 c_pair_a7
+ c_pair_a8 c_pair_a9 c_pair_a10 c_pair_a11 c_pair_a12 c_pair_a13 c_pair_a14 c_pair_a15
+ c_pair_a_n0 c_pair_a_n1 c_pair_a_n2 c_pair_a_n3 c_pair_a_n4 c_pair_a_n5 c_pair_a_n6
+ c_pair_a_n7 c_pair_a_n8 c_pair_a_n9 c_pair_a_n10 c_pair_a_n11 c_pair_a_n12
+ c_pair_a_n13 c_pair_a_n14 c_pair_a_n15 vdd vss decoder_cosim

* Loads as in the decoder bench (benches/decoder.sp)
Cload_g_sel_a0 g_sel_a0 vss 10f
Cload_g_sel_a1 g_sel_a1 vss 10f
Cload_g_sel_a2 g_sel_a2 vss 10f
Cload_g_sel_a3 g_sel_a3 vss 10f
Cload_g_sel_a4 g_sel_a4 vss 10f
Cload_g_sel_a5 g_sel_a5 vss 10f
Cload_g_sel_a6 g_sel_a6 vss 10f
Cload_g_sel_a7 g_sel_a7 vss 10f
Cload_g_sel_a8 g_sel_a8 vss 10f
Cload_g_sel_a_n0 g_sel_a_n0 vss 10f
Cload_g_sel_a_n1 g_sel_a_n1 vss 10f
Cload_g_sel_a_n2 g_sel_a_n2 vss 10f
Cload_g_sel_a_n3 g_sel_a_n3 vss 10f
Cload_g_sel_a_n4 g_sel_a_n4 vss 10f
Cload_g_sel_a_n5 g_sel_a_n5 vss 10f
Cload_g_sel_a_n6 g_sel_a_n6 vss 10f
Cload_g_sel_a_n7 g_sel_a_n7 vss 10f
Cload_g_sel_a_n8 g_sel_a_n8 vss 10f
Cload_g_sel_b0 g_sel_b0 vss 10f
Cload_g_sel_b1 g_sel_b1 vss 10f
Cload_g_sel_b2 g_sel_b2 vss 10f
Cload_g_sel_b3 g_sel_b3 vss 10f
Cload_g_sel_b4 g_sel_b4 vss 10f
Cload_g_sel_b5 g_sel_b5 vss 10f
Cload_g_sel_b6 g_sel_b6 vss 10f
Cload_g_sel_b7 g_sel_b7 vss 10f
Cload_g_sel_b_n0 g_sel_b_n0 vss 10f
Cload_g_sel_b_n1 g_sel_b_n1 vss 10f
Cload_g_sel_b_n2 g_sel_b_n2 vss 10f
Cload_g_sel_b_n3 g_sel_b_n3 vss 10f
Cload_g_sel_b_n4 g_sel_b_n4 vss 10f
Cload_g_sel_b_n5 g_sel_b_n5 vss 10f
Cload_g_sel_b_n6 g_sel_b_n6 vss 10f
Cload_g_sel_b_n7 g_sel_b_n7 vss 10f
Cload_g_wide g_wide vss 60f
Cload_g_wide_n g_wide_n vss 90f
Cload_g_pair_a0 g_pair_a0 vss 5f
Cload_g_pair_a1 g_pair_a1 vss 5f
Cload_g_pair_a2 g_pair_a2 vss 5f
Cload_g_pair_a3 g_pair_a3 vss 5f
Cload_g_pair_a4 g_pair_a4 vss 5f
Cload_g_pair_a5 g_pair_a5 vss 5f
Cload_g_pair_a6 g_pair_a6 vss 5f
Cload_g_pair_a7 g_pair_a7 vss 5f
Cload_g_pair_a8 g_pair_a8 vss 5f
Cload_g_pair_a9 g_pair_a9 vss 5f
Cload_g_pair_a10 g_pair_a10 vss 5f
Cload_g_pair_a11 g_pair_a11 vss 5f
Cload_g_pair_a12 g_pair_a12 vss 5f
Cload_g_pair_a13 g_pair_a13 vss 5f
Cload_g_pair_a14 g_pair_a14 vss 5f
Cload_g_pair_a15 g_pair_a15 vss 5f
Cload_g_pair_a_n0 g_pair_a_n0 vss 5f
Cload_g_pair_a_n1 g_pair_a_n1 vss 5f
Cload_g_pair_a_n2 g_pair_a_n2 vss 5f
Cload_g_pair_a_n3 g_pair_a_n3 vss 5f
Cload_g_pair_a_n4 g_pair_a_n4 vss 5f
Cload_g_pair_a_n5 g_pair_a_n5 vss 5f
Cload_g_pair_a_n6 g_pair_a_n6 vss 5f
Cload_g_pair_a_n7 g_pair_a_n7 vss 5f
Cload_g_pair_a_n8 g_pair_a_n8 vss 5f
Cload_g_pair_a_n9 g_pair_a_n9 vss 5f
Cload_g_pair_a_n10 g_pair_a_n10 vss 5f
Cload_g_pair_a_n11 g_pair_a_n11 vss 5f
Cload_g_pair_a_n12 g_pair_a_n12 vss 5f
Cload_g_pair_a_n13 g_pair_a_n13 vss 5f
Cload_g_pair_a_n14 g_pair_a_n14 vss 5f
Cload_g_pair_a_n15 g_pair_a_n15 vss 5f
Cload_c_sel_a0 c_sel_a0 vss 10f
Cload_c_sel_a1 c_sel_a1 vss 10f
Cload_c_sel_a2 c_sel_a2 vss 10f
Cload_c_sel_a3 c_sel_a3 vss 10f
Cload_c_sel_a4 c_sel_a4 vss 10f
Cload_c_sel_a5 c_sel_a5 vss 10f
Cload_c_sel_a6 c_sel_a6 vss 10f
Cload_c_sel_a7 c_sel_a7 vss 10f
Cload_c_sel_a8 c_sel_a8 vss 10f
Cload_c_sel_a_n0 c_sel_a_n0 vss 10f
Cload_c_sel_a_n1 c_sel_a_n1 vss 10f
Cload_c_sel_a_n2 c_sel_a_n2 vss 10f
Cload_c_sel_a_n3 c_sel_a_n3 vss 10f
Cload_c_sel_a_n4 c_sel_a_n4 vss 10f
Cload_c_sel_a_n5 c_sel_a_n5 vss 10f
Cload_c_sel_a_n6 c_sel_a_n6 vss 10f
Cload_c_sel_a_n7 c_sel_a_n7 vss 10f
Cload_c_sel_a_n8 c_sel_a_n8 vss 10f
Cload_c_sel_b0 c_sel_b0 vss 10f
Cload_c_sel_b1 c_sel_b1 vss 10f
Cload_c_sel_b2 c_sel_b2 vss 10f
Cload_c_sel_b3 c_sel_b3 vss 10f
Cload_c_sel_b4 c_sel_b4 vss 10f
Cload_c_sel_b5 c_sel_b5 vss 10f
Cload_c_sel_b6 c_sel_b6 vss 10f
Cload_c_sel_b7 c_sel_b7 vss 10f
Cload_c_sel_b_n0 c_sel_b_n0 vss 10f
Cload_c_sel_b_n1 c_sel_b_n1 vss 10f
Cload_c_sel_b_n2 c_sel_b_n2 vss 10f
Cload_c_sel_b_n3 c_sel_b_n3 vss 10f
Cload_c_sel_b_n4 c_sel_b_n4 vss 10f
Cload_c_sel_b_n5 c_sel_b_n5 vss 10f
Cload_c_sel_b_n6 c_sel_b_n6 vss 10f
Cload_c_sel_b_n7 c_sel_b_n7 vss 10f
Cload_c_wide c_wide vss 60f
Cload_c_wide_n c_wide_n vss 90f
Cload_c_pair_a0 c_pair_a0 vss 5f
Cload_c_pair_a1 c_pair_a1 vss 5f
Cload_c_pair_a2 c_pair_a2 vss 5f
Cload_c_pair_a3 c_pair_a3 vss 5f
Cload_c_pair_a4 c_pair_a4 vss 5f
Cload_c_pair_a5 c_pair_a5 vss 5f
Cload_c_pair_a6 c_pair_a6 vss 5f
Cload_c_pair_a7 c_pair_a7 vss 5f
Cload_c_pair_a8 c_pair_a8 vss 5f
Cload_c_pair_a9 c_pair_a9 vss 5f
Cload_c_pair_a10 c_pair_a10 vss 5f
Cload_c_pair_a11 c_pair_a11 vss 5f
Cload_c_pair_a12 c_pair_a12 vss 5f
Cload_c_pair_a13 c_pair_a13 vss 5f
Cload_c_pair_a14 c_pair_a14 vss 5f
Cload_c_pair_a15 c_pair_a15 vss 5f
Cload_c_pair_a_n0 c_pair_a_n0 vss 5f
Cload_c_pair_a_n1 c_pair_a_n1 vss 5f
Cload_c_pair_a_n2 c_pair_a_n2 vss 5f
Cload_c_pair_a_n3 c_pair_a_n3 vss 5f
Cload_c_pair_a_n4 c_pair_a_n4 vss 5f
Cload_c_pair_a_n5 c_pair_a_n5 vss 5f
Cload_c_pair_a_n6 c_pair_a_n6 vss 5f
Cload_c_pair_a_n7 c_pair_a_n7 vss 5f
Cload_c_pair_a_n8 c_pair_a_n8 vss 5f
Cload_c_pair_a_n9 c_pair_a_n9 vss 5f
Cload_c_pair_a_n10 c_pair_a_n10 vss 5f
Cload_c_pair_a_n11 c_pair_a_n11 vss 5f
Cload_c_pair_a_n12 c_pair_a_n12 vss 5f
Cload_c_pair_a_n13 c_pair_a_n13 vss 5f
Cload_c_pair_a_n14 c_pair_a_n14 vss 5f
Cload_c_pair_a_n15 c_pair_a_n15 vss 5f

.control
save v(vdd) v(g_sel_a0) v(g_sel_a1) v(g_sel_a2) v(g_sel_a3) v(g_sel_a4) v(g_sel_a5)
+ v(g_sel_a6) v(g_sel_a7) v(g_sel_a8) v(g_sel_a_n0) v(g_sel_a_n1) v(g_sel_a_n2)
+ v(g_sel_a_n3) v(g_sel_a_n4) v(g_sel_a_n5) v(g_sel_a_n6) v(g_sel_a_n7) v(g_sel_a_n8)
+ v(g_sel_b0) v(g_sel_b1) v(g_sel_b2) v(g_sel_b3) v(g_sel_b4) v(g_sel_b5) v(g_sel_b6)
+ v(g_sel_b7) v(g_sel_b_n0) v(g_sel_b_n1) v(g_sel_b_n2) v(g_sel_b_n3) v(g_sel_b_n4)
+ v(g_sel_b_n5) v(g_sel_b_n6) v(g_sel_b_n7) v(g_wide) v(g_wide_n) v(g_pair_a0)
+ v(g_pair_a1) v(g_pair_a2) v(g_pair_a3) v(g_pair_a4) v(g_pair_a5) v(g_pair_a6)
+ v(g_pair_a7) v(g_pair_a8) v(g_pair_a9) v(g_pair_a10) v(g_pair_a11) v(g_pair_a12)
+ v(g_pair_a13) v(g_pair_a14) v(g_pair_a15) v(g_pair_a_n0) v(g_pair_a_n1) v(g_pair_a_n2)
+ v(g_pair_a_n3) v(g_pair_a_n4) v(g_pair_a_n5) v(g_pair_a_n6) v(g_pair_a_n7)
+ v(g_pair_a_n8) v(g_pair_a_n9) v(g_pair_a_n10) v(g_pair_a_n11) v(g_pair_a_n12)
+ v(g_pair_a_n13) v(g_pair_a_n14) v(g_pair_a_n15) v(c_sel_a0) v(c_sel_a1) v(c_sel_a2)
+ v(c_sel_a3) v(c_sel_a4) v(c_sel_a5) v(c_sel_a6) v(c_sel_a7) v(c_sel_a8) v(c_sel_a_n0)
+ v(c_sel_a_n1) v(c_sel_a_n2) v(c_sel_a_n3) v(c_sel_a_n4) v(c_sel_a_n5) v(c_sel_a_n6)
+ v(c_sel_a_n7) v(c_sel_a_n8) v(c_sel_b0) v(c_sel_b1) v(c_sel_b2) v(c_sel_b3)
+ v(c_sel_b4) v(c_sel_b5) v(c_sel_b6) v(c_sel_b7) v(c_sel_b_n0) v(c_sel_b_n1)
+ v(c_sel_b_n2) v(c_sel_b_n3) v(c_sel_b_n4) v(c_sel_b_n5) v(c_sel_b_n6) v(c_sel_b_n7)
+ v(c_wide) v(c_wide_n) v(c_pair_a0) v(c_pair_a1) v(c_pair_a2) v(c_pair_a3) v(c_pair_a4)
+ v(c_pair_a5) v(c_pair_a6) v(c_pair_a7) v(c_pair_a8) v(c_pair_a9) v(c_pair_a10)
+ v(c_pair_a11) v(c_pair_a12) v(c_pair_a13) v(c_pair_a14) v(c_pair_a15) v(c_pair_a_n0)
+ v(c_pair_a_n1) v(c_pair_a_n2) v(c_pair_a_n3) v(c_pair_a_n4) v(c_pair_a_n5)
+ v(c_pair_a_n6) v(c_pair_a_n7) v(c_pair_a_n8) v(c_pair_a_n9) v(c_pair_a_n10)
+ v(c_pair_a_n11) v(c_pair_a_n12) v(c_pair_a_n13) v(c_pair_a_n14) v(c_pair_a_n15)
tran 50p 65n

* Compare levels just before each rising clock edge
compose window_code values 0 0 17 128 255 254 15
compose window_range values 0 0 0 0 0 1 1
let half = 0.5 * v(vdd)[0]
let mismatches = 0
let k = 0
while k < 7
  let sample = 10n * k + 4.8n
  let window = (time gt sample - 0.1n) * (time lt sample + 0.1n)
  let window_mismatches = 0
  set levels = ""
  foreach out sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
    let gate_level = vecmax(window * v(g_$out)) gt half
    let cosim_level = vecmax(window * v(c_$out)) gt half
    if gate_level ne cosim_level
      echo "  $out differs in window $&k"
      let window_mismatches = window_mismatches + 1
    end
    set levels = "$levels$&gate_level"
  end
  let mismatches = mismatches + window_mismatches
  let code = window_code[$&k]
  let wide_range = window_range[$&k]
  echo "window $&k, code $&code, range $&wide_range: $&window_mismatches differ, levels $levels"
  let k = k + 1
end

* Report
echo "mismatches = $&mismatches"
.endc
.end
