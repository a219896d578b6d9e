* Supply decoupling

.subckt decap vdd vss
XMdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=60 $ about 19 pF of gate, its channel length set for the least ringing behind the package
.ends decap
