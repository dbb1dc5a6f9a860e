# Characterise one kit corner
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Split the argument into kit and corner
if {[llength $argv] != 1 || ![regexp {^([a-z0-9]+)_(.+)$} [lindex $argv 0] -> kit corner]} {
    puts stderr "usage: tclsh scripts/characterize.tcl KIT_CORNER (for example sky130_ss_n40C_1v28)"
    exit 2
}

# Keep this corner's run folders apart from other corners running at the same time
set ::env(XD_RUN_FOLDER) [file join $xd::home build runs ${kit}_$corner]

xd::load_kit $kit -corner $corner
set summary [xd::characterize]

# Write the summary beside the Liberty
set file [file join $xd::home build liberty xd_${kit}_$corner.summary]
set channel [open $file w]
dict for {cell facts} $summary {
    puts $channel [list $cell $facts]
}
close $channel
puts "xd: summary in $file"
