* ----------------------------------------------------------------------------
* rf_bit_wl_fall_slow.spice: stand-in bit, fall slower than rise
* ----------------------------------------------------------------------------
* Q charges from D through 200 ohm and discharges through 500 ohm into 1 pF
* while WL is above VDD/2, so Q crosses 50% ln 2 RC after WL.

.subckt rf_bit_wl_1 D WL VGND VNB VPB VPWR Q
Bwrite VGND Q i = v(WL,VGND) > 0.5*v(VPWR,VGND) ?
+ (v(D) > v(Q) ? (v(D)-v(Q))/200 : (v(D)-v(Q))/500) : 0
Chold Q VGND 1p
Rleak Q VGND 1e12
.ends rf_bit_wl_1

.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Cgate A VGND 1f
.ends rf_rdpd_1
