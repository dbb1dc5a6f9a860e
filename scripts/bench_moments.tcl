# Moment engine benchmark
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set folder [file join $xd::home build nets bench]

# Time the recursion on one net
# Take the fastest of five batches, since other work on the machine only
# ever slows a batch down.
proc time_net {class net} {
    set nodes [llength [dict get $net nodes]]
    set repeats [expr {max(5, 200000 / $nodes)}]
    set microseconds Inf
    for {set batch 1} {$batch <= 5} {incr batch} {
        set microseconds [expr {min($microseconds, [lindex [time {xd::moments::compute $net} $repeats] 0])}]
    }
    puts [format "bench: %s of %d nodes: %.3f ms per call, the fastest of 5 batches of %d calls" \
        $class $nodes [expr {$microseconds / 1000.0}] $repeats]
    return [list $class $nodes $microseconds]
}

# Time trees and ladders of about 10^2 to 10^4 nodes
# The largest tree is the one of the most sinks the generator allows. A
# ladder visits its nodes in memory order and a tree does not.
set rows {}
foreach target {100 1000} {
    lappend rows [time_net tree [xd::spef::tree_reaching $target 1 sg13g2 $folder]]
}
lappend rows [time_net tree [xd::spef::find_net [xd::net tree -seed 1 -sinks $xd::spef::sink_limit \
    -kit sg13g2 -dir $folder]]]
# The node limit serves OpenSTA, which never sees these nets, so it is
# raised here to time a ladder of 10^5 nodes as well.
set xd::spef::node_limit 100000
foreach target {100 1000 10000 100000} {
    set ladder [xd::spef::ladder [expr {$target - 1}] 1000.0 1e-12]
    dict set ladder name ladder
    lappend rows [time_net ladder $ladder]
}

# Print the table with the ratios
puts [format "\n%-8s %-8s %12s %12s %12s %12s" net nodes "ms per call" "us per node" "node ratio" "time ratio"]
set previous {}
foreach row $rows {
    lassign $row class nodes microseconds
    set ratios {- -}
    if {[llength $previous] && [lindex $previous 0] eq $class} {
        set ratios [list [format %.2f [expr {double($nodes) / [lindex $previous 1]}]] \
            [format %.2f [expr {$microseconds / [lindex $previous 2]}]]]
    }
    puts [format "%-8s %-8d %12.3f %12.3f %12s %12s" $class $nodes [expr {$microseconds / 1000.0}] \
        [expr {$microseconds / $nodes}] {*}$ratios]
    set previous $row
}
