rf_rdpd_1 leakage and rf_pchg_keep_2 conductance near VDD
* ----------------------------------------------------------------------------
* hold_pchg_hand.sp: pull-down leakage and keeper conductance at DC
* ----------------------------------------------------------------------------
* RBL of one rf_rdpd_1 with A high sits at VDD. leak_a is eight times its
* current with RWL at ground, and noise_leak_a with RWL at 0.15*VDD. BL of
* rf_pchg_keep_2 with PCHB high and Y held at ground sits at VDD and at
* 1 mV below, and conductance_s is the difference of its current per volt.

.option gmin=1e-15

* supplies
Vdd VPWR 0 {vdd}
Vss VGND 0 0
VA  A    0 {vdd}
VW  RWL  0 {0.15*vdd}

* pull-downs
VQ     QUIET 0 {vdd}
VN     NOISY 0 {vdd}
Xquiet A VGND VGND VGND VPWR VPWR QUIET rf_rdpd_1
Xnoisy A RWL  VGND VGND VPWR VPWR NOISY rf_rdpd_1

* keeper
VP    PCHB 0 {vdd}
VY    Y    0 0
VF    FULL 0 {vdd}
VS    SAG  0 {vdd-1m}
Xfull PCHB VGND VGND VPWR VPWR FULL Y rf_pchg_keep_2
Xsag  PCHB VGND VGND VPWR VPWR SAG  Y rf_pchg_keep_2

.control
op

let leak = -8*i(vq)
let noise_leak = -8*i(vn)
let conductance = (i(vs) - i(vf))/1m
echo "leak_a = $&leak"
echo "noise_leak_a = $&noise_leak"
echo "conductance_s = $&conductance"
.endc

.end
