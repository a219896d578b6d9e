* Reference buffers

.subckt refbuf ref line_in clock ref_blank vdd vss

* Buffer the reference for the line, the decoder and the blanking gate
XMref_in_n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the ref pin
XMref_in_p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
XMref_line_n line_in ref_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the first element and its pre-skew pairs
XMref_line_p line_in ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet for equal edges
XMref_clock_n clock ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nine register clock pins
XMref_clock_p clock ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet for equal edges
XMref_blank_n ref_blank ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one NAND input in the core
XMref_blank_p ref_blank ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
Cwire_ref_n ref_n vss 3f $ 30 um of met1 to three drivers at 0.1 fF/um
Cwire_clock clock vss 6f $ 60 um of met2 across the decoder at 0.1 fF/um
Cwire_ref_blank ref_blank vss 8f $ 80 um of met2 to the output stage at 0.1 fF/um

.ends refbuf
