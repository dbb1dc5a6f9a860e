# Wire-model study
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the options
set recommend [expr {"-recommend" in $argv}]
set sample [expr {"-sample" in $argv}]
foreach arg $argv {
    if {$arg ni {-recommend -sample}} {
        puts stderr "usage: study_wires.tcl ?-sample? ?-recommend?"
        exit 2
    }
}
if {$recommend && $sample} {
    puts stderr "study_wires.tcl: a sample run cannot recommend a model"
    exit 2
}
set set_file [file join $xd::home tests cases nets.tcl]
set committed_file [file join $xd::home tests cases recommended.tcl]
set results_file [file join $xd::home build study [expr {$sample ? "wires_sample.tsv" : "wires.tsv"}]]
set report_file [file join $xd::home reports wires.md]
set folder [file join $xd::home build wire study-[pid]]
set started [clock milliseconds]

# Name the run
set commit [string trim [exec git -C $xd::home rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $xd::home status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set how [expr {[info exists ::env(XD_RUN)] && $::env(XD_RUN) ne "" ? $::env(XD_RUN) : "`scripts/study_wires.tcl[expr {$sample ? " -sample" : ""}]` on [xd::deck::workers] ngspice workers"}]
set run "$how, on commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
puts "xd: wire study: $run"

set set [xd::study::read_net_set $set_file]
set hashes [xd::study::seed_hashes $set]
dict set hashes ranges [xd::study::range_hash]
set committed {}
if {[file exists $committed_file]} {
    set committed [xd::study::read_recommended $committed_file]
}

# Measure the ramp-driven class
set nets [dict create]
set entries [dict create]
set references [dict create]
set kit_facts [dict create]
set all_built {}
set cpu 0.0
set cached 0
set runs 0
foreach kit $xd::study::kits {
    lassign [xd::study::load_ramps $kit $set] levels slews
    dict set kit_facts $kit [dict create corner [dict get $xd::state corner] liberty [dict get $xd::state liberty] \
        slews [lmap slew $slews {xd::study::ps $slew}] levels $levels]
    set built [xd::study::build_nets $kit $set {training held_out} [file join $folder nets $kit]]
    lappend all_built {*}$built
    if {$sample} {
        set names [dict get $set ci_sample $kit]
        set built [lmap entry $built {expr {[dict get $entry net name] in $names && [dict get $entry role] eq "training" ? $entry : [continue]}}]
        if {[llength $built] != [llength $names]} {
            error "the CI sample of $kit names nets that are not training nets of the net set: $names"
        }
    }
    dict set entries $kit $built
    foreach entry $built {
        dict set nets [dict get $entry net name] [dict get $entry net]
    }
    puts "xd: wire study: $kit, [llength $built] nets at [llength $slews] ramps of [join [lmap slew $slews {format %.4g [expr {$slew * 1e12}]}] {, }] ps"
    set measured [xd::study::ramp_references $built $slews $levels [file join $folder ramp]]
    dict set references $kit [dict get $measured points]
    set cpu [expr {$cpu + [dict get $measured cpu]}]
    incr cached [dict get $measured cached]
    incr runs [dict get $measured runs]
    puts [format "xd: wire study: %s ramp-driven runs done, %d of %d from the cache, ngspice CPU %.1f s" $kit \
        [dict get $measured cached] [dict get $measured runs] [dict get $measured cpu]]
}
set ramp_cpu $cpu
dict set hashes nets [xd::study::net_fingerprints $all_built]
set ramp_cached $cached
set ramp_runs $runs

# Give the ramp-driven rows of models
proc ramp_rows {models c2 {roles {training held_out}}} {
    set rows {}
    foreach kit $xd::study::kits {
        set chosen [lmap entry [dict get $::entries $kit] {expr {[dict get $entry role] in $roles ? $entry : [continue]}}]
        set points [dict get $::references $kit]
        foreach values [xd::study::model_rows $kit ramp $chosen $models $points [xd::study::ramp_inputs $points] $c2 \
                [dict get $::kit_facts $kit levels]] {
            lappend rows [xd::study::row $values]
        }
    }
    return $rows
}

# Keep the rows of a model and role
proc rows_of {rows model {role ""}} {
    lmap row $rows {
        expr {[dict get $row model] eq $model && ($role eq "" || [dict get $row role] eq $role) ? $row : [continue]}
    }
}

# Refit c2 on the training nets
# A sample run takes it from the committed recommendation.
if {$sample} {
    if {![dict size $committed]} {
        error "a sample run needs the committed recommendation $committed_file"
    }
    set fit [dict create c2 [dict get $committed c2] cost "" points 0]
    set c2 [dict get $committed c2]
    puts "xd: wire study: sample run with the committed c2 $c2"
} else {
    set elmore_training [ramp_rows elmore "" training]
    set fit [xd::study::fit_c2 [xd::study::c2_points $elmore_training $nets]]
    set c2 [dict get $fit c2]
    puts [format "xd: wire study: c2 refitted to %.5g over %d training sinks (sum of squared relative errors %.4g)" \
        $c2 [dict get $fit points] [dict get $fit cost]]
}

# Measure every model on every net
# The whole study also gives krylov at the fixed order 4 that the
# recommendation named before the order converged, as a finding.
set models [list elmore gamma3 gamma3_ramp ratio ratio_c2 krylov]
if {!$sample} {
    lappend models krylov4
}
set rows [ramp_rows $models $c2]

# Recommend on the training nets
set candidate_shares [dict create]
set recommended ""
set committed_facts {}
if {!$sample} {
    foreach candidate $xd::study::candidates {
        dict set candidate_shares $candidate [xd::study::worst_share [rows_of $rows $candidate training]]
        puts [format "xd: wire study: %s, worst training error %.3f times the bound" [xd::study::label $candidate] \
            [dict get $candidate_shares $candidate]]
    }
    set recommended [xd::study::recommend $candidate_shares]
    puts "xd: wire study: $recommended recommended on the ramp-driven training nets"

    # Write the recommendation when asked, and judge it as the committed one
    if {$recommend} {
        set text [xd::study::recommended_text [dict create model $recommended order converged \
            share $xd::wire::convergence_share c2 [format %.6g $c2] run $run \
            training_sha256 [dict get $hashes training] held_out_sha256 [dict get $hashes held_out] \
            ranges_sha256 [dict get $hashes ranges] training_nets_sha256 [dict get $hashes nets training] \
            held_out_nets_sha256 [dict get $hashes nets held_out]]]
        xd::deck::write_file $committed_file $text
        puts "xd: wire study: wrote $committed_file"
        set committed [xd::study::read_recommended $committed_file]
    }

    # Judge the committed model on the held-out nets
    if {[dict size $committed]} {
        set name [xd::study::committed_model $committed]
        set held [ramp_rows [list $name] [dict get $committed c2] held_out]
        set verdict [xd::study::gate $held [xd::study::hash_differences $committed $set [dict get $hashes nets]]]
        set committed_facts [dict merge $committed [dict create label $name verdict $verdict \
            summary [xd::study::summarize $held]]]
        puts "xd: wire study: the committed $name [expr {[dict get $verdict passed] ? "meets" : "misses"}] the bound on the held-out nets"
    }
}

# Measure the driven class
# The ramp-driven models take the driver pin's slew that OpenSTA's
# arnoldi run computes for the same net and input ramp.
set driven_cpu 0.0
set driven_runs 0
set driven_cached 0
set arnoldi_seconds 0.0
foreach kit $xd::study::kits {
    xd::load_kit $kit -corner lowest_vdd
    set levels [dict get $kit_facts $kit levels]
    set slews [lmap slew [dict get $kit_facts $kit slews] {expr {$slew * 1e-12}}]
    set chosen [dict get $entries $kit]

    # Run ngspice on every net and ramp
    set jobs {}
    set contexts [dict create]
    foreach entry $chosen {
        set net [dict get $entry net]
        set position 0
        foreach slew $slews {
            set id [dict get $net name]_driven$position
            set parts [xd::driven::jobs $net [xd::study::sinks $net] $slew "" $id]
            lappend jobs {*}[lmap part $parts {dict get $part job}]
            dict set contexts $id [list [dict get $net name] $slew [lmap part $parts {dict get $part context}] \
                [lmap part $parts {dict get $part job id}]]
            incr position
        }
    }
    puts "xd: wire study: $kit, [llength $jobs] driven runs of [dict get [xd::kit::descriptor $kit] driver]"
    set outcomes [xd::deck::run $jobs {*}[xd::study::run_options [file join $folder driven]]]
    incr driven_runs [llength $jobs]
    set driven_references [dict create]
    dict for {id item} $contexts {
        lassign $item name slew part_contexts part_ids
        set joined [dict create figures {} failed {}]
        foreach context $part_contexts part_id $part_ids {
            set outcome [dict get $outcomes $part_id]
            if {[dict get $outcome cached]} {
                incr driven_cached
            }
            set driven_cpu [expr {$driven_cpu + [dict get $outcome cpu]}]
            if {[catch {xd::driven::figures $context $outcome} figures]} {
                foreach node [dict get $context nodes] {
                    dict set joined failed $node $figures
                }
            } else {
                dict set joined figures [dict merge [dict get $joined figures] [dict get $figures nodes]]
                dict set joined failed [dict merge [dict get $joined failed] [dict get $figures failed]]
            }
        }
        dict set driven_references $name $slew $joined
    }

    # Time every net and ramp with arnoldi
    set inputs [dict create]
    set arnoldi_rows {}
    set clock_start [clock milliseconds]
    foreach entry $chosen {
        set net [dict get $entry net]
        set name [dict get $net name]
        foreach slew $slews {
            set timed [xd::driven::arnoldi_nodes $net [xd::study::sinks $net] $slew]
            dict set inputs $name $slew [dict get $timed driver_slew]
            dict for {node figures} [dict get $driven_references $name $slew figures] {
                set arnoldi [dict get $timed nodes $node]
                lappend rows [xd::study::row [list $kit [dict get $entry class] driven [dict get $entry role] arnoldi \
                    $name $node [xd::study::ps $slew] [xd::study::ps $slew] [xd::study::ps [dict get $arnoldi delay]] \
                    [xd::study::ps [dict get $figures delay]] [xd::study::ps [dict get $arnoldi slew]] \
                    [xd::study::ps [dict get $figures slew]] "" - -]]
            }
        }
    }
    set arnoldi_seconds [expr {$arnoldi_seconds + ([clock milliseconds] - $clock_start) / 1000.0}]

    # Give the ramp-driven models the driver pin's slew
    foreach values [xd::study::model_rows $kit driven $chosen $models $driven_references $inputs $c2 $levels] {
        lappend rows [xd::study::row $values]
    }
    puts [format "xd: wire study: %s driven class done, ngspice CPU %.1f s so far" $kit $driven_cpu]
}

# Write the results
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set facts [dict create run $run sample $sample kits $kit_facts hashes $hashes \
    c2 $fit candidate_shares $candidate_shares recommended $recommended models $models committed $committed_facts \
    ramp_cpu $ramp_cpu ramp_runs $ramp_runs ramp_cached $ramp_cached driven_cpu $driven_cpu \
    driven_runs $driven_runs driven_cached $driven_cached arnoldi_seconds $arnoldi_seconds seconds $seconds \
    nets [dict map {kit built} $entries {lmap entry $built {list [dict get $entry net name] [dict get $entry class] \
        [dict get $entry role] [llength [dict get $entry net sinks]] [llength [dict get $entry net nodes]]}}]]
xd::study::write_results $results_file "wire study" $facts [lmap row $rows {dict values $row}]
puts "xd: wire study: wrote [llength $rows] rows to $results_file"

# Print the histograms
xd::report $results_file

# Write the report
if {!$sample} {
    xd::deck::write_file $report_file [xd::study::wire_markdown [xd::study::read_results $results_file]]
    puts "xd: wire study: wrote $report_file"
}
file delete -force $folder
puts [format "xd: wire study done in %.0f s, ngspice CPU %.1f s ramp-driven and %.1f s driven, arnoldi %.1f s" \
    $seconds $ramp_cpu $driven_cpu $arnoldi_seconds]
