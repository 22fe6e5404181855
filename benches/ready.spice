* Ready-state fixture: supplies, buffered inputs and the core on its coil

* battery behind its source resistance, logic supply through 10 ohm
vbat battery 0 {vbat}
rbat battery vbat_pin {rbat}
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_pin 10
vio io 0 {vdd}

* inputs through kit buffers on their own supply
* The deck that includes this file drives arm_source and ppm_source.
xbarm arm_source 0 0 io io arm sky130_fd_sc_hd__buf_2
xbppm ppm_source 0 0 io io ppm_en sky130_fd_sc_hd__buf_2
xbpd 0 0 0 io io pd sky130_fd_sc_hd__buf_2
xbdiv io 0 0 io io div_en sky130_fd_sc_hd__buf_2
xbrdy io 0 0 io io ready_i sky130_fd_sc_hd__buf_2
xbd0 0 0 0 io io dcode0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 io io dcode1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 io io dcode2 sky130_fd_sc_hd__buf_2
xbd3 io 0 0 io io dcode3 sky130_fd_sc_hd__buf_2

* macro core and its coil
xcore vbat_pin vdd_pin 0 pd ppm_en dcode0 dcode1 dcode2 dcode3 coilp coiln
+ arm div_en ready_i burst overrun ready en vddi tavio_core
xcoil coilp coiln 0 coil_fixture
cready ready 0 5f
cburst burst 0 2f
covr overrun 0 2f
