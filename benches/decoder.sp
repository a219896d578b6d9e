* Decoder transistor-level check
.include $ROOT/build/logic/decoder.spice
.option reltol=1e-4 trtol=1

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock, falling edges at 10 ns steps
Vclk clk_in 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* Reset, released at 2 ns and pulsed while the clock is low at 181 ns
Vrst rst_in 0 PWL(0 0 2n 0 2.1n {vdd} 181n {vdd} 181.1n 0 186n 0 186.1n {vdd})
Xrst rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1

* Code and range, changed on the rising clock edges
Vcode0 code_in0 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)
Vcode1 code_in1 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vcode2 code_in2 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vcode3 code_in3 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd})
Vcode4 code_in4 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vcode5 code_in5 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0)
Vcode6 code_in6 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd})
Vcode7 code_in7 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd})
Vrange range_in 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 85n 0 85.1n {vdd})
Xcode0 code_in0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
Xcode1 code_in1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xcode2 code_in2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xcode3 code_in3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xcode4 code_in4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xcode5 code_in5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
Xcode6 code_in6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
Xcode7 code_in7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
Xrange range_in vss vss vdd vdd range sky130_fd_sc_hd__buf_1

* Decoder
Xdecoder clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range sel_a0 sel_a1
+ sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3
+ sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+ sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8
+ pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1
+ pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9
+ pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 vdd vss decoder

* Select loads, transmission gates and wire
Cload_sel_a0 sel_a0 vss 10f
Cload_sel_a1 sel_a1 vss 10f
Cload_sel_a2 sel_a2 vss 10f
Cload_sel_a3 sel_a3 vss 10f
Cload_sel_a4 sel_a4 vss 10f
Cload_sel_a5 sel_a5 vss 10f
Cload_sel_a6 sel_a6 vss 10f
Cload_sel_a7 sel_a7 vss 10f
Cload_sel_a8 sel_a8 vss 10f
Cload_sel_a_n0 sel_a_n0 vss 10f
Cload_sel_a_n1 sel_a_n1 vss 10f
Cload_sel_a_n2 sel_a_n2 vss 10f
Cload_sel_a_n3 sel_a_n3 vss 10f
Cload_sel_a_n4 sel_a_n4 vss 10f
Cload_sel_a_n5 sel_a_n5 vss 10f
Cload_sel_a_n6 sel_a_n6 vss 10f
Cload_sel_a_n7 sel_a_n7 vss 10f
Cload_sel_a_n8 sel_a_n8 vss 10f
Cload_sel_b0 sel_b0 vss 10f
Cload_sel_b1 sel_b1 vss 10f
Cload_sel_b2 sel_b2 vss 10f
Cload_sel_b3 sel_b3 vss 10f
Cload_sel_b4 sel_b4 vss 10f
Cload_sel_b5 sel_b5 vss 10f
Cload_sel_b6 sel_b6 vss 10f
Cload_sel_b7 sel_b7 vss 10f
Cload_sel_b_n0 sel_b_n0 vss 10f
Cload_sel_b_n1 sel_b_n1 vss 10f
Cload_sel_b_n2 sel_b_n2 vss 10f
Cload_sel_b_n3 sel_b_n3 vss 10f
Cload_sel_b_n4 sel_b_n4 vss 10f
Cload_sel_b_n5 sel_b_n5 vss 10f
Cload_sel_b_n6 sel_b_n6 vss 10f
Cload_sel_b_n7 sel_b_n7 vss 10f

* Pair enable loads
Cload_pair_a0 pair_a0 vss 5f
Cload_pair_a1 pair_a1 vss 5f
Cload_pair_a2 pair_a2 vss 5f
Cload_pair_a3 pair_a3 vss 5f
Cload_pair_a4 pair_a4 vss 5f
Cload_pair_a5 pair_a5 vss 5f
Cload_pair_a6 pair_a6 vss 5f
Cload_pair_a7 pair_a7 vss 5f
Cload_pair_a8 pair_a8 vss 5f
Cload_pair_a9 pair_a9 vss 5f
Cload_pair_a10 pair_a10 vss 5f
Cload_pair_a11 pair_a11 vss 5f
Cload_pair_a12 pair_a12 vss 5f
Cload_pair_a13 pair_a13 vss 5f
Cload_pair_a14 pair_a14 vss 5f
Cload_pair_a15 pair_a15 vss 5f
Cload_pair_a_n0 pair_a_n0 vss 5f
Cload_pair_a_n1 pair_a_n1 vss 5f
Cload_pair_a_n2 pair_a_n2 vss 5f
Cload_pair_a_n3 pair_a_n3 vss 5f
Cload_pair_a_n4 pair_a_n4 vss 5f
Cload_pair_a_n5 pair_a_n5 vss 5f
Cload_pair_a_n6 pair_a_n6 vss 5f
Cload_pair_a_n7 pair_a_n7 vss 5f
Cload_pair_a_n8 pair_a_n8 vss 5f
Cload_pair_a_n9 pair_a_n9 vss 5f
Cload_pair_a_n10 pair_a_n10 vss 5f
Cload_pair_a_n11 pair_a_n11 vss 5f
Cload_pair_a_n12 pair_a_n12 vss 5f
Cload_pair_a_n13 pair_a_n13 vss 5f
Cload_pair_a_n14 pair_a_n14 vss 5f
Cload_pair_a_n15 pair_a_n15 vss 5f

* Range loads
* Both lines drive 34 tap-select gates of 0.84 um and 10 fF of wire. wide_n also drives
* the eight 8.4 um range switches of the slope controls. Gates are taken at 1.8 fF/um.
Cload_wide wide vss 60f
Cload_wide_n wide_n vss 180f

.control
save v(clk) v(rst_n) v(vdd) sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7
+ sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7
+ sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1
+ sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1
+ pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11
+ pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4
+ pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12
+ pair_a_n13 pair_a_n14 pair_a_n15
tran 50p 196n

* Find the clock and reset edges at the decoder pins
let supply = v(vdd)[0]
let half = 0.5 * supply
let band = 0.1 * supply
meas tran clock_fall when v(clk)=$&half fall=1
meas tran reset_fall when v(rst_n)=$&half fall=1

* Set the expected levels, one value a window
compose window_code values 0 255 0 1 254 15 128 16 17 17 16 128 15 254 1 255 0 200 0 200
compose window_range values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 1
compose expected_sel_a0 values 1 0 1 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0
compose expected_sel_a1 values 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0
compose expected_sel_a2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_a3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_a4 values 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0
compose expected_sel_a5 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_a6 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1
compose expected_sel_a7 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_a8 values 0 1 0 0 1 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0
compose expected_sel_a_n0 values 0 1 0 0 1 0 1 1 1 1 1 1 0 1 0 1 0 1 0 1
compose expected_sel_a_n1 values 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1
compose expected_sel_a_n2 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_a_n3 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_a_n4 values 1 1 1 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1
compose expected_sel_a_n5 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_a_n6 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0
compose expected_sel_a_n7 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_a_n8 values 1 0 1 1 0 1 1 1 1 1 1 1 1 0 1 0 1 1 1 1
compose expected_sel_b0 values 1 0 1 1 0 1 0 1 1 1 1 0 1 0 1 0 1 0 1 0
compose expected_sel_b1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_b2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_b3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_b4 values 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0
compose expected_sel_b5 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected_sel_b6 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1
compose expected_sel_b7 values 0 1 0 0 1 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0
compose expected_sel_b_n0 values 0 1 0 0 1 0 1 0 0 0 0 1 0 1 0 1 0 1 0 1
compose expected_sel_b_n1 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_b_n2 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_b_n3 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_b_n4 values 1 1 1 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1
compose expected_sel_b_n5 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expected_sel_b_n6 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0
compose expected_sel_b_n7 values 1 0 1 1 0 1 1 1 1 1 1 1 1 0 1 0 1 1 1 1
compose expected_wide values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 1
compose expected_wide_n values 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 0
compose expected_pair_a0 values 1 1 1 0 1 0 1 0 1 1 0 1 0 1 0 1 1 0 1 0
compose expected_pair_a1 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a2 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a3 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a4 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a5 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a6 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a7 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 0 1 0
compose expected_pair_a8 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a9 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a10 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a11 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a12 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a13 values 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1
compose expected_pair_a14 values 1 1 1 1 0 0 1 0 0 0 0 1 0 0 1 1 1 1 1 1
compose expected_pair_a15 values 1 0 1 1 0 1 1 0 0 0 0 1 1 0 1 0 1 1 1 1
compose expected_pair_a_n0 values 0 0 0 1 0 1 0 1 0 0 1 0 1 0 1 0 0 1 0 1
compose expected_pair_a_n1 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n2 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n3 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n4 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n5 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n6 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n7 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 1 0 1
compose expected_pair_a_n8 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n9 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n10 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n11 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n12 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n13 values 0 0 0 0 0 1 0 1 1 1 1 0 1 0 0 0 0 0 0 0
compose expected_pair_a_n14 values 0 0 0 0 1 1 0 1 1 1 1 0 1 1 0 0 0 0 0 0
compose expected_pair_a_n15 values 0 1 0 0 1 0 0 1 1 1 1 0 0 1 0 1 0 0 0 0

* Check every output in every window
* Window 0 follows the reset release, window 18 the reset pulse, and every other
* window k the falling clock edge k. An output has settled once it stays within 10 %
* of the supply of its expected level.
let errors = 0
let settle = 0
let reset_settle = 0
let k = 0
while k < 20
  if k = 0
    let begin = 2.5n
  else
    if k = 18
      let begin = reset_fall
    else
      let begin = clock_fall + 10n * (k - 1)
    end
  end
  let end = 10n * k + 5n
  let window = (time gt begin) * (time lt end)
  let window_errors = 0
  let window_settle = 0
  set slowest = none
  foreach out sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
    let level = supply * expected_{$out}[$&k]
    let off = abs(v($out) - level) gt band
    let late = vecmax(window * off * (time - begin))
    let wrong = vecmax(window * off * (time gt end - 0.2n))
    if wrong > 0
      echo "  $out wrong in window $&k"
      let window_errors = window_errors + 1
    end
    if late > window_settle
      let window_settle = late
      set slowest = $out
    end
  end
  let errors = errors + window_errors
  if k = 18
    let reset_settle = window_settle
  end
  if k > 0 and k ne 18 and window_settle > settle
    let settle = window_settle
  end
  let settle_ps = window_settle / 1p
  let code = window_code[$&k]
  let wide_range = window_range[$&k]
  echo "window $&k, code $&code, range $&wide_range: $&window_errors wrong, $slowest settled after $&settle_ps ps"
  let k = k + 1
end

* Report
let settle_ns = settle / 1n
let reset_settle_ns = reset_settle / 1n
echo "errors = $&errors"
echo "settle_ns = $&settle_ns"
echo "reset_settle_ns = $&reset_settle_ns"
.endc
.end
