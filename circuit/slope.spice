* Slope control and bias mirror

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

.subckt mirror ibias iref_a icas_a iref_b icas_b vdd vss

* Take the pin current
XMn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, 20 uA
XMn1 pg ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the pin diode to save static power

* Copy it for the reference and the cascode gate
XMp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMpa nref pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the diode, first half of the reference
XMpb nref pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the diode, second half of the reference
XMpca ncas pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, first half of the cascode gate current
XMpcb ncas pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, second half of the cascode gate current

* Build one reference for both slope controls
* A reference of their own gave each slope control its own threshold error, and the two
* ramps then differed by up to 30 %. Shared, it sets both lines to the same voltage.
XMrc0 nref ncas xr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cascode, a fifth of a finger
XMrb0 xr0 nref yr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, a fifth of a finger
XMrs0 yr0 vdd zr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the input switch
XMrr0 zr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the range switch
XMrc1 nref ncas xr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cascode, a fifth of a finger
XMrb1 xr1 nref yr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, a fifth of a finger
XMrs1 yr1 vdd zr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the input switch
XMrr1 zr1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the range switch

* Set the cascode gate
* The long diode puts it about one saturation voltage above the source gate. At l=0.6 the
* reference source fell into triode and its gate rose to 1.6 V.
XMcd0 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak diode
XMcd1 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak diode

* Split the lines
* Transmission gates pass the bias without a drop, because no DC current flows into the lines.
* Their resistance and the line capacitors keep the kick of one ramp off the other line.
XMtiref_a nref vdd iref_a vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, so the line settles within a few periods
XMqiref_a nref vss iref_a vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, conducts where the nfet is weak
XMtiref_b nref vdd iref_b vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, so the line settles within a few periods
XMqiref_b nref vss iref_b vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, conducts where the nfet is weak
XMticas_a ncas vdd icas_a vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, so the line settles within a few periods
XMqicas_a ncas vss icas_a vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, conducts where the nfet is weak
XMticas_b ncas vdd icas_b vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, so the line settles within a few periods
XMqicas_b ncas vss icas_b vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ wide and short, conducts where the nfet is weak

.ends mirror
