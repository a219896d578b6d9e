* Reference buffers

.subckt refbuf ref line_in clock ref_blank vdd vss

* Buffer the reference for the line, the decoder and the blanking gate
XMref_in_n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the ref pin
XMref_in_p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
XMref_line_n line_in ref_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the first element and its pre-skew pairs
XMref_line_p line_in ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet for equal edges
XMref_clock_n clock ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nine register clock pins
XMref_clock_p clock ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet for equal edges

* Release the output blanking late
* The blanking input falls with ref but rises about 0.7 to 1.3 ns after it, well before
* the code-0 edge at every corner. After code 255 wide the slope controls finish their
* reset close to the next rising reference edge, and the late release keeps that reset
* from reaching out as a pulse.
XMdelay1_n delay1 ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay1_p delay1 ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay4_n ref_n_late delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay
XMdelay4_p ref_n_late delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for delay

* Blank with a NOR of the prompt and late inverted reference
XMblank_n1 ref_blank ref_n_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter it replaces
XMblank_n2 ref_blank ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter it replaces
XMblank_p1 blank_p ref_n_late vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the inverter pull-up, as two pfets sit in series
XMblank_p2 ref_blank ref_n blank_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the inverter pull-up, as two pfets sit in series
Cwire_ref_n ref_n vss 3f $ 30 um of met1 to three drivers at 0.1 fF/um
Cwire_clock clock vss 6f $ 60 um of met2 across the decoder at 0.1 fF/um
Cwire_ref_blank ref_blank vss 8f $ 80 um of met2 to the output stage at 0.1 fF/um

.ends refbuf
