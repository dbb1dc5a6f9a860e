# Map the designs with the written Liberty
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the corners
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/gate_map.tcl KIT_CORNER... (for example sky130_tt_025C_1v80)"
    exit 2
}

# Map each corner
set failed 0
foreach argument $argv {
    if {![regexp {^([a-z0-9]+)_(.+)$} $argument -> kit corner]} {
        puts "map: $argument ... failed: cannot split it into kit and corner"
        incr failed
        continue
    }
    puts -nonewline "map: $kit $corner ... "
    flush stdout
    set liberty [file join $xd::home build liberty xd_${kit}_$corner.lib]
    set design [file join $xd::home designs map_$kit.v]
    set folder [file join $xd::home build map ${kit}_$corner]

    # Check the files, then look up the kit's flops
    if {[catch {
        xd::map::check_inputs $liberty $design
        set required [xd::map::kit_flops $kit]
        xd::map::run $liberty $design map_$kit $folder $required
    } result]} {
        puts "failed: $result"
        incr failed
    } elseif {[dict get $result passed]} {
        set flops [lmap {cell number} [dict get $result required] {string cat "$number $cell"}]
        puts "passed, [dict get $result cells] cells, [join $flops {, }]"
    } else {
        puts "failed, log in [dict get $result log]"
        foreach failure [dict get $result failures] {
            puts "    $failure"
        }
        incr failed
    }
}

# Report the outcome
if {$failed} {
    puts "map: $failed of [llength $argv] runs failed"
    exit 1
}
puts "map: all [llength $argv] runs passed"
