* ----------------------------------------------------------------------------
* skew_bit_wlb_pin.spice: stand-in bit that passes D until WL and WLB close
* ----------------------------------------------------------------------------
* stored follows D through 100 ohm into 10 fF while WL is above VDD/2 or WLB
* below it, as a transmission gate does, so the hold of either edge is the
* lateness of WLB.

.subckt rf_bit_wl_1 D WL WLB VGND VNB VPB VPWR Q
Bpass D stored i = (v(WL) > 0.5*v(VPWR)) || (v(WLB) < 0.5*v(VPWR)) ? (v(D)-v(stored))/100 : 0
Cstored stored VGND 10f
Rleak stored VGND 1e12
Eq Q VGND stored VGND 1
.ends rf_bit_wl_1
