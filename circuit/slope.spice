* Slope control

.subckt slope_finger out cascode line in enable vdd vss
XMc out cascode x vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ short cascode, little channel charge on its line
XMb x line y vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.7 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ long source, area from the kit's mismatch expressions for the a-to-b offset and no more, as its channel charge is cycled every period
XMs y in z vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ input switch at the rail side, so no inner node faces out
XMu y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the source node at vdd between ramps
XMk x line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, holds x at one level between ramps
XMr z enable vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ range switch, same drop as its replica in the mirror
.ends slope_finger

.subckt slope in iref icas wide_n out vdd vss

* Join the lines only while idle
* The lines meet the shared reference only while the input is low and the output is back
* high. Every finger node has then returned to its resting level, so each line holds the
* charge it had before the ramp, and the kick of a ramp never reaches the other line.
XMon out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the lines join a little after out is back
XMop out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the lines join a little after out is back
XMjn1 join in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic that drives only the small line gates
XMjn2 join out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as its twin
XMjp1 join_p in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfets, as two pfets sit in series
XMjp2 join out_n join_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its series twin
XMan apart join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two small pfet gates
XMap apart join vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for even edges
XMtn iref join line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the line only needs its level kept
XMtp iref apart line vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the line only needs its level kept
XMcn icas join cascode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the line only needs its level kept
XMcp icas apart cascode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the line only needs its level kept

* Hold the lines through the ramp
XCline0 vss line vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 6.6 pF
XCline1 vss line vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 6.6 pF, with its twin a droop of about 20 mV at tt
XCcas vss cascode vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.6 pF

* Reset the output unstarved
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ resets codes 254 and 255 wide within the low half period at ss_cold and 55 % duty

* Fingers used in both ranges
Xfinger0 out cascode line in vdd vdd vss slope_finger
Xfinger1 out cascode line in vdd vdd vss slope_finger
Xfinger2 out cascode line in vdd vdd vss slope_finger
Xfinger3 out cascode line in vdd vdd vss slope_finger

* Fingers held off in the wide range
* Their gates stay on the lines, so a range change leaves the lines undisturbed.
Xfinger4 out cascode line in wide_n vdd vss slope_finger
Xfinger5 out cascode line in wide_n vdd vss slope_finger
Xfinger6 out cascode line in wide_n vdd vss slope_finger
Xfinger7 out cascode line in wide_n vdd vss slope_finger

.ends slope
