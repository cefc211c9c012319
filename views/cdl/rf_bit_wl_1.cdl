* furrow gen rf_bit_wl --drive 1: written from cells/rf_bit_wl.toml, do not edit
.SUBCKT rf_bit_wl_1 D WL VGND VNB VPB VPWR Q
*.PININFO D:I WL:I VGND:P VNB:P VPB:P VPWR:P Q:O
XMPWLB closed WL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNWLB closed WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNPASS stored WL D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPPASS stored closed D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPMID inverse stored VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMID inverse stored VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPOUT Q inverse VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNOUT Q inverse VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNLOOP stored closed Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLOOP stored WL Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS rf_bit_wl_1
