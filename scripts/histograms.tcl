# Wire histograms inside sta
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Print what make check measured
# A missing or unreadable results file fails the step.
set files [lmap name {held_out.tsv wires_sample.tsv} {file join $xd::home build study $name}]
if {[catch {xd::report {*}$files} message]} {
    puts "xd: report failed: $message"
    exit 1
}
puts "xd: report printed the histograms of [llength $files] results files"
exit 0
