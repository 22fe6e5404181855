* Supply, bias and enable

.subckt tavio_supply_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavio_supply_inv

.subckt tavio_supply_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tavio_supply_nand2

.subckt tavio_supply_nor2 A B Y VDD VSS
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavio_supply_nor2

.subckt tavio_supply VBAT VDEC VDD VDDI VSS VCM COILP COILN PD DIV_EN READY_I READY EN

* Power-on delay
* 4 MOhm and 1.8 pF keep EN low for about 5 us after VDD rises. Long-channel PMOS
* sources were tried and conduct far more than their length suggests in these models.
* The capacitor is already charged in power-down, so it costs no static current.
xrpor1 VDD por1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpor2 por1 por2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpor3 por2 por3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrpor4 por3 PORC VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xcpor PORC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Weak NMOS lifts the threshold to about 1.1 V and limits the crowbar current while PORC ramps.
xppend PEND PORC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnpend PEND PORC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable
xnoren PD PEND ENI VDD VSS tavio_supply_nor2
xinvenb ENI ENB VDD VSS tavio_supply_inv
xinven ENB EN VDD VSS tavio_supply_inv

* Header and VDDI pull-down
* L 0.35 cuts the off leakage by four decades against L 0.15 (about 0.5 nA at ff, 70 C).
xphdr VDDI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xnvddi VDDI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDDI decoupling, about 100 pF
xcvddi VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=480 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Ready and divider gates
xnandrdy READY_I ENI READYB VDD VSS tavio_supply_nand2
xinvrdy READYB READY VDD VSS tavio_supply_inv
xnanddiv DIV_EN ENI DIVB VDD VSS tavio_supply_nand2
xinvdiv DIVB DIVON VDD VSS tavio_supply_inv

* VDD detector
* Off-state leakage of the wide PMOS lifts ABSENT to VBAT once VDD is gone, and the
* VDD-gated NMOS holds it at VSS otherwise. Only leakage flows in either state.
xpabs ABSENT VBAT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnabs ABSENT VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Limiter shifter and switch
* ABSENT forces the shifter into its off state without VDD, so the latch cannot hold the
* switch on from its last state.
xlslim ENI LIMON LIMG VDD VBAT VSS tavio_ls
xnlimoff LIMON ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplim LIMX LIMG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Limiter, 320 kOhm
* Sets the refill peak to 14.3 uA at ff, 4.2 V, 10 kOhm and 70 C.
xrlim LIMX VDEC VSS sky130_fd_pr__res_high_po w=0.69 l=680

* VBAT decoupling, 5.4 pF
* Supplies the switch-on charge of the limiter and divider nodes, which would otherwise
* show up as 20-30 uA spikes through the battery resistance.
xcvbat VBAT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* Decap, 1.3 nF
xcdec VDEC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=715

* Divider shifter and switch
xlsdiv DIVON DIVON_H DIVG VDD VBAT VSS tavio_ls
xndivoff DIVON_H ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiv DIVX DIVG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Divider, 2 x 6 MOhm
* 0.30 uA at tt and 0.39 uA at ff.
xrdiv1 DIVX div1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv2 div1 div2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv3 div2 div3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv4 div3 div4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv5 div4 div5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv6 div5 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv7 VCM div7 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv8 div7 div8 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv9 div8 div9 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv10 div9 div10 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv11 div10 div11 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrdiv12 div11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* VCM hold, 60 pF
* With the 3 MOhm source this settles to 50 mV in about 0.5 ms, and it keeps the charge
* that a burst pulls through the coil bias resistors to a few mV.
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* Coil bias, 500 kOhm each
* A burst that moves the coil common mode pumps charge into the hold capacitor through
* these resistors. At 500 kOhm that moves VCM by only a few mV before the next enable.
xrbiasp VCM COILP VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrbiasn VCM COILN VSS sky130_fd_pr__res_high_po w=0.35 l=540

* Wiring
cw_VDEC VDEC VSS 100f
cw_VDDI VDDI VSS 200f
cw_VCM VCM VSS 20f
cw_COILP COILP VSS 10f
cw_COILN COILN VSS 10f
cw_ENB ENB VSS 20f
cw_EN EN VSS 10f
cw_LIMG LIMG VSS 5f
cw_DIVG DIVG VSS 5f
.ends tavio_supply
