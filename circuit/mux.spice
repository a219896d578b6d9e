* Tap multiplexer

.subckt mux_gate a z on on_n vdd vss
XMN z on a vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ passes the falling tap edge onto the bus
XMP z on_n a vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ passes the reset edge, as wide as the nfet so that the reset of the last taps ends within the low half period
.ends mux_gate

.subckt mux_slice t bus sel sel_n vdd vss

* Isolate the tap
XMN u t vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ timed edge, 7.7 mV threshold sigma, drives the route and the bus
XMP u t vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ reset edge only, sized for the reset of the last taps at ss_cold

* Pass it to the output bus
Xgate u bus sel sel_n vdd vss mux_gate

* Load the route to the gate row
* The isolation buffer sits at its pre-select, and the gate row lies across the middle of
* the 96 um of pre-selects. No route runs more than about 25 um along the row and 10 um
* across it, so every route is padded to 40 um.
Cwire_u u vss 4f $ 40 um of met2 at 0.1 fF/um

.ends mux_slice

.subckt mux_restore in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ reset edge only, sized for the reset of the last taps at ss_cold
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ timed edge, 13 mV threshold sigma for route matching
.ends mux_restore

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
* A gate held off after t15 gives b the same nine gate junctions as a. Its input rests
* high like that of an idle slice.
Xpad vdd bus_b vss vdd vdd vss mux_gate

* Close the row ends
Xend_left vss vss vss vdd vdd vss mux_gate
Xend_right vss vss vss vdd vdd vss mux_gate

* Restore the swing
* The bus falls at the timed edge, so a and b rise.
Xrestore_a bus_a a vdd vss mux_restore
Xrestore_b bus_b b vdd vss mux_restore

* Load the buses
* The 20 gates sit in one row at 2.5 um, with the restoring buffers at its middle.
Cwire_bus_a bus_a vss 5f $ 50 um of met2 at 0.1 fF/um
Cwire_bus_b bus_b vss 5f $ 50 um of met2 at 0.1 fF/um
Cwire_a a vss 1f $ 10 um of met2 at 0.1 fF/um
Cwire_b b vss 1f $ 10 um of met2 at 0.1 fF/um

.ends mux
