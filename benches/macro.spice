* Sumskew netlist for the benches
.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/slope.spice
.include $ROOT/circuit/mirror.spice
.include $ROOT/circuit/picell.spice
.include $ROOT/circuit/interp.spice
.include $ROOT/circuit/core.spice
.include $ROOT/circuit/refbuf.spice
.include $ROOT/circuit/decap.spice
.include $ROOT/circuit/sumskew.spice
.include $ROOT/build/logic/decoder.spice
.include $ROOT/build/logic/decoder_stage.spice
