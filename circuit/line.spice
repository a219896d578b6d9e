* Delay line
* Written by tools/coarse_netlist.py, which is the file to edit

.subckt line in e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd vss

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
Xinv31 e4 e3 e2 n31 vdd vss psinv
Xinv32 n31 n29 n27 e5 vdd vss psinv
Xinv33 e5 e4 e3 n33 vdd vss psinv
Xinv34 n33 n31 n29 e6 vdd vss psinv
Xinv35 e6 e5 e4 n35 vdd vss psinv
Xinv36 n35 n33 n31 e7 vdd vss psinv
Xinv37 e7 e6 e5 n37 vdd vss psinv
Xinv38 n37 n35 n33 e8 vdd vss psinv
Xinv39 e8 e7 e6 n39 vdd vss psinv
Xinv40 n39 n37 n35 e9 vdd vss psinv
Xinv41 e9 e8 e7 n41 vdd vss psinv
Xinv42 n41 n39 n37 e10 vdd vss psinv
Xinv43 e10 e9 e8 n43 vdd vss psinv
Xinv44 n43 n41 n39 e11 vdd vss psinv
Xinv45 e11 e10 e9 n45 vdd vss psinv
Xinv46 n45 n43 n41 e12 vdd vss psinv
Xinv47 e12 e11 e10 n47 vdd vss psinv
Xinv48 n47 n45 n43 e13 vdd vss psinv
Xinv49 e13 e12 e11 n49 vdd vss psinv
Xinv50 n49 n47 n45 e14 vdd vss psinv
Xinv51 e14 e13 e12 n51 vdd vss psinv
Xinv52 n51 n49 n47 e15 vdd vss psinv
Xinv53 e15 e14 e13 n53 vdd vss psinv
Xinv54 n53 n51 n49 e16 vdd vss psinv
Xinv55 e16 e15 e14 n55 vdd vss psinv
Xinv56 n55 n53 n51 e17 vdd vss psinv
Xinv57 e17 e16 e15 n57 vdd vss psinv
Xinv58 n57 n55 n53 e18 vdd vss psinv
Xinv59 e18 e17 e16 n59 vdd vss psinv
Xinv60 n59 n57 n55 e19 vdd vss psinv
Xinv61 e19 e18 e17 n61 vdd vss psinv
Xinv62 n61 n59 n57 e20 vdd vss psinv
Xinv63 e20 e19 e18 n63 vdd vss psinv
Xinv64 n63 n61 n59 e21 vdd vss psinv
Xinv65 e21 e20 e19 n65 vdd vss psinv
Xinv66 n65 n63 n61 e22 vdd vss psinv
Xinv67 e22 e21 e20 n67 vdd vss psinv
Xinv68 n67 n65 n63 e23 vdd vss psinv
Xinv69 e23 e22 e21 n69 vdd vss psinv
Xinv70 n69 n67 n65 e24 vdd vss psinv
Xinv71 e24 e23 e22 n71 vdd vss psinv
Xinv72 n71 n69 n67 e25 vdd vss psinv
Xinv73 e25 e24 e23 n73 vdd vss psinv
Xinv74 n73 n71 n69 e26 vdd vss psinv
Xinv75 e26 e25 e24 n75 vdd vss psinv
Xinv76 n75 n73 n71 e27 vdd vss psinv
Xinv77 e27 e26 e25 n77 vdd vss psinv
Xinv78 n77 n75 n73 e28 vdd vss psinv
Xinv79 e28 e27 e26 n79 vdd vss psinv
Xinv80 n79 n77 n75 e29 vdd vss psinv
Xinv81 e29 e28 e27 n81 vdd vss psinv
Xinv82 n81 n79 n77 e30 vdd vss psinv
Xinv83 e30 e29 e28 n83 vdd vss psinv
Xinv84 n83 n81 n79 e31 vdd vss psinv
Xinv85 e31 e30 e29 n85 vdd vss psinv
Xinv86 n85 n83 n81 e32 vdd vss psinv

* End the line
* The lead-out gives e32 the same pre-skew and gate loads as every other tap.
Xinv87 e32 e31 e30 n87 vdd vss psinv
Xinv88 n87 n85 n83 n88 vdd vss psinv
Xinv89 n88 e32 e31 n89 vdd vss psinv
Xinv90 n89 n87 n85 n90 vdd vss psinv
Xinv91 n90 n88 e32 n91 vdd vss psinv
Xinv92 n91 n89 n87 n92 vdd vss psinv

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
Cwire_e5 e5 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n33 n33 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e6 e6 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n35 n35 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e7 e7 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n37 n37 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e8 e8 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n39 n39 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e9 e9 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n41 n41 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e10 e10 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n43 n43 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e11 e11 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n45 n45 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e12 e12 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n47 n47 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e13 e13 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n49 n49 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e14 e14 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n51 n51 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e15 e15 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n53 n53 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e16 e16 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n55 n55 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e17 e17 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n57 n57 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e18 e18 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n59 n59 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e19 e19 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n61 n61 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e20 e20 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n63 n63 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e21 e21 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n65 n65 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e22 e22 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n67 n67 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e23 e23 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n69 n69 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e24 e24 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n71 n71 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e25 e25 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n73 n73 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e26 e26 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n75 n75 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e27 e27 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n77 n77 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e28 e28 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n79 n79 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e29 e29 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n81 n81 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e30 e30 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n83 n83 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e31 e31 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n85 n85 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_e32 e32 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n87 n87 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n88 n88 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n89 n89 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n90 n90 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n91 n91 vss 0.96f $ 12 um of met1 at 0.08 fF/um
Cwire_n92 n92 vss 0.96f $ 12 um of met1 at 0.08 fF/um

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
XMTNd88 dummy_b88 n88 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd88 dummy_b88 n88 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n88 n88 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b88x dummy_b88 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd88x vss vss dummy_b88 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd88x vss vdd dummy_b88 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b88y dummy_b88 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd88y vss vss dummy_b88 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd88y vss vdd dummy_b88 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd90 dummy_b90 n90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd90 dummy_b90 n90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n90 n90 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b90x dummy_b90 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd90x vss vss dummy_b90 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd90x vss vdd dummy_b90 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b90y dummy_b90 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd90y vss vss dummy_b90 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd90y vss vdd dummy_b90 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMTNd92 dummy_b92 n92 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTPd92 dummy_b92 n92 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
Cwire_drop_n92 n92 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_dummy_b92x dummy_b92 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd92x vss vss dummy_b92 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd92x vss vdd dummy_b92 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
Cwire_dummy_b92y dummy_b92 vss 2.56f $ 32 um of met2 at 0.08 fF/um
XMNd92y vss vss dummy_b92 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPd92y vss vdd dummy_b92 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet

.ends line
