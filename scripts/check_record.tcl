# Check the committed Liberty against its record
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the options
set usage "usage: tclsh scripts/check_record.tcl ?-record FILE? ?FILE...?"
set record_file [file join $xd::home reports characterization.md]
set files $argv
if {[lindex $files 0] eq "-record"} {
    if {[llength $files] < 2} {
        puts stderr $usage
        exit 2
    }
    set record_file [lindex $files 1]
    set files [lrange $files 2 end]
}
if {[lsearch -glob $files -*] >= 0} {
    puts stderr $usage
    exit 2
}

# Name each file as the record does, relative to the checkout
set root [file normalize $xd::home]
set names {}
foreach file $files {
    set path [file normalize $file]
    if {[string first $root/ $path] == 0} {
        lappend names [string range $path [string length $root/] end]
    } else {
        lappend names $file
    }
}
if {![llength $files]} {
    set names [lmap path [lsort [glob -nocomplain -directory [file join $root liberty] *.lib]] {
        string cat liberty/ [file tail $path]
    }]
    if {![llength $names]} {
        puts "record: no committed Liberty in [file join $root liberty]"
        exit 1
    }
}

# Read the record
if {[catch {xd::record::read $record_file} record]} {
    puts "record: $record"
    exit 1
}

# Report each file
set problems [xd::record::compare $record $names $root]
foreach name $names {
    set found [lmap problem $problems {expr {[lindex $problem 0] eq $name ? [lindex $problem 1] : [continue]}}]
    if {[llength $found]} {
        foreach text $found {
            puts "record: $text"
        }
        continue
    }
    puts "record: $name sha256 [dict get $record $name sha256] matches the record of [dict get $record $name verdict] in $record_file"
}
foreach problem $problems {
    if {[lindex $problem 0] ni $names} {
        puts "record: [lindex $problem 1]"
    }
}
if {[llength $problems]} {
    puts "record: [llength $problems] [expr {[llength $problems] == 1 ? "problem" : "problems"}]"
    exit 1
}
