* Slope control a-to-b offset bench

.param period=10n
.param route_a=1
.param pair_on={vdd*route_a} pair_off={vdd*(1-route_a)}

.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/circuit/core.spice

* Buffer chain stand-in, its first stage as in the real chain
.subckt chain_model in out vdd vss
XM1n m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the real chain's first stage
XM1p m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the real chain's first stage
XM2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
XM2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum
XM3n out m2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum
XM3p out m2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ four times minimum
.ends chain_model

* Supplies, the core on its own source
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vss vss 0 0

* Reference through a kit buffer
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* One timed edge into both driver chains
Vedge edge 0 pulse({vdd} 0 2n 100p 100p {period/2-100p} {period})
Xchain_a edge ina vdd vss chain_model
Xchain_b edge inb vdd vss chain_model

* Bias from a current source with 1 Mohm beside it
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Fine range
Vwide wide 0 0
Vwide_n wide_n 0 {vdd}

* Every pair on one route
Vpa0 pair_a0 0 {pair_on}
Vpa1 pair_a1 0 {pair_on}
Vpa2 pair_a2 0 {pair_on}
Vpa3 pair_a3 0 {pair_on}
Vpa4 pair_a4 0 {pair_on}
Vpa5 pair_a5 0 {pair_on}
Vpa6 pair_a6 0 {pair_on}
Vpa7 pair_a7 0 {pair_on}
Vpa8 pair_a8 0 {pair_on}
Vpa9 pair_a9 0 {pair_on}
Vpa10 pair_a10 0 {pair_on}
Vpa11 pair_a11 0 {pair_on}
Vpa12 pair_a12 0 {pair_on}
Vpa13 pair_a13 0 {pair_on}
Vpa14 pair_a14 0 {pair_on}
Vpa15 pair_a15 0 {pair_on}
Vpn0 pair_a_n0 0 {pair_off}
Vpn1 pair_a_n1 0 {pair_off}
Vpn2 pair_a_n2 0 {pair_off}
Vpn3 pair_a_n3 0 {pair_off}
Vpn4 pair_a_n4 0 {pair_off}
Vpn5 pair_a_n5 0 {pair_off}
Vpn6 pair_a_n6 0 {pair_off}
Vpn7 pair_a_n7 0 {pair_off}
Vpn8 pair_a_n8 0 {pair_off}
Vpn9 pair_a_n9 0 {pair_off}
Vpn10 pair_a_n10 0 {pair_off}
Vpn11 pair_a_n11 0 {pair_off}
Vpn12 pair_a_n12 0 {pair_off}
Vpn13 pair_a_n13 0 {pair_off}
Vpn14 pair_a_n14 0 {pair_off}
Vpn15 pair_a_n15 0 {pair_off}

* Core and output load
Xcore ina inb ibias wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref out vdd_core vss sumskew_core
Xload out vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2
Cload out vss 20f

.option reltol=1e-4 trtol=1

.control
save vdd edge ina inb out xcore.sa xcore.sb xcore.xslope_a.line xcore.xslope_b.line

foreach route 1 0
  alterparam route_a=$route
  reset
  echo all pairs on route a = $route
  tran 50p 44.5n 0 10p
  let half = v(vdd)[0]/2

  * Measure the fifth edge, after four warm-up periods
  meas tran delay trig v(edge) val=$&half fall=1 td=41.5n targ v(out) val=$&half rise=1 td=41.5n
  meas tran slope_a trig v(ina) val=$&half rise=1 td=41.5n targ v(xcore.sa) val=$&half fall=1 td=41.5n
  meas tran slope_b trig v(inb) val=$&half rise=1 td=41.5n targ v(xcore.sb) val=$&half fall=1 td=41.5n
  meas tran chain_a trig v(edge) val=$&half fall=1 td=41.5n targ v(ina) val=$&half rise=1 td=41.5n
  meas tran chain_b trig v(edge) val=$&half fall=1 td=41.5n targ v(inb) val=$&half rise=1 td=41.5n
  meas tran line_a find v(xcore.xslope_a.line) at=41.5n
  meas tran line_b find v(xcore.xslope_b.line) at=41.5n
  if $route = 1
    set delay_a = "$&delay"
  else
    set delay_b = "$&delay"
  end
end

* Compare the routes
let delay_a = $delay_a
let delay_b = $delay_b
let ab_offset_ps = (delay_a - delay_b)*1e12
let slope_offset_ps = (slope_a - slope_b)*1e12
let chain_offset_ps = (chain_a - chain_b)*1e12
let line_offset_mv = (line_a - line_b)*1e3
let delay_a_ps = delay_a*1e12
print delay_a_ps ab_offset_ps chain_offset_ps slope_offset_ps line_offset_mv
.endc
.end
