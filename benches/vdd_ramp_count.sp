* Tavio wake count after a 1 ms VDD ramp, supply block and sequencer

.include $ROOT/benches/supply_block.spice
rreset en rst_enable 1

* VDD ramps with PD low, no enable
vdd vdd_source 0 pwl(0 0 1m {vdd})
vpd pd_source 0 0

* sequencer on VDDI, with BURST and OVERRUN idle
xseq clk rst_n 0 0 0 arm div_en ready_i vddi 0 tavio_seq
carm arm 0 5f

.options reltol=1e-3 klu
.tran 10n 2.7m 0 0.5u
.include $ROOT/benches/vdd_ramp_record.spice

.control
meas tran t_ready when v(ready)=0.9 rise=1
meas tran ready_early max v(ready) from=0 to={t_ready - 10u}
let count_clocks = (t_ready - t_rst) / 5e-6
echo "ready_before_count_v = $&ready_early"
echo "count_clocks = $&count_clocks"
.endc
.end
