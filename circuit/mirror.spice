* Slope-control bias mirror

.subckt mirror_unit drain cascode source_gate vdd vss
XMc drain cascode x vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ finger cascode scaled to the unit current
XMb x source_gate y vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.7 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ finger source at the same length and current density
XMs y vdd z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the input switch
XMr z vdd vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ replica of the range switch
.ends mirror_unit

.subckt mirror ibias iref icas vdd vss

* Take the pin current
XMn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, 20 uA
XMn1 pg ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the pin diode to save static power

* Copy it for the reference and the cascode gate
XMp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XCpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF to vdd, so a supply step moves gate and source together
XMpa iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ first half of the reference current
XMpb iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ second half of the reference current
XMpca icas pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, first half of the cascode gate current
XMpcb icas pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, second half of the cascode gate current

* Build one reference for both slope controls
* Shared, its mismatch moves both ramps alike. Each slope control takes it through switches
* of its own that open for the ramp.
Xunit0 iref icas iref vdd vss mirror_unit
Xunit1 iref icas iref vdd vss mirror_unit

* Set the cascode gate
* The long diode puts it about one saturation voltage above the source gate.
XMcd0 icas icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak diode, short enough that the cascode stays saturated at ff_hot with 1.2 times the bias
XMcd1 icas icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak diode, short enough that the cascode stays saturated at ff_hot with 1.2 times the bias

* Hold the shared nodes
XCiref vss iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1.7 pF, takes the charge of the line switches
XCicas vss icas vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.4 pF, same for the weak cascode diodes

.ends mirror
