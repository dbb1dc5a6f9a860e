# Choose the CI sample by measured cost
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set usage "usage: tclsh scripts/choose_sample.tcl RUN (the make run whose summaries are in build/liberty, for example \"make on commit abc1234\")"
if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}
set run [lindex $argv 0]

# Read every corner's summary
set summaries {}
foreach name $xd::choice::corners {
    set file [file join $xd::home build liberty xd_$name.summary]
    if {[catch {xd::pending::read_summary $file} summary]} {
        puts stderr "sample: $summary"
        exit 1
    }
    dict set summaries $name $summary
    puts "sample: read the costs of [dict size $summary] cells at $name"
}

# Choose and write
if {[catch {
    set factor [xd::choice::scale $summaries]
    puts [format "sample: the slowest run on record took %.2f times this run's CPU at sg13g2 slow_1p08V_125C" $factor]
    set chosen [xd::choice::choose $summaries $factor]
    xd::choice::write_sample [file join $xd::home tests cases ci_sample.tcl] $chosen $run
    xd::choice::write_costs [file join $xd::home reports ci_sample.md] $chosen $factor $run
} message]} {
    puts stderr "sample: $message"
    exit 1
}
set total 0.0
foreach entry $chosen {
    set total [expr {$total + [dict get $entry fixed] + [dict get $entry cost]}]
}
puts [format "sample: %d arcs, %.0f s of this run's ngspice CPU, %.0f s scaled to the slowest run on record" \
    [llength $chosen] $total [expr {$total * $factor}]]
