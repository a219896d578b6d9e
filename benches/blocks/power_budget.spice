* Sumskew power bench with a meter per block

Vsupply supply 0 {vdd}

* Meter each block
* The decoupling stays on vdd itself. Over whole periods it carries no net charge, so the
* meters add up to the supply current.
Vrefbuf vdd vdd_refbuf 0
Vlead_in vdd vdd_lead_in 0
Velements vdd vdd_elements 0
Vlead_out vdd vdd_lead_out 0
Vline_dummy vdd vdd_line_dummy 0
Vtap_dummy vdd vdd_tap_dummy 0
Vtaps vdd vdd_taps 0
Vmux vdd vdd_mux 0
Vchain_a vdd vdd_chain_a 0
Vchain_b vdd vdd_chain_b 0
Vcore vdd vdd_core 0
Vdecoder vdd vdd_decoder 0

* Drive the range pin
* The stimulus file holds range low, so its own driver is left without a load.
Vrange_level range_level 0 {wide_range*vdd}
Xrange_driver_pin range_level 0 0 vdrv vdrv range_pin sky130_fd_sc_hd__buf_2

Xdut ref code0 code1 code2 code3 code4 code5 code6 code7 range_pin rst_n ibias out vdd_refbuf vdd_lead_in vdd_elements vdd_lead_out vdd_line_dummy vdd_tap_dummy vdd_taps vdd_mux vdd_chain_a vdd_chain_b vdd_core vdd_decoder vdd 0 budget_macro

* Average over the sixteen swept periods
.meas tran supply_current avg i(Vsupply) from=42n to=202n
.meas tran power_mw param='-supply_current*vdd*1e3'
.meas tran refbuf_current avg i(Vrefbuf) from=42n to=202n
.meas tran refbuf_mw param='refbuf_current*vdd*1e3'
.meas tran lead_in_current avg i(Vlead_in) from=42n to=202n
.meas tran lead_in_mw param='lead_in_current*vdd*1e3'
.meas tran elements_current avg i(Velements) from=42n to=202n
.meas tran elements_mw param='elements_current*vdd*1e3'
.meas tran lead_out_current avg i(Vlead_out) from=42n to=202n
.meas tran lead_out_mw param='lead_out_current*vdd*1e3'
.meas tran line_dummy_current avg i(Vline_dummy) from=42n to=202n
.meas tran line_dummy_mw param='line_dummy_current*vdd*1e3'
.meas tran tap_dummy_current avg i(Vtap_dummy) from=42n to=202n
.meas tran tap_dummy_mw param='tap_dummy_current*vdd*1e3'
.meas tran taps_current avg i(Vtaps) from=42n to=202n
.meas tran taps_mw param='taps_current*vdd*1e3'
.meas tran mux_current avg i(Vmux) from=42n to=202n
.meas tran mux_mw param='mux_current*vdd*1e3'
.meas tran chain_a_current avg i(Vchain_a) from=42n to=202n
.meas tran chain_a_mw param='chain_a_current*vdd*1e3'
.meas tran chain_b_current avg i(Vchain_b) from=42n to=202n
.meas tran chain_b_mw param='chain_b_current*vdd*1e3'
.meas tran core_current avg i(Vcore) from=42n to=202n
.meas tran core_mw param='core_current*vdd*1e3'
.meas tran decoder_current avg i(Vdecoder) from=42n to=202n
.meas tran decoder_mw param='decoder_current*vdd*1e3'
.meas tran blocks_mw param='(refbuf_current+lead_in_current+elements_current+lead_out_current+line_dummy_current+tap_dummy_current+taps_current+mux_current+chain_a_current+chain_b_current+core_current+decoder_current)*vdd*1e3'
