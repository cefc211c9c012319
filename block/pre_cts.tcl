# ----------------------------------------------------------------------------
# pre_cts.tcl: no clock tree on the write, precharge and evaluate nets
# ----------------------------------------------------------------------------

# Their loads are the dont_touch furrow cells, whose pins CTS may not
# disconnect, so the three nets stay as synthesis left them. A buffer between
# rf_wlbuf_4 and the bits would only add skew between the bits of a word.
set_cts_config -skip_nets {pchb evalb we}

# repair_clock_inverters clones an inverter of a gated clock for each load,
# which would disconnect the dont_touch furrow cells (ODB-0370), so every
# inverter that drives a furrow cell is kept as it is.
set inverters {}
foreach net [get_nets -of_objects [get_pins -of_objects [get_cells u_*] \
                                       -filter "direction == input"]] {
    foreach driver [get_pins -of_objects $net -filter "direction == output"] {
        set cell [get_cells -of_objects $driver]
        if {[get_property [get_lib_cells -of_objects $cell] is_inverter]} {
            lappend inverters [get_full_name $cell]
        }
    }
}
foreach inverter [lsort -unique $inverters] {
    set_dont_touch [get_cells $inverter]
}
