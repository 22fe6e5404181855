* Tavio always-on flip-flops on a 1 us VDD ramp without their reset

.include $ROOT/benches/supply_block.spice

* Tie the reset input to VDD to show the state that the reset must clear
rreset vdd_pin rst_enable 1

* VDD ramps with PD low, the sequencer outputs held low on VDDI
vdd vdd_source 0 pwl(0 0 1u {vdd})
vpd pd_source 0 0
xbdiv 0 0 0 vddi vddi div_en sky130_fd_sc_hd__buf_2
xbrdy 0 0 0 vddi vddi ready_i sky130_fd_sc_hd__buf_2

.tran 1n 60u 0 20n
.include $ROOT/benches/vdd_ramp_record.spice

.control
meas tran rst_unreset find v(rst_n) at=1.5u
echo "rst_at_1u5_v = $&rst_unreset"
.endc
.end
