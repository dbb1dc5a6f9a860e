# Wire step proof
# Run every net of the wire study's CI sample at every study ramp in both
# classes, once at the step rule's step and once ten times finer, and
# compare every sink delay (within 0.01 ps) and the driver pin's delay
# (within 0.05 ps). Write reports/wire_step.md.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set refine 10
# Besides the CI sample, a small and a large training tree of each kit
# that took no part in choosing the rule's constants
set extra {sky130 {tree_sky130_3_5 tree_sky130_4001_15} sg13g2 {tree_sg13g2_23_5 tree_sg13g2_4021_15}}
set report_file [file join $xd::home reports wire_step.md]
set folder [file join $xd::home build wire step-[pid]]
set started [clock milliseconds]

# Name the run
set commit [string trim [exec git -C $xd::home rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $xd::home status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set run "`scripts/prove_step.tcl` on [xd::deck::workers] ngspice workers, on commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
puts "xd: step proof: $run"

set set [xd::study::read_net_set [file join $xd::home tests cases nets.tcl]]
set rows {}
set misses {}
set cpu [dict create rule 0.0 fine 0.0]
set runs_made 0
set runs_cached 0
foreach kit $xd::study::kits {
    lassign [xd::study::load_ramps $kit $set] levels slews
    set names [concat [dict get $set ci_sample $kit] [dict get $extra $kit]]
    set entries [lmap entry [xd::study::build_nets $kit $set training [file join $folder nets $kit]] {
        expr {[dict get $entry net name] in $names ? $entry : [continue]}
    }]
    if {[llength $entries] != [llength $names]} {
        error "the proof names nets that are not training nets of $kit: $names"
    }

    # Build both runs of every net, ramp and class
    set jobs {}
    set plan {}
    foreach entry $entries {
        set net [dict get $entry net]
        set name [dict get $net name]
        set sinks [xd::study::sinks $net]
        set position 0
        foreach slew $slews {
            foreach {label scale} [list rule 1 fine $refine] {
                set id ${name}_$position$label
                set job [xd::wire::reference_job $net $sinks $slew $levels ramp_$id $scale]
                lappend jobs $job
                regexp {\ntran (\S+) } [dict get $job text] -> step
                dict set plan ramp $name $slew $label [list ramp_$id $sinks $step]
                set built [xd::driven::job $net $sinks $slew "" driven_$id $scale]
                lappend jobs [dict get $built job]
                dict set plan driven $name $slew $label [list driven_$id [dict get $built context]]
            }
            incr position
        }
    }
    puts "xd: step proof: $kit, [llength $jobs] runs"
    set runs [xd::deck::run $jobs {*}[xd::study::run_options [file join $folder runs]]]
    dict for {id result} $runs {
        incr runs_made
        if {[dict exists $result cached] && [dict get $result cached]} {
            incr runs_cached
        }
    }

    # Compare the two steps
    dict for {name byslew} [dict get $plan ramp] {
        dict for {slew pair} $byslew {
            set figures {}
            foreach label {rule fine} {
                lassign [dict get $pair $label] id sinks step
                set result [dict get $runs $id]
                dict set cpu $label [expr {[dict get $cpu $label] + [dict get $result cpu]}]
                lappend figures [xd::wire::reference_figures $result $sinks $levels $id] $step
            }
            lassign $figures rule rule_step fine fine_step
            set judged [xd::wire::step_judge [dict create sinks [dict map {sink figure} $rule {dict get $figure delay}]] \
                [dict create sinks [dict map {sink figure} $fine {dict get $figure delay}]]]
            lappend rows [list $kit ramp $name $slew $rule_step $fine_step [dict get $judged sink] -]
            if {![dict get $judged passed]} {
                lappend misses [format "%s ramp %s at %.4g ps: a sink moved %.4f ps" $kit $name [expr {$slew * 1e12}] \
                    [expr {[dict get $judged sink] * 1e12}]]
            }
        }
    }
    dict for {name byslew} [dict get $plan driven] {
        dict for {slew pair} $byslew {
            set figures {}
            foreach label {rule fine} {
                lassign [dict get $pair $label] id context
                set result [dict get $runs $id]
                dict set cpu $label [expr {[dict get $cpu $label] + [dict get $result cpu]}]
                lappend figures [xd::driven::figures $context $result]
            }
            lassign $figures rule fine
            if {[dict size [dict get $rule failed]] || [dict size [dict get $fine failed]]} {
                error "$kit driven $name at [expr {$slew * 1e12}] ps: a sink was not measured"
            }
            set judged [xd::wire::step_judge \
                [dict create sinks [dict map {sink figure} [dict get $rule nodes] {dict get $figure delay}] driver [dict get $rule driver_delay]] \
                [dict create sinks [dict map {sink figure} [dict get $fine nodes] {dict get $figure delay}] driver [dict get $fine driver_delay]]]
            lappend rows [list $kit driven $name $slew [dict get $rule step] [dict get $fine step] [dict get $judged sink] [dict get $judged driver]]
            if {![dict get $judged passed]} {
                lappend misses [format "%s driven %s at %.4g ps: a sink moved %.4f ps and the driver pin %.4f ps" $kit $name \
                    [expr {$slew * 1e12}] [expr {[dict get $judged sink] * 1e12}] [expr {[dict get $judged driver] * 1e12}]]
            }
        }
    }
}

# Print and write the table
set lines [list "<!-- Generated by scripts/prove_step.tcl from $run. -->" "# Wire step proof" "" \
    "These figures come from $run." "" \
    "Every net of the wire study's CI sample in `tests/cases/nets.tcl`, with a small and a large training tree of each kit that took no part in choosing the step rule's constants, was run at every study ramp in both classes, once at the step that the wire step rule gives (the step at which linear interpolation moves one crossing of the fastest edge by at most 0.0025 ps, that edge being the input ramp or a quarter of the driver pin's expected transition, at most a quarter of that edge and no smaller than the window over 200,000 points) and once at a step ten times finer. The proof asks every sink delay to move by at most 0.01 ps and the driver pin's delay by at most 0.05 ps." "" \
    "| kit | class | net | input slew, ps | step, ps | finer step, ps | largest sink move, ps | driver pin move, ps |" "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row kit class name slew step fine worst driver
    if {$driver ne "-"} {
        set driver [format %.5f [expr {$driver * 1e12}]]
    }
    set line [format "| %s | %s | %s | %.4g | %.4g | %.4g | %.5f | %s |" $kit $class $name [expr {$slew * 1e12}] \
        [expr {$step * 1e12}] [expr {$fine * 1e12}] [expr {$worst * 1e12}] $driver]
    puts "xd: step proof: $line"
    lappend lines $line
}
lappend lines "" [format "The runs at the rule's step took %.0f s of ngspice CPU, and the finer runs %.0f s. %d of the %d runs were taken from the result cache, with the CPU time measured when they were made." \
    [dict get $cpu rule] [dict get $cpu fine] $runs_cached $runs_made]
if {[llength $misses]} {
    lappend lines "" "These points moved by more than the proof allows:" ""
    foreach miss $misses {
        lappend lines "- $miss"
        puts "xd: step proof: MISS: $miss"
    }
} else {
    lappend lines "" "Every point moved by less than the proof allows."
}
xd::deck::write_file $report_file "[join $lines \n]\n"
file delete -force $folder
puts [format "xd: step proof %s in %.0f s, ngspice CPU %.0f s at the rule's step and %.0f s finer" \
    [expr {[llength $misses] ? "FAILED" : "passed"}] [expr {([clock milliseconds] - $started) / 1000.0}] \
    [dict get $cpu rule] [dict get $cpu fine]]
exit [expr {[llength $misses] > 0}]
