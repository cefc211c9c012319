* furrow gen rf_pchg_keep --drive 2: written from cells/rf_pchg_keep.toml, do not edit
.SUBCKT rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
*.PININFO PCHB:I VGND:P VNB:P VPB:P VPWR:P BL:B Y:O
XMPPRE BL PCHB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPKEEP BL Y keep VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPWEAK keep VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
XMPINV_1 Y BL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPINV_2 Y BL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNINV Y BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS rf_pchg_keep_2
