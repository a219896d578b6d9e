* Slope control kick bench

.param period=10n
* Coarse step of the corner, picked by its supply (1.62 V slow, 1.98 V fast)
.param step={vdd < 1.7 ? 59p : (vdd > 1.9 ? 35p : 43p)}
.param early_edge=1 late_edge=1
.param edge_rise=1
.param rest={vdd*(1-edge_rise)}
.param early_swing={early_edge*(2*edge_rise-1)*vdd}
.param late_swing={late_edge*(2*edge_rise-1)*vdd}

.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/circuit/core.spice

* Supplies, the core on its own source
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vss vss 0 0

* Reference through a kit buffer
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* Early edge on a, late edge on b a step later, either of them or both, of the polarity that
* makes the chain outputs rise
Va edge_a 0 pulse({rest} {rest+early_swing} 2n 100p 100p {period/2-100p} {period})
Vb edge_b 0 pulse({rest} {rest+late_swing} {2n+step} 100p 100p {period/2-100p} {period})
Xchain_a edge_a ina vdd vss chain
Xchain_b edge_b inb vdd vss chain

* Bias from a current source with 1 Mohm beside it
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Fine range
Vwide wide 0 0
Vwide_n wide_n 0 {vdd}

* Code 8, pairs 0 to 7 on the late route
Vpa0 pair_a0 0 0
Vpa1 pair_a1 0 0
Vpa2 pair_a2 0 0
Vpa3 pair_a3 0 0
Vpa4 pair_a4 0 0
Vpa5 pair_a5 0 0
Vpa6 pair_a6 0 0
Vpa7 pair_a7 0 0
Vpa8 pair_a8 0 {vdd}
Vpa9 pair_a9 0 {vdd}
Vpa10 pair_a10 0 {vdd}
Vpa11 pair_a11 0 {vdd}
Vpa12 pair_a12 0 {vdd}
Vpa13 pair_a13 0 {vdd}
Vpa14 pair_a14 0 {vdd}
Vpa15 pair_a15 0 {vdd}
Vpn0 pair_a_n0 0 {vdd}
Vpn1 pair_a_n1 0 {vdd}
Vpn2 pair_a_n2 0 {vdd}
Vpn3 pair_a_n3 0 {vdd}
Vpn4 pair_a_n4 0 {vdd}
Vpn5 pair_a_n5 0 {vdd}
Vpn6 pair_a_n6 0 {vdd}
Vpn7 pair_a_n7 0 {vdd}
Vpn8 pair_a_n8 0 0
Vpn9 pair_a_n9 0 0
Vpn10 pair_a_n10 0 0
Vpn11 pair_a_n11 0 0
Vpn12 pair_a_n12 0 0
Vpn13 pair_a_n13 0 0
Vpn14 pair_a_n14 0 0
Vpn15 pair_a_n15 0 0

* Core and output load
Xcore ina inb ibias wide wide_n
+ pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7
+ pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15
+ pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7
+ pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15
+ ref out vdd_core vss sumskew_core
Xload out vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2
Cload out vss 20f

.option reltol=1e-4 trtol=1

.control
save vdd ina inb xcore.sa xcore.sb xcore.xslope_a.line vcore#branch
* Pick the edge polarity from the chain's resting output
op
if v(ina) > v(vdd)/2
  alterparam edge_rise=0
end

* Case 1 has both edges, case 2 the early edge alone and case 3 the late edge alone
foreach case 1 2 3
  if $case = 2
    alterparam late_edge=0
  end
  if $case = 3
    alterparam early_edge=0
    alterparam late_edge=1
  end
  reset
  echo case = $case
  tran 50p 62n 0 5p
  let half = v(vdd)[0]/2
  let low = 0.1*v(vdd)[0]
  let high = 0.9*v(vdd)[0]

  * Time the ramps in the last period
  if $case = 3
    meas tran late_ps trig v(inb) val=$&half rise=1 td=51n targ v(xcore.sb) val=$&half fall=1 td=51n
    let late_ps = late_ps*1e12
    set late_alone = "$&late_ps"
  else
    meas tran early_ps trig v(ina) val=$&half rise=1 td=51n targ v(xcore.sa) val=$&half fall=1 td=51n
    meas tran fall_a trig v(xcore.sa) val=$&high fall=1 td=51n targ v(xcore.sa) val=$&low fall=1 td=51n
    meas tran line_rest find v(xcore.xslope_a.line) at=51.9n
    meas tran line_low min v(xcore.xslope_a.line) from=51.9n to=53n
    meas tran early_first trig v(ina) val=$&half rise=1 td=1n targ v(xcore.sa) val=$&half fall=1 td=1n
    let early_ps = early_ps*1e12
    let early_first = early_first*1e12
    let fall_a_ps = fall_a*1e12
    let droop_mv = (line_rest - line_low)*1e3
    print early_ps early_first fall_a_ps droop_mv line_rest
    if $case = 1
      meas tran late_ps trig v(inb) val=$&half rise=1 td=51n targ v(xcore.sb) val=$&half fall=1 td=51n
      let late_ps = late_ps*1e12
      set late_both = "$&late_ps"
      set early_both = "$&early_ps"
      meas tran core_current avg vcore#branch from=42n to=62n
      let power_uw = -core_current*v(vdd)[0]*1e6
      print power_uw
    else
      set early_alone = "$&early_ps"
    end
  end
end

* Compare each ramp with and without the other
let kick_ps = $early_both - $early_alone
let reverse_ps = $late_both - $late_alone
print kick_ps reverse_ps
.endc
.end
