# Unit test runner
package require tcltest 2
namespace import ::tcltest::*

namespace eval ::runner {
    variable here [file dirname [file normalize [info script]]]
}
configure -testdir $::runner::here -verbose {pass error}

# Pick the test files
namespace eval ::runner {
    variable patterns {*.test}
    if {[llength $::argv] == 2 && [lindex $::argv 0] eq "-file"} {
        set patterns [lindex $::argv 1]
    } elseif {[llength $::argv]} {
        puts stderr "usage: tclsh tests/all.tcl ?-file PATTERNS?"
        exit 2
    }
    variable files {}
    foreach pattern $patterns {
        lappend files {*}[glob -nocomplain -directory $here $pattern]
    }
    set files [lsort -unique $files]
}

# Add up each file's results
array set ::runner::totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Total Passed Skipped Failed} {
        incr ::runner::totals($kind) $numTests($kind)
    }
}

# Run each file, and count a file that stops with an error as a failure
set ::runner::broken {}
foreach ::runner::file $::runner::files {
    puts "== [file tail $::runner::file]"
    flush stdout
    if {[catch {uplevel #0 [list source $::runner::file]} ::runner::message]} {
        puts "error in [file tail $::runner::file]: $::runner::message"
        lappend ::runner::broken [file tail $::runner::file]
    }
}

# Report the totals
namespace eval ::runner {
    if {[llength $broken]} {
        puts "test files that stopped with an error: [join $broken {, }]"
    }
    incr totals(Failed) [llength $broken]
    puts "$totals(Passed) passed, $totals(Failed) failed"
    if {$totals(Failed) > 0 || $totals(Skipped) > 0 || $totals(Total) == 0} {
        exit 1
    }
}
