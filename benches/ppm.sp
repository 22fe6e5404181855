* Tavio packet from power-down, sequencer co-simulated

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro_cosim.spice

* inputs
* Each clock edge is one 2 ns segment. The sequencer runs in Icarus behind a threshold bridge,
* so it can't miss an edge, and the analog core sees the buffered edge of the kit cell.
vclk clk_source 0 pwl(0 0 2500n 0 2502n {vdd} 4997n {vdd} 4999n 0 5000n 0) r=0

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
set num_threads=1
* Keep trtol at 7. XSPICE otherwise forces it to 1, which takes about five times the time points.
set xtrtol=7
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
