* Static level shifter

.subckt tavio_ls IN OUT OUTB VDDI VHV VSS

* Input inverter
* Long PMOS keeps the off leakage in the pA range at 70 C.
xpi INB IN VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull-downs
* Wide enough to overpower the latch at VDDI 1.62 V and 0 C.
xn1 OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled loads
* Long and narrow so the pull-downs win easily and the crossover current stays a few uA.
xp1 OUTB OUT VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 OUT OUTB VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wiring
cw_INB INB VSS 0.5f
cw_OUT OUT VSS 1f
cw_OUTB OUTB VSS 1f
.ends tavio_ls
