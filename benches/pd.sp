* Tavio power-down current

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* clock running, PD held high
vclk clk_source 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
vpd pd_source 0 {vdd}
vppm ppm_source 0 0

* average over whole clock periods, once the start has settled
.tran 10n 62.5u

.control
save i(vbat) i(vdd)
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
