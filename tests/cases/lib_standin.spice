* lib_standin.spice: ports of rf_pchg_keep_2 for tests that run no simulation
.subckt rf_pchg_keep_2 PCHB VGND VNB VPB VPWR BL Y
R0 BL Y 1k
.ends rf_pchg_keep_2
