* Interpolator cell

.subckt picell in en en_n sum vdd vss

* Pull-up, switch next to the output
XMpi pc in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times the nfet, puts the threshold of the three-high stack near mid-rail
XMpc ps vss pc vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ gate on the rail, keeps the input off the summing node
XMps sum en_n ps vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same width as the stack

* Pull-down, switch next to the output
XMns sum en ns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the stack
XMnc ns vdd nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate on the rail, keeps the input off the summing node
XMni nc in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um for Vt matching

.ends picell
