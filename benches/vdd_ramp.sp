* Tavio power-on reset on a 1 ms VDD ramp

.include $ROOT/benches/supply_block.spice
rreset en rst_enable 1

* VDD ramps with PD low, the sequencer outputs held low on VDDI
vdd vdd_source 0 pwl(0 0 1m {vdd})
vpd pd_source 0 0
xbdiv 0 0 0 vddi vddi div_en sky130_fd_sc_hd__buf_2
xbrdy 0 0 0 vddi vddi ready_i sky130_fd_sc_hd__buf_2

.tran 10n 1.1m 0 0.2u
.include $ROOT/benches/vdd_ramp_record.spice
.end
