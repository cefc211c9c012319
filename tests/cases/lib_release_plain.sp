rf_rdpd_1 releasing a bitline that rf_pchg_keep_2 precharges
* ----------------------------------------------------------------------------
* lib_release_plain.sp: one point of the RWL release as a plain transient
* ----------------------------------------------------------------------------
* BL carries sixteen rf_rdpd_1 with A high and 4 fF of wiring. RWL of one of
* them rises at 2 ns and discharges BL while PCHB is high. PCHB falls at 4 ns,
* so the precharger fights the pull-down, and RWL falls at 7 ns with a 20-80%
* slew of 0.15 ns, a straight 0.25 ns ramp. Y drives 0.0041 pF. delay is from
* RWL at 50% to BL at 50%.

.param ramp=0.25n

Vdd   VPWR 0 {vdd}
Vss   VGND 0 0
VP    PCHB 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
VR    RWL  0 pwl(0 0 2n 0 2.05n {vdd} {7n-ramp/2} {vdd} {7n+ramp/2} 0)
Xkeep PCHB VGND VGND VPWR VPWR BL Y rf_pchg_keep_2
Cwire BL 0 4f
Cload Y 0 0.0041p
Xr1  VPWR RWL  VGND VGND VPWR VPWR BL rf_rdpd_1
Xi2  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi3  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi4  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi5  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi6  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi7  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi8  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi9  VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi10 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi11 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi12 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi13 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi14 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi15 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1
Xi16 VPWR VGND VGND VGND VPWR VPWR BL rf_rdpd_1

.tran 1p 12n

.control
run
let half = 0.5*v(vpwr)[0]
meas tran t_rwl when v(rwl)=$&half fall=1 from=6n
meas tran t_bl when v(bl)=$&half rise=1 from=6n
let delay = t_bl - t_rwl
echo "delay = $&delay"
.endc
