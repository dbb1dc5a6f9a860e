# Print what the characterisation measured
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

puts [format "%-8s %-16s %-27s %-7s %5s %7s %8s %7s %9s %9s  %s" kit corner cell status arcs tables grid points "wall s" "CPU s" note]
set missing 0
foreach name $argv {
    if {![regexp {^([a-z0-9]+)_(.+)$} $name -> kit corner]} {
        puts stderr "summary: cannot read the corner name $name"
        exit 2
    }
    if {[catch {xd::pending::read_summary [file join $xd::home build liberty xd_$name.summary]} summary]} {
        puts stderr "summary: $summary"
        incr missing
        continue
    }
    dict for {cell facts} $summary {
        set row [xd::pending::summary_row $facts]
        puts [format "%-8s %-16s %-27s %-7s %5s %7s %8s %7s %9.1f %9.1f  %s" $kit $corner $cell \
            [dict get $facts status] {*}$row [dict get $facts seconds] [dict get $facts cpu] [xd::pending::summary_note $facts]]
    }
}
exit [expr {$missing > 0}]
