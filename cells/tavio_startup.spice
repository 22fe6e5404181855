* Start-up kick

* Level shifter VDDI to VDEC
* The weak long-channel pull-down holds P low whenever IN and INB are both 0 V (VDDI off), so every
* switch fed from this shifter falls back to its idle state. It only fights the latch while IN is high.
.subckt tavio_startup_shifter IN INB N P VDEC VSS
xpull_n N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpull_p P INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_n N P VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlatch_p P N VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdefault P VDEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavio_startup_shifter

* Switch gate buffers on VDEC
.subckt tavio_startup_buffer A Y VDEC VSS
xn1 mid A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid A VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 Y mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 Y mid VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends tavio_startup_buffer

.subckt tavio_startup_driver A Y VDEC VSS
xn1 mid A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 mid A VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 Y mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 Y mid VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends tavio_startup_driver

.subckt tavio_startup_inverter A Y VDEC VSS
xn1 mid A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid A VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 mid2 mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 mid2 mid VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 Y mid2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xp3 Y mid2 VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends tavio_startup_inverter

.subckt tavio_startup COILP COILN START VDEC VDDI VSS

* Non-overlapping phases
* Each phase waits for the other one's delayed copy, so the precharge switches are open before the
* connect switches close and the other way round. The connect side gets the longer delay because
* its 160 um gate opens later than the precharge gate closes.
xstart_inv START VSS VSS VDDI VDDI start_b sky130_fd_sc_hd__inv_1
xpre_nor START con_delayed VSS VSS VDDI VDDI pre sky130_fd_sc_hd__nor2_1
xcon_nor start_b pre_delayed VSS VSS VDDI VDDI con sky130_fd_sc_hd__nor2_1
xpre_inv1 pre VSS VSS VDDI VDDI pre_b sky130_fd_sc_hd__inv_1
xpre_inv2 pre_b VSS VSS VDDI VDDI pre_delayed sky130_fd_sc_hd__inv_1
xcon_inv1 con VSS VSS VDDI VDDI con_b sky130_fd_sc_hd__inv_1
xcon_delay con VSS VSS VDDI VDDI con_delayed sky130_fd_sc_hd__dlygate4sd3_1

* Shift to VDEC
* Both shifters default to precharge on and connect off when VDDI is 0 V.
xshift_con con con_b con_hv_b con_hv VDEC VSS tavio_startup_shifter
xshift_pre pre_b pre pre_hv pre_hv_b VDEC VSS tavio_startup_shifter

* Drive switch gates
* Every opening edge comes from the shifter node that is pulled down directly, so the switches
* open quickly and close only after the slower latch edge.
xbuf_con_n con_hv gate_con_n VDEC VSS tavio_startup_driver
xinv_con_p con_hv gate_con_p VDEC VSS tavio_startup_inverter
xbuf_pre_n pre_hv gate_pre_n VDEC VSS tavio_startup_buffer
xinv_pre_p_n gate_pre_p pre_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_pre_p_p gate_pre_p pre_hv VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start capacitors, 7.2 pF each
xcap_high charge_high VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xcap_low charge_low VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* Precharge and connect switches
xswitches COILP COILN charge_high charge_low gate_pre_p gate_pre_n gate_con_p gate_con_n VDEC VSS
+ tavio_start_switches

* Wiring
cw_charge_high charge_high VSS 20f
cw_charge_low charge_low VSS 20f
cw_gate_con_p gate_con_p VSS 10f
cw_gate_con_n gate_con_n VSS 10f
cw_gate_pre_p gate_pre_p VSS 3f
cw_gate_pre_n gate_pre_n VSS 3f
.ends tavio_startup
