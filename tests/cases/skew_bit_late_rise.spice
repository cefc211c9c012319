* ----------------------------------------------------------------------------
* skew_bit_late_rise.spice: stand-in bit, a rising D passes 0.1 ns longer
* ----------------------------------------------------------------------------
* stored follows D through 100 ohm into 10 fF while WL is above VDD/2. A
* charging current sees WL through a 0.1 ns line instead, so a rising D needs
* 0.1 ns more hold than a falling one.

.subckt rf_bit_wl_1 D WL VGND VNB VPB VPWR Q
Tlate WL VGND late VGND z0=50 td=0.1n
Rlate late VGND 50
Bpass D stored i = (v(D) > v(stored) ? v(late) : v(WL)) > 0.5*v(VPWR) ? (v(D)-v(stored))/100 : 0
Cstored stored VGND 10f
Rleak stored VGND 1e12
Eq Q VGND stored VGND 1
.ends rf_bit_wl_1
