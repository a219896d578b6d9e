* Core interpolated DNL

.param period=10n
* Coarse step of the corner, picked by its supply (1.62 V slow, 1.98 V fast)
.param step={vdd < 1.7 ? 65p : (vdd > 1.9 ? 30p : 40p)}
.param early_b=0
.param delay_a={early_b*step} delay_b={(1-early_b)*step}
.param enable_first={vdd*(1-early_b)} enable_last={vdd*early_b}

* Buffer chain stand-in, tapering up to four times minimum
.subckt chain_model in out vdd vss
XM1n m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM1p m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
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

* Timed edges one step apart
Vstep step_ps 0 {step*1e12}
Va edge_a 0 pulse({vdd} 0 {2n+delay_a} 100p 100p {period/2-100p} {period})
Vb edge_b 0 pulse({vdd} 0 {2n+delay_b} 100p 100p {period/2-100p} {period})
Xchain_a edge_a ina vdd vss chain_model
Xchain_b edge_b inb vdd vss chain_model

* Bias from a current source with 1 Mohm beside it
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Fine range
Vwide wide 0 0
Vwide_n wide_n 0 {vdd}

* Pair enables, code f in period f+4, pair j moving to the late route after period j+4
Vpa0 pair_a0 0 pwl(0 {enable_first} 58n {enable_first} 58.1n {enable_last})
Vpa1 pair_a1 0 pwl(0 {enable_first} 68n {enable_first} 68.1n {enable_last})
Vpa2 pair_a2 0 pwl(0 {enable_first} 78n {enable_first} 78.1n {enable_last})
Vpa3 pair_a3 0 pwl(0 {enable_first} 88n {enable_first} 88.1n {enable_last})
Vpa4 pair_a4 0 pwl(0 {enable_first} 98n {enable_first} 98.1n {enable_last})
Vpa5 pair_a5 0 pwl(0 {enable_first} 108n {enable_first} 108.1n {enable_last})
Vpa6 pair_a6 0 pwl(0 {enable_first} 118n {enable_first} 118.1n {enable_last})
Vpa7 pair_a7 0 pwl(0 {enable_first} 128n {enable_first} 128.1n {enable_last})
Vpa8 pair_a8 0 pwl(0 {enable_first} 138n {enable_first} 138.1n {enable_last})
Vpa9 pair_a9 0 pwl(0 {enable_first} 148n {enable_first} 148.1n {enable_last})
Vpa10 pair_a10 0 pwl(0 {enable_first} 158n {enable_first} 158.1n {enable_last})
Vpa11 pair_a11 0 pwl(0 {enable_first} 168n {enable_first} 168.1n {enable_last})
Vpa12 pair_a12 0 pwl(0 {enable_first} 178n {enable_first} 178.1n {enable_last})
Vpa13 pair_a13 0 pwl(0 {enable_first} 188n {enable_first} 188.1n {enable_last})
Vpa14 pair_a14 0 pwl(0 {enable_first} 198n {enable_first} 198.1n {enable_last})
Vpa15 pair_a15 0 pwl(0 {enable_first} 208n {enable_first} 208.1n {enable_last})
Vpn0 pair_a_n0 0 pwl(0 {enable_last} 58n {enable_last} 58.1n {enable_first})
Vpn1 pair_a_n1 0 pwl(0 {enable_last} 68n {enable_last} 68.1n {enable_first})
Vpn2 pair_a_n2 0 pwl(0 {enable_last} 78n {enable_last} 78.1n {enable_first})
Vpn3 pair_a_n3 0 pwl(0 {enable_last} 88n {enable_last} 88.1n {enable_first})
Vpn4 pair_a_n4 0 pwl(0 {enable_last} 98n {enable_last} 98.1n {enable_first})
Vpn5 pair_a_n5 0 pwl(0 {enable_last} 108n {enable_last} 108.1n {enable_first})
Vpn6 pair_a_n6 0 pwl(0 {enable_last} 118n {enable_last} 118.1n {enable_first})
Vpn7 pair_a_n7 0 pwl(0 {enable_last} 128n {enable_last} 128.1n {enable_first})
Vpn8 pair_a_n8 0 pwl(0 {enable_last} 138n {enable_last} 138.1n {enable_first})
Vpn9 pair_a_n9 0 pwl(0 {enable_last} 148n {enable_last} 148.1n {enable_first})
Vpn10 pair_a_n10 0 pwl(0 {enable_last} 158n {enable_last} 158.1n {enable_first})
Vpn11 pair_a_n11 0 pwl(0 {enable_last} 168n {enable_last} 168.1n {enable_first})
Vpn12 pair_a_n12 0 pwl(0 {enable_last} 178n {enable_last} 178.1n {enable_first})
Vpn13 pair_a_n13 0 pwl(0 {enable_last} 188n {enable_last} 188.1n {enable_first})
Vpn14 pair_a_n14 0 pwl(0 {enable_last} 198n {enable_last} 198.1n {enable_first})
Vpn15 pair_a_n15 0 pwl(0 {enable_last} 208n {enable_last} 208.1n {enable_first})

* Core and output load
Xcore ina inb ibias wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref out vdd_core vss sumskew_core
Xload out vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2
Cload out vss 20f

.option reltol=1e-4 trtol=1

.control
save vdd step_ps ref out xcore.sa xcore.sb vcore#branch

foreach early 0 1
  alterparam early_b=$early
  reset
  echo interpolation with input b early = $early
  * Cap the step at 10 ps, because at 50 ps solver noise alone moved the DNL by 0.1 LSB
  tran 50p 221n 0 10p
  let half = v(vdd)[0]/2
  let low = 0.1*v(vdd)[0]
  let high = 0.9*v(vdd)[0]
  let lower = 0.3*v(vdd)[0]
  let upper = 0.7*v(vdd)[0]
  let step = v(step_ps)[0]*1e-12

  * Measure the delay of every code
  let delays = vector(17)
  let f = 0
  while f < 17
    let start = 50.5n + f*10n
    meas tran delay trig v(ref) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
    let delays[f] = delay
    let f = f + 1
  end

  * Take the steps and DNL
  let lsb = (delays[16] - delays[0])/16
  let worst = 0
  let f = 0
  while f < 16
    let step_time = (delays[f+1] - delays[f])*1e12
    let dnl = (delays[f+1] - delays[f])/lsb - 1
    echo code $&f step_ps $&step_time dnl $&dnl
    if abs(dnl) > worst
      let worst = abs(dnl)
    end
    let f = f + 1
  end
  let lsb_ps = lsb*1e12
  print lsb_ps worst

  * Measure both ramps in the mid-code period
  let start = 130.5n
  meas tran fall_a trig v(xcore.sa) val=$&high fall=1 td=$&start targ v(xcore.sa) val=$&low fall=1 td=$&start
  meas tran fall_b trig v(xcore.sb) val=$&high fall=1 td=$&start targ v(xcore.sb) val=$&low fall=1 td=$&start
  meas tran middle_a trig v(xcore.sa) val=$&upper fall=1 td=$&start targ v(xcore.sa) val=$&lower fall=1 td=$&start
  let slope_ratio = (0.4/middle_a)/(0.8/fall_a)
  let rise_ratio = fall_a/step
  print slope_ratio rise_ratio

  * Keep the worst of each route
  if $early = 0
    set dnl_a = "$&worst"
  else
    set dnl_b = "$&worst"
  end
end

* Take the core supply power over the measured periods and while idle
meas tran core_current avg vcore#branch from=50.5n to=220.5n
meas tran idle_current avg vcore#branch from=44n to=45.5n
let power_uw = -core_current*v(vdd)[0]*1e6
let static_uw = -idle_current*v(vdd)[0]*1e6

let dnl_a_early = $dnl_a
let dnl_b_early = $dnl_b
let dnl_lsb = dnl_a_early
if dnl_b_early > dnl_lsb
  let dnl_lsb = dnl_b_early
end
print dnl_a_early dnl_b_early dnl_lsb power_uw static_uw
.endc
.end
