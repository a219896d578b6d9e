* Sumskew power by block, schematic core, fine range

.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/refbuf.spice
.include $ROOT/circuit/decap.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/build/logic/decoder.spice
.include $ROOT/benches/blocks/budget_core_schematic.spice
.include $ROOT/benches/blocks/budget_macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/power_stimulus.spice
.include $ROOT/benches/blocks/power_budget.spice

.param wide_range=0

.option klu reltol=1e-3 trtol=1
.save i(vsupply) i(vrefbuf) i(vlead_in) i(velements) i(vlead_out) i(vline_dummy) i(vtap_dummy) i(vtaps) i(vmux) i(vchain_a) i(vchain_b) i(vcore) i(vdecoder)
.save i(v.xdut.xanalog.xcore.vmirror) i(v.xdut.xanalog.xcore.vslope_a) i(v.xdut.xanalog.xcore.vslope_b) i(v.xdut.xanalog.xcore.vinterp) i(v.xdut.xanalog.xcore.vpark_a) i(v.xdut.xanalog.xcore.vpark_b)
.tran 50p 204n

* Split the core
.meas tran mirror_current avg i(v.xdut.xanalog.xcore.vmirror) from=42n to=202n
.meas tran mirror_mw param='mirror_current*vdd*1e3'
.meas tran slope_a_current avg i(v.xdut.xanalog.xcore.vslope_a) from=42n to=202n
.meas tran slope_a_mw param='slope_a_current*vdd*1e3'
.meas tran slope_b_current avg i(v.xdut.xanalog.xcore.vslope_b) from=42n to=202n
.meas tran slope_b_mw param='slope_b_current*vdd*1e3'
.meas tran interp_current avg i(v.xdut.xanalog.xcore.vinterp) from=42n to=202n
.meas tran interp_mw param='interp_current*vdd*1e3'

* Recharge of the finger source nodes
.meas tran park_a_current avg i(v.xdut.xanalog.xcore.vpark_a) from=42n to=202n
.meas tran park_a_mw param='park_a_current*vdd*1e3'
.meas tran park_b_current avg i(v.xdut.xanalog.xcore.vpark_b) from=42n to=202n
.meas tran park_b_mw param='park_b_current*vdd*1e3'

.end
