* ----------------------------------------------------------------------------
* rf_bit_wl_stuck.spice: stand-in bit whose Q never moves
* ----------------------------------------------------------------------------

.subckt rf_bit_wl_1 D WL VGND VNB VPB VPWR Q
Rstuck Q VGND 1k
Cin D VGND 1f
Cwl WL VGND 1f
.ends rf_bit_wl_1

.subckt rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
Cgate A VGND 1f
.ends rf_rdpd_1
