* Tavio analog core

* The start-up is a level above its drawn switches, so it is included here and not listed as a leaf.
.include tavio_startup.spice

.subckt tavio_core VBAT VDD VSS PD PPM_EN DCODE0 DCODE1 DCODE2 DCODE3 COILP COILN
+ ARM DIV_EN READY_I BURST OVERRUN READY EN VDDI

* supplies, decap, common mode
xsupply VBAT VDEC VDD VDDI VSS VCM COILP COILN PD DIV_EN READY_I READY EN tavio_supply

* burst start
xctrl PPM_EN ARM XING START LOOP BURST OVERRUN VDDI VSS tavio_ctrl
xstartup COILP COILN START CROSSING VCM SENSEP SENSEN VDEC VDDI VSS tavio_startup
xcomp SENSEP SENSEN START XING CROSSING VDEC VDDI VSS tavio_comp

* injection loop
xpulsegen COILP COILN LOOP DCODE0 DCODE1 DCODE2 DCODE3 PA PB VDDI VSS tavio_pulsegen
xdrv PA PB GPA GPB GNA GNB VDDI VDEC VSS tavio_drv
xhbridge COILP COILN GPA GPB GNA GNB VDEC VSS tavio_hbridge
.ends tavio_core
