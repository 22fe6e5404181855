* Tavio power-down current

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice

* battery behind its source resistance, logic supply through 10 ohm
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_pin 10
vio io 0 {vdd}

* clock running, PD held high
vclk clk_source 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
xbclk clk_source 0 0 io io clk sky130_fd_sc_hd__buf_2
xbpd io 0 0 io io pd sky130_fd_sc_hd__buf_2
xbppm 0 0 0 io io ppm_en sky130_fd_sc_hd__buf_2
xbd0 0 0 0 io io dcode0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 io io dcode1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 io io dcode2 sky130_fd_sc_hd__buf_2
xbd3 io 0 0 io io dcode3 sky130_fd_sc_hd__buf_2

xdut vbat_pin vdd_pin 0 clk pd ppm_en dcode0 dcode1 dcode2 dcode3 coilp coiln ready tavio
xcoil coilp coiln 0 coil_fixture
cready ready 0 5f

* average over whole clock periods, once the start has settled
.tran 10n 62.5u

.control
run
meas tran ibat_avg avg i(vbat) from=22.5u to=62.5u
meas tran idd_avg avg i(vdd) from=22.5u to=62.5u
let ipd = -(ibat_avg + idd_avg) * 1e9
echo "ipd_na = $&ipd"
let ibat_na = -ibat_avg * 1e9
let idd_na = -idd_avg * 1e9
echo "ipd_vbat_na = $&ibat_na"
echo "ipd_vdd_na = $&idd_na"
.endc
.end
