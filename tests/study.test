# Wire study tests
source [file join [file dirname [info script]] common.tcl]

set study_work [exec mktemp -d -t xd_study.XXXXXX]
set study_saved_state $xd::state
set study_nets_file [file join $::xd_repo tests cases nets.tcl]
set study_nets_text [xd::read_text $study_nets_file "net set"]

# Build a row from changes to a passing held-out row
proc study_values {args} {
    set defaults [dict create kit sky130 class tree drive ramp role held_out model ratio \
        net tree_sky130_101_3 node n3 ramp_ps 10 input_ps 10 delay_ps 100 reference_ps 100 \
        slew_ps 30 reference_slew_ps 30 note "" order - converged -]
    set values [dict merge $defaults $args]
    return [lmap column $xd::study::columns {dict get $values $column}]
}

proc study_row {args} {
    return [xd::study::row [study_values {*}$args]]
}

# Give a row's delay, or a dash for none
proc study_delay {row} {
    if {$row eq ""} {
        return none
    }
    return [dict get $row delay_ps]
}

# Write a file into the work folder
proc study_file {name text} {
    set file [file join $::study_work $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Check that an error names the file, and the line where one is given
proc study_names {message file {line ""}} {
    if {$line eq ""} {
        return [expr {[string first $file $message] >= 0}]
    }
    return [expr {[string first "$file:$line: " $message] == 0}]
}

# Build every net of the real net set
proc study_build {folder} {
    set set [xd::study::read_net_set $::study_nets_file]
    set built {}
    foreach kit $xd::study::kits {
        lappend built {*}[xd::study::build_nets $kit $set {training held_out} [file join $::study_work $folder $kit]]
    }
    return $built
}

# Give the fingerprints of the real net set
proc study_fingerprints {} {
    if {![info exists ::study_fingerprints]} {
        set ::study_fingerprints [xd::study::net_fingerprints [study_build nets]]
    }
    return $::study_fingerprints
}

# Give the committed hashes of a net set
proc study_committed {set} {
    set hashes [xd::study::seed_hashes $set]
    set fingerprints [study_fingerprints]
    return [dict create training_sha256 [dict get $hashes training] \
        held_out_sha256 [dict get $hashes held_out] ranges_sha256 [xd::study::range_hash] \
        training_nets_sha256 [dict get $fingerprints training] held_out_nets_sha256 [dict get $fingerprints held_out] \
        share $xd::wire::convergence_share]
}

# Gate

test study-1.1 {in percent, 100 ps from ngspice has a bound of 5 ps: 104.999 and 95.001 pass, 105.001 and 94.999 fail} -body {
    lmap delay {104.999 105.001 94.999 95.001} {
        set verdict [xd::study::gate [list [study_row delay_ps $delay]] {}]
        puts "study: gate at ngspice 100 ps, model $delay ps: [dict get $verdict failures]"
        list $delay [dict get $verdict passed] [llength [dict get $verdict failures]]
    }
} -result {{104.999 1 0} {105.001 0 1} {94.999 0 1} {95.001 1 0}}

test study-1.2 {in ps, 20 ps from ngspice has the 2 ps floor as bound: 21.999 passes, 22.001 and 17.999 fail} -body {
    lmap delay {21.999 22.001 17.999} {
        set verdict [xd::study::gate [list [study_row delay_ps $delay reference_ps 20]] {}]
        puts "study: gate at ngspice 20 ps, model $delay ps: [dict get $verdict failures]"
        list $delay [dict get $verdict passed] [llength [dict get $verdict failures]]
    }
} -result {{21.999 1 0} {22.001 0 1} {17.999 0 1}}

test study-1.3 {a failed row fails the gate next to a passing one, naming the sink and the cause} -body {
    set passing [study_row node n2]
    set no_model [study_row delay_ps - note "no crossing"]
    set no_reference [study_row reference_ps - delay_ps - note "the run failed: ngspice stopped"]
    lmap failed [list $no_model $no_reference] {
        set verdict [xd::study::gate [list $passing $failed] {}]
        puts "study: gate with a failed sink: [dict get $verdict failures]"
        list [dict get $verdict passed] [dict get $verdict failures]
    }
} -result {{0 {{sky130 tree_sky130_101_3 n3 at ramp 10 ps has no ratio figure (no crossing)}}} {0 {{sky130 tree_sky130_101_3 n3 at ramp 10 ps has no ngspice figure (the run failed: ngspice stopped)}}}}

test study-1.4 {no rows at all fail, and so does a hash difference line next to a passing row} -body {
    set empty [xd::study::gate {} {}]
    set changed [xd::study::gate [list [study_row]] [list "the training seed list changed"]]
    list [dict get $empty passed] [dict get $empty failures] [dict get $changed passed] [dict get $changed failures]
} -result {0 {{no held-out sink was measured}} 0 {{the training seed list changed}}}

test study-1.5 {the real net set matches its own hashes, and a changed held-out seed, training seed or range constant each give one difference} -body {
    set set [xd::study::read_net_set $study_nets_file]
    set committed [study_committed $set]
    set fingerprints [study_fingerprints]
    set results [list [xd::study::hash_differences $committed $set $fingerprints]]

    # Change one held-out seed
    set changed $set
    dict set changed held_out sky130 [lreplace [dict get $set held_out sky130] 0 0 {201 3}]
    lappend results [xd::study::hash_differences $committed $changed $fingerprints]

    # Change one training seed
    set changed $set
    dict set changed training sg13g2 [lreplace [dict get $set training sg13g2] end end {233 8}]
    lappend results [xd::study::hash_differences $committed $changed $fingerprints]

    # Change a range constant
    set saved $xd::spef::segment_um
    set xd::spef::segment_um [list [lindex $saved 0] [expr {[lindex $saved 1] + 1}]]
    try {
        lappend results [xd::study::hash_differences $committed $set $fingerprints]
    } finally {
        set xd::spef::segment_um $saved
    }
    lappend results [xd::study::hash_differences $committed $set $fingerprints]

    foreach differences $results {
        puts "study: hash differences: $differences"
    }
    lmap differences $results {
        list [llength $differences] [regexp -inline {^the (training seed list|held-out seed list|generator's range constants) changed} \
            [lindex $differences 0]]
    }
} -result {{0 {}} {1 {{the held-out seed list changed} {held-out seed list}}} {1 {{the training seed list changed} {training seed list}}} {1 {{the generator's range constants changed} {generator's range constants}}} {0 {}}}

test study-1.6 {a recommendation made with another convergence share gives a difference, which fails the gate next to a passing row} -body {
    set set [xd::study::read_net_set $study_nets_file]
    set committed [dict replace [study_committed $set] share 0.2]
    set differences [xd::study::hash_differences $committed $set [study_fingerprints]]
    set verdict [xd::study::gate [list [study_row]] $differences]
    list $differences [dict get $verdict passed]
} -result {{{the convergence share is 0.1, not the recommendation's 0.2}} 0}

test study-1.7 {a changed generator redraws the nets of both roles and gives two differences, while the seed and range hashes stay} -body {
    set set [xd::study::read_net_set $study_nets_file]
    set committed [study_committed $set]

    # Round lengths to a coarser step inside the generator's code
    rename xd::spef::draw_length xd::spef::saved_draw_length
    proc xd::spef::draw_length {range} {
        return [expr {2.0 * [saved_draw_length $range]}]
    }
    try {
        set redrawn [xd::study::net_fingerprints [study_build redrawn]]
    } finally {
        rename xd::spef::draw_length {}
        rename xd::spef::saved_draw_length xd::spef::draw_length
    }
    set differences [xd::study::hash_differences $committed $set $redrawn]
    foreach line $differences {
        puts "study: changed generator: $line"
    }
    lmap line $differences {
        regexp -inline {^the generated (training|held-out) nets changed} $line
    }
} -result {{{the generated training nets changed} training} {{the generated held-out nets changed} held-out}}

test study-1.8 {one held-out capacitance changed by a part in 10^9 changes only the held-out fingerprint, and the fingerprint ignores the order of the nets} -body {
    set built [study_build nets]
    set fingerprints [xd::study::net_fingerprints $built]
    set reversed [xd::study::net_fingerprints [lreverse $built]]

    # Change one held-out capacitance
    set roles [lmap entry $built {dict get $entry role}]
    set index [lsearch -exact $roles held_out]
    set entry [lindex $built $index]
    set values [dict get $entry net capacitance]
    set value [lindex $values end]
    lset values end [expr {$value * (1.0 + 1e-9)}]
    dict set entry net capacitance $values
    set changed [xd::study::net_fingerprints [lreplace $built $index $index $entry]]
    list [expr {$reversed eq $fingerprints}] \
        [expr {[dict get $changed training] eq [dict get $fingerprints training]}] \
        [expr {[dict get $changed held_out] eq [dict get $fingerprints held_out]}]
} -result {1 1 0}

test study-1.9 {a role with no net, an unknown role and no nets at all fail} -body {
    set built [study_build nets]
    set training [lmap entry $built {expr {[dict get $entry role] eq "training" ? $entry : [continue]}}]
    set odd [dict replace [lindex $built 0] role spare]
    list [catch {xd::study::net_fingerprints $training} one] $one \
        [catch {xd::study::net_fingerprints [list $odd]} two] $two \
        [catch {xd::study::net_fingerprints {}} three] $three
} -result {1 {no held_out net to fingerprint} 1 {net sky130_ladder1 has the role "spare", not training or held_out} 1 {no training net to fingerprint}}

# Pickers

test study-2.1 {the worst error by pct, ps and share is the largest magnitude, in both orders, a negative one beating a positive one} -body {
    set low [study_row delay_ps 104 node low]
    set high [study_row delay_ps 93 node high]
    lmap key {pct ps share} {
        list $key [study_delay [xd::study::worst [list $low $high] $key]] [study_delay [xd::study::worst [list $high $low] $key]]
    }
} -result {{pct 93 93} {ps 93 93} {share 93 93}}

test study-2.2 {the worst error passes over rows without a model or ngspice figure in both orders, and gives none when no row has one} -body {
    set measured [study_row delay_ps 101]
    set no_model [study_row delay_ps - note "no crossing"]
    set no_reference [study_row delay_ps 150 reference_ps - note "the run failed"]
    lmap key {pct ps share} {
        list $key [study_delay [xd::study::worst [list $no_model $measured $no_reference] $key]] \
            [study_delay [xd::study::worst [list $measured $no_reference $no_model] $key]] \
            [study_delay [xd::study::worst [list $no_model $no_reference] $key]]
    }
} -result {{pct 101 101 none} {ps 101 101 none} {share 101 101 none}}

test study-2.3 {a tie in magnitude goes to the first row} -body {
    set above [study_row delay_ps 103 node above]
    set below [study_row delay_ps 97 node below]
    lmap key {pct ps share} {
        list $key [dict get [xd::study::worst [list $above $below] $key] node] \
            [dict get [xd::study::worst [list $below $above] $key] node]
    }
} -result {{pct above below} {ps above below} {share above below}}

test study-2.4 {the median takes the middle of an odd count and the mean of the two middle of an even count, unsorted} -body {
    list [xd::fit::median {7 1 3}] [xd::fit::median {3 1 7}] [xd::fit::median {10 2 4 8}] \
        [xd::fit::median {8 4 2 10}] [xd::fit::median {-1.5}] [catch {xd::fit::median {}} message] $message
} -result {3 3 6.0 6.0 -1.5 1 {no value to take the median of}}

test study-2.5 {the worst share is the largest in both orders, a row without a figure counts as infinite, and no rows fail} -body {
    set small [study_row delay_ps 102]
    set large [study_row delay_ps 96]
    set missing [study_row delay_ps - note "no crossing"]
    list [format %.6g [xd::study::worst_share [list $small $large]]] [format %.6g [xd::study::worst_share [list $large $small]]] \
        [xd::study::worst_share [list $small $missing]] [xd::study::worst_share [list $missing $small]] \
        [catch {xd::study::worst_share {}} message] $message
} -result {0.8 0.8 Inf Inf 1 {no point to take the worst share of the bound from}}

test study-2.6 {a row not converged counts as infinite in the worst share and fails the gate, in both orders, while its error stays in the worst} -body {
    set small [study_row delay_ps 101]
    set moving [study_row model krylov delay_ps 102 order 20 converged 0 note "not converged by order 20"]
    set still [study_row model krylov delay_ps 102 order 20 converged 1]
    set verdict [xd::study::gate [list $small $moving] {}]
    list [xd::study::worst_share [list $small $moving]] [xd::study::worst_share [list $moving $small]] \
        [format %.6g [xd::study::worst_share [list $small $still]]] \
        [dict get $verdict passed] [dict get $verdict failures] \
        [dict get [xd::study::summarize [list $small $moving $still]] unconverged] \
        [study_delay [xd::study::worst [list $small $moving] share]]
} -result {Inf Inf 0.4 0 {{sky130 tree_sky130_101_3 n3 at ramp 10 ps is not converged by order 20}} 1 102}

test study-2.7 {the recommended model has the smallest share in both dict orders, a tie goes to the earlier key, and all infinite fail} -body {
    list [xd::study::recommend {elmore 0.9 ratio 0.3 krylov 0.6}] [xd::study::recommend {krylov 0.6 ratio 0.3 elmore 0.9}] \
        [xd::study::recommend {elmore Inf krylov 0.7}] [xd::study::recommend {krylov 0.7 elmore Inf}] \
        [xd::study::recommend {gamma3 0.4 ratio 0.4}] [xd::study::recommend {ratio 0.4 gamma3 0.4}] \
        [catch {xd::study::recommend {elmore Inf krylov Inf}} message] $message \
        [catch {xd::study::recommend {}}]
} -result {ratio ratio krylov krylov gamma3 ratio 1 {no candidate model has a figure at every training sink} 1}

# Error of a row

test study-3.1 {ngspice 50 ps and model 51 ps give +1 ps, +2 %, a bound of 2.5 ps and a share of 0.4} -body {
    set error [xd::study::error_of [study_row delay_ps 51 reference_ps 50]]
    list [format %.6g [dict get $error ps]] [format %.6g [dict get $error pct]] \
        [format %.6g [xd::study::bound 50]] [format %.6g [dict get $error share]]
} -result {1 2 2.5 0.4}

test study-3.2 {ngspice 10 ps and model 9 ps give -1 ps, -10 %, the 2 ps floor and a share of 0.5} -body {
    set error [xd::study::error_of [study_row delay_ps 9 reference_ps 10]]
    list [format %.6g [dict get $error ps]] [format %.6g [dict get $error pct]] \
        [format %.6g [xd::study::bound 10]] [format %.6g [dict get $error share]]
} -result {-1 -10 2 0.5}

test study-3.3 {the bound is 5 % above 40 ps, the 2 ps floor below, and takes the magnitude of a negative reference} -body {
    lmap reference {39.999 40 40.001 200 -200 0} {format %.6g [xd::study::bound $reference]}
} -result {2 2 2.00005 10 10 2}

test study-3.4 {a row without a figure has no error and an infinite share, and a zero reference fails} -body {
    list [xd::study::error_of [study_row delay_ps -]] [xd::study::error_of [study_row reference_ps - note failed]] \
        [catch {xd::study::error_of [study_row reference_ps 0]} message] $message
} -result {{ps {} pct {} share Inf} {ps {} pct {} share Inf} 1 {the reference delay at tree_sky130_101_3 n3 is zero}}

# Histograms

test study-4.1 {in bins of 5 % a value on an edge falls in the bin above it, and both end bins are open} -body {
    lmap value {0 4.999 5 -0.001 -5 -5.001 49.999 50 1000 -50 -50.001} {
        list $value [xd::study::bin_of $value 5]
    }
} -result {{0 0} {4.999 0} {5 1} {-0.001 -1} {-5 -1} {-5.001 -2} {49.999 9} {50 10} {1000 10} {-50 -10} {-50.001 -11}}

test study-4.2 {in bins of 2 ps, 2 and -2 ps sit on edges and 20 ps opens the top bin} -body {
    lmap value {2 -2 20 19.999 -20.001} {
        list $value [xd::study::bin_of $value 2]
    }
} -result {{2 1} {-2 -1} {20 10} {19.999 9} {-20.001 -11}}

test study-4.3 {an inner bin is named by its edges and the open bins by the edge they pass} -body {
    list [xd::study::bin_name 1 5 %] [xd::study::bin_name -1 5 %] [xd::study::bin_name 9 5 %] \
        [xd::study::bin_name 10 5 %] [xd::study::bin_name -10 5 %] [xd::study::bin_name -11 5 %] \
        [xd::study::bin_name 10 2 ps] [xd::study::bin_name -11 2 ps]
} -result {{+5 to +10 %} {-5 to +0 %} {+45 to +50 %} {+50 % and up} {-50 to -45 %} {below -50 %} {+20 ps and up} {below -20 ps}}

test study-4.4 {the histogram counts values at the edges into their bins} -body {
    set counts [xd::study::histogram {0 4.999 5 -0.001 -5 -5.001 49.999 50 1000 -50 -50.001} 5]
    lsort -integer -index 0 [lmap {bin count} $counts {list $bin $count}]
} -result {{-11 1} {-10 1} {-2 1} {-1 2} {0 2} {1 1} {9 1} {10 2}}

test study-4.5 {the histogram lines name the worst point in % and in ps, which are different rows} -body {
    set rows [list [study_row node n1 delay_ps 51 reference_ps 50] [study_row node n2 delay_ps 9 reference_ps 10] \
        [study_row node n3 delay_ps 103 reference_ps 100] [study_row node n4 delay_ps - note "no crossing"]]
    set lines [xd::study::histogram_lines $rows]
    foreach line $lines {
        puts "study: $line"
    }
    lsearch -all -inline -glob $lines "  worst*"
} -result {{  worst -10.00 % (-1.000 ps) at tree_sky130_101_3 n2, ramp 10 ps} {  worst +3.000 ps (+3.00 %) at tree_sky130_101_3 n3, ramp 10 ps}}

test study-4.6 {rows without any figure give a line saying so in each unit} -body {
    xd::study::histogram_lines [list [study_row delay_ps - note "no crossing"]]
} -result {{  no error in %} {  no error in ps}}

# Results files

set study_facts [dict create run {study run 1} kits {sky130 {corner ss_n40C_1v28 slews {10 79.3701}}} order 5]
set study_rows [list [study_values node n1 delay_ps 51 reference_ps 50] \
    [study_values node n2 delay_ps - note "no crossing"] \
    [study_values model ngspice node n3 delay_ps - reference_ps - slew_ps - reference_slew_ps - note "the run failed"]]

test study-5.1 {a results file reads back its title, facts and rows} -body {
    set file [file join $study_work roundtrip.tsv]
    xd::study::write_results $file "wire study" $study_facts $study_rows
    set results [xd::study::read_results $file]
    list [expr {[dict get $results title] eq "wire study"}] [expr {[dict get $results facts] eq $study_facts}] \
        [expr {[lmap row [dict get $results rows] {dict values $row}] eq $study_rows}] \
        [dict keys [lindex [dict get $results rows] 0]]
} -result [list 1 1 1 $xd::study::columns]

# Write the good file once, and its lines for the variants below
set study_good [file join $study_work good.tsv]
xd::study::write_results $study_good "wire study" $study_facts $study_rows
set study_lines [split [string trimright [xd::read_text $study_good "results file"] \n] \n]

# Give a results file of changed lines
proc study_results {name lines} {
    return [study_file $name "[join $lines \n]\n"]
}

# Read a results file, and give the error or none
proc study_read_error {file} {
    if {[catch {xd::study::read_results $file} message]} {
        puts "study: $message"
        return $message
    }
    return ""
}

test study-5.2 {a missing file, an empty one and one with only the title fail, naming the file and line} -body {
    set missing [file join $study_work missing.tsv]
    set empty [study_file empty.tsv ""]
    set title [study_results title.tsv [lrange $study_lines 0 0]]
    list [study_names [study_read_error $missing] $missing] [study_names [study_read_error $empty] $empty 1] \
        [study_names [study_read_error $title] $title 2]
} -result {1 1 1}

test study-5.3 {a wrong column line and a missing facts line fail, naming the file and line} -body {
    set columns [study_results columns.tsv [lreplace $study_lines 2 2 [string map {delay_ps delay} [lindex $study_lines 2]]]]
    set facts [study_results facts.tsv [lreplace $study_lines 1 1]]
    list [study_names [study_read_error $columns] $columns 3] [study_names [study_read_error $facts] $facts 2]
} -result {1 1}

test study-5.4 {a row of too few fields, or with 12x or nan as delay_ps, fails naming the file and line} -body {
    set short [study_results short.tsv [lreplace $study_lines 3 3 [join [lreplace [split [lindex $study_lines 3] \t] 9 9] \t]]]
    set results [list [study_names [study_read_error $short] $short 4]]
    foreach value {12x nan} {
        set values [split [lindex $study_lines 4] \t]
        lset values [lsearch -exact $xd::study::columns delay_ps] $value
        set file [study_results $value.tsv [lreplace $study_lines 4 4 [join $values \t]]]
        set message [study_read_error $file]
        lappend results [study_names $message $file 5] [string match "*delay_ps \"$value\" is not a number" $message]
    }
    set results
} -result {1 1 1 1 1}

test study-5.5 {a row without a reference and without a note fails, and so does a header without rows} -body {
    set values [split [lindex $study_lines 5] \t]
    lset values [lsearch -exact $xd::study::columns note] ""
    set causeless [study_results causeless.tsv [lreplace $study_lines 5 5 [join $values \t]]]
    set header [study_results header.tsv [lrange $study_lines 0 2]]
    set message [study_read_error $header]
    list [study_names [study_read_error $causeless] $causeless 6] [study_names $message $header] \
        [string match "*holds no results" $message]
} -result {1 1 1}

test study-5.7 {an order of 0 or garbled and a converged flag other than 0, 1 or a dash fail, naming the file and line} -body {
    set results {}
    foreach {column value} {order 0 order x4 converged 2 converged yes} {
        set values [split [lindex $study_lines 3] \t]
        lset values [lsearch -exact $xd::study::columns $column] $value
        set file [study_results $column$value.tsv [lreplace $study_lines 3 3 [join $values \t]]]
        set message [study_read_error $file]
        lappend results [study_names $message $file 4] [string match "*$column \"$value\" is not*" $message]
    }
    set values [split [lindex $study_lines 3] \t]
    lset values [lsearch -exact $xd::study::columns order] 20
    lset values [lsearch -exact $xd::study::columns converged] 0
    lappend results [study_read_error [study_results order20.tsv [lreplace $study_lines 3 3 [join $values \t]]]]
} -result {1 1 1 1 1 1 1 1 {}}

test study-5.6 {writing a field that holds a tab fails and writes no file} -body {
    set file [file join $study_work tab.tsv]
    set rows [list [study_values note "no\tcrossing"]]
    list [catch {xd::study::write_results $file "wire study" $study_facts $rows} message] \
        [string match "a results field holds a tab*" $message] [file exists $file]
} -result {1 1 0}

# Report

set study_report_file [file join $study_work report.tsv]
xd::study::write_results $study_report_file "small study" {run {report test}} [list \
    [study_values role training model elmore net tree_sky130_1_3 node n1 delay_ps 51 reference_ps 50] \
    [study_values role training model elmore net tree_sky130_1_3 node n2 delay_ps 9 reference_ps 10] \
    [study_values role training model elmore net tree_sky130_1_3 node n3 delay_ps 103 reference_ps 100] \
    [study_values role training model elmore net tree_sky130_1_3 node n4 delay_ps - note "no crossing"] \
    [study_values role training model ngspice net tree_sky130_1_3 node n5 delay_ps - reference_ps - note "the run failed"]]

# Lay out a histogram line as the report does
proc study_bar {name count bar} {
    return [format "  %-22s %6d %s" $name $count [string repeat # $bar]]
}

set study_report_output [join [list \
    "xd: report: small study from $study_report_file" \
    "xd: report: sky130 tree ramp elmore, 4 points, 1 without a figure, 0 without a reference" \
    "  error in %, bins of 5 %" \
    [study_bar "-10 to -5 %" 1 20] \
    [study_bar "-5 to +0 %" 0 0] \
    [study_bar "+0 to +5 %" 2 40] \
    "  worst -10.00 % (-1.000 ps) at tree_sky130_1_3 n2, ramp 10 ps" \
    "  error in ps, bins of 2 ps" \
    [study_bar "-2 to +0 ps" 1 40] \
    [study_bar "+0 to +2 ps" 1 40] \
    [study_bar "+2 to +4 ps" 1 40] \
    "  worst +3.000 ps (+3.00 %) at tree_sky130_1_3 n3, ramp 10 ps"] \n]\n

test study-6.1 {the report prints each group's histograms and returns its sums} -body {
    set summary [xd::report $study_report_file]
    set sums [dict get $summary $study_report_file {sky130 tree ramp elmore}]
    list [dict keys $summary] [dict keys [dict get $summary $study_report_file]] [dict get $sums points] \
        [dict get $sums missing] [dict get $sums failed] [format %.6g [dict get $sums median_pct]] \
        [format %.6g [dict get $sums median_ps]] [dict get $sums worst_pct node]
} -output $study_report_output -result [list [list $study_report_file] {{sky130 tree ramp elmore}} 4 1 0 3 1 n2]

test study-6.2 {a missing results file fails} -body {
    set file [file join $study_work absent.tsv]
    list [catch {xd::report $file} message] [study_names $message $file]
} -output {} -result {1 1}

test study-6.3 {an unknown option fails} -body {
    list [catch {xd::report -groups $study_report_file} message] $message
} -output {} -result {1 {unknown option -groups: should be "xd::report ?RESULTS ...?"}}

# Net set

# Write a net set of the real text changed, and give the error or none
proc study_net_error {name text} {
    set file [study_file $name.tcl $text]
    if {[catch {xd::study::read_net_set $file} message]} {
        puts "study: net set $name: $message"
        return $message
    }
    return ""
}

test study-7.1 {the real net set reads, with small trees of 3 to 8 sinks and large trees of 15 to 120 sinks in every list} -body {
    set set [xd::study::read_net_set $study_nets_file]
    set result [list [dict keys $set] [dict get $set slew_positions]]
    foreach list {training held_out} {
        foreach kit {sky130 sg13g2} {
            set sinks [lsort -integer [lmap tree [dict get $set $list $kit] {lindex $tree 1}]]
            set large [lmap count $sinks {expr {$count >= 15 ? $count : [continue]}}]
            lappend result [list $list $kit [lindex $sinks 0] [llength $sinks] [llength $large] [lindex $large 0] [lindex $large end]]
        }
    }
    set result
} -result {{slew_positions ladder_sections ladder_um training held_out ci_sample} {0 2 4 6} {training sky130 3 18 6 15 120} {training sg13g2 3 18 6 15 120} {held_out sky130 3 18 6 16 120} {held_out sg13g2 3 18 6 16 120}}

test study-7.2 {trees of 9, 2, 14 and 121 sinks fail, and 15 and 120 read} -body {
    list [string match "*sinks of sky130 training seed 12 *" [study_net_error nine [string map {"{12 8}" "{12 9}"} $study_nets_text]]] \
        [string match "*sinks of sky130 training seed 1 *" [study_net_error two [string map {"{1 3}" "{1 2}"} $study_nets_text]]] \
        [string match "*sinks of sky130 training seed 4001 *" [study_net_error fourteen [string map {"{4001 15}" "{4001 14}"} $study_nets_text]]] \
        [string match "*sinks of sky130 training seed 4006 *" [study_net_error over [string map {"{4006 120}" "{4006 121}"} $study_nets_text]]] \
        [study_net_error fifteen [string map {"{4002 24}" "{4002 15}" "{4006 120}" "{4006 120}"} $study_nets_text]]
} -result {1 1 1 1 {}}

test study-7.3 {a list of 11 small trees fails, and so does one of 5 large trees} -body {
    list [string match "*sky130 training list * holds 11 trees of 3 to 8 sinks, fewer than 12" \
        [study_net_error eleven [string map [list " \{12 8\}\n" "\n"] $study_nets_text]]] \
        [string match "*sg13g2 held_out list * holds 5 trees of 15 to 120 sinks, fewer than 6" \
        [study_net_error five [string map [list " \{4126 120\}\}" "\}"] $study_nets_text]]]
} -result {1 1}

test study-7.4 {a seed in both lists of a kit, a seed twice in one list and a kit missing from a list fail} -body {
    list [string match "sky130 seed 1 stands in both*" [study_net_error both [string map {"{101 3}" "{1 3}"} $study_nets_text]]] \
        [string match "sky130 training seed 1 stands twice*" [study_net_error twice [string map {"{2 4}" "{1 4}"} $study_nets_text]]] \
        [string match "the held_out list of * must name the kits*" \
            [study_net_error kit "$study_nets_text\nset held_out \[dict remove \$held_out sg13g2\]\n"]]
} -result {1 1 1}

test study-7.5 {five slew positions and falling ones fail} -body {
    list [string match "* must give 4 slew positions*" [study_net_error five "$study_nets_text\nset slew_positions {0 2 4 6 7}\n"]] \
        [string match "the slew positions of * must rise*" [study_net_error falling "$study_nets_text\nset slew_positions {0 4 2 6}\n"]]
} -result {1 1}

test study-7.6 {a missing variable, a Tcl syntax error and a missing file fail} -body {
    set missing [file join $study_work absent.tcl]
    list [string match "the net set * sets no ladder_um" [study_net_error ladder [string map {"set ladder_um 1000" ""} $study_nets_text]]] \
        [string match "cannot read the net set *" [study_net_error syntax "$study_nets_text\nset ladder_um \{1000\n"]] \
        [catch {xd::study::read_net_set $missing} message] [study_names $message $missing]
} -result {1 1 1 1}

# Committed recommendation

set study_recommended [dict merge [dict create model krylov order converged c2 0.7515 run "wire study run"] \
    [study_committed [xd::study::read_net_set $study_nets_file]]]

# Write a recommendation with changes, and give the error or none
proc study_recommended_error {name args} {
    set file [study_file $name.tcl [xd::study::recommended_text [dict merge $::study_recommended $args]]]
    if {[catch {xd::study::read_recommended $file} message]} {
        puts "study: recommendation $name: $message"
        return $message
    }
    return ""
}

test study-8.1 {a written recommendation reads back, with orders converged, 1 and 20 and c2 at both ends of its range} -body {
    set file [study_file recommended.tcl [xd::study::recommended_text $study_recommended]]
    list [expr {[lsort -stride 2 [xd::study::read_recommended $file]] eq [lsort -stride 2 $study_recommended]}] \
        [study_recommended_error one order 1] [study_recommended_error twenty order 20] \
        [study_recommended_error low c2 1e-3] [study_recommended_error high c2 1e3]
} -result {1 {} {} {} {}}

test study-8.2 {a missing file and an unknown model name fail} -body {
    set missing [file join $study_work absent_recommended.tcl]
    list [catch {xd::study::read_recommended $missing} message] [study_names $message $missing] \
        [string match "*names the model \"arnoldi\"*" [study_recommended_error arnoldi model arnoldi]]
} -result {1 1 1}

test study-8.3 {orders 0, 21 and a garbled one and a c2 just outside 1e-3 to 1e3 fail} -body {
    list [string match "the krylov order of * not \"0\"" [study_recommended_error zero order 0]] \
        [string match "the krylov order of * not \"21\"" [study_recommended_error twentyone order 21]] \
        [string match "the krylov order of * not \"convergd\"" [study_recommended_error garbled order convergd]] \
        [string match "the refitted c2 of * not \"0.000999\"" [study_recommended_error small c2 0.000999]] \
        [string match "the refitted c2 of * not \"1000.1\"" [study_recommended_error large c2 1000.1]]
} -result {1 1 1 1 1}

test study-8.5 {a convergence share of 0, 1 or garbled fails, and 0.001 and 0.999 read} -body {
    list [string match "the convergence share of * not \"0\"" [study_recommended_error share0 share 0]] \
        [string match "the convergence share of * not \"1\"" [study_recommended_error share1 share 1]] \
        [string match "the convergence share of * not \"0.1x\"" [study_recommended_error sharex share 0.1x]] \
        [study_recommended_error small_share share 0.001] [study_recommended_error large_share share 0.999]
} -result {1 1 1 {} {}}

test study-8.4 {a hash of 63 or 65 hex digits or with a non-hex digit fails} -body {
    set hash [dict get $study_recommended training_sha256]
    list [string match "training_sha256 of * is not a sha256" [study_recommended_error short training_sha256 [string range $hash 1 end]]] \
        [string match "held_out_sha256 of * is not a sha256" [study_recommended_error long held_out_sha256 ${hash}0]] \
        [string match "ranges_sha256 of * is not a sha256" [study_recommended_error letter ranges_sha256 g[string range $hash 1 end]]] \
        [string match "training_nets_sha256 of * is not a sha256" [study_recommended_error nets_short training_nets_sha256 [string range $hash 1 end]]] \
        [string match "held_out_nets_sha256 of * is not a sha256" [study_recommended_error nets_letter held_out_nets_sha256 g[string range $hash 1 end]]]
} -result {1 1 1 1 1}

# Refit of c2

# Give points whose reference is the ratio model at a known c2
proc study_points {c2} {
    set lambda [dict get [xd::moments::anchors] lambda]
    set points {}
    foreach kappa {0.3 0.7 1.2 2.0 3.0} {
        foreach slew {5e-12 40e-12 300e-12 1.5e-9} {
            set m1 50e-12
            set mu2 [expr {(30e-12) ** 2}]
            set reference [expr {$m1 * exp(-$lambda * $c2 * $kappa / ($slew / sqrt($mu2) + $c2))}]
            lappend points [list $m1 $mu2 $kappa $slew $reference]
        }
    }
    return $points
}

test study-9.1 {the refit recovers c2 of 0.3 and 2.0 within 1e-4 relative} -body {
    lmap c2 {0.3 2.0} {
        set fit [xd::study::fit_c2 [study_points $c2]]
        puts [format "study: c2 %.4g refitted as %.8g over %d points, cost %.3g" $c2 [dict get $fit c2] \
            [dict get $fit points] [dict get $fit cost]]
        list $c2 [expr {abs([dict get $fit c2] - $c2) <= 1e-4 * $c2}] [dict get $fit points]
    }
} -result {{0.3 1 20} {2.0 1 20}}

test study-9.2 {an empty point list fails} -body {
    list [catch {xd::study::fit_c2 {}} message] $message
} -result {1 {no training point to refit c2 on}}

# Kit slews

test study-10.1 {sky130 and sg13g2 give their slews at positions 0, 2, 4 and 6} -body {
    try {
        lmap kit {sky130 sg13g2} {
            xd::load_kit $kit
            list $kit [lmap slew [xd::study::kit_slews {0 2 4 6}] {format %.6g [expr {$slew * 1e12}]}]
        }
    } finally {
        set xd::state $study_saved_state
    }
} -result {{sky130 {10 79.3701 629.961 5000}} {sg13g2 {18.6 174 640.8 2507.4}}}

test study-10.2 {positions 0 to 3 fail as the slowest is under 1.5 ns, and a position past the index fails} -body {
    try {
        xd::load_kit sky130
        list [catch {xd::study::kit_slews {0 1 2 3}} message] \
            [string match "the slowest study slew of sky130, 0.2236 ns, is faster than 1.5 ns" $message] \
            [catch {xd::study::kit_slews {0 2 4 7}} past] $past
    } finally {
        set xd::state $study_saved_state
    }
} -result {1 1 1 {slew position 7 lies past the 7 entries of sky130_fd_sc_hd__buf_8 cell_rise index_1}}

# Model settings

test study-11.1 {an unknown model fails, krylov converges, krylov5 is krylov of order 5, and ratio_c2 takes c1 as lambda times c2} -body {
    set lambda [dict get [xd::moments::anchors] lambda]
    lassign [xd::study::settings krylov {} 1e-10 ""] converged_kind converged_settings
    lassign [xd::study::settings krylov5 {} 1e-10 ""] krylov_kind krylov_settings
    lassign [xd::study::settings ratio_c2 {} 1e-10 0.5] ratio_kind ratio_settings
    list [catch {xd::study::settings krylovx {} 1e-10 ""} message] $message \
        $converged_kind [dict get $converged_settings order] \
        $krylov_kind [dict get $krylov_settings order] $ratio_kind [dict get $ratio_settings c2] \
        [expr {abs([dict get $ratio_settings c1] - $lambda * 0.5) <= 1e-12 * $lambda}] [format %.6g [dict get $ratio_settings c1]]
} -result {1 {the study has no model "krylovx"} krylov converged krylov 5 ratio 0.5 1 0.190916}

test study-11.2 {R2: the ramp-driven class has no arnoldi model, and the committed wire report gives arnoldi in the driven class only} -body {
    set report [xd::read_text [file join $xd::home reports wires.md] "wire report"]
    set ramp 0
    set driven 0
    foreach line [split $report \n] {
        if {[regexp {^\| (sky130|sg13g2) \| (ramp|driven) \| [a-z]+ \| [a-z-]+ \| arnoldi \|} $line -> kit drive]} {
            incr $drive
        }
    }
    list [catch {xd::study::settings arnoldi {} 1e-10 ""} message] $message $ramp [expr {$driven > 0}]
} -result {1 {the study has no model "arnoldi"} 0 1}

# Clean up
set xd::state $study_saved_state
file delete -force $study_work
cleanupTests
