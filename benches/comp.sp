* Tavio start comparator delay from a coil crossing to OUT

* decap charged from the battery through the limiter, logic supply through the header
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
rlim vbat_pin vdec 330k
cdec vdec 0 1.3n
vdd vdd_source 0 {vdd}
rvddi vdd_source vddi 10

* coil terminals at a quarter of full swing, through the tank's 141 ohm
* COILN crosses above COILP about 6.5 ns in.
vcoilp coilp_source 0 sin({vbat/2} 0.45 112meg 0 0 -82)
vcoiln coiln_source 0 sin({vbat/2} -0.45 112meg 0 0 -82)
rcoilp coilp_source coilp 141
rcoiln coiln_source coiln 141

* START from a kit buffer at 3 ns, while COILP is the high terminal
vstart start_source 0 pwl(0 0 3n 0 3.05n {vdd})
xbstart start_source 0 0 vddi vddi start sky130_fd_sc_hd__buf_2

* threshold for OUT, half the logic supply
vhalf half 0 {vdd/2}

xdut coilp coiln start xing high vdec vddi 0 tavio_comp
xload xing 0 0 vddi vddi xing_b sky130_fd_sc_hd__inv_1

* Load HIGH as the kick latch's set device and its wire do
xset_load 0 high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
cw_high high 0 5f

.tran 5p 9n 0 10p

.control
set num_threads=1
save v(coilp) v(coiln) v(xing) v(high) v(vdec) v(start) v(half)
run
let difference = v(coiln) - v(coilp)
meas tran early max v(xing) from=3n to=6n
meas tran t_cross when difference=0 rise=1 from=4n
meas tran t_out when v(xing)=v(half) rise=1 from=4n
let vdec_half = v(vdec) / 2
meas tran t_high when v(high)=vdec_half rise=1 from=4n
meas tran threshold find v(half) at=1n
let delay_ns = (t_out - t_cross) * 1e9
let high_delay_ns = (t_high - t_cross) * 1e9
let early_trip = early gt threshold
echo "delay_ns = $&delay_ns"
echo "high_delay_ns = $&high_delay_ns"
echo "early_trip = $&early_trip"
.endc
.end
