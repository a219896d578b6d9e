* Start of the delay line for the interpolator bench
* Written by tools/coarse_netlist.py, which is the file to edit

.subckt line_piece in e0 e1 e2 e3 e4 vdd vss

* Start the line
* Near the input the pre-skew inputs have no node three or five inverters back. They
* take the earliest node of the same polarity instead (in or n1), and the lead-in
* lets the wavefront settle before e0.
Xinv1 in in in n1 vdd vss psinv
Xinv2 n1 n1 n1 n2 vdd vss psinv
Xinv3 n2 in in n3 vdd vss psinv
Xinv4 n3 n1 n1 n4 vdd vss psinv
Xinv5 n4 n2 in n5 vdd vss psinv
Xinv6 n5 n3 n1 n6 vdd vss psinv
Xinv7 n6 n4 n2 n7 vdd vss psinv
Xinv8 n7 n5 n3 n8 vdd vss psinv
Xinv9 n8 n6 n4 n9 vdd vss psinv
Xinv10 n9 n7 n5 n10 vdd vss psinv
Xinv11 n10 n8 n6 n11 vdd vss psinv
Xinv12 n11 n9 n7 n12 vdd vss psinv
Xinv13 n12 n10 n8 n13 vdd vss psinv
Xinv14 n13 n11 n9 n14 vdd vss psinv
Xinv15 n14 n12 n10 n15 vdd vss psinv
Xinv16 n15 n13 n11 n16 vdd vss psinv
Xinv17 n16 n14 n12 n17 vdd vss psinv
Xinv18 n17 n15 n13 n18 vdd vss psinv
Xinv19 n18 n16 n14 n19 vdd vss psinv
Xinv20 n19 n17 n15 n20 vdd vss psinv
Xinv21 n20 n18 n16 n21 vdd vss psinv
Xinv22 n21 n19 n17 e0 vdd vss psinv

* Tap every element
Xinv23 e0 n20 n18 n23 vdd vss psinv
Xinv24 n23 n21 n19 e1 vdd vss psinv
Xinv25 e1 e0 n20 n25 vdd vss psinv
Xinv26 n25 n23 n21 e2 vdd vss psinv
Xinv27 e2 e1 e0 n27 vdd vss psinv
Xinv28 n27 n25 n23 e3 vdd vss psinv
Xinv29 e3 e2 e1 n29 vdd vss psinv
Xinv30 n29 n27 n25 e4 vdd vss psinv

* End the line
* The lead-out gives e4 the same pre-skew and gate loads as every other tap.
Xinv31 e4 e3 e2 n31 vdd vss psinv
Xinv32 n31 n29 n27 n32 vdd vss psinv
Xinv33 n32 e4 e3 n33 vdd vss psinv
Xinv34 n33 n31 n29 n34 vdd vss psinv
Xinv35 n34 n32 e4 n35 vdd vss psinv
Xinv36 n35 n33 n31 n36 vdd vss psinv

* Load the line wires
* Every node runs five inverter pitches (2 um each) to its farthest pre-skew input.
Cwire_n1 n1 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n2 n2 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n3 n3 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n4 n4 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n5 n5 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n6 n6 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n7 n7 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n8 n8 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n9 n9 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n10 n10 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n11 n11 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n12 n12 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n13 n13 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n14 n14 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n15 n15 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n16 n16 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n17 n17 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n18 n18 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n19 n19 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n20 n20 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n21 n21 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e0 e0 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n23 n23 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e1 e1 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n25 n25 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e2 e2 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n27 n27 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e3 e3 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n29 n29 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e4 e4 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n31 n31 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n32 n32 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n33 n33 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n34 n34 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n35 n35 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n36 n36 vss 0.96f $ 12 um of met1 at 0.08 fF/um

* Load untapped outputs like taps
XMTNd2 dummy_b2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd2 dummy_b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n2 n2 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b2x dummy_b2 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd2x vss vss dummy_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd2x vss vdd dummy_b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b2y dummy_b2 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd2y vss vss dummy_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd2y vss vdd dummy_b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd4 dummy_b4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd4 dummy_b4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n4 n4 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b4x dummy_b4 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd4x vss vss dummy_b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd4x vss vdd dummy_b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b4y dummy_b4 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd4y vss vss dummy_b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd4y vss vdd dummy_b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd6 dummy_b6 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd6 dummy_b6 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n6 n6 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b6x dummy_b6 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd6x vss vss dummy_b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd6x vss vdd dummy_b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b6y dummy_b6 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd6y vss vss dummy_b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd6y vss vdd dummy_b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd8 dummy_b8 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd8 dummy_b8 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n8 n8 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b8x dummy_b8 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd8x vss vss dummy_b8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd8x vss vdd dummy_b8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b8y dummy_b8 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd8y vss vss dummy_b8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd8y vss vdd dummy_b8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd10 dummy_b10 n10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd10 dummy_b10 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n10 n10 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b10x dummy_b10 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd10x vss vss dummy_b10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd10x vss vdd dummy_b10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b10y dummy_b10 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd10y vss vss dummy_b10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd10y vss vdd dummy_b10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd12 dummy_b12 n12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd12 dummy_b12 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n12 n12 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b12x dummy_b12 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd12x vss vss dummy_b12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd12x vss vdd dummy_b12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b12y dummy_b12 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd12y vss vss dummy_b12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd12y vss vdd dummy_b12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd14 dummy_b14 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd14 dummy_b14 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n14 n14 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b14x dummy_b14 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd14x vss vss dummy_b14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd14x vss vdd dummy_b14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b14y dummy_b14 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd14y vss vss dummy_b14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd14y vss vdd dummy_b14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd16 dummy_b16 n16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd16 dummy_b16 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n16 n16 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b16x dummy_b16 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd16x vss vss dummy_b16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd16x vss vdd dummy_b16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b16y dummy_b16 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd16y vss vss dummy_b16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd16y vss vdd dummy_b16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd18 dummy_b18 n18 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd18 dummy_b18 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n18 n18 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b18x dummy_b18 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd18x vss vss dummy_b18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd18x vss vdd dummy_b18 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b18y dummy_b18 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd18y vss vss dummy_b18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd18y vss vdd dummy_b18 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd20 dummy_b20 n20 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd20 dummy_b20 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n20 n20 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b20x dummy_b20 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd20x vss vss dummy_b20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd20x vss vdd dummy_b20 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b20y dummy_b20 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd20y vss vss dummy_b20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd20y vss vdd dummy_b20 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd32 dummy_b32 n32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd32 dummy_b32 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n32 n32 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b32x dummy_b32 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd32x vss vss dummy_b32 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd32x vss vdd dummy_b32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b32y dummy_b32 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd32y vss vss dummy_b32 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd32y vss vdd dummy_b32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd34 dummy_b34 n34 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd34 dummy_b34 n34 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n34 n34 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b34x dummy_b34 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd34x vss vss dummy_b34 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd34x vss vdd dummy_b34 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b34y dummy_b34 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd34y vss vss dummy_b34 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd34y vss vdd dummy_b34 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd36 dummy_b36 n36 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd36 dummy_b36 n36 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n36 n36 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b36x dummy_b36 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd36x vss vss dummy_b36 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd36x vss vdd dummy_b36 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b36y dummy_b36 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd36y vss vss dummy_b36 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd36y vss vdd dummy_b36 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet

.ends line_piece
