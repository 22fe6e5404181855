* Tavio overrun from power-down: a stuck enable and the sequencer's hold

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* clock edges in 100 ps segments, as in the packet bench
vclk clk_source 0 pwl(
+ 0.0n 0 2500.0n 0 2500.1n {0.05*vdd} 2500.2n {0.10*vdd} 2500.3n {0.15*vdd} 2500.4n {0.20*vdd}
+ 2500.5n {0.25*vdd} 2500.6n {0.30*vdd} 2500.7n {0.35*vdd} 2500.8n {0.40*vdd} 2500.9n {0.45*vdd} 2501.0n {0.50*vdd}
+ 2501.1n {0.55*vdd} 2501.2n {0.60*vdd} 2501.3n {0.65*vdd} 2501.4n {0.70*vdd} 2501.5n {0.75*vdd} 2501.6n {0.80*vdd}
+ 2501.7n {0.85*vdd} 2501.8n {0.90*vdd} 2501.9n {0.95*vdd} 2502.0n {vdd} 2502.1n {vdd} 2502.2n {vdd}
+ 2502.3n {vdd} 2502.4n {vdd} 2502.5n {vdd} 2502.6n {vdd} 2502.7n {vdd} 2502.8n {vdd}
+ 2502.9n {vdd} 2503.0n {vdd} 4997.0n {vdd} 4997.1n {0.95*vdd} 4997.2n {0.90*vdd} 4997.3n {0.85*vdd}
+ 4997.4n {0.80*vdd} 4997.5n {0.75*vdd} 4997.6n {0.70*vdd} 4997.7n {0.65*vdd} 4997.8n {0.60*vdd} 4997.9n {0.55*vdd}
+ 4998.0n {0.50*vdd} 4998.1n {0.45*vdd} 4998.2n {0.40*vdd} 4998.3n {0.35*vdd} 4998.4n {0.30*vdd} 4998.5n {0.25*vdd}
+ 4998.6n {0.20*vdd} 4998.7n {0.15*vdd} 4998.8n {0.10*vdd} 4998.9n {0.05*vdd} 4999.0n 0 4999.1n 0
+ 4999.2n 0 4999.3n 0 4999.4n 0 4999.5n 0 4999.6n 0 4999.7n 0
+ 4999.8n 0 4999.9n 0 5000.0n 0) r=0

* PD falls off the clock grid, and the enable sticks for 5 us about 25 us after READY
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)
vppm ppm_source 0 pwl(0 0 1.9413m 0 1.9413002m {vdd} 1.9463m {vdd} 1.9463002m 0)

.ic v(xdut.xcore.vdec)=0 v(xdut.xcore.vcm)=0

* The packet bench's settings: default relative tolerance and KLU
.options reltol=1e-3 klu
.tran 1n 2.48m 0 0.5u

.control
save v(ready) v(ppm_en) v(xdut.arm) v(xdut.overrun) v(xdut.burst) v(xdut.xcore.loop) v(xdut.xcore.vdec) v(coilp) v(coiln)
run
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_enable when v(ppm_en)=0.9 rise=1
meas tran t_enable_off when v(ppm_en)=0.9 fall=1
meas tran t_overrun when v(xdut.overrun)=0.9 rise=1
meas tran t_loop_off when v(xdut.xcore.loop)=0.9 fall=1
meas tran t_ready_low when v(ready)=0.9 fall=1
meas tran t_arm_low when v(xdut.arm)=0.9 fall=1
meas tran t_ready_back when v(ready)=0.9 rise=2
meas tran t_arm_back when v(xdut.arm)=0.9 rise=2
meas tran vdec_before find v(xdut.xcore.vdec) at=t_enable
meas tran vdec_least min v(xdut.xcore.vdec) from=t_enable to=t_ready_back
let t_late = t_enable_off + 1e-6
meas tran ring_late max v(coilp) from=t_late to=t_ready_back
meas tran ring_late_low min v(coilp) from=t_late to=t_ready_back
let ready_ms = t_ready * 1e3
let timer_us = (t_overrun - t_enable) * 1e6
let loop_lag_ns = (t_loop_off - t_overrun) * 1e9
let ready_low_us = (t_ready_low - t_overrun) * 1e6
let arm_low_us = (t_arm_low - t_overrun) * 1e6
let hold_clocks = (t_ready_back - t_ready_low) / 5e-6
let arm_hold_clocks = (t_arm_back - t_arm_low) / 5e-6
let ready_back_after_enable_us = (t_ready_back - t_enable_off) * 1e6
let droop_pct = 100 * (vdec_before - vdec_least) / vdec_before
let coil_swing_after_v = ring_late - ring_late_low
echo "ready_ms = $&ready_ms"
echo "timer_us = $&timer_us"
echo "loop_lag_ns = $&loop_lag_ns"
echo "ready_low_us = $&ready_low_us"
echo "arm_low_us = $&arm_low_us"
echo "hold_clocks = $&hold_clocks"
echo "arm_hold_clocks = $&arm_hold_clocks"
echo "ready_back_after_enable_us = $&ready_back_after_enable_us"
echo "vdec_droop_pct = $&droop_pct"
echo "coil_swing_after_v = $&coil_swing_after_v"
.endc
.end
