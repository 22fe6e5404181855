* Tavio battery switches after VDD is lost while awake

.include $ROOT/benches/supply_block.spice
rreset en rst_enable 1

* awake with the divider closed, then VDD falls to 0 V in 1 us at 50 us
vdd vdd_source 0 pwl(0 {vdd} 50u {vdd} 51u 0)
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vdiv div_source 0 pwl(0 0 20u 0 20.0002u {vdd})

* sequencer outputs from kit buffers on VDDI
xbdiv div_source 0 0 vddi vddi div_en sky130_fd_sc_hd__buf_2
xbrdy 0 0 0 vddi vddi ready_i sky130_fd_sc_hd__buf_2

* start from a full decap and a settled common mode
.ic v(vdec)={vbat} v(vcm)={0.5*vbat}

.tran 10n 200u 0 0.1u

.control
save v(pd) v(vdd_pin) v(vbat_pin) v(xsupply.limg) v(xsupply.divg) v(xsupply.foot) v(en) i(vbat)
run
meas tran t_pd when v(pd)=0.5 fall=1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_lost when v(vdd_pin)=0.5 fall=1
meas tran lim_closed max v(xsupply.limg) from=30u to=45u
meas tran div_closed max v(xsupply.divg) from=30u to=45u
let lim_off = v(vbat_pin) - v(xsupply.limg)
let div_off = v(vbat_pin) - v(xsupply.divg)
meas tran t_lim_open when lim_off=0.3 fall=last
meas tran t_div_open when div_off=0.3 fall=last
meas tran ibat_after avg i(vbat) from=150u to=200u
meas tran foot_5us find v(xsupply.foot) at={t_lost+5u}
let enable_delay_us = (t_en - t_pd) * 1e6
let lim_open_us = (t_lim_open - t_lost) * 1e6
let div_open_us = (t_div_open - t_lost) * 1e6
let open_us = (lim_open_us + div_open_us + abs(lim_open_us - div_open_us)) / 2
let ibat_after_na = -ibat_after * 1e9
echo "enable_delay_us = $&enable_delay_us"
echo "lim_gate_closed_v = $&lim_closed"
echo "div_gate_closed_v = $&div_closed"
echo "lim_open_us = $&lim_open_us"
echo "div_open_us = $&div_open_us"
echo "open_us = $&open_us"
echo "foot_5us_v = $&foot_5us"
echo "ibat_after_na = $&ibat_after_na"
.endc
.end
