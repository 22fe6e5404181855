* H-bridge

.subckt tavio_hbridge COILP COILN GPA GPB GNA GNB VDEC VSS

* diagonal A
* 60 ohm at full gate swing
xmp1 COILP GPA VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.5
* 12 ohm at 1.8 V gate drive
xmn2 COILN GNA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=340 l=0.5 nf=34
+ ad=49.3 as=52.2 pd=349.9 ps=370.5

* diagonal B
xmp2 COILN GPB VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.5
xmn1 COILP GNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=340 l=0.5 nf=34
+ ad=49.3 as=52.2 pd=349.9 ps=370.5

* tuning cap, 1.0 pF
xctune COILP COILN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.ends tavio_hbridge
