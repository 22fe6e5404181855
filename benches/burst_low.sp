* Tavio long burst from a drained decap

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/ready.spice

* ARM starts low to clear the control latches, and the enable is 1320 ns wide
varm arm_source 0 pwl(0 0 23.7n 0 23.9n {vdd})
vppm ppm_source 0 pwl(0 0 61.3n 0 61.5n {vdd} 1381.3n {vdd} 1381.5n 0)

* One burst from a decap at 77% of the battery
.ic v(xcore.vdec)={0.77*vbat}

.options klu
.tran 10p 1.65u 0 25p

* keep OVERRUN for the burst timer's row
.control
save v(overrun)
.endc

.include $ROOT/benches/burst_record.spice

* check that the legal 1320 ns burst leaves OVERRUN low
.control
meas tran logic_high max v(ppm_en)
meas tran overrun_max max v(overrun) from=61n
let long_burst_overruns = overrun_max gt logic_high / 2
echo "long_burst_overruns = $&long_burst_overruns"
.endc
.end
