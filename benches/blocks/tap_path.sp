* Tap path delays

.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice

* Power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive the reference at 100 MHz
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__buf_4

* Hold the fine range with every select off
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

* Build the coarse path
Xline ref
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ vdd vss line
Xtapsel
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd vss tapsel
Xmux
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7
+ a b vdd vss mux
Xchain_a a ina vdd vss chain
Xchain_b b inb vdd vss chain

* Load each chain like the slope-control input
Cload_a ina vss 30f
Cload_b inb vss 30f

.option reltol=1e-4 trtol=1

.control
op
let vhi = v(vdd)
let vmid = vhi / 2
set hi = "$&vhi"
set mid = "$&vmid"
save ref e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 a b ina inb xmux.bus_a xmux.bus_b
save xtapsel.xtap0.b xmux.xslice0.u xtapsel.xtap1.b xmux.xslice1.u xtapsel.xtap2.b xmux.xslice2.u xtapsel.xtap3.b xmux.xslice3.u xtapsel.xtap4.b xmux.xslice4.u xtapsel.xtap5.b xmux.xslice5.u xtapsel.xtap6.b xmux.xslice6.u xtapsel.xtap7.b xmux.xslice7.u xtapsel.xtap8.b xmux.xslice8.u xtapsel.xtap9.b xmux.xslice9.u xtapsel.xtap10.b xmux.xslice10.u xtapsel.xtap11.b xmux.xslice11.u xtapsel.xtap12.b xmux.xslice12.u xtapsel.xtap13.b xmux.xslice13.u xtapsel.xtap14.b xmux.xslice14.u xtapsel.xtap15.b xmux.xslice15.u xtapsel.xtap16.b xmux.xslice16.u

set tap = ( )
set buffer = ( )
set preselect = ( )
set isolation = ( )
set gate = ( )
set restore = ( )
set drive = ( )

* Run each select pair on its own
foreach m 0 1 2 3 4 5 6 7 8
  alter vsa$m $hi
  alter vsan$m 0
  if $m < 8
    alter vsb$m $hi
    alter vsbn$m 0
  end
  echo "tap_path: select pair $m"
  tran 50p 4.5n
  if $m eq 0
    set taps = ( )
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      meas tran tk when v(e$k)=$mid rise=1
      set taps = ( $taps "$&tk" )
    end
  end

  * Time every stage of the even tap on a and the odd tap on b
  foreach side 0 1
    if $side eq 0
      set route = a
    else
      set route = b
    end
    let k = 2 * $m + $side
    set k = "$&k"
    if $k < 17
      meas tran te when v(e$k)=$mid rise=1
      meas tran tb when v(xtapsel.xtap{$k}.b)=$mid rise=1
      meas tran tpre when v(t$k)=$mid rise=1
      meas tran tu when v(xmux.xslice{$k}.u)=$mid fall=1
      meas tran tbus when v(xmux.bus_$route)=$mid fall=1
      meas tran tout when v($route)=$mid rise=1
      meas tran tin when v(in$route)=$mid rise=1
      let x = (tin - te) * 1e12
      set tap = ( $tap "$&x" )
      let x = (tb - te) * 1e12
      set buffer = ( $buffer "$&x" )
      let x = (tpre - tb) * 1e12
      set preselect = ( $preselect "$&x" )
      let x = (tu - tpre) * 1e12
      set isolation = ( $isolation "$&x" )
      let x = (tbus - tu) * 1e12
      set gate = ( $gate "$&x" )
      let x = (tout - tbus) * 1e12
      set restore = ( $restore "$&x" )
      let x = (tin - tout) * 1e12
      set drive = ( $drive "$&x" )
    end
  end

  alter vsa$m 0
  alter vsan$m $hi
  if $m < 8
    alter vsb$m 0
    alter vsbn$m $hi
  end
end

* Report the taps
* The runs give t0, t1, t2 ... in order, even taps on a and odd taps on b.
setplot new
compose line values $taps
compose run_tap values $tap
compose run_buffer values $buffer
compose run_preselect values $preselect
compose run_isolation values $isolation
compose run_gate values $gate
compose run_restore values $restore
compose run_drive values $drive
let step = (line[16] - line[0]) / 16 * 1e12
let lsb = step / 16
let odd = vector(17) - 2 * floor(vector(17) / 2)
let even = 1 - odd
let inl = (run_tap - run_tap[0] - vector(17) * (run_tap[16] - run_tap[0]) / 16) / lsb
print run_tap run_buffer run_preselect run_isolation run_gate run_restore run_drive inl
echo "line_step_ps = $&step"
let x = mean(run_tap)
echo "tap_path_mean_ps = $&x"
let x = vecmax(run_tap) - vecmin(run_tap)
echo "tap_path_spread_ps = $&x"
let x = vecmax(abs(inl))
echo "tap_path_inl_lsb = $&x"

* Split the even-to-odd offset and the spread on each route by stage
foreach stage tap buffer preselect isolation gate restore drive
  let x = mean(run_$stage * even) * 17 / 9 - mean(run_$stage * odd) * 17 / 8
  echo "{$stage}_even_odd_ps = $&x"
  let x = vecmax(run_$stage - 1e9 * odd) - vecmin(run_$stage + 1e9 * odd)
  echo "{$stage}_spread_a_ps = $&x"
  let x = vecmax(run_$stage - 1e9 * even) - vecmin(run_$stage + 1e9 * even)
  echo "{$stage}_spread_b_ps = $&x"
  let x = mean(run_$stage)
  echo "{$stage}_mean_ps = $&x"
end
.endc

.end
