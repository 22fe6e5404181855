* Tavio start-up connect switch resistance

* decap charged from the battery through the limiter
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
rlim vbat_pin vdec 330k
cdec vdec 0 1.3n

* start capacitors, 36 pF each
cstart_high start_high 0 36p
vsense charge_high start_high 0
cstart_low charge_low 0 36p

* coil pads, with 5 mA drawn through the coil terminals once connected
cpad_p coilp 0 0.15p
cpad_n coiln 0 0.15p
rbias_p coilp vcm 500k
rbias_n coiln vcm 500k
vcm vcm 0 {vbat/2}
iload coilp coiln pwl(0 0 1.5n 0 1.6n 5m)

* switch gates from VDEC drivers, precharge off at 1 ns, connect on at 1.2 ns
vpre_p pre_p_source 0 pwl(0 0 1n 0 1.05n {vbat})
vpre_n pre_n_source 0 pwl(0 {vbat} 1n {vbat} 1.05n 0)
vcon_p con_p_source 0 pwl(0 {vbat} 1.2n {vbat} 1.25n 0)
vcon_n con_n_source 0 pwl(0 0 1.2n 0 1.25n {vbat})
rpre_p pre_p_source gate_pre_p 100
rpre_n pre_n_source gate_pre_n 100
rcon_p con_p_source gate_con_p 30
rcon_n con_n_source gate_con_n 30

* logic supply, present as in the macro; the switch drivers run from VDEC
vvdd vdd 0 {vdd}

xdut coilp coiln charge_high charge_low gate_pre_p gate_pre_n gate_con_p gate_con_n vdec 0 tavio_start_switches

.tran 5p 2.2n 0 10p

.control
set num_threads=1
save v(charge_high) v(charge_low) v(coilp) v(coiln) i(vsense)
run
meas tran current find i(vsense) at=2n
meas tran high find v(charge_high) at=2n
meas tran low find v(charge_low) at=2n
meas tran top find v(coilp) at=2n
meas tran bottom find v(coiln) at=2n
let r_high = (high - top) / abs(current)
let r_low = (bottom - low) / abs(current)
let r_connect = r_high + r_low
echo "r_high = $&r_high"
echo "r_low = $&r_low"
echo "r_connect = $&r_connect"
.endc
.end
