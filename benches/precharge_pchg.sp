rf_pchg_keep_2 precharge of BL from ground
* ----------------------------------------------------------------------------
* precharge_pchg.sp: time to restore BL after a read
* ----------------------------------------------------------------------------
* BL carries eight words of two rf_rdpd_1, sixteen in all, which is the
* circuit of rf_rdpd_2, and 4 fF of wiring as in hold_pchg.sp. A is high on
* every word. PCHB is low until 1 ns, so BL precharges. PCHB rises, and RWL
* of word 1 is high from 1.5 to 3.5 ns and discharges BL, which leaves BL
* discharged with every RWL low. PCHB falls at 4.5 ns. Every edge is a
* straight 0.09875 ns ramp. Y drives 0.0041 pF.
* precharge_ns is the time from PCHB at 50% falling to BL at 90% of VDD:
* the least PCHB low time that restores BL.

.param ramp=0.09875n
.param wiring=4f

* supplies and cell
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xkeep PCHB VGND VGND VPWR VPWR BL Y rf_pchg_keep_2
Cwire BL 0 {wiring}
Cload Y 0 0.0041p

* clocks and inputs
VP  PCHB 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0)
VA  A    0 {vdd}
VR  READ 0 pwl(0 0 1.5n 0 {1.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)
VI  IDLE 0 0

* eight words of two rf_rdpd_1, word 1 read
Xword1a A READ VGND VGND VPWR VPWR BL rf_rdpd_1
Xword1b A READ VGND VGND VPWR VPWR BL rf_rdpd_1
Xword2a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword2b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword3a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword3b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword4a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword4b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword5a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword5b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword6a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword6b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword7a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword7b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword8a A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1
Xword8b A IDLE VGND VGND VPWR VPWR BL rf_rdpd_1

.tran 2p 7n

.control
run

let supply = v(vpwr)[0]
let half = 0.5*supply
let restored = 0.9*supply
meas tran bl_before find v(bl) at=4.5n
meas tran t_pchb when v(pchb)=$&half fall=1 from=4n
meas tran t_bl when v(bl)=$&restored rise=1 from=4n

let before = 100*bl_before/supply
let precharge = (t_bl - t_pchb)*1e9
echo "BL is $&before % of VDD as PCHB falls"
echo "precharge_ns = $&precharge"
.endc

.end
