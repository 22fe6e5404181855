* Tavio pulse generator delay from a coil crossing to the injection edge

vdd vdd_source 0 {vdd}
rvddi vdd_source vddi 10

* coil terminals around half the logic supply, through the tank's 141 ohm
* COILP rises through COILN at every multiple of the period and peaks a quarter period later.
vcoilp coilp_source 0 sin({vdd/2} 0.3 112meg 0 0 0)
vcoiln coiln_source 0 sin({vdd/2} -0.3 112meg 0 0 0)
rcoilp coilp_source coilp 141
rcoiln coiln_source coiln 141

* LOOP and DCODE from kit buffers, DCODE at 4'b1000
vloop loop_source 0 pwl(0 0 6n 0 6.05n {vdd})
xbloop loop_source 0 0 vddi vddi loop sky130_fd_sc_hd__buf_2
xbcode_low 0 0 0 vddi vddi code_low sky130_fd_sc_hd__buf_2
xbcode_high vddi 0 0 vddi vddi code_high sky130_fd_sc_hd__buf_2

xdut coilp coiln loop code_low code_low code_low code_high pa pb vddi 0 tavio_pulsegen

* gate load of the driver's first stages
cpa pa 0 30f
cpb pb 0 30f

* threshold for PA, half the logic supply
vhalf half 0 {vdd/2}

.options klu
.tran 5p 81n 0 10p

.control
set num_threads=1
save v(coilp) v(coiln) v(pa) v(pb) v(half)
run
let difference = v(coilp) - v(coiln)

* third cycle after LOOP, past the start-up of the bias
meas tran t_cross when difference=0 rise=1 from=25n
meas tran t_pulse when v(pa)=v(half) rise=1 from=25n
let delay_ns = (t_pulse - t_cross) * 1e9
echo "delay_ns = $&delay_ns"

* pulse widths in the same cycle, PB follows PA by half a period
meas tran t_pa_fall when v(pa)=v(half) fall=1 from=$&t_pulse
meas tran t_pb_rise when v(pb)=v(half) rise=1 from=$&t_pulse
meas tran t_pb_fall when v(pb)=v(half) fall=1 from=$&t_pb_rise
let width_a_ns = (t_pa_fall - t_pulse) * 1e9
let width_b_ns = (t_pb_fall - t_pb_rise) * 1e9
echo "width_a_ns = $&width_a_ns"
echo "width_b_ns = $&width_b_ns"

* count both pulses over six whole periods, which must hold six of each
let last = length(time) - 1
let pa_high = v(pa) gt v(half)
let pb_high = v(pb) gt v(half)
let pa_rises = pa_high[1,last] gt pa_high[0,last-1]
let pb_rises = pb_high[1,last] gt pb_high[0,last-1]
let window = (time[1,last] ge 3/112meg) and (time[1,last] lt 9/112meg)
let pa_count = floor(mean(pa_rises * window) * last + 0.5)
let pb_count = floor(mean(pb_rises * window) * last + 0.5)
* a missing pulse and an extra one both count
let pulse_errors = abs(6 - pa_count) + abs(6 - pb_count)
echo "pa_pulses = $&pa_count"
echo "pb_pulses = $&pb_count"
echo "pulse_errors = $&pulse_errors"
.endc
.end
