* Buffer chain

.subckt chain in out vdd vss

* Take the mux output
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall

* Double the drive
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the first stage
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the first stage

* Drive the slope control
* The stage is sized for 15 fF, an assumed slope-control input with its wire. The chain
* tapers by two a stage, four in all, because a taper of four a stage would make this
* stage larger than its load.
XMN3 out x2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ four times the first stage for 15 fF
XMP3 out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ four times the first stage for 15 fF

* Load the chain wires
Cwire_x1 x1 vss 0.3f $ 3 um of met1 at 0.1 fF/um
Cwire_x2 x2 vss 0.3f $ 3 um of met1 at 0.1 fF/um

.ends chain
