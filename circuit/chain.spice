* Buffer chain

.subckt chain in out vdd vss

* Take the mux output
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ timed edge, 6 mV threshold sigma for route matching
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ reset edge only, sized for the reset of the last taps at ss_cold

* Drive the slope control
* The load is the slope-control input, eight finger switches and the reset pfet, about
* 30 fF with its wire.
XMN2 out x1 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ reset edge only, sized for the reset of the last taps at ss_cold
XMP2 out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ timed edge into 30 fF

* Load the chain wire
Cwire_x1 x1 vss 0.3f $ 3 um of met1 at 0.1 fF/um

.ends chain
