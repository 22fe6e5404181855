* H-bridge gate driver

.subckt tavio_drv PA PB GPA GPB GNA GNB VDDI VDEC VSS
xsidea PA GPA GPB GNA VDDI VDEC VSS tavio_drv_side
xsideb PB GPB GPA GNB VDDI VDEC VSS tavio_drv_side
.ends tavio_drv

* One diagonal: GN follows P, GP is its active-low copy on VDEC
.subckt tavio_drv_side P GP GPOTHER GN VDDI VDEC VSS
* NMOS gate buffer
* GN is held about 0.4 ns past the end of P. The PMOS gate restore is slower still,
* so the NMOS lets go 0.05 to 0.36 ns before its PMOS is off (B more than A).
* Two stages only, to keep the delay after the trigger short.
xs1 P S1 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xs2 S1 S2 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xi2 P S2 GNN VDDI VSS tavio_drv_nor2 wn=8 wp=12
xi3 GNN GN VDDI VSS tavio_drv_inv wn=27 wp=54 nf=6

* PMOS gate pull-down, timed by P alone
xd1 P N1 VDDI VSS tavio_drv_inv wn=1.5 wp=3
xd3 N1 PULL VDDI VSS tavio_drv_inv wn=6 wp=12 nf=2
xmpd GP PULL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* restore window, opened as soon as P ends
xw1 PULL W1 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xw2 W1 W2 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xw3 W2 W3 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xw4 W3 W4 VDDI VSS tavio_drv_inv wn=0.42 wp=0.84 l=0.5
xwn N1 W4 WIN VDDI VSS tavio_drv_nand2 wn=1 wp=1
xw5 WIN W5 VDDI VSS tavio_drv_inv wn=2 wp=4
xw6 W5 RESTORE VDDI VSS tavio_drv_inv wn=8 wp=16 nf=2

* PMOS gate pull-up
* Its gate is AC-coupled from the VDDI window and idles at VDEC, so it conducts
* only inside the window and needs no static path to a rail below VDEC.
xcr RESTORE KICK sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrk VDEC KICK VSS sky130_fd_pr__res_high_po w=0.35 l=21
xmpu GP KICK VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.5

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
