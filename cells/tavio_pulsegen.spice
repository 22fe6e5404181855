* Injection pulse generator

.subckt tavio_pulsegen COILP COILN LOOP CONNECTED DCODE0 DCODE1 DCODE2 DCODE3 PA PB VDDI VSS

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

* phase-lead network
* SENSE takes the slope of COILP through the 57 fF cap, a lagging share of
* COILP through 56 kOhm and a leading share of COILN through the code units.
* The trip leads the peak by atan(lead - lag over slope), so DCODE turns the
* phase of the trigger itself and moves A and B alike. In slope units the
* lag is 4.5 and each code step adds one, which keeps every step under 6
* degrees from -24 to +46 degrees.
xcs COILP SENSE sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* Each unit has its own block cap, so the coil's common mode stays off SENSE.
* Every branch has the same 8 ns time constant, which adds the same 10 degrees
* to each and lets a common-mode step at the first injections die out within a
* cycle. Longer block caps held SENSE off its trip point for 10 ns at ss_cold.
xcbp COILP LAGDC sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xrlag LAGDC SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=56
xcb0 COILN BLOCK0 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xcb1 COILN BLOCK1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcb2 COILN BLOCK2 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcb3 COILN BLOCK3 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
xru0 BLOCK0 UNIT0 VSS sky130_fd_pr__res_high_po w=0.35 l=256
xru1 BLOCK1 UNIT1 VSS sky130_fd_pr__res_high_po w=0.35 l=127
xru2 BLOCK2 UNIT2 VSS sky130_fd_pr__res_high_po w=0.35 l=63
xru3 BLOCK3 UNIT3 VSS sky130_fd_pr__res_high_po w=0.35 l=31

* code steering
* A unit that is not steered into SENSE is dumped to VSS, so its block cap
* sees the same load at every code.
xdci0 DCODE0 DCODEB0 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xdci1 DCODE1 DCODEB1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xdci2 DCODE2 DCODEB2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xdci3 DCODE3 DCODEB3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xsteer0 UNIT0 SENSE DCODE0 DCODEB0 VDDI VSS tavio_pulsegen_steer wn=0.42 wp=0.84
xsteer1 UNIT1 SENSE DCODE1 DCODEB1 VDDI VSS tavio_pulsegen_steer wn=0.42 wp=0.84
xsteer2 UNIT2 SENSE DCODE2 DCODEB2 VDDI VSS tavio_pulsegen_steer wn=0.84 wp=1.68
* on-resistance under 3% of the 31 kOhm unit at ss_cold
xsteer3 UNIT3 SENSE DCODE3 DCODEB3 VDDI VSS tavio_pulsegen_steer wn=1.68 wp=3.36

* preamplifier, resistor-biased inverter
* about 80 uA at the trip point, so its own delay stays short against the phase lead
xmn AMP SENSE FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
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
* and the phase-lead caps at their running bias, so the first peak after XING is timed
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
xg1n AMPB AMP FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p AMPB AMP HEAD VDDI sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
xg2n EDGE AMPB FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2p EDGE AMPB HEAD VDDI sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* EDGE floats near mid-rail on the starved rails while LOOP is low, so every
* gate it drives also takes LOOP, which stops their crowbar current.
xeb EDGE LOOP EDGEB VDDI VSS tavio_pulsegen_nand2 wn=2 wp=2.5

* open-loop pulse of A at the kick
* The kick lifts COILP and pulls COILN, so A pushes with it from the connect
* edge on. The tank gives no timing reference before its first zero.
xrk CONNECTED LAGC VSS sky130_fd_pr__res_high_po w=0.35 l=14
xck LAGC VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlk LAGC LAGCB VDDI VSS tavio_pulsegen_inv wn=0.42 wp=1
xkick CONNECTED LAGCB KICKB VDDI VSS tavio_pulsegen_nand2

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

* edge windows
* A diagonal may start only within about 0.8 ns of its edge of EDGE. The
* injection can flip EDGE for a few ns, and without the window the diagonal
* whose hold-off ends in that time would fire at once, far from its peak.
xre EDGE LAGE VSS sky130_fd_pr__res_high_po w=0.35 l=27
xce LAGE VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xle LAGE LOOP LAGEB VDDI VSS tavio_pulsegen_nand2 wn=0.84 wp=1
xle2 LAGEB LAGED VDDI VSS tavio_pulsegen_inv wn=0.42 wp=1
xfra EDGE LAGEB LOOP FRESHB_A VDDI VSS tavio_pulsegen_nand3 wn=2 wp=2
xfrb EDGEB LAGED LOOP FRESHB_B VDDI VSS tavio_pulsegen_nand3 wn=2 wp=2

* one-shot for each diagonal
* A pulse starts in its edge window and ends when an RC copy of its own
* output rises through an inverter threshold, about 0.6 ns later. The passive
* delay moves about 20% over the corners where a gate chain would move by a
* factor of two. While the pulse runs, START and GO hold themselves, so
* neither the end of the window nor the latch that the pulse sets can cut it
* short.
xdisa ENABLE_A DISABLE_A VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xdisb ENABLE_B DISABLE_B VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xgoa DISABLE_A PAN GO_A VDDI VSS tavio_pulsegen_nand2
xgob DISABLE_B PBN GO_B VDDI VSS tavio_pulsegen_nand2
xsta FRESHB_A PAN START_A VDDI VSS tavio_pulsegen_nand2 wn=2 wp=2
xstb FRESHB_B PBN START_B VDDI VSS tavio_pulsegen_nand2 wn=2 wp=2
xra PA LAG_A VSS sky130_fd_pr__res_high_po w=0.35 l=14
xrb PB LAG_B VSS sky130_fd_pr__res_high_po w=0.35 l=14
xca LAG_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcb LAG_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xla LAG_A END_A VDDI VSS tavio_pulsegen_inv wn=0.84 wp=1
xlb LAG_B END_B VDDI VSS tavio_pulsegen_inv wn=0.84 wp=1

* output gates, the same for A and B
* The kick enters A through the last gate, and B's last gate has a tied
* input in its place. B's start follows EDGE through one gate more than A's,
* about 30 ps at tt.
xouta START_A END_A GO_A PAN VDDI VSS tavio_pulsegen_nand3 wn=3 wp=2
xoutb START_B END_B GO_B PBN VDDI VSS tavio_pulsegen_nand3 wn=3 wp=2
xfina PAN KICKB PA VDDI VSS tavio_pulsegen_nand2 wn=3 wp=5
xfinb PBN VDDI PB VDDI VSS tavio_pulsegen_nand2 wn=3 wp=5

* wiring
cw_SENSE SENSE VSS 3f
cw_AMP AMP VSS 2f
cw_AMPB AMPB VSS 2f
cw_EDGE EDGE VSS 3f
cw_EDGEB EDGEB VSS 2f
cw_PAN PAN VSS 2f
cw_PBN PBN VSS 2f
cw_PA PA VSS 5f
cw_PB PB VSS 5f

.ends tavio_pulsegen

* One code unit: into SENSE through a transmission gate, or to VSS
.subckt tavio_pulsegen_steer UNIT SENSE ON OFF VDDI VSS wn=0.42 wp=0.84
xtn UNIT ON SENSE VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xtp UNIT OFF SENSE VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xdump UNIT OFF VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_steer

.subckt tavio_pulsegen_inv IN OUT VDDI VSS wn=0.5 wp=1 l=0.15
xmp OUT IN VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_inv

* A is the input next to the output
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
.subckt tavio_pulsegen_nand3 A B C Y VDDI VSS wn=1 wp=1
xpa Y A VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb N1 B N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_pulsegen_nand3

.subckt tavio_pulsegen_nor3 A B C Y VDDI VSS
xpa P1 A VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb P2 B P1 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc Y C P2 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tavio_pulsegen_nor3
