* Tavio packet from power-down

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* inputs
* PD and both enables fall between clock edges, at different phases
* The clock edges are drawn in 50 ps segments so that ngspice puts a time point on each.
* With a plain pulse its step control let a whole edge pass in one 1.2 ns step at ff_hot,
* and the sequencer's flip-flops missed it.
vclk clk_source 0 pwl(
+ 0.00n 0 2500.00n 0 2500.05n {0.025*vdd} 2500.10n {0.050*vdd} 2500.15n {0.075*vdd} 2500.20n {0.100*vdd}
+ 2500.25n {0.125*vdd} 2500.30n {0.150*vdd} 2500.35n {0.175*vdd} 2500.40n {0.200*vdd} 2500.45n {0.225*vdd} 2500.50n {0.250*vdd}
+ 2500.55n {0.275*vdd} 2500.60n {0.300*vdd} 2500.65n {0.325*vdd} 2500.70n {0.350*vdd} 2500.75n {0.375*vdd} 2500.80n {0.400*vdd}
+ 2500.85n {0.425*vdd} 2500.90n {0.450*vdd} 2500.95n {0.475*vdd} 2501.00n {0.500*vdd} 2501.05n {0.525*vdd} 2501.10n {0.550*vdd}
+ 2501.15n {0.575*vdd} 2501.20n {0.600*vdd} 2501.25n {0.625*vdd} 2501.30n {0.650*vdd} 2501.35n {0.675*vdd} 2501.40n {0.700*vdd}
+ 2501.45n {0.725*vdd} 2501.50n {0.750*vdd} 2501.55n {0.775*vdd} 2501.60n {0.800*vdd} 2501.65n {0.825*vdd} 2501.70n {0.850*vdd}
+ 2501.75n {0.875*vdd} 2501.80n {0.900*vdd} 2501.85n {0.925*vdd} 2501.90n {0.950*vdd} 2501.95n {0.975*vdd} 2502.00n {vdd}
+ 2502.05n {vdd} 2502.10n {vdd} 2502.15n {vdd} 2502.20n {vdd} 2502.25n {vdd} 2502.30n {vdd}
+ 2502.35n {vdd} 2502.40n {vdd} 2502.45n {vdd} 2502.50n {vdd} 2502.55n {vdd} 2502.60n {vdd}
+ 2502.65n {vdd} 2502.70n {vdd} 2502.75n {vdd} 2502.80n {vdd} 2502.85n {vdd} 2502.90n {vdd}
+ 2502.95n {vdd} 2503.00n {vdd} 4997.00n {vdd} 4997.05n {0.975*vdd} 4997.10n {0.950*vdd} 4997.15n {0.925*vdd}
+ 4997.20n {0.900*vdd} 4997.25n {0.875*vdd} 4997.30n {0.850*vdd} 4997.35n {0.825*vdd} 4997.40n {0.800*vdd} 4997.45n {0.775*vdd}
+ 4997.50n {0.750*vdd} 4997.55n {0.725*vdd} 4997.60n {0.700*vdd} 4997.65n {0.675*vdd} 4997.70n {0.650*vdd} 4997.75n {0.625*vdd}
+ 4997.80n {0.600*vdd} 4997.85n {0.575*vdd} 4997.90n {0.550*vdd} 4997.95n {0.525*vdd} 4998.00n {0.500*vdd} 4998.05n {0.475*vdd}
+ 4998.10n {0.450*vdd} 4998.15n {0.425*vdd} 4998.20n {0.400*vdd} 4998.25n {0.375*vdd} 4998.30n {0.350*vdd} 4998.35n {0.325*vdd}
+ 4998.40n {0.300*vdd} 4998.45n {0.275*vdd} 4998.50n {0.250*vdd} 4998.55n {0.225*vdd} 4998.60n {0.200*vdd} 4998.65n {0.175*vdd}
+ 4998.70n {0.150*vdd} 4998.75n {0.125*vdd} 4998.80n {0.100*vdd} 4998.85n {0.075*vdd} 4998.90n {0.050*vdd} 4998.95n {0.025*vdd}
+ 4999.00n 0 4999.05n 0 4999.10n 0 4999.15n 0 4999.20n 0 4999.25n 0
+ 4999.30n 0 4999.35n 0 4999.40n 0 4999.45n 0 4999.50n 0 4999.55n 0
+ 4999.60n 0 4999.65n 0 4999.70n 0 4999.75n 0 4999.80n 0 4999.85n 0
+ 4999.90n 0 4999.95n 0 5000.00n 0) r=0
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)
vppm ppm_source 0 pwl(0 0 2.2463m 0 2.2463002m {vdd} 2.2471m {vdd} 2.2471002m 0
+ 2.4963m 0 2.4963002m {vdd} 2.4971m {vdd} 2.4971002m 0)

.ic v(xdut.xcore.vdec)=0 v(xdut.xcore.vcm)=0

.tran 1n 2.4995m 0 0.5u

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
