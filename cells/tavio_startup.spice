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

* Inverter on VDEC, fingers of at most 8 um
.subckt tavio_startup_stage A Y VDEC VSS wn=4 wp=8 nfn=1 nfp=1
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={nfn} ad={0.145*wn} as={0.145*wn+0.29*wn/nfn} pd={wn+0.58} ps={wn+2*wn/nfn}
xp Y A VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={nfp} ad={0.145*wp} as={0.145*wp+0.29*wp/nfp} pd={wp+0.58} ps={wp+2*wp/nfp}
.ends tavio_startup_stage

.subckt tavio_startup COILP COILN START CROSSING VCM SENSEP SENSEN VDEC VDDI VSS

* Non-overlapping phases
* The connect phase waits for the precharge gate's delayed copy. The precharge waits for the
* connect gates themselves, read back below, so it never closes while a connect switch conducts.
xstart_inv START VSS VSS VDDI VDDI start_b sky130_fd_sc_hd__inv_1
xpre_nor START connected VSS VSS VDDI VDDI pre sky130_fd_sc_hd__nor2_1
xcon_nor start_b pre_delayed VSS VSS VDDI VDDI con sky130_fd_sc_hd__nor2_1
xpre_inv1 pre VSS VSS VDDI VDDI pre_b sky130_fd_sc_hd__inv_1
xpre_inv2 pre_b VSS VSS VDDI VDDI pre_delayed sky130_fd_sc_hd__inv_1
xcon_inv1 con VSS VSS VDDI VDDI con_b sky130_fd_sc_hd__inv_1

* Shift to VDEC
* Both shifters default to precharge on and connect off when VDDI is 0 V.
xshift_con con con_b con_hv_b con_hv VDEC VSS tavio_startup_shifter
xshift_pre pre_b pre pre_hv pre_hv_b VDEC VSS tavio_startup_shifter

* Kick latch
* CROSSING is the comparator's gain-stage node on VDEC, four gates ahead of XING. It sets the latch
* only while the NMOS connect gate is high, which also blanks the comparator's dip at enable. A
* delayed copy of the connect command clears it once the command has reached the NMOS gate's
* pull-up, so the switches never close again in the same burst when START ends. The keeper holds
* only while connect is commanded, so nothing fights the clear and no crowbar path can pin VDEC low
* while the decap charges. The set node drives only two small inverters, because CROSSING lasts
* about 1 ns before START's end gates the comparator off.
xkick_set kick_b CROSSING kick_arm VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xkick_arm kick_arm gate_con_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=3 ad=3.48 as=4.64 pd=24.87 ps=33.16
xkick_keep kick_b kick keep VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_keep_on keep con_late2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_hold kick_b kick VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xkick_clear kick_b con_late2 VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_inv kick_b kick VDEC VSS tavio_startup_stage wn=12 wp=24 nfn=2 nfp=3
xkick_cut kick_b kick_cut VDEC VSS tavio_startup_stage wn=8 wp=16 nfn=1 nfp=2
xkick_inv2 kick kick_late_b VDEC VSS tavio_startup_stage wn=32 wp=64 nfn=4 nfp=8

* Buffer the connect command
* The shifter's pulled-down side drives it, because the latched side rises through a 0.75 um
* PMOS, which cost 0.6 ns from a drained decap at ss_cold.
xcon_go con_hv_b con_go VDEC VSS tavio_startup_stage wn=8 wp=16 nfn=1 nfp=2
xcon_late1 con_go con_late_b VDEC VSS tavio_startup_stage wn=8 wp=16 nfn=1 nfp=2
xcon_late2 con_late_b con_late2 VDEC VSS tavio_startup_stage wn=2 wp=4

* Drive the PMOS connect gate
xopen_p gate_con_p kick_late_b VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=115.96
xidle_p gate_con_p con_go VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xclose_p gate_con_p con_go close_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=115.96
xclose_kick close_mid kick_late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=115.96

* Drive the NMOS connect gate
* Its pull-up is released one stage after the PMOS gate starts down, and the follower holds it low
* until the PMOS gate is low, so the PMOS switch closes first and C1 never pulls the coil down alone.
* A longer delay left the PMOS switch alone for 0.9 ns from a drained decap at ss_cold. On opening
* it falls one stage ahead of the PMOS gate's rise, which the PMOS switch's larger drop during the
* kick needs to keep the common mode level.
xclose_n1 close_n con_late_b VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xclose_n2 gate_con_n kick_cut close_n VDEC sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xopen_n gate_con_n kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfollow_n gate_con_n gate_con_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Read back connect gates on VDDI
* released is high only while the NMOS gate is low and the PMOS gate is high.
xread_gate_p gate_con_p read_p VDEC VSS tavio_startup_stage wn=1 wp=2
xread_n1 released gate_con_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xread_n2 released read_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xread_p1 read_mid gate_con_n VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_p2 released read_p read_mid VDDI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_inv released VSS VSS VDDI VDDI connected sky130_fd_sc_hd__inv_1

* Drive precharge gates
xbuf_pre_n pre_hv gate_pre_n VDEC VSS tavio_startup_buffer
xinv_pre_p_n gate_pre_p pre_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_pre_p_p gate_pre_p pre_hv VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phase lead into the comparator
* Each comparator input follows its coil terminal through 50 fF and rests on VCM through 8.3 kOhm.
* The short time constant gives most lead at ss_cold from a drained decap, where the comparator and
* the kick latch are slowest, and returns the inputs to VCM soon after the kick pulls the coil
* toward VDEC/2. At tt and ff_hot the comparator's own offset limits how early it trips.
xlead_cap_p COILP SENSEP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlead_cap_n COILN SENSEN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlead_res_p SENSEP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=9
xlead_res_n SENSEN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=9

* Start capacitors, 36 pF each
xcap_high charge_high VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xcap_low charge_low VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20

* Precharge and connect switches
xswitches COILP COILN charge_high charge_low gate_pre_p gate_pre_n gate_con_p gate_con_n VDEC VSS
+ tavio_start_switches

* Wiring
cw_charge_high charge_high VSS 60f
cw_charge_low charge_low VSS 60f
cw_gate_con_p gate_con_p VSS 30f
cw_gate_con_n gate_con_n VSS 30f
cw_gate_pre_p gate_pre_p VSS 3f
cw_gate_pre_n gate_pre_n VSS 3f
cw_kick_b kick_b VSS 3f
cw_kick kick VSS 5f
cw_kick_late_b kick_late_b VSS 5f
cw_kick_cut kick_cut VSS 5f
cw_crossing CROSSING VSS 5f
cw_con_go con_go VSS 5f
cw_sensep SENSEP VSS 3f
cw_sensen SENSEN VSS 3f
.ends tavio_startup
