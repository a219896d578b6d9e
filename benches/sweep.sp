* Sumskew code sweep part

.include $ROOT/benches/harness.spice
.include stimulus.spice

* Analog path, its mux selects from the decoder's select gates and its other lines from sources
Vsupply supply 0 {vdd}
Cclock_load clock 0 16f
Xanalog ref clock
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ibias out vdd 0 sumskew_analog

.option reltol=1e-3 trtol=1
.save v(ref) v(out)
.tran 20p {ref_start+periods*period+2n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(ref) v(out)
.endc

.end
