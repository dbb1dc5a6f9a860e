# Characterise one kit corner
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the corner and the optional sample list
set usage "usage: tclsh scripts/characterize.tcl KIT_CORNER ?-sample FILE? (for example sky130_ss_n40C_1v28)"
if {[llength $argv] ni {1 3} || ![regexp {^([a-z0-9]+)_(.+)$} [lindex $argv 0] -> kit corner]} {
    puts stderr $usage
    exit 2
}
set sample ""
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-sample"} {
        puts stderr $usage
        exit 2
    }
    set sample [lindex $argv 2]
}

# Keep this corner's run folders apart from other corners running at the same time
set ::env(XD_RUN_FOLDER) [file join $xd::home build runs ${kit}_$corner]

xd::load_kit $kit -corner $corner
set cells [dict get [xd::kit::descriptor $kit] cells]
if {$sample eq ""} {
    set summary [xd::characterize]
} else {
    set tables [xd::sample::corner_tables [xd::sample::read $sample] ${kit}_$corner $cells]
    set count 0
    dict for {cell list} $tables {
        incr count [llength $list]
    }
    puts "xd: sample $sample: $count tables of [dict size $tables] of [llength $cells] cells at $kit $corner"
    set summary [xd::characterize -tables $tables \
        -sample "$count tables of [dict size $tables] of [llength $cells] cells, from $sample"]
}

# Write the summary beside the Liberty
set file [file join $xd::home build liberty xd_${kit}_$corner.summary]
set channel [open $file w]
dict for {cell facts} $summary {
    puts $channel [list $cell $facts]
}
close $channel
puts "xd: summary in $file"
