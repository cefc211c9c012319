# ----------------------------------------------------------------------------
# rdpd_release.tcl: the edges of rf_rdpd_1 from A and RWL to RBL
# ----------------------------------------------------------------------------

read_liberty $::env(RDPD_LIBERTY)
read_verilog [file join [file dirname [info script]] rdpd_release.v]
link_design rdpd_release

report_edges -from pulldown/A -to pulldown/RBL
report_edges -from pulldown/RWL -to pulldown/RBL
exit
