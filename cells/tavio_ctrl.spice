* Burst control

.subckt tavio_ctrl PPM_EN ARM XING START LOOP BURST OVERRUN VDDI VSS

* Invert inputs
xppm_inv PPM_EN VSS VSS VDDI VDDI ppm_b sky130_fd_sc_hd__inv_1
xarm_inv ARM VSS VSS VDDI VDDI arm_b sky130_fd_sc_hd__inv_1

* One-shot on the PPM_EN rising edge, about 1.2 ns
xshot_delay1 PPM_EN VSS VSS VDDI VDDI ppm_delayed1 sky130_fd_sc_hd__dlygate4sd3_1
xshot_delay2 ppm_delayed1 VSS VSS VDDI VDDI ppm_delayed2 sky130_fd_sc_hd__dlygate4sd3_1
xshot_delay3 ppm_delayed2 VSS VSS VDDI VDDI ppm_delayed3 sky130_fd_sc_hd__dlygate4sd3_1
xshot_inv ppm_delayed3 VSS VSS VDDI VDDI ppm_delayed_b sky130_fd_sc_hd__inv_1
xshot PPM_EN ppm_delayed_b ARM VSS VSS VDDI VDDI shot sky130_fd_sc_hd__and3_1

* START latch
* LOOP also clears START, so START never falls before LOOP has been set by the timeout.
xstart_clear XING timeout loop_q arm_b VSS VSS VDDI VDDI start_reset sky130_fd_sc_hd__or4_1
xstart_nor1 start_reset start_qb VSS VSS VDDI VDDI start_q sky130_fd_sc_hd__nor2_1
xstart_nor2 shot start_q VSS VSS VDDI VDDI start_qb sky130_fd_sc_hd__nor2_1
xstart_buf start_q VSS VSS VDDI VDDI START sky130_fd_sc_hd__buf_4

* Start timeout, about one carrier period
* START charges the RC node through the resistor and the inverter threshold ends the start phase.
xtimeout_drive start_qb VSS VSS VDDI VDDI timeout_drive sky130_fd_sc_hd__inv_1
xtimeout_res timeout_drive timeout_node VSS sky130_fd_pr__res_high_po w=0.35 l=30
xtimeout_cap timeout_node VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14
xtimeout_inv1 timeout_node VSS VSS VDDI VDDI timeout_b sky130_fd_sc_hd__inv_1
xtimeout_inv2 timeout_b VSS VSS VDDI VDDI timeout sky130_fd_sc_hd__inv_1

* LOOP latch, reset dominant
xloop_set XING timeout VSS VSS VDDI VDDI loop_set sky130_fd_sc_hd__or2_1
xloop_clear ppm_b overrun_q arm_b VSS VSS VDDI VDDI loop_reset sky130_fd_sc_hd__or3_1
xloop_nor1 loop_reset loop_qb VSS VSS VDDI VDDI loop_q sky130_fd_sc_hd__nor2_1
xloop_nor2 loop_set loop_q VSS VSS VDDI VDDI loop_qb sky130_fd_sc_hd__nor2_1
xloop_buf loop_q VSS VSS VDDI VDDI LOOP sky130_fd_sc_hd__buf_2

* Burst timer, about 2 us
* The node charges through 600 kOhm into 5.4 pF while LOOP is high and is emptied at once when
* LOOP falls. The first inverter sees a slow ramp only when PPM_EN is stuck high.
xtimer_switch timer_top loop_qb VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer_res1 timer_top timer_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_res2 timer_r1 timer_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_res3 timer_r2 timer_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_res4 timer_r3 timer_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_res5 timer_r4 timer_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_res6 timer_r5 timer_node VSS sky130_fd_pr__res_high_po w=0.35 l=100
xtimer_cap timer_node VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xtimer_clear timer_node loop_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer_inv1 timer_node VSS VSS VDDI VDDI timer_b sky130_fd_sc_hd__inv_1
xtimer_inv2 timer_b VSS VSS VDDI VDDI expire sky130_fd_sc_hd__inv_1

* OVERRUN latch
xover_nor1 arm_b overrun_qb VSS VSS VDDI VDDI overrun_q sky130_fd_sc_hd__nor2_1
xover_nor2 expire overrun_q VSS VSS VDDI VDDI overrun_qb sky130_fd_sc_hd__nor2_1
xover_buf overrun_q VSS VSS VDDI VDDI OVERRUN sky130_fd_sc_hd__buf_2

* BURST latch
xburst_nor1 arm_b burst_qb VSS VSS VDDI VDDI burst_q sky130_fd_sc_hd__nor2_1
xburst_nor2 start_q burst_q VSS VSS VDDI VDDI burst_qb sky130_fd_sc_hd__nor2_1
xburst_buf burst_q VSS VSS VDDI VDDI BURST sky130_fd_sc_hd__buf_2

* Wiring
cw_START START VSS 10f
cw_LOOP LOOP VSS 10f
cw_BURST BURST VSS 5f
cw_OVERRUN OVERRUN VSS 5f
cw_shot shot VSS 2f
cw_start_q start_q VSS 2f
cw_loop_q loop_q VSS 2f
cw_timeout_node timeout_node VSS 2f
cw_timer_node timer_node VSS 3f
.ends tavio_ctrl
