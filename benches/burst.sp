* Tavio burst from the ready state

.include $ROOT/cells/tavio_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/ready.spice

* ARM starts low to clear the control latches, and the enable is 800 ns wide, off any clock grid
varm arm_source 0 pwl(0 0 23.7n 0 23.9n {vdd})
vppm ppm_source 0 pwl(0 0 61.3n 0 61.5n {vdd} 861.3n {vdd} 861.5n 0)

.options klu
.tran 10p 1.1u 0 25p
.include $ROOT/benches/burst_record.spice
.end
