* Tavio long bursts from power-down: two 1320 ns enables 250 us apart

.include $ROOT/cells/tavio.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/macro.spice

* clock edges in 100 ps segments, as in the packet bench
vclk clk_source 0 pwl(
+ 0.0n 0 2500.0n 0 2500.1n {0.05*vdd} 2500.2n {0.10*vdd} 2500.3n {0.15*vdd} 2500.4n {0.20*vdd}
+ 2500.5n {0.25*vdd} 2500.6n {0.30*vdd} 2500.7n {0.35*vdd} 2500.8n {0.40*vdd} 2500.9n {0.45*vdd} 2501.0n {0.50*vdd}
+ 2501.1n {0.55*vdd} 2501.2n {0.60*vdd} 2501.3n {0.65*vdd} 2501.4n {0.70*vdd} 2501.5n {0.75*vdd} 2501.6n {0.80*vdd}
+ 2501.7n {0.85*vdd} 2501.8n {0.90*vdd} 2501.9n {0.95*vdd} 2502.0n {vdd} 2502.1n {vdd} 2502.2n {vdd}
+ 2502.3n {vdd} 2502.4n {vdd} 2502.5n {vdd} 2502.6n {vdd} 2502.7n {vdd} 2502.8n {vdd}
+ 2502.9n {vdd} 2503.0n {vdd} 4997.0n {vdd} 4997.1n {0.95*vdd} 4997.2n {0.90*vdd} 4997.3n {0.85*vdd}
+ 4997.4n {0.80*vdd} 4997.5n {0.75*vdd} 4997.6n {0.70*vdd} 4997.7n {0.65*vdd} 4997.8n {0.60*vdd} 4997.9n {0.55*vdd}
+ 4998.0n {0.50*vdd} 4998.1n {0.45*vdd} 4998.2n {0.40*vdd} 4998.3n {0.35*vdd} 4998.4n {0.30*vdd} 4998.5n {0.25*vdd}
+ 4998.6n {0.20*vdd} 4998.7n {0.15*vdd} 4998.8n {0.10*vdd} 4998.9n {0.05*vdd} 4999.0n 0 4999.1n 0
+ 4999.2n 0 4999.3n 0 4999.4n 0 4999.5n 0 4999.6n 0 4999.7n 0
+ 4999.8n 0 4999.9n 0 5000.0n 0) r=0

* PD falls off the clock grid, and each enable straddles a rising clock edge
vpd pd_source 0 pwl(0 {vdd} 7.3u {vdd} 7.3002u 0)
vppm ppm_source 0 pwl(0 0 1.9413m 0 1.9413002m {vdd} 1.9426200m {vdd} 1.9426202m 0
+ 2.1913m 0 2.1913002m {vdd} 2.1926200m {vdd} 2.1926202m 0)

.ic v(xdut.xcore.vdec)=0 v(xdut.xcore.vcm)=0

* The packet bench's settings: default relative tolerance and KLU
.options reltol=1e-3 klu
.tran 1n 2.1945m 0 0.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vbat_pin) v(xdut.xcore.vdec) v(coilp) v(coiln) i(vbat) v(pd) v(ppm_en) v(ready)
run
* keep the waveforms before measuring
let vbat_pin = v(vbat_pin)
let vdec = v(xdut.xcore.vdec)
let coilp = v(coilp)
let coiln = v(coiln)
let ibat = -i(vbat)
let pd = v(pd)
let ppm_en = v(ppm_en)
let ready = v(ready)
wrdata ppm.txt vbat_pin vdec coilp coiln ibat pd ppm_en ready

let diff = abs(v(coilp) - v(coiln))

* measure burst 1
meas tran t_rise1 when v(ppm_en)=0.9 rise=1
meas tran t_fall1 when v(ppm_en)=0.9 fall=1
meas tran peak1 max diff from=t_rise1 to=t_fall1
let level = 0.8 * peak1
meas tran t80_1 when diff=$&level rise=1 from=t_rise1
let least = peak1
let window = t80_1
while window lt t_fall1 - 10e-9
  let window_end = window + 10e-9
  meas tran top max diff from=$&window to=$&window_end
  if top lt least
    let least = top
  end
  let window = window_end
end
let grow_ns = (t80_1 - t_rise1) * 1e9
let least_pct = 100 * least / peak1
let sent = (t80_1 lt t_fall1) * (least_pct ge 50)
echo "burst1_peak_v = $&peak1"
echo "burst1_grow_ns = $&grow_ns"
echo "burst1_least_pct = $&least_pct"
echo "burst1_full = $&sent"

* measure burst 2
meas tran t_rise2 when v(ppm_en)=0.9 rise=2
meas tran t_fall2 when v(ppm_en)=0.9 fall=2
meas tran peak2 max diff from=t_rise2 to=t_fall2
let level = 0.8 * peak2
meas tran t80_2 when diff=$&level rise=1 from=t_rise2
let least = peak2
let window = t80_2
while window lt t_fall2 - 10e-9
  let window_end = window + 10e-9
  meas tran top max diff from=$&window to=$&window_end
  if top lt least
    let least = top
  end
  let window = window_end
end
let grow_ns = (t80_2 - t_rise2) * 1e9
let least_pct = 100 * least / peak2
let sent = (t80_2 lt t_fall2) * (least_pct ge 50)
echo "burst2_peak_v = $&peak2"
echo "burst2_grow_ns = $&grow_ns"
echo "burst2_least_pct = $&least_pct"
echo "burst2_full = $&sent"
.endc
.end
