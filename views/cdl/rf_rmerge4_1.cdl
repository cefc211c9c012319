* furrow gen rf_rmerge4 --drive 1: written from cells/rf_rmerge4.toml, do not edit
.SUBCKT rf_rmerge4_1 N E W S M U PCHB EVALB VGND VNB VPB VPWR Y
*.PININFO N:I E:I W:I S:I M:I U:I PCHB:I EVALB:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMPPRE x PCHB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XMNN x N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE x E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNW x W VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS x S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNM x M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPKEEP x keep VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XMPKINV keep x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNKINV keep x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEV evaluate EVALB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNEV evaluate EVALB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBU block U VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPBE block evaluate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNBU block U block_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNBE block_stack evaluate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPYX_1 Y x y_stack_1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPYX_2 Y x y_stack_2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPYX_3 Y x y_stack_3 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPYB_1 y_stack_1 block VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPYB_2 y_stack_2 block VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMPYB_3 y_stack_3 block VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNYX Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB Y block VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS rf_rmerge4_1
