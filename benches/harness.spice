* Sumskew bench harness

* Package between the supply source and the macro
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 0.5n

* Driver and load rail
Vdriver vdrv 0 {vdd}

* Reference at 100 MHz
.param period=10n duty=0.5 ref_start=2n
Vref ref_source 0 pulse(0 {vdd} {ref_start} 100p 100p {duty*period-100p} {period})
Xref_driver ref_source 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2

* Bias current with its source impedance
.param ibias_amps=20u
Ibias 0 ibias {ibias_amps}
Rbias ibias 0 1meg

* Output load
Xout_load out 0 0 vdrv vdrv out_load sky130_fd_sc_hd__buf_2
Cout out 0 20f
