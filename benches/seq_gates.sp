* Tavio wake count, sequencer on kit cells

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* inputs
* Each clock edge is drawn as 20 segments of 100 ps, as in the packet bench before its sequencer was
* co-simulated. Coarser edges let a kit flip-flop miss an edge at ff_hot.
vclk clk_source 0 pwl(
+ 0.0n 0 2500.0n 0 2500.1n {0.05*vdd} 2500.2n {0.10*vdd} 2500.3n {0.15*vdd} 2500.4n {0.20*vdd}
+ 2500.5n {0.25*vdd} 2500.6n {0.30*vdd} 2500.7n {0.35*vdd} 2500.8n {0.40*vdd} 2500.9n {0.45*vdd} 2501.0n {0.50*vdd}
+ 2501.1n {0.55*vdd} 2501.2n {0.60*vdd} 2501.3n {0.65*vdd} 2501.4n {0.70*vdd} 2501.5n {0.75*vdd} 2501.6n {0.80*vdd}
+ 2501.7n {0.85*vdd} 2501.8n {0.90*vdd} 2501.9n {0.95*vdd} 2502.0n {vdd}
+ 4997.0n {vdd} 4997.1n {0.95*vdd} 4997.2n {0.90*vdd} 4997.3n {0.85*vdd}
+ 4997.4n {0.80*vdd} 4997.5n {0.75*vdd} 4997.6n {0.70*vdd} 4997.7n {0.65*vdd} 4997.8n {0.60*vdd} 4997.9n {0.55*vdd}
+ 4998.0n {0.50*vdd} 4998.1n {0.45*vdd} 4998.2n {0.40*vdd} 4998.3n {0.35*vdd} 4998.4n {0.30*vdd} 4998.5n {0.25*vdd}
+ 4998.6n {0.20*vdd} 4998.7n {0.15*vdd} 4998.8n {0.10*vdd} 4998.9n {0.05*vdd} 4999.0n 0 5000.0n 0) r=0

* release PD halfway between rising clock edges
* A count one clock short or long then falls about 2 us outside the row's window.
vpd pd_source 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)
vppm ppm_source 0 0

* threshold, half the logic supply
vhalf half 0 {vdd/2}

.ic v(xdut.xcore.vdec)=0 v(xdut.xcore.vcm)=0

* stop 1 us after the 22nd rising edge, where DIV_EN rises
.options reltol=1e-3 klu
.tran 1n 108.5u 0 2.5u

.control
set num_threads=1
save v(pd) v(xdut.rst_n) v(xdut.div_en) v(half)
run
meas tran t_release when v(pd)=v(half) fall=1
meas tran t_reset when v(xdut.rst_n)=v(half) rise=1
meas tran t_divider when v(xdut.div_en)=v(half) rise=1
let rst_n_us = (t_reset - t_release) * 1e6
let div_en_us = (t_divider - t_release) * 1e6
echo "rst_n_us = $&rst_n_us"
echo "div_en_us = $&div_en_us"
.endc
.end
