* Buffer chain

.subckt chain in out vdd vss

* Only the rising output edge is timed, so each stage is wide on the side that drives
* its timed edge. The timed devices are per route and set the offset between a and b,
* so they are sized from the kit's Vt mismatch. The other side carries the falling
* edge that resets the slope control, at half to two thirds of the timed width.

* Take the mux output
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ untimed falling edge
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ timed rising edge

* Drive the last stage
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ timed falling edge
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ untimed rising edge

* Drive the slope control
* The slope control input is eight 4.2 um finger switches with their pull-ups, the
* 5.04 um reset pfet and the line-joining gates.
XMN3 out x2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ untimed falling edge, resets the slope control
XMP3 out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ timed rising edge into the slope control

* Load the chain wires
Cwire_x1 x1 vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_x2 x2 vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_out out vss 4f $ 40 um of met2 to the slope control fingers at 0.1 fF/um

.ends chain
