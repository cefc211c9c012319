* rf_bit_wl_1 as the 7-T latch: nfet_01v8_lvt pass, transmission-gate loop
.SUBCKT rf_bit_wl_1 D WL WLB VGND VNB VPB VPWR Q
*.PININFO D:I WL:I WLB:I VGND:P VNB:P VPB:P VPWR:P Q:O
XMNPASS stored WL D VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPMID inverse stored VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMID inverse stored VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMPOUT Q inverse VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNOUT Q inverse VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNLOOP stored WLB Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLOOP stored WL Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS rf_bit_wl_1
