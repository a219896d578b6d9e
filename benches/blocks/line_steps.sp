* Delay line steps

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

* Select t0 and t1 in the fine range
Vwide wide 0 0
Vwide_n wide_n 0 {vdd}
Vsa0 sel_a0 0 {vdd}
Vsan0 sel_a_n0 0 0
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
Vsb0 sel_b0 0 {vdd}
Vsbn0 sel_b_n0 0 0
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

* Load the line with the coarse path
Xline ref e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd vss line
Xtapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 a b vdd vss mux
Xchain_a a ina vdd vss chain
Xchain_b b inb vdd vss chain
Cload_a ina vss 15f
Cload_b inb vss 15f

.option reltol=1e-4 trtol=1

.control
op
let vmid = v(vdd) / 2
set mid = "$&vmid"
save ref e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32

* Run at the bench step and at half of it
foreach step 50p 25p
  echo "line_steps: rising edge at tran $step"
  tran $step 6n
  meas tran tin when v(ref)=$mid rise=1
  set taps = ( )
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    meas tran tk when v(e$k)=$mid rise=1
    let dk = (tk - tin) * 1e12
    set taps = ( $taps "$&dk" )
  end
  compose line values $taps
  let steps = line[1,32] - line[0,31]
  let step_mean = mean(steps)
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let first_step_lsb = (steps[0] - step_mean) / (step_mean / 16)
  let last_step_lsb = (steps[31] - step_mean) / (step_mean / 16)
  let e0_delay = line[0]
  echo "step_mean_ps = $&step_mean at $step"
  echo "step_min_ps = $&step_min at $step"
  echo "step_max_ps = $&step_max at $step"
  echo "first_step_lsb = $&first_step_lsb at $step"
  echo "last_step_lsb = $&last_step_lsb at $step"
  echo "e0_delay_ps = $&e0_delay at $step"
  print steps
end
.endc

.end
