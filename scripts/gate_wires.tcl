# Held-out wire gate
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set results_file [file join $xd::home build study held_out.tsv]
set folder [file join $xd::home build wire gate-[pid]]
set started [clock milliseconds]

# Read the committed choice and check its hashes
set committed [xd::study::read_recommended [file join $xd::home tests cases recommended.tcl]]
set set [xd::study::read_net_set [file join $xd::home tests cases nets.tcl]]
set model [xd::study::committed_model $committed]
puts "xd: wire gate: [xd::study::label $model] from [dict get $committed run]"

# Build every net and check the hashes
# The training nets are built only for their fingerprint.
set built {}
foreach kit $xd::study::kits {
    lappend built {*}[xd::study::build_nets $kit $set {training held_out} [file join $folder nets $kit]]
}
set differences [xd::study::hash_differences $committed $set [xd::study::net_fingerprints $built]]
foreach line $differences {
    puts "xd: wire gate: $line"
}
puts "xd: wire gate: [llength $built] nets built, [llength $differences] hash differences"

# Run the held-out nets of each kit
set rows {}
set cpu 0.0
set runs 0
set cached 0
foreach kit $xd::study::kits {
    lassign [xd::study::load_ramps $kit $set] levels slews
    set entries [lmap entry $built {
        expr {[dict get $entry role] eq "held_out" && [dict get $entry net kit] eq $kit ? $entry : [continue]}
    }]
    puts "xd: wire gate: $kit, [llength $entries] held-out trees at ramps of [join [lmap slew $slews {format %.4g [expr {$slew * 1e12}]}] {, }] ps"
    set measured [xd::study::ramp_references $entries $slews $levels [file join $folder ramp]]
    set cpu [expr {$cpu + [dict get $measured cpu]}]
    incr runs [dict get $measured runs]
    incr cached [dict get $measured cached]
    set points [dict get $measured points]
    foreach values [xd::study::model_rows $kit ramp $entries [list $model] $points \
            [xd::study::ramp_inputs $points] [dict get $committed c2] $levels] {
        lappend rows [xd::study::row $values]
    }
}

# Print every sink
puts [format "xd: wire gate: %-7s %-20s %-5s %9s %11s %11s %9s %9s %6s" kit net node "ramp ps" "model ps" "ngspice ps" "error ps" "error %" share]
foreach row $rows {
    if {[dict get $row reference_ps] eq "-" || [dict get $row delay_ps] eq "-"} {
        puts [format "xd: wire gate: %-7s %-20s %-5s %9s no figure: %s" [dict get $row kit] [dict get $row net] \
            [dict get $row node] [dict get $row ramp_ps] [dict get $row note]]
        continue
    }
    set error [xd::study::error_of $row]
    puts [format "xd: wire gate: %-7s %-20s %-5s %9.4g %11.4f %11.4f %+9.4f %+9.3f %6.3f" [dict get $row kit] \
        [dict get $row net] [dict get $row node] [dict get $row ramp_ps] [dict get $row delay_ps] \
        [dict get $row reference_ps] [dict get $error ps] [dict get $error pct] [dict get $error share]]
}

# Judge the committed model
set verdict [xd::study::gate $rows $differences]
set facts [dict create run "scripts/gate_wires.tcl" committed $committed cpu $cpu runs $runs cached $cached]
xd::study::write_results $results_file "held-out wire gate" $facts [lmap row $rows {dict values $row}]
foreach failure [dict get $verdict failures] {
    puts "xd: wire gate: FAILED: $failure"
}
set sums [xd::study::summarize $rows]
set worst [expr {[dict get $sums worst_share] eq "" ? "-" : [format %.3f [dict get [xd::study::error_of [dict get $sums worst_share]] share]]}]
file delete -force $folder
puts [format "xd: wire gate: %d points, %d without a figure, %d without ngspice, worst %s times the bound" \
    [dict get $sums points] [dict get $sums missing] [dict get $sums failed] $worst]
puts [format "xd: wire gate: %d ngspice runs, %d of them from the cache, ngspice CPU %.1f s, %.0f s in all" \
    $runs $cached $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "xd: wire gate [expr {[dict get $verdict passed] ? "passed" : "FAILED"}]"
exit [expr {![dict get $verdict passed]}]
