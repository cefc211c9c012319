# ----------------------------------------------------------------------------
# count.tcl: masters, areas and core of a routed block
# ----------------------------------------------------------------------------

if {[catch {read_db $::env(ODB)} message]} {
    puts "count: $message"
    exit 1
}

set block [ord::get_db_block]
if {$block == "NULL"} {
    puts "count: $::env(ODB) holds no block"
    exit 1
}
set micron [$block getDbUnitsPerMicron]

foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {![info exists count($name)]} {
        set count($name) 0
        set size($name) [list [expr {[$master getWidth] / double($micron)}] \
                              [expr {[$master getHeight] / double($micron)}]]
    }
    incr count($name)
}

foreach name [lsort [array names count]] {
    puts [format "master %s %d %.3f %.3f" $name $count($name) {*}$size($name)]
}

foreach {kind box} [list core [$block getCoreArea] die [$block getDieArea]] {
    puts [format "%s %.3f %.3f %.3f %.3f" $kind \
        [expr {[$box xMin] / double($micron)}] [expr {[$box yMin] / double($micron)}] \
        [expr {[$box xMax] / double($micron)}] [expr {[$box yMax] / double($micron)}]]
}
puts "end"
