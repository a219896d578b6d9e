* Pre-skewed inverter

.subckt psinv in in3 in5 out vdd vss

* Drive from the previous node
XMN0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for threshold matching
XMP0 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal edges

* Pre-skew from three and five inverters back
* The pre-skew pairs are lengthened to 0.27 um, which holds the element step near 57 ps
* at ss_cold. At minimum length they would halve the step and with it the LSB.
XMN3 out in3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ main pair width, long for the step
XMP3 out in3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.27 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ main pair width, long for the step
XMN5 out in5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the three-back nfet
XMP5 out in5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.27 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the three-back pfet

.ends psinv
