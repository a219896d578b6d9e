* Slope-control bias mirror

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
