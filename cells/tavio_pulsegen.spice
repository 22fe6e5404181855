* Injection pulse generator

.subckt tavio_pulsegen COILP COILN LOOP DCODE0 DCODE1 DCODE2 DCODE3 PA PB VDDI VSS

* enable
xloopb LOOP LOOPB VDDI VSS tavio_pulsegen_inv wn=0.5 wp=1

* Delay the pulse enable by about 1 ns to mask the edge the comparator makes
* while it settles after LOOP rises. Low LOOPD also clears the latch.
xld1 LOOP LD1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.42 l=1
xld2 LD1 LD2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xld3 LD2 LD3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.42 l=1
xld4 LD3 LOOPD VDDI VSS tavio_pulsegen_inv wn=0.5 wp=1

* slope sense on each coil terminal
xsensep COILP COILN SENSEP VSS tavio_pulsegen_sense
xsensen COILN COILP SENSEN VSS tavio_pulsegen_sense

* comparator, powered while LOOP is high
* SENSEP is above SENSEN while COILP rises, so RISE goes high at COILP's maximum.
xmtail TAIL LOOPB VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 MIRROR SENSEP TAIL VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 OUT SENSEN TAIL VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff OUT LOOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* second stage biased as a copy of half the tail current
xm5 RISE OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 RISE LOOPB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.6 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* square up, with code-switched loads for the offset
xg1 RISE SLOW VDDI VSS tavio_pulsegen_inv wn=0.5 wp=1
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
xg2 SLOW TRIGA VDDI VSS tavio_pulsegen_inv wn=1 wp=2
xg3 TRIGA TRIGB VDDI VSS tavio_pulsegen_inv wn=1 wp=2

* alternate the diagonals
* The injection itself swings the sensed slope for a moment, which would fire
* the other diagonal at once. A latch remembers the diagonal fired last, and
* the other one is enabled only after about 2.5 ns, well before its peak.
xlatchq PB LOOPDB LAST_B LAST_A VDDI VSS tavio_pulsegen_nor3
xlatchqb PA LAST_A VSS LAST_B VDDI VSS tavio_pulsegen_nor3
xloopdb LOOPD LOOPDB VDDI VSS tavio_pulsegen_inv wn=0.5 wp=1
xh1 LAST_A H1 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh2 H1 H2 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh3 H2 H3 VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh4 H3 HELD_A VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84 l=1
xh5 HELD_A HELD_B VDDI VSS tavio_pulsegen_inv wn=0.42 wp=0.84
xena LAST_A HELD_A LOOPDB ENABLE_A VDDI VSS tavio_pulsegen_nor3
xenb LAST_B HELD_B LOOPDB ENABLE_B VDDI VSS tavio_pulsegen_nor3

* pulse formers
xformera TRIGA ENABLE_A PA VDDI VSS tavio_pulsegen_former
xformerb TRIGB ENABLE_B PB VDDI VSS tavio_pulsegen_former

* wiring
cw_SENSEP SENSEP VSS 3f
cw_SENSEN SENSEN VSS 3f
cw_OUT OUT VSS 2f
cw_RISE RISE VSS 2f
cw_SLOW SLOW VSS 3f
cw_TRIGA TRIGA VSS 2f
cw_TRIGB TRIGB VSS 2f
cw_PA PA VSS 5f
cw_PB PB VSS 5f

.ends tavio_pulsegen

* Passive slope sense referenced to VSS
* The 10 fF cap passes the coil's slope, which crosses zero at the peak. The
* resistor from the opposite terminal adds a term in antiphase with the
* voltage, so the trip comes early and cancels the delay that follows. The
* cap to VSS keeps coil steps within the comparator's gate rating.
.subckt tavio_pulsegen_sense COIL OPPOSITE SENSE VSS
xcs COIL SENSE sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xrx OPPOSITE LEAD VSS sky130_fd_pr__res_high_po w=0.35 l=64
xcb LEAD SENSE sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcd SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xrs SENSE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.8
.ends tavio_pulsegen_sense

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
