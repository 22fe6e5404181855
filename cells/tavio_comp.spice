* Start comparator

* Level shifter VDDI to VDEC
* The weak pull-down holds P low while VDDI is off.
.subckt tavio_comp_shifter IN INB N P VDEC VSS
xpull_n N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_p P INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n N P VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_p P N VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdefault P VDEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavio_comp_shifter

.subckt tavio_comp INP INN EN OUT HIGH VDEC VDDI VSS

* Enable copies
xen_inv EN VSS VSS VDDI VDDI en_b sky130_fd_sc_hd__inv_1
xblank1 EN VSS VSS VDDI VDDI en_delayed1 sky130_fd_sc_hd__dlygate4sd3_1
xblank2 en_delayed1 VSS VSS VDDI VDDI en_delayed sky130_fd_sc_hd__buf_1

* Input pair on VDEC
* The coil common mode (VBAT/2) leaves no headroom for a mirror on VDDI, so the first two stages
* run from VDEC. The tail current follows EN directly.
xtail common EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xin_p mirror INP common VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xin_n sense INN common VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xload_p mirror mirror VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n sense mirror VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset the mirror while off
* A crossing leaves the sense node low when EN falls, and nothing else would lift it before the
* next burst. Both drains are tied to VDEC while EN is low, so the gain PMOS is off and the park
* transistor has nothing to fight.
xshift EN en_b en_hv_b en_hv VDEC VSS tavio_comp_shifter
xreset_mirror mirror en_hv VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sense sense en_hv VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain stage
* The sink outweighs the PMOS at balance, which is the deliberate offset toward OUT low. HIGH is
* also a port, so the kick latch on VDEC can be set without waiting for the logic path to OUT.
xgain_p HIGH sense VDEC VDEC sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgain_n HIGH EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpark HIGH en_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shift down to VDDI
xdown_n level HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_p level HIGH VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Blank the output at power-up
* The mirror starts with both drains near VDEC, so the sense node dips for a few hundred
* picoseconds after EN rises. The delayed enable holds OUT low through that dip.
xcross level VSS VSS VDDI VDDI crossed sky130_fd_sc_hd__inv_1
xgate crossed EN en_delayed VSS VSS VDDI VDDI out_b sky130_fd_sc_hd__nand3_1
xout out_b VSS VSS VDDI VDDI OUT sky130_fd_sc_hd__inv_2

.ends tavio_comp
