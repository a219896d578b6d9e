* Supply decoupling

.subckt decap vdd vss
XMdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=120 $ about 38 pF of gate: the tap path's wide devices draw more charge as the edge runs down the line, and 19 pF let the supply ring across the taps (note on the tap path mismatch)
.ends decap
