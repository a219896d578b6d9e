* Slope control headroom bench

.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias 20u
Rbias ibias 0 1Meg

* Mirror and one slope control, input high, output held at the cells' threshold
Xmirror ibias iref icas iref_b icas_b vdd 0 mirror
Xslope in iref icas vdd out vdd 0 slope
Vin in 0 {vdd}
Vout out 0 {0.45*vdd}

.control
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
  op
  echo reference draw = $draw

  * Compare each stack device with its saturation voltage
  let source_margin_mv = (v(xslope.xfinger0.x) - v(xslope.xfinger0.y) - @m.xslope.xfinger0.xmb.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let cascode_margin_mv = (v(out) - v(xslope.xfinger0.x) - @m.xslope.xfinger0.xmc.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let ramp_current_ua = -i(vout)*1e6
  let line_v = v(iref)
  let cascode_v = v(icas)
  print line_v cascode_v source_margin_mv cascode_margin_mv ramp_current_ua
end
.endc
.end
