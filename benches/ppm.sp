* Tavio packet from power-down

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* inputs
* The clock ramps over 20 ns into its kit buffer, which still gives the flip-flops a sharp edge. The
* slow ramp lets ngspice land on each buffer edge without forced points along it, and the fast
* buffered edge is resolved by the step control. A 2 ns ramp at a 2.5 us step cap skipped edges.
vclk clk_source 0 pulse(0 {vdd} 2.49u 20n 20n 2.48u 5u)

* PD released off the clock grid
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)

* first enable 800 ns, 1.2 us before a rising clock edge; the second 150 ns across the next one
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
