* Tavio burst timer: a long legal burst, then a stuck enable

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/ready.spice

* a 1320 ns enable, ARM low and high again, then an enable that never falls
varm arm_source 0 pwl(0 0 23.7n 0 23.9n {vdd} 1.6u {vdd} 1.6002u 0 1.7u 0 1.7002u {vdd})
vppm ppm_source 0 pwl(0 0 61.3n 0 61.5n {vdd} 1381.3n {vdd} 1381.5n 0 1.8u 0 1.8002u {vdd})

* stop 3 us after the stuck enable, past the longest timer the row allows
* The default relative tolerance moves the timer by at most 0.12% over the corners (design notes).
.options klu reltol=1e-3
.tran 50p 4.8u 0 50p

.control
save v(overrun) v(ppm_en) v(xcore.loop)
run
meas tran overrun_long max v(overrun) from=61n to=1.55u
meas tran t_enable when v(ppm_en)=0.9 rise=2
meas tran t_overrun when v(overrun)=0.9 rise=1
meas tran t_loop_off when v(xcore.loop)=0.9 fall=2
let long_burst_overruns = overrun_long gt 0.9
let timer_us = (t_overrun - t_enable) * 1e6
let loop_lag_ns = (t_loop_off - t_overrun) * 1e9
echo "long_burst_overruns = $&long_burst_overruns"
echo "timer_us = $&timer_us"
echo "loop_lag_ns = $&loop_lag_ns"
.endc
.end
