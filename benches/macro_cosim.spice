* Macro fixture with the sequencer co-simulated

* macro with its sequencer in Icarus
* tavio_rstsync and tavio_seq run as one d_cosim instance of their RTL (benches/tavio_seq_cosim.sv),
* and the analog core is the one that cells/tavio.spice instantiates.
.subckt tavio_cosim VBAT VDD VSS CLK PD PPM_EN DCODE0 DCODE1 DCODE2 DCODE3 COILP COILN READY
xcore VBAT VDD VSS PD PPM_EN DCODE0 DCODE1 DCODE2 DCODE3 COILP COILN
+ ARM DIV_EN READY_I BURST OVERRUN READY EN VDDI tavio_core

* sample the inputs at half the logic supply
* VDDI is sampled too, so that the sequencer stays in reset and drives low while its supply is off.
ain [CLK EN VDDI PPM_EN BURST OVERRUN] [clk_d en_d vddi_d ppm_d burst_d overrun_d] seq_sample
.model seq_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* run the RTL
* 0.35 ns is the kit's dfrtp_1 CLK to Q at a 0.23 ns clock slew and no load (0.352 ns rising,
* 0.392 ns falling, tt_025C_1v80), less half of the bridge's edge below. The series resistors add
* the delay that grows with the load.
aseq [clk_d en_d vddi_d ppm_d burst_d overrun_d] [arm_d div_en_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tavio_seq_cosim.vvp"] delay=0.35n

* drive the outputs like the kit flip-flops
* 47 ps edges are the dfrtp_1 Q transition at light load (28 ps from 20% to 80%).
aout [arm_d div_en_d ready_d] [arm_level div_en_level ready_level] seq_drive
.model seq_drive dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=47p t_fall=47p
earm arm_source VSS arm_level VSS {vdd}
ediv div_en_source VSS div_en_level VSS {vdd}
eready ready_source VSS ready_level VSS {vdd}
* dfrtp_1 Q drive: 5.93 ns/pF rising and 3.47 ns/pF falling over ln 2 (8.6 and 5.0 kOhm), averaged
rarm arm_source ARM 6.8k
rdiv div_en_source DIV_EN 6.8k
rready ready_source READY_I 6.8k

* load each pin as the kit cells do
* CLK: 24 dfrtp_1 CLK at 1.788 fF and one dfstp_1 CLK at 1.776 fF
cpin_clk CLK VSS 44.69f
* EN: 2 dfrtp_1 RESET_B at 3.596 fF
cpin_en EN VSS 7.19f
* PPM_EN, BURST, OVERRUN: one dfrtp_1 D each, 1.977 fF
cpin_ppm PPM_EN VSS 1.98f
cpin_burst BURST VSS 1.98f
cpin_overrun OVERRUN VSS 1.98f
* ARM: mux2_1 A0, 1.558 fF
cpin_arm ARM VSS 1.56f
* DIV_EN: a31o_1 B1, 2.321 fF
cpin_div DIV_EN VSS 2.32f
* READY_I: o21ai_0 B1, 1.658 fF
cpin_ready READY_I VSS 1.66f
.ends tavio_cosim

* battery behind its source resistance, logic supply through 10 ohm
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_pin 10
vio io 0 {vdd}

* inputs through kit buffers on their own supply
* The deck that includes this file drives clk_source, pd_source and ppm_source.
xbclk clk_source 0 0 io io clk sky130_fd_sc_hd__buf_2
xbpd pd_source 0 0 io io pd sky130_fd_sc_hd__buf_2
xbppm ppm_source 0 0 io io ppm_en sky130_fd_sc_hd__buf_2
xbd0 0 0 0 io io dcode0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 io io dcode1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 io io dcode2 sky130_fd_sc_hd__buf_2
xbd3 io 0 0 io io dcode3 sky130_fd_sc_hd__buf_2

* macro and its coil
xdut vbat_pin vdd_pin 0 clk pd ppm_en dcode0 dcode1 dcode2 dcode3 coilp coiln ready tavio_cosim
xcoil coilp coiln 0 coil_fixture
cready ready 0 5f
