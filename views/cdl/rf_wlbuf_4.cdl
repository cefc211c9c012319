* furrow gen rf_wlbuf --drive 4: written from cells/rf_wlbuf.toml, do not edit
.SUBCKT rf_wlbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P X:O
XMPIN inverted A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNIN inverted A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPOUT_1 X inverted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPOUT_2 X inverted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPOUT_3 X inverted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPOUT_4 X inverted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNOUT_1 X inverted VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNOUT_2 X inverted VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNOUT_3 X inverted VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNOUT_4 X inverted VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS rf_wlbuf_4
