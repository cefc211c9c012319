* furrow gen rf_rdpd --drive 1: written from cells/rf_rdpd.toml, do not edit
.SUBCKT rf_rdpd_1 A RWL VGND VNB VPB VPWR RBL
*.PININFO A:I RWL:I VGND:P VNB:P VPB:P VPWR:P RBL:B
XMNRWL RBL RWL stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS rf_rdpd_1
