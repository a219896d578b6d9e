* Tap multiplexer

* Mux slice
.subckt mux_slice tap bus select select_n vdd vss

* Isolate the tap
XMN isolated tap vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ untimed falling edge, pulls the loaded bus down for the reset
XMP isolated tap vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ drives the timed rising edge onto the bus, wide for Vt matching
Cwire_isolated isolated vss 0.2f $ 2 um of met1 at 0.1 fF/um

* Drive the pass gates
* The timed edge kicks each pass gate's line through its channel. Every slice therefore
* holds its own gates from one like pair of inverters, so that no tap's delay depends on
* the decoder gate that drives its select (note on the mux select drive).
XMgate_n gate select_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the pass nfet off, untimed
XMgate_p gate select_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the pass nfet on against the kick
XMgate_n_n gate_n select vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the pass pfet on against the kick, 36 mV at tt
XMgate_n_p gate_n select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the pass pfet off, untimed
Cwire_gate gate vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_gate_n gate_n vss 0.3f $ 3 um of met1 at 0.1 fF/um

* Pass it to the bus
* The pfet carries the rising edge once the isolated node is high. A wider nfet added
* more bus junction than drive.
XMpass_n bus gate isolated vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starts the rising edge and passes the falling one
XMpass_p bus gate_n isolated vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ carries the timed rising edge, wide for Vt matching
.ends mux_slice

* Restoring stage
* The stage trips low on the rising bus, where the bus is steepest, and its wide nfet
* keeps the threshold offset between the two routes small.
.subckt restoring_stage in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ sets the threshold, one per route
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a quarter of the nfet, keeps the threshold low and the reset edge quick
Cwire_out out vss 1f $ 10 um of met2 at 0.1 fF/um
.ends restoring_stage

.subckt mux
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd vss

* Route even taps to a
Xslice0 t0 bus_a sel_a0 sel_a_n0 vdd vss mux_slice
Xslice2 t2 bus_a sel_a1 sel_a_n1 vdd vss mux_slice
Xslice4 t4 bus_a sel_a2 sel_a_n2 vdd vss mux_slice
Xslice6 t6 bus_a sel_a3 sel_a_n3 vdd vss mux_slice
Xslice8 t8 bus_a sel_a4 sel_a_n4 vdd vss mux_slice
Xslice10 t10 bus_a sel_a5 sel_a_n5 vdd vss mux_slice
Xslice12 t12 bus_a sel_a6 sel_a_n6 vdd vss mux_slice
Xslice14 t14 bus_a sel_a7 sel_a_n7 vdd vss mux_slice
Xslice16 t16 bus_a sel_a8 sel_a_n8 vdd vss mux_slice

* Route odd taps to b
Xslice1 t1 bus_b sel_b0 sel_b_n0 vdd vss mux_slice
Xslice3 t3 bus_b sel_b1 sel_b_n1 vdd vss mux_slice
Xslice5 t5 bus_b sel_b2 sel_b_n2 vdd vss mux_slice
Xslice7 t7 bus_b sel_b3 sel_b_n3 vdd vss mux_slice
Xslice9 t9 bus_b sel_b4 sel_b_n4 vdd vss mux_slice
Xslice11 t11 bus_b sel_b5 sel_b_n5 vdd vss mux_slice
Xslice13 t13 bus_b sel_b6 sel_b_n6 vdd vss mux_slice
Xslice15 t15 bus_b sel_b7 sel_b_n7 vdd vss mux_slice

* Pad b to nine gates
* An off gate after t16 gives b the same nine gate junctions as a.
XMpad_n bus_b vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches a mux nfet
XMpad_p bus_b vdd vss vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ matches a mux pfet

* Close the row ends
XMNleft vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches a mux nfet
XMPleft vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ matches a mux pfet
XMNright vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches a mux nfet
XMPright vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ matches a mux pfet

* Load the buses
* The gate row has 19 places at 6 um and the restoring buffers sit at its middle.
Cwire_bus_a bus_a vss 11.4f $ 114 um of met2 at 0.1 fF/um
Cwire_bus_b bus_b vss 11.4f $ 114 um of met2 at 0.1 fF/um

* Restore the swing
* The bus rises at the timed edge, so a and b fall and the chain's third inverter rises.
Xrestore_a bus_a a vdd vss restoring_stage
Xrestore_b bus_b b vdd vss restoring_stage

.ends mux
