* Slope control headroom bench

.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Mirror and one slope control, output held at the cells' threshold
* The input steps high at 2 ns, so the fingers run on their line after its kick.
Xmirror ibias iref icas vdd 0 mirror
Xslope in iref icas vdd out vdd 0 slope
Vin in 0 pulse(0 {vdd} 2n 50p 50p 5n 10n)
Vout out 0 {0.45*vdd}

.option reltol=1e-4
.control
save v(out) v(xslope.line) v(xslope.cascode) v(xslope.xfinger0.x) v(xslope.xfinger0.y) i(vout)
save @m.xslope.xfinger0.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xslope.xfinger0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let shift_ref = 0.02
let shift_cas = -0.03
foreach draw 0 1
  if $draw = 1
    * Shift the reference sources up and the cascode diodes down, past 3 sigma each
    * The kit already sets delvto on every device, so the shift is added to its value.
    let shifted = @m.xmirror.xunit0.xmb.msky130_fd_pr__nfet_01v8[delvto] + shift_ref
    alter @m.xmirror.xunit0.xmb.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
    let shifted = @m.xmirror.xunit1.xmb.msky130_fd_pr__nfet_01v8[delvto] + shift_ref
    alter @m.xmirror.xunit1.xmb.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
    let shifted = @m.xmirror.xmcd0.msky130_fd_pr__nfet_01v8[delvto] + shift_cas
    alter @m.xmirror.xmcd0.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
    let shifted = @m.xmirror.xmcd1.msky130_fd_pr__nfet_01v8[delvto] + shift_cas
    alter @m.xmirror.xmcd1.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
  end
  tran 10p 3n
  echo reference draw = $draw

  * Compare each stack device with its saturation voltage
  let source_margin = v(xslope.xfinger0.x) - v(xslope.xfinger0.y) - @m.xslope.xfinger0.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_margin = v(out) - v(xslope.xfinger0.x) - @m.xslope.xfinger0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let ramp = -i(vout)
  meas tran source_margin_mv find source_margin at=2.5n
  meas tran cascode_margin_mv find cascode_margin at=2.5n
  meas tran ramp_current_ua find ramp at=2.5n
  meas tran line_v find v(xslope.line) at=2.5n
  meas tran line_idle find v(xslope.line) at=1.9n
  meas tran cascode_v find v(xslope.cascode) at=2.5n
  let source_margin_mv = source_margin_mv*1e3
  let cascode_margin_mv = cascode_margin_mv*1e3
  let ramp_current_ua = ramp_current_ua*1e6
  print line_idle line_v cascode_v source_margin_mv cascode_margin_mv ramp_current_ua
end
.endc
.end
