* Sumskew core with a meter per block

* Slope control with its finger pull-ups on their own supply
* A copy of the slope control file with only the pull-up supply renamed. Keep it in step
* with that file.
.subckt budget_slope_finger out cascode line in enable vdd vdd_park vss
XMc out cascode x vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMb x line y vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.7 ad=3.016 as=3.016 pd=21.38 ps=21.38
XMs y in z vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMu y in vdd_park vdd_park sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk x line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr z enable vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
.ends budget_slope_finger

.subckt budget_slope in iref icas wide_n out vdd vdd_park vss

* Join the lines only while idle
XMon out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMop out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjn1 join in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjn2 join out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjp1 join_p in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMjp2 join out_n join_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMan apart join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMap apart join vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn iref join line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp iref apart line vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcn icas join cascode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp icas apart cascode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the lines through the ramp
XCline0 vss line vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCline1 vss line vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCcas vss cascode vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Reset the output unstarved
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* Fingers used in both ranges
Xfinger0 out cascode line in vdd vdd vdd_park vss budget_slope_finger
Xfinger1 out cascode line in vdd vdd vdd_park vss budget_slope_finger
Xfinger2 out cascode line in vdd vdd vdd_park vss budget_slope_finger
Xfinger3 out cascode line in vdd vdd vdd_park vss budget_slope_finger

* Fingers held off in the wide range
Xfinger4 out cascode line in wide_n vdd vdd_park vss budget_slope_finger
Xfinger5 out cascode line in wide_n vdd vdd_park vss budget_slope_finger
Xfinger6 out cascode line in wide_n vdd vdd_park vss budget_slope_finger
Xfinger7 out cascode line in wide_n vdd vdd_park vss budget_slope_finger

.ends budget_slope

.subckt budget_core ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd vss

* Meter each block
Vmirror vdd vdd_mirror 0
Vslope_a vdd vdd_slope_a 0
Vslope_b vdd vdd_slope_b 0
Vinterp vdd vdd_interp 0
Vpark_a vdd vdd_park_a 0
Vpark_b vdd vdd_park_b 0

* Blocks as in the core
Xmirror ibias iref icas vdd_mirror vss mirror
Xslope_a ina iref icas wide_n sa vdd_slope_a vdd_park_a vss budget_slope
Xslope_b inb iref icas wide_n sb vdd_slope_b vdd_park_b vss budget_slope
Xinterp sa sb
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd_interp vss interp

.ends budget_core
