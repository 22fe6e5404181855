* Start-up switches

.subckt tavio_start_switches COILP COILN charge_high charge_low gate_pre_p gate_pre_n gate_con_p gate_con_n
+ VDEC VSS

* Precharge switches
* C2 recharges within about 100 ns, far shorter than the burst spacing.
xpre_high charge_high gate_pre_p VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_low charge_low gate_pre_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Connect switches
* Both switches together stay near 40 ohm so the charge moves within about 0.2 ns, well inside the
* first quarter period. The coil side takes the inner diffusion stripes to keep its load small.
xcon_high COILP gate_con_p charge_high VDEC sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xcon_low COILN gate_con_n charge_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.ends tavio_start_switches
