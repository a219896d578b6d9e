* Sumskew power by block, extracted core, fine range

.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/refbuf.spice
.include $ROOT/circuit/decap.spice
.include $ROOT/build/logic/decoder.spice
* Write the extraction with `signoff extract signoff/sumskew_core.toml sumskew_core`
.include $ROOT/build/extracted/sumskew_core.spice
.include $ROOT/benches/blocks/budget_core_extracted.spice
.include $ROOT/benches/blocks/budget_macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/power_stimulus.spice
.include $ROOT/benches/blocks/power_budget.spice

.param wide_range=0

.option klu reltol=1e-3 trtol=1
.save i(vsupply) i(vrefbuf) i(vlead_in) i(velements) i(vlead_out) i(vline_dummy) i(vtap_dummy) i(vtaps) i(vmux) i(vchain_a) i(vchain_b) i(vcore) i(vdecoder)
.tran 50p 204n

.end
