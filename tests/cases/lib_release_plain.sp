rf_rdpd_1 releasing bitlines that rf_pchg_keep_2 precharges, from A and from RWL
* ----------------------------------------------------------------------------
* lib_release_plain.sp: one point of the A and RWL releases as a plain transient
* ----------------------------------------------------------------------------
* Each of BLR and BLA carries sixteen rf_rdpd_1 and 4 fF of wiring. On BLR
* one cell has A high and its RWL moves, on BLA one cell has RWL high and its
* A moves. The moving input rises at 2 ns and discharges the bitline while
* PCHB is high. PCHB falls at 4 ns, so the precharger fights the pull-down,
* and the input falls at 7 ns with a 20-80% slew of 0.15 ns, a straight
* 0.25 ns ramp. Each Y drives 0.0041 pF. The deck prints the input's rise
* and fall at 50%, and the bitline's first rise through 50% after 2 ns.

.param ramp=0.25n

Vdd   VPWR 0 {vdd}
Vss   VGND 0 0
VP    PCHB 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
VR    RWL  0 pwl(0 0 2n 0 2.05n {vdd} {7n-ramp/2} {vdd} {7n+ramp/2} 0)
VA    A    0 pwl(0 0 2n 0 2.05n {vdd} {7n-ramp/2} {vdd} {7n+ramp/2} 0)

* RWL release
Xkr   PCHB VGND VGND VPWR VPWR BLR YR rf_pchg_keep_2
Cwr   BLR 0 4f
Clr   YR 0 0.0041p
Xr1   VPWR RWL VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr2  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr3  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr4  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr5  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr6  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr7  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr8  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr9  VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr10 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr11 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr12 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr13 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr14 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr15 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1
Xr16 VPWR VGND VGND VGND VPWR VPWR BLR rf_rdpd_1

* A release
Xka   PCHB VGND VGND VPWR VPWR BLA YA rf_pchg_keep_2
Cwa   BLA 0 4f
Cla   YA 0 0.0041p
Xa1   A VPWR VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa2  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa3  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa4  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa5  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa6  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa7  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa8  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa9  VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa10 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa11 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa12 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa13 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa14 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa15 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1
Xa16 VPWR VGND VGND VGND VPWR VPWR BLA rf_rdpd_1

.tran 1p 12n

.control
run
let half = 0.5*v(vpwr)[0]
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran rwl_fall when v(rwl)=$&half fall=1
meas tran rwl_release when v(blr)=$&half rise=1 from=2n
meas tran a_rise when v(a)=$&half rise=1
meas tran a_fall when v(a)=$&half fall=1
meas tran a_release when v(bla)=$&half rise=1 from=2n
echo "rwl_rise = $&rwl_rise"
echo "rwl_fall = $&rwl_fall"
echo "rwl_release = $&rwl_release"
echo "a_rise = $&a_rise"
echo "a_fall = $&a_fall"
echo "a_release = $&a_release"
.endc
