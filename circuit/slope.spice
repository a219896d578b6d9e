* Slope control

.subckt slope in iref icas wide_n out vdd vss

* Decouple both lines
* Each slope control has its own lines, so the start of one ramp cannot move the other.
XCref vss iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 500 fF, over 40 times the eight source gates
XCcas vss icas vss vss sky130_fd_pr__nfet_01v8 w=10 l=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 500 fF, over 40 times the eight cascode gates

* Reset the output unstarved
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ recharges the output within the low half period, and holds it high with no bias

* Starved fingers, input switch at the rail side
XMc0 out icas x0 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb0 x0 iref y0 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs0 y0 in z0 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr0 z0 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc1 out icas x1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb1 x1 iref y1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs1 y1 in z1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr1 z1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc2 out icas x2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb2 x2 iref y2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs2 y2 in z2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr2 z2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc3 out icas x3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb3 x3 iref y3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs3 y3 in z3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr3 z3 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica

* Fingers held off in the wide range
* Their gates stay on the bias lines, so a range change leaves the lines undisturbed.
XMc4 out icas x4 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb4 x4 iref y4 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs4 y4 in z4 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr4 z4 wide_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc5 out icas x5 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb5 x5 iref y5 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs5 y5 in z5 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr5 z5 wide_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc6 out icas x6 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb6 x6 iref y6 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs6 y6 in z6 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr6 z6 wide_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMc7 out icas x7 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMb7 x7 iref y7 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units
XMs7 y7 in z7 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica
XMr7 z7 wide_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five units, keeps its drop equal to the replica

* Wire loads
Cwire_out out vss 8f $ 80 um of met2 along the cell row at 0.1 fF/um
Cwire_iref iref vss 2.5f $ 25 um of met1 across the fingers at 0.1 fF/um
Cwire_icas icas vss 2.5f $ 25 um of met1 across the fingers at 0.1 fF/um

.ends slope

