* Sumskew delay by stage at ss_cold

.include $ROOT/circuit/psinv.spice
.include $ROOT/circuit/line.spice
.include $ROOT/circuit/tapsel.spice
.include $ROOT/circuit/mux.spice
.include $ROOT/circuit/chain.spice
.include $ROOT/circuit/refbuf.spice
.include $ROOT/circuit/decap.spice
.include $ROOT/circuit/sumskew.spice
.include $ROOT/build/logic/decoder.spice
* Write the extraction with `signoff extract signoff/sumskew_core.toml sumskew_core`
.include $ROOT/build/extracted/sumskew_core.spice
.include $ROOT/benches/harness.spice

* Code 0 fine, then code 255 wide
* Reset, three warm-up periods and the code-0 period at 42 ns. The code and range change
* ahead of the falling edge at 47 ns, so code 255 wide holds from the edge at 52 ns.
.param change=43.5n
Vcode0 code0_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode0_driver code0_source 0 0 vdrv vdrv code0 sky130_fd_sc_hd__buf_2
Vcode1 code1_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode1_driver code1_source 0 0 vdrv vdrv code1 sky130_fd_sc_hd__buf_2
Vcode2 code2_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode2_driver code2_source 0 0 vdrv vdrv code2 sky130_fd_sc_hd__buf_2
Vcode3 code3_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode3_driver code3_source 0 0 vdrv vdrv code3 sky130_fd_sc_hd__buf_2
Vcode4 code4_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode4_driver code4_source 0 0 vdrv vdrv code4 sky130_fd_sc_hd__buf_2
Vcode5 code5_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode5_driver code5_source 0 0 vdrv vdrv code5 sky130_fd_sc_hd__buf_2
Vcode6 code6_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode6_driver code6_source 0 0 vdrv vdrv code6 sky130_fd_sc_hd__buf_2
Vcode7 code7_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xcode7_driver code7_source 0 0 vdrv vdrv code7 sky130_fd_sc_hd__buf_2
Vrange range_source 0 pwl(0 0 {change} 0 {change+100p} {vdd})
Xrange_driver range_source 0 0 vdrv vdrv range sky130_fd_sc_hd__buf_2
Vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
Xreset_driver reset_source 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

Vsupply supply 0 {vdd}
Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd 0 sumskew

* Thresholds
* The slope outputs are timed where they reach the unloaded cell threshold at ss_cold,
* 0.74 V, and every other node at half the supply.
.param half={vdd/2} cell_threshold=0.74

.option klu reltol=1e-3 trtol=1
.save v(ref) v(xdut.xanalog.line_in) v(xdut.xanalog.e0) v(xdut.xanalog.e30) v(xdut.xanalog.e32) v(xdut.xanalog.xtapsel.xtap0.buffered) v(xdut.xanalog.xtapsel.xtap30.buffered) v(xdut.xanalog.xtapsel.xtap32.buffered) v(xdut.xanalog.t0) v(xdut.xanalog.t15) v(xdut.xanalog.t16) v(xdut.xanalog.xmux.xslice0.isolated) v(xdut.xanalog.xmux.xslice15.isolated) v(xdut.xanalog.xmux.xslice16.isolated) v(xdut.xanalog.xmux.bus_a) v(xdut.xanalog.xmux.bus_b) v(xdut.xanalog.a) v(xdut.xanalog.b) v(xdut.xanalog.ina) v(xdut.xanalog.inb) v(xdut.xanalog.xcore.sa) v(xdut.xanalog.xcore.sb) v(xdut.xanalog.xcore.xinterp_sum) v(out)
.tran 50p 90n

* Code 0 fine, early route a from e0
.meas tran zero_ref when v(ref)=half rise=1 td=41n
.meas tran zero_line_in when v(xdut.xanalog.line_in)=half rise=1 td=41n
.meas tran zero_e0 when v(xdut.xanalog.e0)=half rise=1 td=41n
.meas tran zero_tap0 when v(xdut.xanalog.xtapsel.xtap0.buffered)=half fall=1 td=41n
.meas tran zero_t0 when v(xdut.xanalog.t0)=half fall=1 td=41n
.meas tran zero_iso0 when v(xdut.xanalog.xmux.xslice0.isolated)=half rise=1 td=41n
.meas tran zero_bus_a when v(xdut.xanalog.xmux.bus_a)=half rise=1 td=41n
.meas tran zero_a when v(xdut.xanalog.a)=half fall=1 td=41n
.meas tran zero_ina when v(xdut.xanalog.ina)=half rise=1 td=41n
.meas tran zero_sa when v(xdut.xanalog.xcore.sa)=cell_threshold fall=1 td=41n
.meas tran zero_sum when v(xdut.xanalog.xcore.xinterp_sum)=half rise=1 td=41n
.meas tran zero_out when v(out)=half rise=1 td=41n

* Code 255 wide, late route a from e32 and early route b from e30, settled at 82 ns
.meas tran full_ref when v(ref)=half rise=1 td=81n
.meas tran full_line_in when v(xdut.xanalog.line_in)=half rise=1 td=81n
.meas tran full_e0 when v(xdut.xanalog.e0)=half rise=1 td=81n
.meas tran full_e30 when v(xdut.xanalog.e30)=half rise=1 td=81n
.meas tran full_e32 when v(xdut.xanalog.e32)=half rise=1 td=81n
.meas tran full_tap30 when v(xdut.xanalog.xtapsel.xtap30.buffered)=half fall=1 td=81n
.meas tran full_tap32 when v(xdut.xanalog.xtapsel.xtap32.buffered)=half fall=1 td=81n
.meas tran full_t15 when v(xdut.xanalog.t15)=half fall=1 td=81n
.meas tran full_t16 when v(xdut.xanalog.t16)=half fall=1 td=81n
.meas tran full_iso15 when v(xdut.xanalog.xmux.xslice15.isolated)=half rise=1 td=81n
.meas tran full_iso16 when v(xdut.xanalog.xmux.xslice16.isolated)=half rise=1 td=81n
.meas tran full_bus_b when v(xdut.xanalog.xmux.bus_b)=half rise=1 td=81n
.meas tran full_bus_a when v(xdut.xanalog.xmux.bus_a)=half rise=1 td=81n
.meas tran full_b when v(xdut.xanalog.b)=half fall=1 td=81n
.meas tran full_a when v(xdut.xanalog.a)=half fall=1 td=81n
.meas tran full_inb when v(xdut.xanalog.inb)=half rise=1 td=81n
.meas tran full_ina when v(xdut.xanalog.ina)=half rise=1 td=81n
.meas tran full_sb when v(xdut.xanalog.xcore.sb)=cell_threshold fall=1 td=81n
.meas tran full_sa when v(xdut.xanalog.xcore.sa)=cell_threshold fall=1 td=81n
.meas tran full_sum when v(xdut.xanalog.xcore.xinterp_sum)=half rise=1 td=81n
.meas tran full_out when v(out)=half rise=1 td=81n

* Code 255 wide in the periods before, to show it has settled
.meas tran full_ref_51 when v(ref)=half rise=1 td=51n
.meas tran full_out_51 when v(out)=half rise=1 td=51n
.meas tran full_delay_51_ps param='(full_out_51-full_ref_51)*1e12'
.meas tran full_ref_61 when v(ref)=half rise=1 td=61n
.meas tran full_out_61 when v(out)=half rise=1 td=61n
.meas tran full_delay_61_ps param='(full_out_61-full_ref_61)*1e12'
.meas tran full_ref_71 when v(ref)=half rise=1 td=71n
.meas tran full_out_71 when v(out)=half rise=1 td=71n
.meas tran full_delay_71_ps param='(full_out_71-full_ref_71)*1e12'

* Stage delays, code 0 fine
.meas tran zero_refbuf_ps param='(zero_line_in-zero_ref)*1e12'
.meas tran zero_lead_in_ps param='(zero_e0-zero_line_in)*1e12'
.meas tran zero_tap_cell_ps param='(zero_tap0-zero_e0)*1e12'
.meas tran zero_tap_select_ps param='(zero_t0-zero_tap0)*1e12'
.meas tran zero_mux_ps param='(zero_bus_a-zero_t0)*1e12'
.meas tran zero_restoring_ps param='(zero_a-zero_bus_a)*1e12'
.meas tran zero_chain_ps param='(zero_ina-zero_a)*1e12'
.meas tran zero_slope_ps param='(zero_sa-zero_ina)*1e12'
.meas tran zero_cells_ps param='(zero_sum-zero_sa)*1e12'
.meas tran zero_output_ps param='(zero_out-zero_sum)*1e12'
.meas tran zero_total_ps param='(zero_out-zero_ref)*1e12'

* Stage delays, code 255 wide
.meas tran full_refbuf_ps param='(full_line_in-full_ref)*1e12'
.meas tran full_lead_in_ps param='(full_e0-full_line_in)*1e12'
.meas tran full_line_a_ps param='(full_e32-full_e0)*1e12'
.meas tran full_line_b_ps param='(full_e30-full_e0)*1e12'
.meas tran full_tap_cell_a_ps param='(full_tap32-full_e32)*1e12'
.meas tran full_tap_select_a_ps param='(full_t16-full_tap32)*1e12'
.meas tran full_mux_a_ps param='(full_bus_a-full_t16)*1e12'
.meas tran full_restoring_a_ps param='(full_a-full_bus_a)*1e12'
.meas tran full_chain_a_ps param='(full_ina-full_a)*1e12'
.meas tran full_slope_a_ps param='(full_sa-full_ina)*1e12'
.meas tran full_tap_cell_b_ps param='(full_tap30-full_e30)*1e12'
.meas tran full_tap_select_b_ps param='(full_t15-full_tap30)*1e12'
.meas tran full_mux_b_ps param='(full_bus_b-full_t15)*1e12'
.meas tran full_restoring_b_ps param='(full_b-full_bus_b)*1e12'
.meas tran full_chain_b_ps param='(full_inb-full_b)*1e12'
.meas tran full_slope_b_ps param='(full_sb-full_inb)*1e12'
.meas tran full_cells_ps param='(full_sum-full_sa)*1e12'
.meas tran full_output_ps param='(full_out-full_sum)*1e12'
.meas tran full_total_ps param='(full_out-full_ref)*1e12'

.end
