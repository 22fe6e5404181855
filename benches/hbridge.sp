* Tavio H-bridge diagonal on-resistance

* decap charged from the battery through the limiter
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
rlim vbat_pin vdec 330k
cdec vdec 0 1.3n
vsense_p vdec vdec_bridge 0

* coil pads, with the tank's mean injection current of 5 mA in place of the coil
cpad_p coilp 0 0.15p
cpad_n coiln 0 0.15p
iload coilp coiln pwl(0 0 1n 0 1.1n 5m)

* gates through the drivers' output resistance, diagonal A on from 1 ns
vgpa gpa_source 0 pwl(0 {vbat} 1n {vbat} 1.05n 0)
vgna gna_source 0 pwl(0 0 1n 0 1.05n {vdd})
rgpa gpa_source gpa 30
rgpb vdec gpb 30
rgna gna_source gna 20
rgnb gnb 0 20

xdut coilp coiln gpa gpb gna gnb vdec_bridge 0 tavio_hbridge

.tran 5p 3n 0 20p

.control
set num_threads=1
save v(vdec_bridge) v(coilp) v(coiln) i(vsense_p)
run
meas tran current find i(vsense_p) at=2.5n
meas tran supply find v(vdec_bridge) at=2.5n
meas tran high find v(coilp) at=2.5n
meas tran low find v(coiln) at=2.5n
let r_pmos = (supply - high) / current
let r_nmos = low / current
let r_diag = r_pmos + r_nmos
echo "r_pmos = $&r_pmos"
echo "r_nmos = $&r_nmos"
echo "r_diag = $&r_diag"
.endc
.end
