* Tap select
* Written by tools/coarse_netlist.py, which is the file to edit

.subckt tapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss

* Buffer every tap
XMTN0 b0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP0 b0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN1 b1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP1 b1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN2 b2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP2 b2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN3 b3 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP3 b3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN4 b4 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP4 b4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN5 b5 e5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP5 b5 e5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN6 b6 e6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP6 b6 e6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN7 b7 e7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP7 b7 e7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN8 b8 e8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP8 b8 e8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN9 b9 e9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP9 b9 e9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN10 b10 e10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP10 b10 e10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN11 b11 e11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP11 b11 e11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN12 b12 e12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP12 b12 e12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN13 b13 e13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP13 b13 e13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN14 b14 e14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP14 b14 e14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN15 b15 e15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP15 b15 e15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN16 b16 e16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP16 b16 e16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN17 b17 e17 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP17 b17 e17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN18 b18 e18 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP18 b18 e18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN19 b19 e19 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP19 b19 e19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN20 b20 e20 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP20 b20 e20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN21 b21 e21 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP21 b21 e21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN22 b22 e22 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP22 b22 e22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN23 b23 e23 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP23 b23 e23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN24 b24 e24 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP24 b24 e24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN25 b25 e25 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP25 b25 e25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN26 b26 e26 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP26 b26 e26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN27 b27 e27 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP27 b27 e27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN28 b28 e28 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP28 b28 e28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN29 b29 e29 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP29 b29 e29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN30 b30 e30 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP30 b30 e30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN31 b31 e31 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP31 b31 e31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall
XMTN32 b32 e32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMTP32 b32 e32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the nfet for equal rise and fall

* Load the tap drops
Cwire_drop_e0 e0 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e1 e1 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e2 e2 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e3 e3 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e4 e4 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e5 e5 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e6 e6 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e7 e7 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e8 e8 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e9 e9 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e10 e10 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e11 e11 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e12 e12 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e13 e13 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e14 e14 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e15 e15 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e16 e16 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e17 e17 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e18 e18 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e19 e19 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e20 e20 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e21 e21 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e22 e22 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e23 e23 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e24 e24 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e25 e25 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e26 e26 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e27 e27 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e28 e28 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e29 e29 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e30 e30 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e31 e31 vss 0.24f $ 3 um of met1 at 0.08 fF/um
Cwire_drop_e32 e32 vss 0.24f $ 3 um of met1 at 0.08 fF/um

* Select the fine taps
* Pre-select k sits halfway between e(k) and e(2k), 1.5 k element pitches (4 um) from
* e0, so neither route is longer than 8 pitches. Every route, dummy or real, is padded
* to 32 um to give each tap the same wire.
XMNfine0 t0 wide_n b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine0 t0 wide b0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine1 t1 wide_n b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine1 t1 wide b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine2 t2 wide_n b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine2 t2 wide b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine3 t3 wide_n b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine3 t3 wide b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine4 t4 wide_n b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine4 t4 wide b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine5 t5 wide_n b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine5 t5 wide b5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine6 t6 wide_n b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine6 t6 wide b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine7 t7 wide_n b7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine7 t7 wide b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine8 t8 wide_n b8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine8 t8 wide b8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine9 t9 wide_n b9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine9 t9 wide b9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine10 t10 wide_n b10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine10 t10 wide b10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine11 t11 wide_n b11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine11 t11 wide b11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine12 t12 wide_n b12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine12 t12 wide b12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine13 t13 wide_n b13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine13 t13 wide b13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine14 t14 wide_n b14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine14 t14 wide b14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine15 t15 wide_n b15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine15 t15 wide b15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNfine16 t16 wide_n b16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPfine16 t16 wide b16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet

* Select the wide taps
XMNwide0 t0 wide b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide0 t0 wide_n b0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide1 t1 wide b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide1 t1 wide_n b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide2 t2 wide b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide2 t2 wide_n b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide3 t3 wide b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide3 t3 wide_n b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide4 t4 wide b8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide4 t4 wide_n b8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide5 t5 wide b10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide5 t5 wide_n b10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide6 t6 wide b12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide6 t6 wide_n b12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide7 t7 wide b14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide7 t7 wide_n b14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide8 t8 wide b16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide8 t8 wide_n b16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide9 t9 wide b18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide9 t9 wide_n b18 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide10 t10 wide b20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide10 t10 wide_n b20 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide11 t11 wide b22 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide11 t11 wide_n b22 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide12 t12 wide b24 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide12 t12 wide_n b24 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide13 t13 wide b26 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide13 t13 wide_n b26 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide14 t14 wide b28 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide14 t14 wide_n b28 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide15 t15 wide b30 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide15 t15 wide_n b30 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet
XMNwide16 t16 wide b32 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um floor for Vt matching
XMPwide16 t16 wide_n b32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same width as the nfet

* Fill unused gate inputs
* Every tap buffer drives two gate inputs. Odd taps below e16 and even taps above it
* have only one real gate and odd taps above e16 have none, so off gates fill in.
XMNdummy1x vss vss b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy1x vss vdd b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy3x vss vss b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy3x vss vdd b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy5x vss vss b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy5x vss vdd b5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy7x vss vss b7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy7x vss vdd b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy9x vss vss b9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy9x vss vdd b9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy11x vss vss b11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy11x vss vdd b11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy13x vss vss b13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy13x vss vdd b13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy15x vss vss b15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy15x vss vdd b15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy17x vss vss b17 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy17x vss vdd b17 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy17y vss vss b17 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy17y vss vdd b17 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy18x vss vss b18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy18x vss vdd b18 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy19x vss vss b19 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy19x vss vdd b19 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy19y vss vss b19 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy19y vss vdd b19 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy20x vss vss b20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy20x vss vdd b20 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy21x vss vss b21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy21x vss vdd b21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy21y vss vss b21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy21y vss vdd b21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy22x vss vss b22 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy22x vss vdd b22 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy23x vss vss b23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy23x vss vdd b23 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy23y vss vss b23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy23y vss vdd b23 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy24x vss vss b24 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy24x vss vdd b24 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy25x vss vss b25 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy25x vss vdd b25 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy25y vss vss b25 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy25y vss vdd b25 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy26x vss vss b26 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy26x vss vdd b26 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy27x vss vss b27 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy27x vss vdd b27 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy27y vss vss b27 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy27y vss vdd b27 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy28x vss vss b28 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy28x vss vdd b28 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy29x vss vss b29 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy29x vss vdd b29 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy29y vss vss b29 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy29y vss vdd b29 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy30x vss vss b30 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy30x vss vdd b30 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy31x vss vss b31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy31x vss vdd b31 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy31y vss vss b31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy31y vss vdd b31 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet
XMNdummy32x vss vss b32 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select nfet
XMPdummy32x vss vdd b32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches a pre-select pfet

* Load the routes
Cwire_b0x b0 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b0y b0 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b1x b1 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b1y b1 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b2x b2 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b2y b2 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b3x b3 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b3y b3 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b4x b4 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b4y b4 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b5x b5 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b5y b5 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b6x b6 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b6y b6 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b7x b7 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b7y b7 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b8x b8 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b8y b8 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b9x b9 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b9y b9 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b10x b10 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b10y b10 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b11x b11 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b11y b11 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b12x b12 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b12y b12 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b13x b13 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b13y b13 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b14x b14 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b14y b14 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b15x b15 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b15y b15 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b16x b16 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b16y b16 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b17x b17 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b17y b17 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b18x b18 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b18y b18 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b19x b19 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b19y b19 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b20x b20 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b20y b20 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b21x b21 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b21y b21 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b22x b22 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b22y b22 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b23x b23 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b23y b23 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b24x b24 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b24y b24 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b25x b25 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b25y b25 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b26x b26 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b26y b26 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b27x b27 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b27y b27 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b28x b28 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b28y b28 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b29x b29 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b29y b29 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b30x b30 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b30y b30 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b31x b31 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b31y b31 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b32x b32 vss 2.56f $ 32 um of met2 at 0.08 fF/um
Cwire_b32y b32 vss 2.56f $ 32 um of met2 at 0.08 fF/um

* Load the tap outputs
Cwire_t0 t0 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t1 t1 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t2 t2 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t3 t3 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t4 t4 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t5 t5 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t6 t6 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t7 t7 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t8 t8 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t9 t9 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t10 t10 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t11 t11 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t12 t12 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t13 t13 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t14 t14 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t15 t15 vss 0.4f $ 5 um of met2 at 0.08 fF/um
Cwire_t16 t16 vss 0.4f $ 5 um of met2 at 0.08 fF/um

.ends tapsel
