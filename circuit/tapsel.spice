* Tap select

* Transmission gate
.subckt tgate in out enable enable_n vdd vss
XMN out enable in vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ passes the timed falling edge, wide for Vt matching
XMP out enable_n in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ completes the untimed rising edge in time for the reset
.ends tgate

* Tap cell
.subckt tap in fine_out fine_enable fine_enable_n wide_out wide_enable wide_enable_n vdd vss

* Buffer the tap
* Only the falling output edge is timed, so the nfet is the wide device. The rising edge
* starts the slope controls' reset, which must end before the next reference edge after
* code 255 wide, so the pfet keeps the first cut's width.
XMN buffered in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the timed falling edge, wide for Vt matching
XMP buffered in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ untimed rising edge, in time for the reset
Cwire_drop in vss 0.3f $ 3 um of met1 at 0.1 fF/um

* Gate it onto both ranges
* Pre-select k sits halfway between e(k) and e(2k), 1.5 k element pitches (4 um) from
* e0, so neither route is longer than 8 pitches. Every route, dummy or real, is padded
* to 32 um to give each tap the same wire.
Xfine buffered fine_out fine_enable fine_enable_n vdd vss tgate
Xwide buffered wide_out wide_enable wide_enable_n vdd vss tgate
Cwire_fine_route buffered vss 3.2f $ 32 um of met2 at 0.1 fF/um
Cwire_wide_route buffered vss 3.2f $ 32 um of met2 at 0.1 fF/um
.ends tap

* Tap with both gates off
.subckt tap_load in vdd vss
Xtap in vss vss vdd vss vss vdd vdd vss tap
.ends tap_load

.subckt tapsel
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd vss

* Tap e0 to e16
* Tap k drives t(k) in the fine range, and an even tap drives t(k/2) in the wide range.
* A gate that a tap does not use is held off (out to vss, enable low, enable_n high), so
* every tap buffer still drives two gate inputs.
Xtap0 e0 t0 wide_n wide t0 wide wide_n vdd vss tap
Xtap1 e1 t1 wide_n wide vss vss vdd vdd vss tap
Xtap2 e2 t2 wide_n wide t1 wide wide_n vdd vss tap
Xtap3 e3 t3 wide_n wide vss vss vdd vdd vss tap
Xtap4 e4 t4 wide_n wide t2 wide wide_n vdd vss tap
Xtap5 e5 t5 wide_n wide vss vss vdd vdd vss tap
Xtap6 e6 t6 wide_n wide t3 wide wide_n vdd vss tap
Xtap7 e7 t7 wide_n wide vss vss vdd vdd vss tap
Xtap8 e8 t8 wide_n wide t4 wide wide_n vdd vss tap
Xtap9 e9 t9 wide_n wide vss vss vdd vdd vss tap
Xtap10 e10 t10 wide_n wide t5 wide wide_n vdd vss tap
Xtap11 e11 t11 wide_n wide vss vss vdd vdd vss tap
Xtap12 e12 t12 wide_n wide t6 wide wide_n vdd vss tap
Xtap13 e13 t13 wide_n wide vss vss vdd vdd vss tap
Xtap14 e14 t14 wide_n wide t7 wide wide_n vdd vss tap
Xtap15 e15 t15 wide_n wide vss vss vdd vdd vss tap
Xtap16 e16 t16 wide_n wide t8 wide wide_n vdd vss tap

* Tap e17 to e32
Xtap17 e17 vdd vss tap_load
Xtap18 e18 vss vss vdd t9 wide wide_n vdd vss tap
Xtap19 e19 vdd vss tap_load
Xtap20 e20 vss vss vdd t10 wide wide_n vdd vss tap
Xtap21 e21 vdd vss tap_load
Xtap22 e22 vss vss vdd t11 wide wide_n vdd vss tap
Xtap23 e23 vdd vss tap_load
Xtap24 e24 vss vss vdd t12 wide wide_n vdd vss tap
Xtap25 e25 vdd vss tap_load
Xtap26 e26 vss vss vdd t13 wide wide_n vdd vss tap
Xtap27 e27 vdd vss tap_load
Xtap28 e28 vss vss vdd t14 wide wide_n vdd vss tap
Xtap29 e29 vdd vss tap_load
Xtap30 e30 vss vss vdd t15 wide wide_n vdd vss tap
Xtap31 e31 vdd vss tap_load
Xtap32 e32 vss vss vdd t16 wide wide_n vdd vss tap

* Load the tap outputs
Cwire_t0 t0 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t1 t1 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t2 t2 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t3 t3 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t4 t4 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t5 t5 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t6 t6 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t7 t7 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t8 t8 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t9 t9 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t10 t10 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t11 t11 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t12 t12 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t13 t13 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t14 t14 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t15 t15 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t16 t16 vss 0.5f $ 5 um of met2 at 0.1 fF/um

.ends tapsel
