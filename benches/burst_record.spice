* Burst record: the waveforms that tavio.burst reads

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(coilp) v(coiln) v(xcore.vdec) @c.xcore.xsupply.xcdec.c1[i] @r.xcore.xsupply.xrlim.rbody[i]
+ i(v.xcoil.vloss) v(xcoil.lossy) v(xcoil.termb) v(vdd_pin) i(vdd) v(ppm_en) v(xcore.start)
+ v(xcore.gna) v(xcore.gnb) v(xcore.xstartup.gate_con_n)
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
let connect = v(xcore.xstartup.gate_con_n)
wrdata burst.txt coilp coiln vdec idec ilim iloss vloss vddp ivdd ppm_en start gna gnb connect
.endc
