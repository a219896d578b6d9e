* Sumskew code history

.include $ROOT/benches/macro.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/benches/history_stimulus.spice
.include $ROOT/benches/line_edges.spice

.option reltol=1e-3 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(out)
tran 10p 244n
wrdata history.txt v(ref) v(out)
.endc

.end
