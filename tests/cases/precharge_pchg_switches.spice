* ----------------------------------------------------------------------------
* precharge_pchg_switches.spice: 10 kohm precharge, 1 kohm read switches
* ----------------------------------------------------------------------------

* precharge closes as PCHB falls through 50% of 1.8 V
.subckt rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
Sprecharge VPWR BL VPWR PCHB precharge
Ey         Y VGND VPWR BL 1
.model precharge sw vt=0.9 ron=10k roff=1e15
.ends rf_pchg_keep_2

.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Sread  RBL VGND RWL VGND read
Cdrain RBL VGND 1f
.model read sw vt=0.9 ron=1k roff=1e15
.ends rf_rdpd_1
