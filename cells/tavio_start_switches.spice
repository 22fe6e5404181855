* Start-up switches

.subckt tavio_start_switches COILP COILN charge_high charge_low gate_pre_p gate_pre_n gate_con_p gate_con_n
+ VDEC VSS

* Precharge switches
* C2 recharges within about 100 ns, far shorter than the burst spacing.
xpre_high charge_high gate_pre_p VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpre_low charge_low gate_pre_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Connect switches
* 640 um and 320 um hold the kick's whole connected quarter period, as C1 and C2 meet near VDEC/2.
* The coil side takes the inner diffusion stripes to keep its load small.
xcon_high COILP gate_con_p charge_high VDEC sky130_fd_pr__pfet_g5v0d10v5 w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1
xcon_low COILN gate_con_n charge_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

* Dummy
* It gives COILN about the load that the wider PMOS switch puts on COILP. Source and drain both sit on
* COILN, so it adds no leakage to pull the coil's common mode down.
xdummy COILN VSS COILN VSS sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=11 ad=17.4 as=17.4 pd=123.5 ps=123.5

.ends tavio_start_switches
