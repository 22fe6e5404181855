* Tavio long burst from a drained decap

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice

* battery behind its source resistance, logic supply through 10 ohm
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_pin 10

* inputs through kit buffers, off any clock grid
* ARM starts low to clear the control latches, and the enable is 1320 ns wide
varm arm_source 0 pwl(0 0 23.7n 0 23.9n {vdd})
vppm ppm_source 0 pwl(0 0 61.3n 0 61.5n {vdd} 1381.3n {vdd} 1381.5n 0)
xbarm arm_source 0 0 vdd_pin vdd_pin arm sky130_fd_sc_hd__buf_2
xbppm ppm_source 0 0 vdd_pin vdd_pin ppm_en sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vdd_pin vdd_pin pd sky130_fd_sc_hd__buf_2
xbdiv vdd_pin 0 0 vdd_pin vdd_pin div_en sky130_fd_sc_hd__buf_2
xbrdy vdd_pin 0 0 vdd_pin vdd_pin ready_i sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vdd_pin vdd_pin dcode0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vdd_pin vdd_pin dcode1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vdd_pin vdd_pin dcode2 sky130_fd_sc_hd__buf_2
xbd3 vdd_pin 0 0 vdd_pin vdd_pin dcode3 sky130_fd_sc_hd__buf_2

* macro core and its coil
xcore vbat_pin vdd_pin 0 pd ppm_en dcode0 dcode1 dcode2 dcode3 coilp coiln
+ arm div_en ready_i burst overrun ready en vddi tavio_core
xcoil coilp coiln 0 coil_fixture
cready ready 0 5f

* A packet of 1320 ns bursts leaves the decap near 77% of the battery while VCM stays at half of it
.ic v(xcore.vdec)={0.77*vbat}
cburst burst 0 2f
covr overrun 0 2f

.tran 10p 1.65u 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(coilp) v(coiln) v(xcore.vdec) @c.xcore.xsupply.xcdec.c1[i] @r.xcore.xsupply.xrlim.rbody[i]
+ i(v.xcoil.vloss) v(xcoil.lossy) v(xcoil.termb) v(vdd_pin) i(vdd) v(ppm_en) v(xcore.start)
+ v(xcore.gna) v(xcore.gnb)
run
let coilp = v(coilp)
let coiln = v(coiln)
let vdec = v(xcore.vdec)
let idec = @c.xcore.xsupply.xcdec.c1[i]
let ilim = @r.xcore.xsupply.xrlim.rbody[i]
let iloss = i(v.xcoil.vloss)
let vloss = v(xcoil.lossy) - v(xcoil.termb)
let vddp = v(vdd_pin)
let ivdd = -i(vdd)
let ppm_en = v(ppm_en)
let start = v(xcore.start)
let gna = v(xcore.gna)
let gnb = v(xcore.gnb)
wrdata burst.txt coilp coiln vdec idec ilim iloss vloss vddp ivdd ppm_en start gna gnb
.endc
.end
