* Phase interpolator

.subckt interp sa sb pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref out vdd vss

* Cell pairs, exactly one cell of each enabled
Xa0 sa pair_a0 pair_a_n0 sum vdd vss picell
Xb0 sb pair_a_n0 pair_a0 sum vdd vss picell
Xa1 sa pair_a1 pair_a_n1 sum vdd vss picell
Xb1 sb pair_a_n1 pair_a1 sum vdd vss picell
Xa2 sa pair_a2 pair_a_n2 sum vdd vss picell
Xb2 sb pair_a_n2 pair_a2 sum vdd vss picell
Xa3 sa pair_a3 pair_a_n3 sum vdd vss picell
Xb3 sb pair_a_n3 pair_a3 sum vdd vss picell
Xa4 sa pair_a4 pair_a_n4 sum vdd vss picell
Xb4 sb pair_a_n4 pair_a4 sum vdd vss picell
Xa5 sa pair_a5 pair_a_n5 sum vdd vss picell
Xb5 sb pair_a_n5 pair_a5 sum vdd vss picell
Xa6 sa pair_a6 pair_a_n6 sum vdd vss picell
Xb6 sb pair_a_n6 pair_a6 sum vdd vss picell
Xa7 sa pair_a7 pair_a_n7 sum vdd vss picell
Xb7 sb pair_a_n7 pair_a7 sum vdd vss picell
Xa8 sa pair_a8 pair_a_n8 sum vdd vss picell
Xb8 sb pair_a_n8 pair_a8 sum vdd vss picell
Xa9 sa pair_a9 pair_a_n9 sum vdd vss picell
Xb9 sb pair_a_n9 pair_a9 sum vdd vss picell
Xa10 sa pair_a10 pair_a_n10 sum vdd vss picell
Xb10 sb pair_a_n10 pair_a10 sum vdd vss picell
Xa11 sa pair_a11 pair_a_n11 sum vdd vss picell
Xb11 sb pair_a_n11 pair_a11 sum vdd vss picell
Xa12 sa pair_a12 pair_a_n12 sum vdd vss picell
Xb12 sb pair_a_n12 pair_a12 sum vdd vss picell
Xa13 sa pair_a13 pair_a_n13 sum vdd vss picell
Xb13 sb pair_a_n13 pair_a13 sum vdd vss picell
Xa14 sa pair_a14 pair_a_n14 sum vdd vss picell
Xb14 sb pair_a_n14 pair_a14 sum vdd vss picell
Xa15 sa pair_a15 pair_a_n15 sum vdd vss picell
Xb15 sb pair_a_n15 pair_a15 sum vdd vss picell

* End dummies, input and output held high and the switches off
Xdummy0 vdd vss vdd vdd vdd vss picell
Xdummy1 vdd vss vdd vdd vdd vss picell

* Detect the summed edge
XMd1n det sum vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the summing node
XMd1p det sum vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the summing node
XMd2n rise det vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the detected edge
XMd2p rise det vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharpens the detected edge

* Blank with the reference
XMgn1 gate rise gm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ timed input next to the output
XMgn2 gm ref vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair at twice the inverter width
XMgp1 gate rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches the inverter pull-up
XMgp2 gate ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches the inverter pull-up

* Drive the output
XMon out gate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum for a buf_2 and 20 fF
XMop out gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ four times minimum for a buf_2 and 20 fF

.ends interp
