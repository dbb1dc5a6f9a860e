# Wire model benchmark
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set folder [file join $xd::home build nets bench_wires]
xd::load_kit sg13g2 -corner lowest_vdd
set slew [xd::driven::middle_slew]
set levels [xd::wire::loaded_levels]
set anchors [xd::moments::anchors]
set settings [dict create levels $levels slew $slew order converged \
    c1 [dict get $anchors c1] c2 [dict get $anchors c2]]

# Give every sink of a net its figure by one model
proc every_sink {net model settings} {
    set context [xd::wire::prepare $net $model $settings]
    foreach index [dict get $net sinks] {
        xd::wire::figure $context $index
    }
}

# Time one model on one net
# Take the fastest of three batches, since other work on the machine only
# ever slows a batch down.
proc time_model {net model settings} {
    set nodes [llength [dict get $net nodes]]
    set repeats [expr {max(1, 20000 / $nodes)}]
    set microseconds Inf
    for {set batch 1} {$batch <= 3} {incr batch} {
        set microseconds [expr {min($microseconds, [lindex [time {every_sink $net $model $settings} $repeats] 0])}]
    }
    return $microseconds
}

# Time each model on trees of about 10^2, 10^3 and 10^4 nodes
set models {elmore gamma3 gamma3_ramp ratio krylov}
set rows {}
foreach target {100 1000 10000} {
    set net [xd::spef::tree_reaching $target 1 sg13g2 $folder]
    set nodes [llength [dict get $net nodes]]
    set sinks [llength [dict get $net sinks]]
    set times [dict create]
    foreach model $models {
        dict set times $model [time_model $net $model $settings]
        puts [format "bench: %s on a tree of %d nodes and %d sinks: %.3f ms per net" \
            $model $nodes $sinks [expr {[dict get $times $model] / 1000.0}]]
    }

    # Time one arnoldi child sta at the first sink
    set sink [lindex [dict get $net nodes] [lindex [dict get $net sinks] 0]]
    set start [clock microseconds]
    xd::driven::arnoldi $net $sink $slew ""
    dict set times arnoldi [expr {[clock microseconds] - $start}]
    puts [format "bench: one arnoldi child sta on the tree of %d nodes: %.1f ms" \
        $nodes [expr {[dict get $times arnoldi] / 1000.0}]]
    lappend rows [list $nodes $sinks $times]
}

# Print the table of ratios to elmore
puts [format "\n%-8s %-6s %10s %8s %8s %8s %8s %8s" nodes sinks "elmore ms" gamma3 gamma3_ramp ratio krylov "arnoldi ms"]
foreach row $rows {
    lassign $row nodes sinks times
    set elmore [dict get $times elmore]
    set ratios [lmap model [lrange $models 1 end] {format %.1f [expr {[dict get $times $model] / $elmore}]}]
    puts [format "%-8d %-6d %10.3f %8s %8s %8s %8s %8.1f" $nodes $sinks [expr {$elmore / 1000.0}] \
        {*}$ratios [expr {[dict get $times arnoldi] / 1000.0}]]
}
