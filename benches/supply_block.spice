* Supply block fixture: battery, buffered inputs, the supply block and the reset synchroniser

.include $ROOT/build/seq/tavio_seq.spice

* battery behind its source resistance, logic supply through 10 ohm
* The deck that includes this file drives vdd_source, pd_source, DIV_EN and READY_I, and
* ties the flip-flops' reset input rst_enable to EN.
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
rvdd vdd_source vdd_pin 10

* 200 kHz clock, edges in 100 ps segments as in the packet bench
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

* inputs through kit buffers on the logic supply
xbclk clk_source 0 0 vdd_pin vdd_pin clk sky130_fd_sc_hd__buf_2
xbpd pd_source 0 0 vdd_pin vdd_pin pd sky130_fd_sc_hd__buf_2

* supply block with its always-on flip-flops
xsupply vbat_pin vdec vdd_pin vddi 0 vcm coilp coiln pd div_en ready_i ready en tavio_supply
xrstsync clk rst_enable rst_n vdd_pin 0 tavio_rstsync
rcoil coilp coiln 7
cready ready 0 5f
crst rst_n 0 5f
