* Tap path offset bench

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

* Power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive the reference at 100 MHz
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_4

* Set the fine range and clear the selects
Vwide wide 0 0
Vwide_n wide_n 0 {vdd}
Vsa0 sel_a0 0 0
Vsan0 sel_a_n0 0 {vdd}
Vsa1 sel_a1 0 0
Vsan1 sel_a_n1 0 {vdd}
Vsa2 sel_a2 0 0
Vsan2 sel_a_n2 0 {vdd}
Vsa3 sel_a3 0 0
Vsan3 sel_a_n3 0 {vdd}
Vsa4 sel_a4 0 0
Vsan4 sel_a_n4 0 {vdd}
Vsa5 sel_a5 0 0
Vsan5 sel_a_n5 0 {vdd}
Vsa6 sel_a6 0 0
Vsan6 sel_a_n6 0 {vdd}
Vsa7 sel_a7 0 0
Vsan7 sel_a_n7 0 {vdd}
Vsa8 sel_a8 0 0
Vsan8 sel_a_n8 0 {vdd}
Vsb0 sel_b0 0 0
Vsbn0 sel_b_n0 0 {vdd}
Vsb1 sel_b1 0 0
Vsbn1 sel_b_n1 0 {vdd}
Vsb2 sel_b2 0 0
Vsbn2 sel_b_n2 0 {vdd}
Vsb3 sel_b3 0 0
Vsbn3 sel_b_n3 0 {vdd}
Vsb4 sel_b4 0 0
Vsbn4 sel_b_n4 0 {vdd}
Vsb5 sel_b5 0 0
Vsbn5 sel_b_n5 0 {vdd}
Vsb6 sel_b6 0 0
Vsbn6 sel_b_n6 0 {vdd}
Vsb7 sel_b7 0 0
Vsbn7 sel_b_n7 0 {vdd}

* Build the tap path
Xline ref e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd vss line
Xtapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 a b vdd vss mux
Xchain_a a ina vdd vss chain
Xchain_b b inb vdd vss chain
Xload_a ina vdd vss slope_input
Xload_b inb vdd vss slope_input

.option klu reltol=1e-4 trtol=1

.control
op
let vmid = v(vdd) / 2
let vlow = v(vdd) / 10
let vhigh = v(vdd) * 0.9
let vhi = v(vdd)
set hi = "$&vhi"
set mid = "$&vmid"
set low10 = "$&vlow"
set high90 = "$&vhigh"
save ref ina inb a b xmux.bus_a xmux.bus_b xchain_a.x1 xchain_a.x2 xchain_b.x1 xchain_b.x2
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save e{$k} xtapsel.xtap{$k}.buffered t{$k} xmux.xslice{$k}.isolated
end

* Check the fit on taps with a known offset and bumps
* The offset is the odd-tap mean less the even-tap mean, exact for a line plus an
* odd-tap offset because tap parity and tap number are uncorrelated over taps 0 to 16.
let k = vector(17)
let parity = k - 2 * floor(k / 2)
let errors = 0
foreach sign 1 -1
  let bump = 0 * k
  let bump[3] = 2 * $sign
  let bump[10] = -4 * $sign
  let d = 5 + 40 * k - 3 * $sign * parity + bump
  let offset = mean(d * parity) * 17 / 8 - mean(d * (1 - parity)) * 17 / 9
  let lsb = (d[16] - d[0]) / 256
  let inl = vecmax(abs(d - d[0] - k * (d[16] - d[0]) / 16)) / lsb
  let errors = errors + (abs(offset - (-3 * $sign + 2 * $sign / 8 + 4 * $sign / 9)) gt 1e-9)
  let errors = errors + (abs(inl - 4 / 2.5) gt 1e-6)
end
if errors > 0
  echo "error: tap_offset: the fit check failed"
  quit 1
end

set line = ( )
set buffer = ( )
set select = ( )
set isolate = ( )
set pass = ( )
set restore = ( )
set chain1 = ( )
set chain2 = ( )
set chain3 = ( )
set bus_edges = ( )
set out_edges = ( )
set evens = ( 0 2 4 6 8 10 12 14 16 )
set odds = ( 1 3 5 7 9 11 13 15 )
set failures = 0

* Run each even tap on a beside the next odd tap on b
foreach m 1 2 3 4 5 6 7 8 9
  let slot_number = $m - 1
  set slot = "$&slot_number"
  alter vsa$slot $hi
  alter vsan$slot 0
  set routes = ( a )
  set taps = ( $evens[$m] )
  if $m < 9
    alter vsb$slot $hi
    alter vsbn$slot 0
    set routes = ( a b )
    set taps = ( $evens[$m] $odds[$m] )
  end
  echo "tap_offset: taps $taps on routes $routes"
  tran 20p 4.5n

  let tin = -1
  meas tran tin when v(ref)=$mid rise=1
  set n = 1
  foreach route $routes
    set k = $taps[$n]
    let c_e = -1
    let c_buffered = -1
    let c_tap = -1
    let c_isolated = -1
    let c_bus = -1
    let c_restored = -1
    let c_x1 = -1
    let c_x2 = -1
    let c_out = -1
    meas tran c_e when v(e{$k})=$mid cross=1
    meas tran c_buffered when v(xtapsel.xtap{$k}.buffered)=$mid cross=1
    meas tran c_tap when v(t{$k})=$mid cross=1
    meas tran c_isolated when v(xmux.xslice{$k}.isolated)=$mid cross=1
    meas tran c_bus when v(xmux.bus_{$route})=$mid cross=1
    meas tran c_restored when v({$route})=$mid cross=1
    meas tran c_x1 when v(xchain_{$route}.x1)=$mid cross=1
    meas tran c_x2 when v(xchain_{$route}.x2)=$mid cross=1
    meas tran c_out when v(in{$route})=$mid cross=1
    let bad = (tin < 0) + (c_e < tin) + (c_buffered < c_e) + (c_tap < c_buffered) + (c_isolated < c_tap) + (c_bus < c_isolated) + (c_restored < c_bus) + (c_x1 < c_restored) + (c_x2 < c_x1) + (c_out < c_x2)
    if bad > 0
      echo "error: tap_offset: tap $k on $route has a missing or out-of-order crossing"
      set failures = 1
    end
    let x = (c_e - tin) * 1e12
    set line = ( $line "$&x" )
    let x = (c_buffered - c_e) * 1e12
    set buffer = ( $buffer "$&x" )
    let x = (c_tap - c_buffered) * 1e12
    set select = ( $select "$&x" )
    let x = (c_isolated - c_tap) * 1e12
    set isolate = ( $isolate "$&x" )
    let x = (c_bus - c_isolated) * 1e12
    set pass = ( $pass "$&x" )
    let x = (c_restored - c_bus) * 1e12
    set restore = ( $restore "$&x" )
    let x = (c_x1 - c_restored) * 1e12
    set chain1 = ( $chain1 "$&x" )
    let x = (c_x2 - c_x1) * 1e12
    set chain2 = ( $chain2 "$&x" )
    let x = (c_out - c_x2) * 1e12
    set chain3 = ( $chain3 "$&x" )

    let bus_edge = -1
    let out_edge = -1
    meas tran bus_edge trig v(xmux.bus_{$route}) val=$low10 rise=1 targ v(xmux.bus_{$route}) val=$high90 rise=1
    meas tran out_edge trig v(in{$route}) val=$low10 rise=1 targ v(in{$route}) val=$high90 rise=1
    let x = bus_edge * 1e12
    set bus_edges = ( $bus_edges "$&x" )
    let x = out_edge * 1e12
    set out_edges = ( $out_edges "$&x" )
    set n = 2
  end

  alter vsa$slot 0
  alter vsan$slot $hi
  if $m < 9
    alter vsb$slot 0
    alter vsbn$slot $hi
  end
end
if $failures > 0
  quit 1
end

* Collect the stage delays
setplot new
let k = vector(17)
let parity = k - 2 * floor(k / 2)
compose line values $line
compose buffer values $buffer
compose select values $select
compose isolate values $isolate
compose pass values $pass
compose restore values $restore
compose chain1 values $chain1
compose chain2 values $chain2
compose chain3 values $chain3
compose bus_edge values $bus_edges
compose out_edge values $out_edges
let mux = isolate + pass + restore
let chain = chain1 + chain2 + chain3
let path = buffer + select + mux + chain
let total = line + path

* Split offset and scatter by stage
foreach stage line buffer select isolate pass restore chain1 chain2 chain3 mux chain path total
  let d = $stage
  let even_mean = mean(d * (1 - parity)) * 17 / 9
  let odd_mean = mean(d * parity) * 17 / 8
  let offset = odd_mean - even_mean
  let slope = mean((k - 8) * d) / mean((k - 8) * (k - 8))
  let residual = d - mean(d) - slope * (k - 8) - offset * (parity - 8 / 17)
  let rms = sqrt(mean(residual * residual))
  let worst = vecmax(abs(residual))
  echo "delay_{$stage}_a_ps = $&even_mean"
  echo "delay_{$stage}_b_ps = $&odd_mean"
  echo "offset_{$stage}_ps = $&offset"
  echo "scatter_{$stage}_ps = $&rms"
  echo "scatter_{$stage}_max_ps = $&worst"
end

* Report the endpoint INL and the edges
let lsb = (total[16] - total[0]) / 256
let inl = (total - total[0] - k * (total[16] - total[0]) / 16) / lsb
let inl_worst = vecmax(abs(inl))
echo "lsb_ps = $&lsb"
echo "inl_lsb = $&inl_worst"
let x = vecmax(bus_edge)
echo "bus_edge_max_ps = $&x"
let x = vecmax(out_edge)
echo "out_edge_max_ps = $&x"
print total path inl
.endc

.end
