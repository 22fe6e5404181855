* H-bridge gate driver

.subckt tavio_drv PA PB GPA GPB GNA GNB VDDI VDEC VSS
xsidea PA GPA GPB GNA VDDI VDEC VSS tavio_drv_side
xsideb PB GPB GPA GNB VDDI VDEC VSS tavio_drv_side
.ends tavio_drv

* One diagonal: GN follows P, GP is its active-low copy on VDEC
.subckt tavio_drv_side P GP GPOTHER GN VDDI VDEC VSS
* NMOS gate buffer
* GN starts from a copy of P delayed by two gates, so the NMOS turns on with
* the PMOS and not ahead of it, and is then held by the PMOS detector below
* until the PMOS is off. At every corner the NMOS releases last and clamps the
* low terminal to VSS, which sets the coil common mode near half the swing
* instead of letting PMOS tails pump it up.
xpd1 P PB1 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84
xpd2 PB1 PDEL VDDI VSS tavio_drv_inv wn=1 wp=2
xi2 PDEL HOLD GNN VDDI VSS tavio_drv_nor2 wn=8 wp=12
xi3 GNN GN VDDI VSS tavio_drv_inv wn=27 wp=54 nf=6

* PMOS gate pull-down, timed by P alone
xd1 P N1 VDDI VSS tavio_drv_inv wn=4 wp=8
xd3 N1 PULL VDDI VSS tavio_drv_inv wn=6 wp=12 nf=2
xmpd GP PULL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* restore window
* STRETCH follows P up at once and falls about 1 ns after P, through the weak
* PMOS of a skewed inverter, so a short P still opens a full window. RESTORE
* falls two gates after the end of P, together with PULL.
xsk1 STRETCHB P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk2 STRETCHB P VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk3 STRETCHB STRETCH VDDI VSS tavio_drv_inv wn=0.42 wp=0.84
* sized to swing the 2.4 pF coupling cap in about 0.1 ns
xwn N1 STRETCH RESTORE VDDI VSS tavio_drv_nand2 wn=16 wp=8

* PMOS gate pull-up
* Its gate is AC-coupled from the VDDI window and idles at VDEC, so it conducts
* only inside the window and needs no static path to a rail below VDEC.
* 150 um, because the gate swings only VDDI below VDEC and at ss_cold a 100 um
* device took 1.1 ns to release the bridge PMOS
xcr RESTORE KICK sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xrk VDEC KICK VSS sky130_fd_pr__res_high_po w=0.35 l=21
xmpu GP KICK VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15
+ ad=20.3 as=23.2 pd=143.6 ps=164.3

* release boost
* BOOST rises one gate after the end of P and lifts GP by about 0.5 V through
* 0.1 pF before the pull-up conducts. It falls at the start of P and helps the
* pull-down the same way.
xdb P BOOST VDDI VSS tavio_drv_inv wn=3 wp=6
xcb BOOST GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* PMOS-off detector
* A small copy of the bridge PMOS sees the same gate and source and holds
* REPLICA at VDEC while it conducts. The sink is switched on by the end of P,
* so it draws its 12 uA from VDEC only between the end of P and the PMOS
* release, about 60 uA. A thick inverter on VDEC with a high threshold reads REPLICA, and a
* thick inverter on VDDI brings the result down. The copy outweighs the sink
* until the bridge PMOS is within about 0.7 V of its threshold.
xmrep REPLICA GP VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink REPLICA N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp OFF REPLICA VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffn OFF REPLICA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmholdp ONLOW OFF VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmholdn ONLOW OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffered, because the weak thick inverter would give the NOR a slow edge
xon1 ONLOW ONLOWB VDDI VSS tavio_drv_inv wn=0.42 wp=0.84
xon2 ONLOWB HOLD VDDI VSS tavio_drv_inv wn=1 wp=2

* hold at VDEC
* The resistor holds GP while VDDI is off. The small PMOS refreshes GP each
* time the other diagonal fires, against coupling from the coil through Cgd.
xrh VDEC GP VSS sky130_fd_pr__res_high_po w=0.35 l=53
xmk GP GPOTHER VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
cw_GNN GNN VSS 5f
cw_PULL PULL VSS 5f
cw_RESTORE RESTORE VSS 5f
cw_GP GP VSS 15f
cw_REPLICA REPLICA VSS 1f
cw_STRETCH STRETCH VSS 2f

.ends tavio_drv_side

.subckt tavio_drv_inv IN OUT VDDI VSS wn=1 wp=2 nf=1 l=0.15
xmp OUT IN VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l={l} nf={nf}
+ ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)}
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf={nf}
+ ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)}
.ends tavio_drv_inv

.subckt tavio_drv_nand2 A B Y VDDI VSS wn=1 wp=1
xpa Y A VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_drv_nand2

* A is the input next to the output
.subckt tavio_drv_nor2 A B Y VDDI VSS wn=1 wp=2
xpb MID B VDDI VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa Y A MID VDDI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tavio_drv_nor2
