* Injection pulse generator

.subckt tavio_pulsegen COILP COILN LOOP DCODE0 DCODE1 DCODE2 DCODE3 PA PB VDDI VSS

* enable and auto-zero window
* ZERO shorts the preamplifier for about 0.2 ns after LOOP rises, so its input
* settles at the trip point at once instead of through the feedback resistor.
xld1 LOOP LD1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xld2 LD1 LD2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xld3 LD2 LD3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xzn LOOP LD3 ZEROB VDDI VSS tavio_pulsegen_nand2
xzi ZEROB ZERO VDDI VSS tavio_pulsegen_inv wn=0.5 wp=1
xloopb LOOP LOOPB VDDI VSS tavio_pulsegen_inv wn=1 wp=2
xld4 LD3 LOOPD VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xmask LOOP LOOPD MASK VDDI VSS tavio_pulsegen_nand2

* preamplifier, resistor-biased inverter
* The 60 fF cap passes the slope of COILP, which crosses zero at its peak. The
* resistor from COILN adds a term in antiphase with COILP, so the trip comes
* early by the delay of the chain that follows.
xcs COILP SENSE sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
* 20 kOhm sets a lead of about 1.2 ns, 200 fF only blocks the DC
xrx COILN LEAD VSS sky130_fd_pr__res_high_po w=0.35 l=22
xcx LEAD SENSE sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 26 uA at the trip point
xmn AMP SENSE FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp AMP SENSE HEAD VDDI sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
* 20 kOhm keeps the output out of the rails at the start-up amplitude
xrf AMP SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=21.5

* supply switches
* The long devices keep about 1 uA flowing while LOOP is low, which holds SENSE
* and the lead cap at their running bias, so the first peak after XING is timed
* right. Cutting the supply instead leaves a 0.9 V step that takes ns to decay.
xmfoot FOOT LOOP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhead HEAD LOOPB VDDI VDDI sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* The NMOS keeper is two 8 um long devices in series because a single 20 um
* one fails the operating point at ss.
xmkeepn FOOT VDDI KEEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeepn2 KEEP VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeepp HEAD VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* auto-zero switch
xzsn AMP ZERO SENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xzsp AMP ZEROB SENSE VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* square up, same ratio as the preamplifier so it sits at the same trip point
xg1 AMP AMPB VDDI VSS tavio_pulsegen_inv wn=1 wp=2.5

* tunable delay, code-switched loads
* The wide PMOS evens the rise and fall into the trim load, so A and B match.
xg2 AMPB SLOW VDDI VSS tavio_pulsegen_inv wn=0.8 wp=3
xsw0 SLOW DCODE0 TRIM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw1 SLOW DCODE1 TRIM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw2 SLOW DCODE2 TRIM2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xsw3 SLOW DCODE3 TRIM3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
+ ad=0.97 as=0.97 pd=7.3 ps=7.3
xct0 TRIM0 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xct1 TRIM1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xct2 TRIM2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xct3 TRIM3 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xg3 SLOW SLOWB VDDI VSS tavio_pulsegen_inv wn=1 wp=2
xg4 SLOWB TRIGA VDDI VSS tavio_pulsegen_inv wn=1 wp=2
xg5 SLOW TRIGB VDDI VSS tavio_pulsegen_inv wn=1 wp=2

* alternate the diagonals
* The injection itself swings the sensed slope for a moment, which would fire
* the other diagonal at once. A latch remembers the diagonal fired last, and
* the other one is enabled only after about 2.5 ns, well before its peak.
* MASK starts the latch as if A had fired, because the first peak after XING
* is the COILN maximum.
xlatchq PB VSS LAST_B LAST_A VDDI VSS tavio_pulsegen_nor3
xlatchqb PA LAST_A MASK LAST_B VDDI VSS tavio_pulsegen_nor3
xh1 LAST_A H1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh2 H1 H2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh3 H2 H3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh4 H3 HELD_A VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh5 HELD_A HELD_B VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xena LAST_A HELD_A MASK ENABLE_A VDDI VSS tavio_pulsegen_nor3
xenb LAST_B HELD_B MASK ENABLE_B VDDI VSS tavio_pulsegen_nor3

* pulse formers
xformera TRIGA ENABLE_A PA VDDI VSS tavio_pulsegen_former
xformerb TRIGB ENABLE_B PB VDDI VSS tavio_pulsegen_former

* wiring
cw_SENSE SENSE VSS 3f
cw_AMP AMP VSS 2f
cw_SLOW SLOW VSS 3f
cw_TRIGA TRIGA VSS 2f
cw_TRIGB TRIGB VSS 2f
cw_PA PA VSS 5f
cw_PB PB VSS 5f

.ends tavio_pulsegen

* Edge to pulse of about 0.6 ns, gated by the enable
.subckt tavio_pulsegen_former TRIG ENABLE P VDDI VSS
xd1 TRIG DEL1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xd2 DEL1 DEL2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xd3 DEL2 TRIGD VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xnand TRIG TRIGD ENABLE PN VDDI VSS tavio_pulsegen_nand3
xout PN P VDDI VSS tavio_pulsegen_inv wn=1 wp=2
.ends tavio_pulsegen_former

.subckt tavio_pulsegen_inv IN OUT VDDI VSS wn=0.5 wp=1 l=0.15
xmp OUT IN VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_inv

.subckt tavio_pulsegen_nand2 A B Y VDDI VSS
xpa Y A VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tavio_pulsegen_nand2

.subckt tavio_pulsegen_nand3 A B C Y VDDI VSS
xpa Y A VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc Y C VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnb N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends tavio_pulsegen_nand3

.subckt tavio_pulsegen_nor3 A B C Y VDDI VSS
xpa P1 A VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb P2 B P1 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc Y C P2 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tavio_pulsegen_nor3
