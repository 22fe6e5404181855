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
* 32 kOhm sets the phase lead for the short chain that follows, 200 fF only blocks the DC
xrx COILN LEAD VSS sky130_fd_pr__res_high_po w=0.35 l=35
xcx LEAD SENSE sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 80 uA at the trip point, so its own delay stays short against the phase lead
xmn AMP SENSE FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp AMP SENSE HEAD VDDI sky130_fd_pr__pfet_01v8 w=7.5 l=0.15
+ ad=2.18 as=2.18 pd=15.58 ps=15.58
* 20 kOhm keeps the output out of the rails at the start-up amplitude
xrf AMP SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=21.5

* early trip at small swings
* EDGE feeds about 13 uA back into SENSE, always toward the next trip. Against
* the small signal of the first cycles it brings the trip forward by a few
* hundred ps, against the full swing by far less. A stronger feedback lets the
* edge chatter at ff_hot.
xrq EDGE SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=70

* clamp
* The injection edges kick SENSE by a volt through the sense caps. The diodes
* hold SENSE within a threshold of AMP, so it recovers before the next edge.
xclu AMP AMP SENSE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcld SENSE SENSE AMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply switches
* The long devices keep about 1 uA flowing while LOOP is low, which holds SENSE
* and the phase-lead cap at their running bias, so the first peak after XING is timed
* right. Cutting the supply instead leaves a 0.9 V step that takes ns to decay.
xmfoot FOOT LOOP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xmhead HEAD LOOPB VDDI VDDI sky130_fd_pr__pfet_01v8 w=24 l=0.15
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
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

* square up
* Two replicas of the preamplifier on the same switched rails, so each trips
* exactly at the preamplifier's own bias point and the small swings of the
* first cycles still give sharp edges.
xg1n AMPB AMP FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p AMPB AMP HEAD VDDI sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
* twice as wide to drive the trim load and both output gates
xg2n EDGE AMPB FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2p EDGE AMPB HEAD VDDI sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* tunable delay, code-switched loads on the squared edge
* The loads are kept small, so the delay after the trigger stays short and
* tracks the corners little. 4'b1000 puts about 16 fF on EDGE.
xsw0 EDGE DCODE0 TRIM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw1 EDGE DCODE1 TRIM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw2 EDGE DCODE2 TRIM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw3 EDGE DCODE3 TRIM3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xct0 TRIM0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xct1 TRIM1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xct2 TRIM2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xct3 TRIM3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8

* pulse end, about 0.6 ns after the trigger
xe1 EDGE END1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xe2 END1 END2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xe3 END2 END3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=0.5
xe4 END3 AMPD VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84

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

* gate each diagonal ahead of its edge
* GO_A goes high once A is enabled and falls back at the pulse end, STOP_B
* likewise for B, so neither sits in the trigger path.
xdisa ENABLE_A DISABLE_A VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xgoa AMPD DISABLE_A GO_A VDDI VSS tavio_pulsegen_nor2
xstopb AMPD ENABLE_B STOP_B VDDI VSS tavio_pulsegen_nand2

* output gates
* A fires on the rising EDGE through a gate and an inverter, B on the falling
* EDGE through one gate.
xouta EDGE GO_A PAN VDDI VSS tavio_pulsegen_nand2 wn=3 wp=2
xinva PAN PA VDDI VSS tavio_pulsegen_inv wn=2 wp=5
xoutb EDGE STOP_B PB VDDI VSS tavio_pulsegen_nor2 wn=1.5 wp=6

.ends tavio_pulsegen

.subckt tavio_pulsegen_inv IN OUT VDDI VSS wn=0.5 wp=1 l=0.15
xmp OUT IN VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_inv

.subckt tavio_pulsegen_nand2 A B Y VDDI VSS wn=1 wp=1
xpa Y A VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_nand2

* A is the input next to the output
.subckt tavio_pulsegen_nor2 A B Y VDDI VSS wn=0.5 wp=2
xpb P1 B VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa Y A P1 VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_nor2

.subckt tavio_pulsegen_nor3 A B C Y VDDI VSS
xpa P1 A VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb P2 B P1 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc Y C P2 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tavio_pulsegen_nor3
