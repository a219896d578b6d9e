* Slope control

.subckt slope_finger out icas iref in enable vdd vss
XMc out icas x vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ short cascode, little channel charge on its line
XMb x iref y vss sky130_fd_pr__nfet_01v8 w=7.35 l=1 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ long source, area from the kit's mismatch expressions for the a-to-b offset
XMs y in z vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ input switch at the rail side, so no inner node faces out
XMu y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the source node at vdd between ramps, so every ramp starts from the same state
XMr z enable vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ range switch, same drop as its replica in the mirror
.ends slope_finger

.subckt slope in iref icas wide_n out vdd vss

* Decouple both lines
XCref0 vss iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3.3 pF, with its twin about 19 times the eight source gates
XCref1 vss iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of the above
XCcas vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF, keeps the cascode gate steady as the fingers enter triode

* Reset the output unstarved
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ recharges out within 0.5 ns at ss_cold, so code 255 wide resets before the next edge at 55 % duty, and holds it high with no bias

* Fingers used in both ranges
Xfinger0 out icas iref in vdd vdd vss slope_finger
Xfinger1 out icas iref in vdd vdd vss slope_finger
Xfinger2 out icas iref in vdd vdd vss slope_finger
Xfinger3 out icas iref in vdd vdd vss slope_finger

* Fingers held off in the wide range
* Their gates stay on the lines, so a range change leaves the lines undisturbed.
Xfinger4 out icas iref in wide_n vdd vss slope_finger
Xfinger5 out icas iref in wide_n vdd vss slope_finger
Xfinger6 out icas iref in wide_n vdd vss slope_finger
Xfinger7 out icas iref in wide_n vdd vss slope_finger

* Wire loads
Cwire_out out vss 8f $ 80 um of met2 along the cell row at 0.1 fF/um
Cwire_iref iref vss 4f $ 40 um of met1 across the fingers and capacitors at 0.1 fF/um
Cwire_icas icas vss 4f $ 40 um of met1 across the fingers and capacitors at 0.1 fF/um

.ends slope
