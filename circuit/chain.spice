* Buffer chain

.subckt chain in out vdd vss

* Only the rising output edge is timed, so each stage is wide on the side that drives
* its timed edge. The timed devices are per route and set the offset between a and b,
* so they are sized from the kit's Vt mismatch. The other side carries the falling
* edge that resets the slope control, at half to two thirds of the timed width.

* Take the mux output
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ untimed falling edge
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ timed rising edge, twice the earlier width to drive the wider second stage

* Drive the last stage
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ timed falling edge, twice the earlier width to drive the wider last stage
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ untimed rising edge

* Drive the slope control
* The slope control input is eight 4.2 um finger switches with their pull-ups, the
* 5.04 um reset pfet and the line-joining gates.
XMN3 out x2 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ untimed falling edge, resets the slope control, half the pfet
XMP3 out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9 $ timed rising edge into the slope control; twice 10.08 um, so that the input rises faster through the thresholds of the slope control's switches and its own Vt sigma falls

* Load the chain wires
Cwire_x1 x1 vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_x2 x2 vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_out out vss 4f $ 40 um of met2 to the slope control fingers at 0.1 fF/um

.ends chain
