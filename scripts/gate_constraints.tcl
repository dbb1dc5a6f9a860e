# Gate the written constraint tables
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the corners
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/gate_constraints.tcl KIT_CORNER... (for example sg13g2_slow_1p08V_125C)"
    exit 2
}

# Search finer than the characterisation does
set resolution 0.1e-12

set failed 0
set rows {}
foreach argument $argv {
    if {![regexp {^([a-z0-9]+)_(.+)$} $argument -> kit corner]} {
        puts "constraints: $argument ... failed: cannot split it into kit and corner"
        incr failed
        continue
    }
    set ::env(XD_RUN_FOLDER) [file join $xd::home build runs gate_${kit}_$corner]
    set liberty [file join $xd::home build liberty xd_${kit}_$corner.lib]
    if {[catch {
        xd::load_kit $kit -corner $corner
        set facts [xd::char::corner_facts]
        set library [lindex [xd::lib::parse [xd::read_text $liberty "written Liberty"] $liberty] 0]
        set summary [xd::pending::read_summary [file join $xd::home build liberty xd_${kit}_$corner.summary]]

        # Read the committed Liberty once, for the flip-flops of a sample
        set committed ""
        set committed_file [file join $xd::home liberty xd_${kit}_$corner.lib]
        if {[file exists $committed_file]} {
            set committed [lindex [xd::lib::parse [xd::read_text $committed_file "committed Liberty"] $committed_file] 0]
        }
    } message]} {
        puts "constraints: $kit $corner ... failed: $message"
        incr failed
        continue
    }

    # Search each flip-flop's tables at the fixed pairs
    set flops 0
    foreach cell_node [xd::lib::children $library cell] {
        if {![llength [xd::lib::children $cell_node ff]]} {
            continue
        }
        incr flops
        set cell [dict get $cell_node name]
        puts "constraints: $kit $corner $cell ..."
        if {[catch {
            lassign [xd::constraint::written_tables $cell_node [dict get $facts time_scale]] written arcs

            # Check a sampled flip-flop against the committed Liberty
            if {[dict exists $summary $cell constraints]} {
                xd::constraint::sampled_check $cell $written $committed [dict get $facts time_scale]
                puts "constraints: $kit $corner $cell: [dict get $summary $cell constraints]; no constraint table is built or committed"
                set checks {}
            } else {
                set info [xd::char::cell_info $facts $cell]
                set checks [xd::constraint::checks $info]
            }
            set wanted {}
            set compared {}
            set left_out [xd::constraint::left_out_tables $summary $cell]
            foreach check $checks {
                set name [dict get $check name]
                if {[dict exists $left_out $name] && ![dict exists $written $name]} {
                    puts "constraints: $kit $corner $cell $name is left out: [dict get $left_out $name]"
                    continue
                }
                if {![dict exists $written $name]} {
                    error "the Liberty has no $name table, and the characterisation did not leave it out"
                }
                if {[dict exists $left_out $name]} {
                    error "the Liberty holds $name, which the characterisation left out"
                }
                foreach {related pin} [xd::constraint::gate_pairs [dict get $written $name]] {
                    for {set index 0} {$index < [llength [dict get $check states]]} {incr index} {
                        lappend wanted [list $check $index $related $pin [dict create resolution $resolution] ""]
                    }
                    lappend compared [list $check $related $pin]
                }
            }
            set results {}
            set runs 0
            if {[llength $wanted]} {
                lassign [xd::constraint::run $facts $info $arcs $wanted gate] results runs
            }
            puts "constraints: $kit $corner $cell: [llength $wanted] searches, $runs runs"

            # Compare the written value with the largest searched one
            foreach entry $compared {
                lassign $entry check related pin
                set name [dict get $check name]
                set values {}
                for {set index 0} {$index < [llength [dict get $check states]]} {incr index} {
                    set result [dict get $results [xd::constraint::point_name $check $index $related $pin]]
                    if {[dict get $result status] ne "ok"} {
                        error "$name search at $related and $pin failed: [dict get $result reason]"
                    }
                    lappend values [dict get $result value]
                }
                set searched [xd::constraint::largest $values]
                set table [dict get $written $name]
                if {[dict exists $table index_2]} {
                    set looked_up [xd::table::lookup $table $related $pin]
                } else {
                    set looked_up [xd::table::lookup $table $pin]
                }
                lassign [xd::constraint::gate_judge $looked_up $searched] error allowed passed
                lappend rows [list $kit $corner $cell $name $related $pin $looked_up $searched $error $allowed $passed]
                if {!$passed} {
                    incr failed
                }
            }
        } message]} {
            puts "constraints: $kit $corner $cell ... failed: $message"
            incr failed
        }
    }
    if {!$flops} {
        puts "constraints: $kit $corner ... failed: the written Liberty holds no flip-flop"
        incr failed
    }
}

# Print the comparison
puts ""
puts "| kit | corner | cell | table | related slew | constrained slew | written ps | searched ps | error ps | allowed ps | verdict |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row kit corner cell name related pin looked_up searched error allowed passed
    puts [format "| %s | %s | %s | %s | %.4g | %.4g | %.2f | %.2f | %.2f | %.2f | %s |" $kit $corner $cell $name \
        $related $pin [expr {1e12 * $looked_up}] [expr {1e12 * $searched}] [expr {1e12 * $error}] \
        [expr {1e12 * $allowed}] [expr {$passed ? "pass" : "MISS"}]]
}
puts ""
if {$failed} {
    puts "constraints: $failed failures"
    exit 1
}
if {![llength $rows]} {
    puts "constraints: no written constraint table to compare; each one is left out, as printed above"
    exit 0
}
puts "constraints: all [llength $rows] comparisons passed"
