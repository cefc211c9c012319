* ----------------------------------------------------------------------------
* hold_pchg_sinking.spice: keeper sinking BL, capacitive pull-downs
* ----------------------------------------------------------------------------

* precharge switch, 100 pA drawn from BL, Y at half the droop
.subckt rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
Sprecharge VPWR BL VPWR PCHB precharge
Isink      BL VGND 100p
Ey         Y VGND VPWR BL 0.5
.model precharge sw vt=0.9 ron=1k roff=1e15
.ends rf_pchg_keep_2

* 2 fF, 10 pS more per volt of RWL
.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Cdrain RBL VGND 2f
Gnoise RBL VGND RWL VGND 1e-11
.ends rf_rdpd_1
