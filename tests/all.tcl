# Unit test runner
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose {pass error}
if {[llength $argv]} {
    configure {*}$argv
}

# Keep the latest totals
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Total Passed Skipped Failed} {
        set ::totals($kind) $numTests($kind)
    }
}
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}

runAllTests

# Report the totals
puts "$totals(Passed) passed, $totals(Failed) failed"
if {$totals(Failed) > 0 || $totals(Skipped) > 0 || $totals(Total) == 0} {
    exit 1
}
