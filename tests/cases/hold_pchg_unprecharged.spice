* ----------------------------------------------------------------------------
* hold_pchg_unprecharged.spice: keeper that never lifts BL
* ----------------------------------------------------------------------------

.subckt rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
Rdown BL VGND 1meg
Ey    Y VGND VPWR BL 1
Cgate PCHB VGND 1f
.ends rf_pchg_keep_2

.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Cdrain RBL VGND 1f
.ends rf_rdpd_1
