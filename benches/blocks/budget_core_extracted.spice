* Extracted Sumskew core behind one meter

* The extraction has a single vdd net, so the core is metered as a whole.
.subckt budget_core ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd vss
Xcore ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd vss sumskew_core
.ends budget_core
