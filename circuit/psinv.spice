* Pre-skewed inverter

.subckt psinv in in3 in5 out vdd vss

* Drive from the previous node
XMN0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMP0 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall

* Pre-skew from three inverters back
* The pre-skew pairs carry a long channel, which slows the element to about 57 ps at
* ss_cold. With minimum length the pre-skew halves the step and with it the LSB.
XMN3 out in3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMP3 out in3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.27 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches the main pair ratio

* Pre-skew from five inverters back
XMN5 out in5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMP5 out in5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.27 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches the main pair ratio

.ends psinv
