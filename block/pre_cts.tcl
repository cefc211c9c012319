# ----------------------------------------------------------------------------
# pre_cts.tcl: no clock tree on the precharge and evaluate nets
# ----------------------------------------------------------------------------

# Their loads are the dont_touch furrow cells, whose pins CTS may not
# disconnect, so both nets stay as synthesis left them.
set_cts_config -skip_nets {pchb evalb}
