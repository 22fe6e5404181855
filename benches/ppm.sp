* Tavio packet from power-down

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice

* battery behind its source resistance, logic supply through 10 ohm
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_pin 10
vio io 0 {vdd}

* inputs through kit buffers on their own supply
* PD and both enables fall between clock edges, at different phases
vclk clk_source 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)
vppm ppm_source 0 pwl(0 0 2.2463m 0 2.2463002m {vdd} 2.2471m {vdd} 2.2471002m 0
+ 2.4963m 0 2.4963002m {vdd} 2.4971m {vdd} 2.4971002m 0)
xbclk clk_source 0 0 io io clk sky130_fd_sc_hd__buf_2
xbpd pd_source 0 0 io io pd sky130_fd_sc_hd__buf_2
xbppm ppm_source 0 0 io io ppm_en sky130_fd_sc_hd__buf_2
xbd0 0 0 0 io io dcode0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 io io dcode1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 io io dcode2 sky130_fd_sc_hd__buf_2
xbd3 io 0 0 io io dcode3 sky130_fd_sc_hd__buf_2

* macro and its coil, decap and common mode empty
xdut vbat_pin vdd_pin 0 clk pd ppm_en dcode0 dcode1 dcode2 dcode3 coilp coiln ready tavio
xcoil coilp coiln 0 coil_fixture
cready ready 0 5f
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
