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

* Limiter, a current mirror of 1:95 by width
* A constant refill current brings the decap back within 250 us of a burst, where a
* resistor that meets the same peak leaves it 0.27 V low at tt. The reference runs from
* the switched node, so nothing flows in power-down.
xplimref LIMB LIMB LIMX LIMX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 95 um sets about 12 uA at ff, 4.2 V, res low and 70 C, and 3.6 uA at ss, 3.0 V and 0 C.
xplimout LIMO LIMB LIMX LIMX sky130_fd_pr__pfet_g5v0d10v5 w=95 l=5 nf=5 ad=16.53 as=16.53 pd=115.74 ps=115.74
* Holds the mirror gate at its source while the switch closes, so it ramps on without a spike.
xclimb LIMB LIMX sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Reference of about 0.16 uA at tt
xrlimref1 LIMB limref1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref2 limref1 limref2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref3 limref2 limref3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref4 limref3 limref4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref5 limref4 limref5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref6 limref5 limref6 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref7 limref6 limref7 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref8 limref7 limref8 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref9 limref8 limref9 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref10 limref9 limref10 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref11 limref10 limref11 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref12 limref11 limref12 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref13 limref12 limref13 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref14 limref13 limref14 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrlimref15 limref14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* 20 kOhm in series caps the current if the mirror gate is ever pulled low
xrlim LIMO VDEC VSS sky130_fd_pr__res_high_po w=0.69 l=42

* VBAT decoupling, 10.8 pF
* Supplies the switch-on charge of the limiter and divider nodes, which would otherwise
* show up as 20-30 uA spikes through the battery resistance.
xcvbat VBAT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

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

* VCM hold, 14.5 pF
* With the 3 MOhm source VCM follows half the battery pin within about 45 us. The refill
* after a burst pulls the pin down through the battery resistance, and a slower hold
* would still be off by tens of mV at the next enable.
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* Coil bias, 500 kOhm each
* A burst that moves the coil common mode pumps charge into the hold capacitor through
* these resistors. At 500 kOhm that moves VCM by only a few mV before the next enable.
xrbiasp VCM COILP VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrbiasn VCM COILN VSS sky130_fd_pr__res_high_po w=0.35 l=540

* Return the coil's leakage to VCM
* The off NMOS of the H-bridge and the start-up switch leak about 14 nA out of the coil at ff_hot,
* which the 2.8 MOhm of divider and bias turn into a 55 mV common-mode drop. A replica of a sixth of
* their width, off in the same way, sets a 1:10 PMOS mirror that puts the same current back into VCM,
* and it follows their corner and temperature.
xleak_replica leak_sense VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xleak_diode leak_sense leak_sense VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak_return VCM leak_sense VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.19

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
cw_LIMB LIMB VSS 5f
cw_leak_sense leak_sense VSS 5f
.ends tavio_supply
