# Path designs
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Write each kit's path into designs/, or the folder given
set folder [file join $xd::home designs]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-dir"} {
    set folder [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/write_paths.tcl ?-dir FOLDER?"
    exit 2
}
file mkdir $folder
foreach kit [dict keys $xd::path::recipes] {
    set design [xd::path::build_design $kit]
    foreach kind {verilog spef} extension {v spef} {
        set file [file join $folder [dict get $design design].$extension]
        xd::deck::write_file $file [dict get $design $kind]
        puts "write_paths: $kit $kind written to $file"
    }
}
