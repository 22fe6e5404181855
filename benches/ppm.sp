* Tavio packet from power-down

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* inputs
* Each clock edge is drawn as 20 segments of 100 ps, so that ngspice puts a time point on each and
* the sequencer's flip-flops see the whole edge. A plain 2 ns edge, and a 20 ns ramp into the kit
* buffer, both let a flip-flop miss an edge at ff_hot.
vclk clk_source 0 pwl(
+ 0.0n 0 2500.0n 0 2500.1n {0.05*vdd} 2500.2n {0.10*vdd} 2500.3n {0.15*vdd} 2500.4n {0.20*vdd}
+ 2500.5n {0.25*vdd} 2500.6n {0.30*vdd} 2500.7n {0.35*vdd} 2500.8n {0.40*vdd} 2500.9n {0.45*vdd} 2501.0n {0.50*vdd}
+ 2501.1n {0.55*vdd} 2501.2n {0.60*vdd} 2501.3n {0.65*vdd} 2501.4n {0.70*vdd} 2501.5n {0.75*vdd} 2501.6n {0.80*vdd}
+ 2501.7n {0.85*vdd} 2501.8n {0.90*vdd} 2501.9n {0.95*vdd} 2502.0n {vdd}
+ 4997.0n {vdd} 4997.1n {0.95*vdd} 4997.2n {0.90*vdd} 4997.3n {0.85*vdd}
+ 4997.4n {0.80*vdd} 4997.5n {0.75*vdd} 4997.6n {0.70*vdd} 4997.7n {0.65*vdd} 4997.8n {0.60*vdd} 4997.9n {0.55*vdd}
+ 4998.0n {0.50*vdd} 4998.1n {0.45*vdd} 4998.2n {0.40*vdd} 4998.3n {0.35*vdd} 4998.4n {0.30*vdd} 4998.5n {0.25*vdd}
+ 4998.6n {0.20*vdd} 4998.7n {0.15*vdd} 4998.8n {0.10*vdd} 4998.9n {0.05*vdd} 4999.0n 0 5000.0n 0) r=0

* PD released off the clock grid
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)

* first enable 800 ns, 1.2 us before a rising clock edge; the second 150 ns across one
vppm ppm_source 0 pwl(0 0 2.2463m 0 2.2463002m {vdd} 2.2471m {vdd} 2.2471002m 0
+ 2.49743m 0 2.4974302m {vdd} 2.49758m {vdd} 2.4975802m 0)

.ic v(xdut.xcore.vdec)=0 v(xdut.xcore.vcm)=0

* The packet runs 2.5 ms of the whole macro, so it takes ngspice's default relative tolerance
* and the KLU solver to stay within CI time. The burst figures come from the burst bench.
.options reltol=1e-3 klu
.tran 1n 2.4979m 0 2.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vbat_pin) v(xdut.xcore.vdec) v(coilp) v(coiln) i(vbat) v(pd) v(ppm_en) v(ready)
run
let vbat_pin = v(vbat_pin)
let vdec = v(xdut.xcore.vdec)
let coilp = v(coilp)
let coiln = v(coiln)
let ibat = -i(vbat)
let pd = v(pd)
let ppm_en = v(ppm_en)
let ready = v(ready)
wrdata ppm.txt vbat_pin vdec coilp coiln ibat pd ppm_en ready
.endc
.end
