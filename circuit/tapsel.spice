* Tap select

.subckt select_gate a z on on_n vdd vss
XMN z on a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds the low level, and passes the reset edge
XMP z on_n a vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ passes the rising tap edge
.ends select_gate

.subckt tap_cell in fine fine_on fine_on_n wide wide_on wide_on_n vdd vss

* Buffer the element output
* The input pair keeps the 2.1 um of gate width that the line step was set with, and
* drives only the output pair, which drives the routes.
XMN1 c in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ timed edge, 16 mV threshold sigma
XMP1 c in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset edge only, keeps the line load
XMN2 b c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reset edge only
XMP2 b c vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ drives both routes on the timed edge

* Pass the tap to its fine and wide pre-selects
Xfine b fine fine_on fine_on_n vdd vss select_gate
Xwide b wide wide_on wide_on_n vdd vss select_gate

* Load the tap wires
* Pre-select k sits halfway between e(k) and e(2k), so no route is longer than eight
* element pitches. Each route is padded to 32 um, dummy or real, to give every tap the
* same wire.
Cwire_in in vss 0.3f $ 3 um of met1 from the line at 0.1 fF/um
Cwire_c c vss 0.2f $ 2 um of li1 at 0.1 fF/um
Cwire_b b vss 6.4f $ two routes of 32 um of met2 at 0.1 fF/um

.ends tap_cell

.subckt tapsel
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd vss

* Buffer and pre-select every tap
* Tap k feeds t(k) in the fine range and t(k/2) in the wide range. A route that no
* pre-select takes ends in a gate held off, so every tap buffer drives two gates.
Xtap0 e0 t0 wide_n wide t0 wide wide_n vdd vss tap_cell
Xtap1 e1 t1 wide_n wide vss vss vdd vdd vss tap_cell
Xtap2 e2 t2 wide_n wide t1 wide wide_n vdd vss tap_cell
Xtap3 e3 t3 wide_n wide vss vss vdd vdd vss tap_cell
Xtap4 e4 t4 wide_n wide t2 wide wide_n vdd vss tap_cell
Xtap5 e5 t5 wide_n wide vss vss vdd vdd vss tap_cell
Xtap6 e6 t6 wide_n wide t3 wide wide_n vdd vss tap_cell
Xtap7 e7 t7 wide_n wide vss vss vdd vdd vss tap_cell
Xtap8 e8 t8 wide_n wide t4 wide wide_n vdd vss tap_cell
Xtap9 e9 t9 wide_n wide vss vss vdd vdd vss tap_cell
Xtap10 e10 t10 wide_n wide t5 wide wide_n vdd vss tap_cell
Xtap11 e11 t11 wide_n wide vss vss vdd vdd vss tap_cell
Xtap12 e12 t12 wide_n wide t6 wide wide_n vdd vss tap_cell
Xtap13 e13 t13 wide_n wide vss vss vdd vdd vss tap_cell
Xtap14 e14 t14 wide_n wide t7 wide wide_n vdd vss tap_cell
Xtap15 e15 t15 wide_n wide vss vss vdd vdd vss tap_cell
Xtap16 e16 t16 wide_n wide t8 wide wide_n vdd vss tap_cell
Xtap17 e17 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap18 e18 vss vss vdd t9 wide wide_n vdd vss tap_cell
Xtap19 e19 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap20 e20 vss vss vdd t10 wide wide_n vdd vss tap_cell
Xtap21 e21 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap22 e22 vss vss vdd t11 wide wide_n vdd vss tap_cell
Xtap23 e23 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap24 e24 vss vss vdd t12 wide wide_n vdd vss tap_cell
Xtap25 e25 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap26 e26 vss vss vdd t13 wide wide_n vdd vss tap_cell
Xtap27 e27 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap28 e28 vss vss vdd t14 wide wide_n vdd vss tap_cell
Xtap29 e29 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap30 e30 vss vss vdd t15 wide wide_n vdd vss tap_cell
Xtap31 e31 vss vss vdd vss vss vdd vdd vss tap_cell
Xtap32 e32 vss vss vdd t16 wide wide_n vdd vss tap_cell

* Load the tap outputs
Cwire_t0 t0 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t1 t1 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t2 t2 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t3 t3 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t4 t4 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t5 t5 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t6 t6 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t7 t7 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t8 t8 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t9 t9 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t10 t10 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t11 t11 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t12 t12 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t13 t13 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t14 t14 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t15 t15 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um
Cwire_t16 t16 vss 0.5f $ 5 um of met2 to the isolation buffer at 0.1 fF/um

.ends tapsel
