# Cell-model study
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# The fixed combinational cells and buf_8 of each kit
set study_cells {
    sky130 {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__buf_8}
    sg13g2 {sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_nor3_2 sg13g2_buf_8}
}
set corners {{sky130 lowest_vdd} {sky130 tt_025C_1v80} {sg13g2 lowest_vdd}}
set home_slew 2
set out [file join $xd::home reports cell_models.md]
set results_file [file join $xd::home build study cells.tsv]

# The variants of the report
# Each is a name, the model, what it is compared with, and which figure
# of which result holds its errors.
set variants {
    {linear-table  "linear fit of the shipped table" "shipped table" table linear}
    {slope-table   "linear fit with slope term, shipped table" "shipped table" table slope}
    {linear-ship   "linear fit of the shipped table" ngspice playback {linear shipped_fit}}
    {slope-ship    "linear fit with slope term, shipped table" ngspice playback {slope shipped_fit}}
    {linear-own    "linear fit of the own points" ngspice playback {linear own_fit}}
    {slope-own     "linear fit with slope term, own points" ngspice playback {slope own_fit}}
    {nldm-ship     "bilinear lookup of the shipped table" ngspice tables {linear shipped_table}}
    {nldm-own      "bilinear lookup of the own table" ngspice tables {linear own_table}}
}

# Name the run
set commit [string trim [exec git -C $xd::home rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $xd::home status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set how [expr {[llength $argv] ? [lindex $argv 0] : "`make study` on [xd::deck::workers] ngspice workers"}]
set run "$how, on commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"

# Collect a variant's errors of one arc
proc arc_errors {result kind figure} {
    set errors {}
    switch -- $kind {
        table {
            foreach entry [dict get $result against_table rows] {
                if {![dict get $entry seen $figure]} {
                    lappend errors {*}[dict get $entry $figure errors]
                }
            }
        }
        playback - tables {
            lassign $figure variant name
            foreach entry [dict get $result playback rows] {
                if {$kind eq "playback" && [dict get $entry seen $variant]} {
                    continue
                }
                if {[dict exists $entry $variant $name]} {
                    lappend errors {*}[dict get $entry $variant $name errors]
                }
            }
        }
    }
    return $errors
}

# Study each corner
set findings {}
set misses {}
set total_cpu 0.0
foreach pair $corners {
    lassign $pair kit corner
    set corner [xd::load_kit $kit -corner $corner]
    set ::env(XD_RUN_FOLDER) [file join $xd::home build runs study_${kit}_$corner]
    set started [clock milliseconds]
    set xd::char::cpu 0.0
    set file [dict get $xd::state liberty]

    # Prepare every arc
    set prepared {}
    foreach cell [dict get $study_cells $kit] {
        foreach arc [xd::fit::shipped_arcs $file $cell] {
            set name "$cell [join $arc { }]"
            if {[catch {xd::fit::prepare_playback [xd::fit::prepare $cell $arc $home_slew]} result]} {
                puts "xd: study: $name at $kit $corner cannot be played back: $result"
                lappend misses [list $kit $corner $cell $arc $result]
                continue
            }
            lappend prepared [list $name $cell $arc $result]
        }
    }
    puts "xd: study: $kit $corner, [llength $prepared] arcs to play back"

    # Run every playback of the corner together
    set runs [xd::fit::playback_run [lmap entry $prepared {dict get [lindex $entry 3] plan}]]
    set results {}
    foreach entry $prepared played $runs {
        lassign $entry name cell arc prepared_arc
        set result [xd::fit::finish_playback $prepared_arc $played]
        xd::fit::print $result
        foreach miss [dict get $result playback failed] {
            lappend misses [list $kit $corner $cell $arc [format "point at slew %.2f ps, load %.3f fF: %s" \
                [expr {1e12 * [dict get $miss slew]}] [expr {1e15 * [dict get $miss load]}] [dict get $miss cause]]]
        }
        lappend results [list $name $result]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set total_cpu [expr {$total_cpu + $xd::char::cpu}]
    puts [format "xd: study: %s %s done, %d arcs, %.1f s, ngspice CPU %.1f s" $kit $corner [llength $results] $seconds $xd::char::cpu]
    set signed_off [expr {[llength $results] ? [dict get [lindex $results 0 1] signed_off] : 1}]
    lappend findings [dict create kit $kit corner $corner results $results seconds $seconds cpu $xd::char::cpu \
        signed_off $signed_off]
}

# Write the report
set lines {}
lappend lines "<!-- Generated by scripts/study_cells.tcl (make study) from $run. -->"
lappend lines "# Cell-model study" ""
lappend lines "These figures come from $run."
lappend lines ""
lappend lines "Every delay arc of the fixed combinational cells and both buf_8 cells is fitted with \`xd::cell_fit -home_slew $home_slew\` (the first and last load of the home row, the next slew row for the slope term) and played back in ngspice at the load midpoints of every slew row, in the side states that the characterisation swept. An error is the model minus the reference, in % of the reference. The fits are measured against the rows they never saw, and the tables against every row. The worst is the signed error of largest magnitude in %, and the reference column gives the delay it is a percentage of, because a delay near zero turns a few picoseconds into a large percentage. The worst in ps is picked apart. These errors are findings and gate nothing."
lappend lines ""
lappend lines "| kit | corner | model | compared with | arcs | points | median of magnitudes | worst | reference delay there, ps | worst in ps | the five worst arcs |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
set histograms {}
set result_rows {}
foreach finding $findings {
    set kit [dict get $finding kit]
    set corner [dict get $finding corner]
    set note [expr {[dict get $finding signed_off] ? "" : " (own Liberty not signed off)"}]
    set counts {}
    foreach variant $variants {
        lassign $variant key model reference kind figure
        set all {}
        set per_arc {}
        foreach entry [dict get $finding results] {
            lassign $entry name result
            set errors [arc_errors $result $kind $figure]
            if {![llength $errors]} {
                continue
            }
            lappend all {*}$errors
            lappend per_arc [list $name [xd::fit::worst [lmap error $errors {lindex $error 1}]]]
        }
        if {![llength $all]} {
            lappend lines "| $kit | $corner | $model | $reference | 0 | 0 | - | - | - | - | - |"
            continue
        }
        set summary [xd::fit::summarize $all]
        set at [lindex $all [lsearch -exact -real -index 1 $all [dict get $summary worst_pct]] 2]
        set five [lrange [lsort -real -decreasing -index 1 [lmap item $per_arc {list [lindex $item 0] [expr {abs([lindex $item 1])}] [lindex $item 1]}]] 0 4]
        set named [join [lmap item $five {format "%s (%+.1f %%)" [lindex $item 0] [lindex $item 2]}] ", "]
        set shown $model
        if {[string match *own* $key]} {
            append shown $note
        }
        lappend lines [format "| %s | %s | %s | %s | %d | %d | %.1f %% | %+.1f %% | %.1f | %+.1f | %s |" $kit $corner $shown $reference \
            [llength $per_arc] [dict get $summary count] [dict get $summary median_pct] [dict get $summary worst_pct] \
            $at [dict get $summary worst_ps] $named]
        foreach error $all {
            dict incr counts [list $key [xd::study::bin_of [lindex $error 1] 5.0]]
        }

        # Keep every error for xd::report
        foreach entry [dict get $finding results] {
            lassign $entry name result
            lassign $name cell
            set arc [lrange $name 1 end]
            foreach error [arc_errors $result $kind $figure] {
                lassign $error error_ps - reference_ps
                lappend result_rows [list $kit $corner [expr {$reference eq "ngspice" ? "ngspice" : "table"}] unseen $key \
                    $cell $arc - - [format %.6g [expr {$reference_ps + $error_ps}]] [format %.6g $reference_ps] - - ""]
            }
        }
    }
    dict set histograms "$kit $corner" $counts
}
lappend lines ""

# Write the histograms
lappend lines "## Histograms" ""
lappend lines "Each column counts one model's errors in 5 % bins, over the same points as the table above. The columns are, in order: linear and slope fits against the shipped table, linear and slope fits of the shipped table against ngspice, linear and slope fits of the own points against ngspice, and the shipped and own tables against ngspice."
foreach finding $findings {
    set name "[dict get $finding kit] [dict get $finding corner]"
    set counts [dict get $histograms $name]
    lappend lines "" "### $name" ""
    if {![dict get $finding signed_off]} {
        lappend lines "The project's own Liberty of this corner is left out of the sign-off, as its pending row says, so the own-point and own-table columns measure a library that is not signed off." ""
    }
    set used [lsort -integer -unique [lmap key [dict keys $counts] {lindex $key 1}]]
    if {![llength $used]} {
        lappend lines "No error was measured at this corner."
        continue
    }
    lappend lines "| error | [join [lmap variant $variants {lindex $variant 0}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $variants]]"
    for {set bin [lindex $used 0]} {$bin <= [lindex $used end]} {incr bin} {
        set cells [lmap variant $variants {
            set key [list [lindex $variant 0] $bin]
            expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}
        }]
        lappend lines "| [xd::study::bin_name $bin 5.0 %] | [join $cells { | }] |"
    }
}

# List what could not be played back
lappend lines "" "## Misses" ""
if {[llength $misses]} {
    lappend lines "| kit | corner | cell | arc | cause |" "|---|---|---|---|---|"
    foreach miss $misses {
        lassign $miss kit corner cell arc cause
        lappend lines "| $kit | $corner | $cell | [join $arc { }] | $cause |"
    }
} else {
    lappend lines "Every arc and point of the study was played back."
}

# List the cost
lappend lines "" "## Cost" ""
lappend lines "| kit | corner | arcs | wall time s | ngspice CPU s |" "|---|---|---|---|---|"
foreach finding $findings {
    lappend lines [format "| %s | %s | %d | %.0f | %.0f |" [dict get $finding kit] [dict get $finding corner] \
        [llength [dict get $finding results]] [dict get $finding seconds] [dict get $finding cpu]]
}
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [format "xd: study: wrote %s, ngspice CPU %.1f s, %d misses" $out $total_cpu [llength $misses]]

# Print the histograms through xd::report
xd::study::write_results $results_file "cell study" [dict create run $run] $result_rows
xd::report $results_file
