* Coarse path bench

.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice

* Slope control input
* Every gate on a slope control's input, with the finger switch and pull-up driving the
* finger's source node as they do in the slope control.
.subckt slope_finger_input in vdd vss
XMs source in vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ finger input switch
XMu source in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ finger pull-up
Csource source vss 3f $ source junction of the 10.4/0.7 um current source
.ends slope_finger_input

.subckt slope_input in vdd vss
Xfinger0 in vdd vss slope_finger_input
Xfinger1 in vdd vss slope_finger_input
Xfinger2 in vdd vss slope_finger_input
Xfinger3 in vdd vss slope_finger_input
Xfinger4 in vdd vss slope_finger_input
Xfinger5 in vdd vss slope_finger_input
Xfinger6 in vdd vss slope_finger_input
Xfinger7 in vdd vss slope_finger_input
XMp reset in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ reset pfet
Creset reset vss 8f $ slope output wire
XMjn join in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line-joining logic
XMjp join_p in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ line-joining logic
.ends slope_input

* Power each block from its own source
Vbench vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Vtap vdd_tap 0 {vdd}
Vchain vdd_chain 0 {vdd}
Vss vss 0 0

* Drive the reference at 100 MHz
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_4

* Set the range and selects from the control block
Vwide wide 0 0
Vwide_n wide_n 0 0
Vsa0 sel_a0 0 0
Vsan0 sel_a_n0 0 0
Vsa1 sel_a1 0 0
Vsan1 sel_a_n1 0 0
Vsa2 sel_a2 0 0
Vsan2 sel_a_n2 0 0
Vsa3 sel_a3 0 0
Vsan3 sel_a_n3 0 0
Vsa4 sel_a4 0 0
Vsan4 sel_a_n4 0 0
Vsa5 sel_a5 0 0
Vsan5 sel_a_n5 0 0
Vsa6 sel_a6 0 0
Vsan6 sel_a_n6 0 0
Vsa7 sel_a7 0 0
Vsan7 sel_a_n7 0 0
Vsa8 sel_a8 0 0
Vsan8 sel_a_n8 0 0
Vsb0 sel_b0 0 0
Vsbn0 sel_b_n0 0 0
Vsb1 sel_b1 0 0
Vsbn1 sel_b_n1 0 0
Vsb2 sel_b2 0 0
Vsbn2 sel_b_n2 0 0
Vsb3 sel_b3 0 0
Vsbn3 sel_b_n3 0 0
Vsb4 sel_b4 0 0
Vsbn4 sel_b_n4 0 0
Vsb5 sel_b5 0 0
Vsbn5 sel_b_n5 0 0
Vsb6 sel_b6 0 0
Vsbn6 sel_b_n6 0 0
Vsb7 sel_b7 0 0
Vsbn7 sel_b_n7 0 0

* Build the coarse path
Xline ref e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd_line vss line
Xtapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd_tap vss tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 a b vdd_tap vss mux
Xchain_a a ina vdd_chain vss chain
Xchain_b b inb vdd_chain vss chain

* Load each chain with a slope control input
Xload_a ina vdd vss slope_input
Xload_b inb vdd vss slope_input

.option reltol=1e-4 trtol=1

.control
set step = 50p
op
let vhi = v(vdd)
let vmid = vhi / 2
let vlow10 = vhi / 10
let vhigh90 = vhi * 0.9
set hi = "$&vhi"
set mid = "$&vmid"
set low10 = "$&vlow10"
set high90 = "$&vhigh90"
save ref ina inb e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vline#branch vtap#branch vchain#branch

* Clear the selects
foreach m 0 1 2 3 4 5 6 7 8
  alter vsa$m 0
  alter vsan$m $hi
end
foreach n 0 1 2 3 4 5 6 7
  alter vsb$n 0
  alter vsbn$n $hi
end

set fine = ( )
set wide = ( )
set edges = ( )
set line_ma = ( )
set tap_ma = ( )
set chain_ma = ( )

* Run every select pair in both ranges
foreach wide_range 0 1
  if $wide_range eq 0
    alter vwide 0
    alter vwide_n $hi
  else
    alter vwide $hi
    alter vwide_n 0
  end
  foreach m 0 1 2 3 4 5 6 7 8
    alter vsa$m $hi
    alter vsan$m 0
    if $m < 8
      alter vsb$m $hi
      alter vsbn$m 0
    end
    echo "coarse_path: wide $wide_range, select pair $m"
    tran $step 12n

    meas tran tin when v(ref)=$mid rise=1
    meas tran ta when v(ina)=$mid rise=1
    meas tran edge trig v(ina) val=$low10 rise=1 targ v(ina) val=$high90 rise=1
    meas tran iline avg i(vline) from=1n to=11n
    meas tran itap avg i(vtap) from=1n to=11n
    meas tran ichain avg i(vchain) from=1n to=11n
    let da = (ta - tin) * 1e12
    if $m < 8
      meas tran tb when v(inb)=$mid rise=1
      let db = (tb - tin) * 1e12
    end
    let edge_ps = edge * 1e12
    set edges = ( $edges "$&edge_ps" )
    if $wide_range eq 0
      set fine = ( $fine "$&da" )
      if $m < 8
        set fine = ( $fine "$&db" )
      end
      let p = -iline * 1e3
      set line_ma = ( $line_ma "$&p" )
      let p = -itap * 1e3
      set tap_ma = ( $tap_ma "$&p" )
      let p = -ichain * 1e3
      set chain_ma = ( $chain_ma "$&p" )
    else
      set wide = ( $wide "$&da" )
      if $m < 8
        set wide = ( $wide "$&db" )
      end
    end

    * Take the line steps from the first run
    if $wide_range eq 0
      if $m eq 0
        set taps = ( )
        foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
          meas tran tk when v(e$k)=$mid rise=1
          let dk = (tk - tin) * 1e12
          set taps = ( $taps "$&dk" )
        end
      end
    end

    * Keep sel_b7 on through the last run, as the decoder does for t16
    alter vsa$m 0
    alter vsan$m $hi
    if $m < 7
      alter vsb$m 0
      alter vsbn$m $hi
    end
  end
  alter vsb7 0
  alter vsbn7 $hi
end

* Report the line
setplot new
compose line values $taps
let steps = line[1,32] - line[0,31]
let step_mean = mean(steps)
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let lsb = step_mean / 16
let first_step_lsb = (steps[0] - step_mean) / lsb
let last_step_lsb = (steps[31] - step_mean) / lsb
echo "line_step_mean_ps = $&step_mean"
echo "line_step_min_ps = $&step_min"
echo "line_step_max_ps = $&step_max"
echo "line_first_step_lsb = $&first_step_lsb"
echo "line_last_step_lsb = $&last_step_lsb"
let e0_ps = line[0]
echo "line_e0_ps = $&e0_ps"
print steps

* Report the taps
compose fine_delay values $fine
compose wide_delay values $wide
let fine_steps = fine_delay[1,16] - fine_delay[0,15]
let wide_steps = wide_delay[1,16] - wide_delay[0,15]
let fine_lsb = mean(fine_steps) / 16
print fine_delay wide_delay
print fine_steps wide_steps
let x = fine_delay[0]
echo "fine_t0_ps = $&x"
let x = fine_delay[16]
echo "fine_t16_ps = $&x"
let x = wide_delay[16]
echo "wide_t16_ps = $&x"
let x = mean(fine_steps)
echo "fine_tap_step_mean_ps = $&x"
let x = vecmin(fine_steps)
echo "fine_tap_step_min_ps = $&x"
let x = vecmax(fine_steps)
echo "fine_tap_step_max_ps = $&x"
let x = mean(wide_steps)
echo "wide_tap_step_mean_ps = $&x"
let x = vecmin(wide_steps)
echo "wide_tap_step_min_ps = $&x"
let x = vecmax(wide_steps)
echo "wide_tap_step_max_ps = $&x"
let parity = vector(16) - 2 * floor(vector(16) / 2)
let route_offset = mean(fine_steps * (1 - 2 * parity))
echo "fine_route_offset_ps = $&route_offset"
let tap_to_chain = fine_delay - line[0,16]
let x = mean(tap_to_chain)
echo "tap_to_chain_ps = $&x"
let x = vecmax(tap_to_chain) - vecmin(tap_to_chain)
echo "tap_to_chain_spread_ps = $&x"
let ratio = (wide_delay[16] - wide_delay[0]) / (fine_delay[16] - fine_delay[0])
echo "span_ratio = $&ratio"

* Report edge and power
compose edge values $edges
let x = vecmax(edge)
echo "chain_edge_max_ps = $&x"
compose line_current values $line_ma
compose tap_current values $tap_ma
compose chain_current values $chain_ma
let x = mean(line_current) * $hi
echo "line_power_mw = $&x"
let x = mean(tap_current) * $hi
echo "tap_power_mw = $&x"
let x = mean(chain_current) * $hi
echo "chain_power_mw = $&x"
.endc

.end
