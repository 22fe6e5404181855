* Tavio burst timer: a stuck enable

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/ready.spice

* ARM starts low to clear the control latches, then an enable that never falls
* The legal 1320 ns burst that must not trip the timer is the burst_low bench's.
varm arm_source 0 pwl(0 0 23.7n 0 23.9n {vdd})
vppm ppm_source 0 pwl(0 0 61.3n 0 61.5n {vdd})

* The default relative tolerance moves the timer by at most 0.12% over the corners (design notes).
* The run ends where LOOP falls after OVERRUN, and 3.1 us after the enable at the latest, past the
* longest timer the row allows.
.options klu reltol=1e-3
.tran 50p 3.2u 0 50p

.control
set num_threads=1
save v(overrun) v(ppm_en) v(xcore.loop)

* run until OVERRUN rises
stop when v(overrun) > 0.9
run

* go on until it has cut LOOP
delete all
stop when v(xcore.loop) < 0.9
resume

meas tran t_enable when v(ppm_en)=0.9 rise=1
meas tran t_overrun when v(overrun)=0.9 rise=1
meas tran t_loop_off when v(xcore.loop)=0.9 fall=1
let timer_us = (t_overrun - t_enable) * 1e6
let loop_lag_ns = (t_loop_off - t_overrun) * 1e9
echo "timer_us = $&timer_us"
echo "loop_lag_ns = $&loop_lag_ns"
.endc
.end
