* Power-on reset record: flip-flops leaning to 1, release levels and awake current

* Start both flip-flops leaning to 1
* Their storage nodes sit at 0.3 V on the 1 side, so each comes up holding 1 unless the
* reset clears it while VDD rises.
.ic v(xrstsync.x_1_.a_1108_47#)=0.3 v(xrstsync.x_2_.a_1108_47#)=0.3
+ v(xrstsync.x_1_.a_761_289#)=0.3 v(xrstsync.x_2_.a_761_289#)=0.3
+ v(rst_n)=0.3 v(xrstsync.stage)=0.3

.control
save v(vdd_pin) v(en) v(rst_n) v(ready) v(xsupply.detect) v(xsupply.sense) i(vdd)
run
meas tran t_en when v(en)=0.6 rise=1
meas tran vdd_release find v(vdd_pin) at=t_en
meas tran t_live when v(vdd_pin)=0.6 rise=1
meas tran rst_before max v(rst_n) from=t_live to=t_en
meas tran t_rst when v(rst_n)=0.6 rise=last
meas tran vdd_rst find v(vdd_pin) at=t_rst
let t_end = time[length(time) - 1]
let t_quiet = t_end - 20e-6
meas tran idd_awake avg i(vdd) from=t_quiet to=t_end
let release_v = vdd_release
let reset_v = vdd_rst
let early_rst_v = rst_before
let idd_na = -idd_awake * 1e9
echo "release_v = $&release_v"
echo "rst_release_v = $&reset_v"
echo "rst_before_release_v = $&early_rst_v"
echo "idd_awake_na = $&idd_na"
.endc
