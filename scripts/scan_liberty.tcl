# Scan the kits' shipped Liberty
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set usage "usage: tclsh scripts/scan_liberty.tcl ?-workers N? ?FILE ...?"

# Read one file as xd::load_kit would, then parse all of it
# A child process does this for each file, so that the memory of one
# large parse is given back before the next.
proc scan_one {file} {
    set header [xd::lib::read_header $file]
    xd::lib::header_facts $header $file
    xd::lib::parse [xd::read_text $file "Liberty file"] $file
}

if {[lindex $argv 0] eq "-one"} {
    if {[llength $argv] != 2} {
        puts stderr $usage
        exit 2
    }
    if {[catch {scan_one [lindex $argv 1]} message]} {
        puts "fail [string map {\n { }} $message]"
        exit 1
    }
    puts ok
    exit 0
}

# Read the options
set workers ""
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-workers"} {
        set workers [lindex $argv [incr i]]
        if {![string is integer -strict $workers] || $workers < 1} {
            puts stderr $usage
            exit 2
        }
    } elseif {[string match -* $word]} {
        puts stderr $usage
        exit 2
    } else {
        lappend files $word
    }
}
set workers [xd::deck::workers $workers]

# List every shipped Liberty file of both kits
if {![llength $files]} {
    set files [lsort [glob -nocomplain [file join [xd::kit::expand {$PDK_ROOT}] * libs.ref * lib *.lib]]]
}
if {![llength $files]} {
    puts stderr "scan: no Liberty file found"
    exit 1
}
puts "scan: [llength $files] files with $workers workers"

# Run the files in child processes
set script [file normalize [info script]]
set queue $files
set running 0
set done 0
set results {}
set started [clock milliseconds]

proc start_next {} {
    global queue running script
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue file]
    set channel [open [list | [info nameofexecutable] $script -one $file 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $file]
    incr running
}

proc finish {channel file} {
    global running done results files
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text [string trim $::output($channel)]
    unset ::output($channel)
    if {[catch {close $channel}] && ![string match fail* $text]} {
        set text "fail the child stopped: $text"
    }
    if {$text ne "ok" && ![string match "fail *" $text]} {
        set text "fail unreadable child output: $text"
    }
    dict set results $file $text
    incr running -1
    incr done
    puts "scan: \[$done/[llength $files]\] [lindex $text 0] $file"
    flush stdout
    start_next
    if {!$running} {
        set ::finished 1
    }
}

for {set i 0} {$i < $workers} {incr i} {
    start_next
}
vwait finished

# Count the files per library
set counts {}
foreach file [lsort [dict keys $results]] {
    set library [file tail [file dirname [file dirname $file]]]
    if {![dict exists $counts $library]} {
        dict set counts $library {files 0 parsed 0}
    }
    dict with counts $library {
        incr files
        if {[dict get $results $file] eq "ok"} {
            incr parsed
        }
    }
}
puts "\n| library | files | parsed | failed |"
puts "|---|---|---|---|"
set failed 0
dict for {library count} $counts {
    dict with count {
        puts "| $library | $files | $parsed | [expr {$files - $parsed}] |"
        incr failed [expr {$files - $parsed}]
    }
}

# List the failures
if {$failed} {
    puts "\nFailed files:"
    foreach file [lsort [dict keys $results]] {
        if {[dict get $results $file] ne "ok"} {
            puts "  [string range [dict get $results $file] 5 end]"
        }
    }
}
puts "\nscan: [expr {[dict size $results] - $failed}] of [dict size $results] files parsed in [expr {([clock milliseconds] - $started) / 1000}] s"
exit [expr {$failed ? 1 : 0}]
