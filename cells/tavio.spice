* Tavio transmitter macro

.include ../build/seq/tavio_seq.spice
.include tavio_core.spice

.subckt tavio VBAT VDD VSS CLK PD PPM_EN DCODE0 DCODE1 DCODE2 DCODE3 COILP COILN READY
xcore VBAT VDD VSS PD PPM_EN DCODE0 DCODE1 DCODE2 DCODE3 COILP COILN
+ ARM DIV_EN READY_I BURST OVERRUN READY EN VDDI tavio_core
xseq CLK RST_N PPM_EN BURST OVERRUN ARM DIV_EN READY_I VDDI VSS tavio_seq
xrstsync CLK EN RST_N VDD VSS tavio_rstsync
.ends tavio
