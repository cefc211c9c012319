# ----------------------------------------------------------------------------
# sta.tcl: the routed rf8x4 through OpenSTA at one corner
# ----------------------------------------------------------------------------

# Each report follows a section line, and the last line is end, so that a
# report cut short shows.
proc section {name} {
    puts "section $name"
}

foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(NETLIST)
link_design rf8x4
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [get_clocks {pchb evalb we}]

section clocks
report_clock_properties

section unconstrained
check_setup -verbose -unconstrained_endpoints

# the drivers that the SPEF leaves out, each with the loads on its net, since
# an unused tie output has no wire to extract
proc loads {name} {
    set port [get_ports -quiet $name]
    if {$port ne ""} {
        set net [get_nets $name]
    } else {
        set pin [sta::find_pin $name]
        if {$pin eq "NULL"} {
            return -1
        }
        if {[$pin net] eq "NULL"} {
            return 0
        }
        set net [get_nets -of_objects [get_pins $name]]
    }
    return [expr {[llength [get_pins -quiet -of_objects $net -filter "direction != output"]] +
                  [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]}]
}

section parasitics
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
puts -nonewline $annotation
foreach line [split $annotation "\n"] {
    if {[string match " *" $line]} {
        set driver [string trim $line]
        puts "loads $driver [loads $driver]"
    }
}

# the merge cells, their tied pins and the paths through each input
set merges {}
foreach cell [get_cells -filter "ref_name == rf_rmerge4_1"] {
    lappend merges [get_full_name $cell]
}
foreach merge [lsort $merges] {
    section "instance $merge"
    report_constant [get_cells $merge]
    foreach pin {N E W S M U EVALB} {
        section "pin $merge/$pin"
        report_checks -unconstrained -path_delay min_max -through [get_pins $merge/$pin] \
            -format end -digits 3
    }
}

# Each instance of a master, sorted, then the checks of one pin of each,
# through the pin or to it.
proc listed {name master pattern pin way} {
    set instances {}
    foreach cell [get_cells -filter "ref_name == $master" $pattern] {
        lappend instances [get_full_name $cell]
    }
    section $name
    foreach instance [lsort $instances] {
        puts $instance
    }
    foreach instance [lsort $instances] {
        section "pin $instance/$pin"
        report_checks -unconstrained -path_delay min_max $way [get_pins $instance/$pin] \
            -format end -digits 3
    }
}

# the bits and the checks at and through each D pin
listed bits rf_bit_wl_1 * D -through

# the read select gates and the checks of rdec at each, against pchb
listed gates sky130_fd_sc_hd__and2_1 u_rgate* B -to

# the decoder's clock gating checks of waddr by we
section gating
report_checks -path_delay min_max -from [get_ports {waddr[*]}] -format end \
    -group_path_count 1000 -digits 3

section pulse
report_check_types -min_pulse_width -format end -max_count 1000 -digits 3

# the worst setup path from the precharge falling edge to a merge input
section arc
set inputs [get_pins -of_objects [get_cells -filter "ref_name == rf_rmerge4_1"] \
                -filter "direction == input"]
report_checks -path_delay max -from [get_cells -filter "ref_name == rf_pchg_keep_2"] \
    -to $inputs -format full -fields {slew cap} -digits 3

puts end
