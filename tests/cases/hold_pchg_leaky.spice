* ----------------------------------------------------------------------------
* hold_pchg_leaky.spice: resistive keeper, leaky pull-downs, Y rising most
* ----------------------------------------------------------------------------

* precharge switch, 1 Mohm keeper, Y at twice the droop
.subckt rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
Sprecharge VPWR BL VPWR PCHB precharge
Rkeep      VPWR BL 1meg
Ey         Y VGND VPWR BL 2
.model precharge sw vt=0.9 ron=1k roff=1e15
.ends rf_pchg_keep_2

* 100 Mohm to ground, 10 nS more per volt of RWL
.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Rleak  RBL VGND 100meg
Cdrain RBL VGND 1f
Gnoise RBL VGND RWL VGND 1e-8
.ends rf_rdpd_1
