* ----------------------------------------------------------------------------
* rf_bit_wl_no_fall.spice: stand-in bit that writes a 1 only
* ----------------------------------------------------------------------------

.subckt rf_bit_wl_1 D WL VGND VNB VPB VPWR Q
Bwrite VGND Q i = v(WL,VGND) > 0.5*v(VPWR,VGND) ?
+ (v(D) > v(Q) ? (v(D)-v(Q))/200 : 0) : 0
Chold Q VGND 1p
Rleak Q VGND 1e12
.ends rf_bit_wl_1

.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Cgate A VGND 1f
.ends rf_rdpd_1
