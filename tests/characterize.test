# Tests of the characteriser's own rules
source [file join [file dirname [info script]] common.tcl]

# A corner of made-up facts, 1.2 V with 20 % and 80 % slew thresholds
set char_facts [dict create vdd 1.2 time_scale 1e-9 capacitance_scale 1e-12 header [dict create \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
    output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 \
    slew_derate_from_library 1.0]]

# Make simulated values for a grid from a function of slew and load
proc char_values {edge slews loads body} {
    set values {}
    foreach slew $slews {
        foreach load $loads {
            set value [apply [list {s c} $body] $slew $load]
            dict set values [xd::char::point_name $edge $slew $load] [dict create delay $value transition $value]
        }
    }
    return $values
}
set char_edge [dict create key A-X-rise arc A-X-pos]

test characterize-1.1 {units read from the header} -body {
    list [xd::char::unit_scale 1ns] [xd::char::unit_scale "\"1ps\""] [xd::char::unit_scale "1 pf"] [xd::char::unit_scale 1ff]
} -result {1e-9 1e-12 1e-12 1e-15}

test characterize-1.2 {a garbled unit fails} -body {
    xd::char::unit_scale 1furlong
} -returnCodes error -result {cannot read the unit "1furlong"}

test characterize-1.3 {an empty unit fails} -body {
    xd::char::unit_scale ""
} -returnCodes error -match glob -result {cannot read the unit*}

test characterize-2.1 {the ramp spans the full swing: 0.6 ns of 20-80 % slew is a 1 ns ramp} -body {
    format %.6g [xd::char::ramp $char_facts 0.6 rise]
} -result 1e-09

test characterize-2.2 {the slew derate stretches the ramp} -body {
    dict set char_facts header slew_derate_from_library 0.5
    format %.6g [xd::char::ramp $char_facts 0.6 fall]
} -cleanup {
    dict set char_facts header slew_derate_from_library 1.0
} -result 5e-10

# A two-input cell with the side input B
set char_info [dict create name cell_x inputs {A B} outputs {Y Z}]

test characterize-3.1 {a falling output measures its slew from the upper to the lower threshold} -body {
    set edge [dict create related A output Y input_edge rise output_edge fall]
    set lines [xd::char::point_lines $char_facts $char_info $edge {B 1} p1 0.6 0.01 1e-8 1e-11]
    list [regexp {trig v\(A\) val=0.6 rise=1 targ v\(Y\) val=0.6 fall=1} $lines] \
        [regexp {trig v\(Y\) val=0.96 fall=1 targ v\(Y\) val=0.24 fall=1} $lines] \
        [regexp {alter cload_Y c=1.000000e-14} $lines] \
        [regexp {alter @vin_A\[pulse\] = \[ 0 1.2 } $lines]
} -result {1 1 1 1}

test characterize-3.2 {a falling input starts at the supply} -body {
    set edge [dict create related A output Y input_edge fall output_edge rise]
    set lines [xd::char::point_lines $char_facts $char_info $edge {B 1} p1 0.6 0.01 1e-8 1e-11]
    list [regexp {pulse\] = \[ 1.2 0 } $lines] [regexp {trig v\(Y\) val=0.24 rise=1 targ v\(Y\) val=0.96 rise=1} $lines]
} -result {1 1}

test characterize-3.3 {side inputs sit at their levels and the other output is unloaded} -body {
    set edge [dict create related B output Z input_edge rise output_edge rise]
    set lines [xd::char::stimulus_lines $char_facts $char_info $edge {A 0} 0.6 0.01]
    list [lsearch -inline $lines {alter cload_Y*}] [lsearch -inline $lines {alter cload_Z*}] \
        [lsearch -inline $lines {alter @vin_A*}]
} -result {{alter cload_Y c=0.000000e+00} {alter cload_Z c=1.000000e-14} {alter @vin_A[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]}}

test characterize-3.4 {a side state without a level for a side input fails} -body {
    set edge [dict create related A output Y input_edge rise output_edge rise]
    xd::char::stimulus_lines $char_facts $char_info $edge {} 0.6 0.01
} -returnCodes error -result {cell_x side state "" gives no level for B}

test characterize-3.5 {index positions that differ only in rounding merge} -body {
    xd::char::merge_index {0.0281727 0.01 0.02817269 5.0 0.01}
} -result {0.01 0.02817269 5.0}

test characterize-3.6 {an index position that is not positive fails} -body {
    xd::char::merge_index {0.01 0}
} -returnCodes error -result {index position 0 is not positive}

test characterize-4.1 {geometric midpoints} -body {
    lmap value [xd::char::midpoints {1 4 16}] {format %g $value}
} -result {2 8}

test characterize-4.2 {a planar table misses no midpoint} -body {
    set slews {1 4 16}
    set loads {1 9}
    set values [char_values $char_edge [concat $slews [xd::char::midpoints $slews]] [concat $loads [xd::char::midpoints $loads]] {expr {10 + 2 * $s + 3 * $c}}]
    xd::char::misses [list $char_edge] $slews $loads $values
} -result {}

test characterize-4.3 {a miss just past 2 % along the load axis splits the load interval} -body {
    set slews {1 4}
    set loads {1 9}
    set values [char_values $char_edge [concat $slews 2] [concat $loads 3] {expr {100.0}}]
    # Put the load midpoint 2.1 % below the lookup at slew 1
    dict set values [xd::char::point_name $char_edge 1 3] delay [expr {100.0 / 1.021}]
    set found [xd::char::misses [list $char_edge] $slews $loads $values]
    list [llength $found] [dict get [lindex $found 0] kind] [xd::char::split_intervals $found]
} -result {1 load {{} 0}}

test characterize-4.4 {a miss just inside 2 % is no miss} -body {
    set slews {1 4}
    set loads {1 9}
    set values [char_values $char_edge [concat $slews 2] [concat $loads 3] {expr {100.0}}]
    dict set values [xd::char::point_name $char_edge 1 3] delay [expr {100.0 / 1.019}]
    xd::char::misses [list $char_edge] $slews $loads $values
} -result {}

test characterize-4.5 {a miss only at the cell midpoint splits both axes} -body {
    set slews {1 4}
    set loads {1 9}
    set values [char_values $char_edge [concat $slews 2] [concat $loads 3] {expr {100.0}}]
    dict set values [xd::char::point_name $char_edge 2 3] transition 90.0
    xd::char::split_intervals [xd::char::misses [list $char_edge] $slews $loads $values]
} -result {0 0}

test characterize-4.6 {near zero, a miss within 0.8 ps passes and one past it does not} -body {
    set slews {1 4}
    set loads {1 9}
    set result {}
    foreach offset {0.7e-12 0.9e-12} {
        set values [char_values $char_edge [concat $slews 2] [concat $loads 3] {expr {1e-13}}]
        dict set values [xd::char::point_name $char_edge 1 3] delay [expr {1e-13 + $offset}]
        lappend result [llength [xd::char::misses [list $char_edge] $slews $loads $values]]
    }
    set result
} -result {0 1}

test characterize-4.7 {a missing simulated point fails} -body {
    set values [char_values $char_edge {1 4} {1 9} {expr {100.0}}]
    xd::char::misses [list $char_edge] {1 4} {1 9} $values
} -returnCodes error -match glob -result {*key*not known in dictionary*}

test characterize-5.1 {the worst miss is found in either order} -body {
    set small [dict create excess 1.5 edge a]
    set large [dict create excess 2.5 edge b]
    list [dict get [xd::char::worst_miss [list $small $large]] edge] \
        [dict get [xd::char::worst_miss [list $large $small]] edge]
} -result {b b}

test characterize-5.2 {no miss to pick from fails} -body {
    xd::char::worst_miss {}
} -returnCodes error -result {no miss to pick from}

test characterize-6.1 {the window interpolates the four corner runs in slew and load} -body {
    set corners [dict create \
        delay [dict create index_1 {0 1} index_2 {0 1} values {{1e-10 3e-10} {5e-10 7e-10}}] \
        transition [dict create index_1 {0 1} index_2 {0 1} values {{2e-10 4e-10} {1e-9 1.2e-9}}]]
    set scout [dict create A-X-rise [dict create corners $corners]]
    set edge [dict create key A-X-rise input_edge rise]
    lassign [xd::char::window $char_facts $scout $edge 0.6 0.5] stop step
    # At slew 0.6 and load 0.5 the delay is 0.44 ns and the transition 0.78 ns, so the stop is 10 ps + 0.5 ns + 2 x 1.22 ns
    list [format %.6g $stop] [format %.6g $step]
} -result {2.95e-09 3.9e-11}

test characterize-6.1a {a state without corner runs has no window} -body {
    xd::char::window $char_facts {} [dict create key A-X-rise input_edge rise] 0.6 0.5
} -returnCodes error -result {no corner runs of A-X-rise to estimate a window from}

test characterize-6.2 {the quarter-step check passes at 0.49 % and fails at 0.51 %, in both directions} -body {
    set result {}
    foreach coarse {100.49 100.51 99.51 99.49} {
        lappend result [lindex [xd::char::step_check $coarse 100.0] 1]
    }
    set result
} -result {1 0 1 0}

test characterize-6.3 {the quarter-step check refuses a garbled delay} -body {
    xd::char::step_check 1.0 nan
} -returnCodes error -match glob -result {step check needs two delays*}

test characterize-7.1 {a netlist without the cell fails} -body {
    set file [makeFile ".subckt other A Y\n.ends\n" cells.sp]
    xd::char::subcircuit $file missing_cell
} -returnCodes error -match glob -result {no subcircuit missing_cell in *}

test characterize-7.2 {the subcircuit and its ports are read} -body {
    set file [makeFile "* cells\n.subckt inv_x A Y VDD VSS\nm1 Y A VDD VDD p\n.ends\n.subckt inv_x2 A Y VDD VSS\n.ends\n" cells.sp]
    set result [xd::char::subcircuit $file inv_x]
    list [dict get $result ports] [llength [split [string trim [dict get $result text]] \n]]
} -result {{A Y VDD VSS} 3}

test characterize-7.3 {a non-unate output gives both senses, each with its own states} -body {
    set info [dict create name mux_x arcs [list \
        [dict create related S output Y sense positive_unate type combinational states {{A0 1 A1 0}}] \
        [dict create related S output Y sense negative_unate type combinational states {{A0 0 A1 1}}]]]
    lmap edge [xd::char::edges $info] {list [dict get $edge key] [dict get $edge input_edge]}
} -result {{S-Y-pos-rise rise} {S-Y-pos-fall fall} {S-Y-neg-rise fall} {S-Y-neg-fall rise}}

test characterize-7.4 {each entry takes the slowest swept state, and its transition from that state} -body {
    set edge [dict create key A-Y-neg-rise chosen {0 2}]
    set raw [dict create \
        A-Y-neg-rise/s0@1@2 {delay 5 transition 9} \
        A-Y-neg-rise/s2@1@2 {delay 7 transition 3} \
        A-Y-neg-rise/s0@4@2 {delay 8 transition 1} \
        A-Y-neg-rise/s2@4@2 {delay 6 transition 4} \
        A-Y-neg-rise/s1@4@2 {delay 99 transition 99} \
        A-Y-neg-rise/s0@4@2@quarter {delay 50 transition 50}]
    xd::char::merge_states [list $edge] $raw
} -result {A-Y-neg-rise@1@2 {delay 7 transition 3 state 2} A-Y-neg-rise@4@2 {delay 8 transition 1 state 0}}

test characterize-7.5 {a point that only some swept states reached is left out of the merge} -body {
    set edge [dict create key A-Y-neg-rise chosen {0 1}]
    set raw [dict create A-Y-neg-rise/s0@1@2 {delay 5 transition 9}]
    xd::char::merge_states [list $edge] $raw
} -result {}

test characterize-7.6 {the screen takes the grid corners and the centre} -body {
    xd::char::screen_points [dict create slews {1 2 3 4 5} loads {10 20 30 40}]
} -result {1 10 1 40 5 10 5 40 3 30}

test characterize-8.1 {a deck that fails as a whole is kept apart from failed points} -setup {
    set saved [array get ::env XD_RUN_FOLDER]
    set ::env(XD_RUN_FOLDER) [file join [temporaryDirectory] char-runs-[pid]]
} -body {
    set text "broken deck\nxbad a b no_such_cell\n.control\nset num_threads=1\nset rndseed=1\ntran 1p 1n\necho XD p1 delay 1e-12\n.endc\n.end\n"
    lassign [xd::char::run_jobs [list [dict create id broken_deck text $text]]] points failed broken
    list [dict size $points] [dict size $failed] [dict keys $broken]
} -cleanup {
    file delete -force $::env(XD_RUN_FOLDER)
    unset ::env(XD_RUN_FOLDER)
    array set ::env $saved
} -result {0 0 broken_deck}

# Facts of a loaded kit corner, without reading it into sta
proc char_kit_facts {kit corner} {
    set saved $xd::state
    xd::load_kit $kit -corner $corner
    set facts [xd::char::corner_facts]
    set xd::state $saved
    return $facts
}

test characterize-9.1 {a batch is dealt out evenly over the workers, one deck each, and no points make no deck} -setup {
    set saved [array get ::env XD_WORKERS]
    set ::env(XD_WORKERS) 3
} -body {
    set facts [dict create kit sky130 corner c1]
    set info [dict create name cell_x]
    proc xd::char::cell_job {facts info template id lines label} {return [llength $lines]}
    set result {}
    foreach count {1 2 3 4 3001} {
        lappend result [xd::char::batch $facts $info arc.sp r0 [lrepeat $count "* point p\ntran 1e-12 1e-9 0 1e-12"]]
    }
    lappend result [xd::char::batch $facts $info arc.sp r0 {}]
} -cleanup {
    unset ::env(XD_WORKERS)
    array set ::env $saved
    source [file join $::xd_repo tcl characterize.tcl]
} -result {1 {1 1} {1 1 1} {2 1 1} {1001 1000 1000} {}}

test characterize-9.2 {a deck's control lines go to its session, and the deck text is the same for every round} -body {
    set facts [char_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_inv_1]
    set first [xd::char::cell_job $facts $info arc.sp j1 {"* point a" "tran 1e-12 1e-9 0 1e-12"} first]
    set second [xd::char::cell_job $facts $info arc.sp j2 {"* point b" "tran 2e-12 2e-9 0 2e-12"} second]
    list [expr {[dict get $first text] eq [dict get $second text]}] [dict get $second commands] \
        [regexp {\ntran } [dict get $first text]]
} -result {1 {* point b
tran 2e-12 2e-9 0 2e-12} 0}

test characterize-9.3 {a deck's CPU is shared over its runs by window over step} -body {
    set xd::char::costs [dict create fixed 0.0 constraints 0.0 edges {}]
    set lines [list \
        "* point A-Y-neg-rise/s0@0.1@0.01\ntran 1e-12 3e-9 0 1e-12" \
        "* point A-Y-neg-fall/s1@0.1@0.01\ntran 1e-12 1e-9 0 1e-12" \
        "* point A-Y-neg-rise/s0@0.1@0.01@screen\ntran 1e-12 1e-9 0 1e-12" \
        "* input A rise in B1\ntran 1e-12 1e-9 0 1e-12"]
    dict set xd::char::job_points j1 [list arc.sp [xd::char::run_weights $lines]]
    dict set xd::char::job_points j2 [list constraint.sp [xd::char::run_weights [list "* search p\ntran 1e-12 2e-9 0 1e-12"]]]
    xd::char::share_cost j1 12.0
    xd::char::share_cost j2 5.0
    xd::char::share_cost j3 7.0
    list [dict map {key value} [dict get $xd::char::costs edges] {format %.6f $value}] \
        [format %.6f [dict get $xd::char::costs fixed]] [format %.6f [dict get $xd::char::costs constraints]] \
        [dict exists $xd::char::job_points j1]
} -result {{A-Y-neg-rise 6.000000 A-Y-neg-fall 2.000000} 4.000000 5.000000 0}

test characterize-10.1 {a kit cell's arcs come from its function, its grid from the kit's index positions} -body {
    set facts [char_kit_facts sky130 tt_025C_1v80]
    set info [xd::char::cell_info $facts sky130_fd_sc_hd__mux2i_2]
    list [dict get $info inputs] [dict get $info outputs] \
        [lmap arc [dict get $info arcs] {list [xd::char::arc_name $arc] [llength [dict get $arc states]]}] \
        [llength [dict get $info output_grids Y slews]] [llength [dict get $info output_grids Y loads]]
} -result {{A0 A1 S} Y {{A0-Y-neg 2} {A1-Y-neg 2} {S-Y-pos 1} {S-Y-neg 1}} 7 7}

test characterize-10.2 {a two-output cell gets a grid per output} -body {
    set facts [char_kit_facts sky130 tt_025C_1v80]
    set info [xd::char::cell_info $facts sky130_fd_sc_hd__fa_1]
    list [dict get $info outputs] [llength [dict get $info arcs]] \
        [lindex [dict get $info output_grids COUT loads] end] [lindex [dict get $info output_grids SUM loads] end]
} -result {{COUT SUM} 9 0.156565 0.15565}

# Make a characterised cell with made-up tables
proc char_result {left_out} {
    set table [dict create index_1 {1e-11 1e-10} index_2 {1e-15 2e-15} values {{1e-11 2e-11} {3e-11 4e-11}}]
    set info [dict create name cell_x inputs {A B} outputs Y area 1.5 \
        pins [dict create A {direction input function ""} B {direction input function ""} Y {direction output function "!(A&B)"}] \
        arcs [list [dict create related A output Y sense negative_unate type combinational states {{B 1}}] \
                   [dict create related B output Y sense negative_unate type combinational states {{A 1}}]] \
        output_grids [dict create Y [dict create slews {0.01 0.1} loads {0.001 0.002}]] \
        grids [dict create A-Y-neg-rise {slews {0.01 0.1} loads {0.001 0.002}} A-Y-neg-fall {slews {0.01 0.1} loads {0.001 0.002}} \
                           B-Y-neg-rise {slews {0.01 0.1} loads {0.001 0.002}} B-Y-neg-fall {slews {0.01 0.05 0.1} loads {0.001 0.002}}]]
    set tables {}
    foreach key {A-Y-neg-rise A-Y-neg-fall B-Y-neg-rise B-Y-neg-fall} {
        if {[string match "[lindex [split $left_out -] 0]-*" $key] && $left_out ne ""} {
            continue
        }
        dict set tables $key [dict create delay $table transition $table]
    }
    set groups {}
    foreach key [dict keys $tables] {
        regexp {^(.+)-(rise|fall)$} $key -> arc edge
        lappend groups [list $arc cell_$edge] [list $arc ${edge}_transition]
    }
    return [dict create cell cell_x info $info tables $tables groups $groups \
        left_out [expr {$left_out eq "" ? {} : [dict create $left_out "misses by 3 ps"]}] \
        capacitance {A {rise 0.002 fall 0.003} B {rise 0.002 fall 0.002}}]
}
set char_library_facts [dict merge $char_facts [dict create kit kitx corner c1 \
    descriptor [dict create power_pins VDD ground_pins VSS pg_pins {VDD primary_power VSS primary_ground}]]]
dict set char_library_facts header time_unit 1ns
dict set char_library_facts header capacitive_load_unit {1 pf}
dict set char_library_facts header operating_conditions {process 1 voltage 1.2 temperature 25}

test characterize-11.1 {each arc edge has its own template, and a table is written in the library's time unit} -body {
    set text [xd::lib::format [xd::char::library_node $char_library_facts [list [char_result ""]]]]
    list [regexp -all {lu_table_template \("xd_cell_x_[AB]_Y_neg_(rise|fall)"\)} $text] \
        [regexp {cell_rise \("xd_cell_x_A_Y_neg_rise"\)} $text] [regexp {values \("0.01, 0.02"} $text] \
        [regexp -all {timing \(\)} $text]
} -result {4 1 1 2}

test characterize-11.2 {a left-out arc has no timing group and no template} -body {
    set text [xd::lib::format [xd::char::library_node $char_library_facts [list [char_result B-Y-neg]]]]
    list [regexp -all {timing \(\)} $text] [regexp {related_pin : "B"} $text] [regexp {xd_cell_x_B_Y} $text] \
        [regexp {related_pin : "A"} $text]
} -result {1 0 0 1}

test characterize-11.3 {a sample writes exactly its named tables, and an arc without one has no timing group} -body {
    set result [char_result ""]
    dict set result groups {{A-Y-neg cell_rise} {A-Y-neg fall_transition}}
    set text [xd::lib::format [xd::char::library_node $char_library_facts [list $result]]]
    list [regexp -all {timing \(\)} $text] [regexp -all -inline {(?:cell|rise|fall)_(?:rise|fall|transition) \("xd_cell_x_[A-Z_a-z]+"\)} $text] \
        [regexp {related_pin : "B"} $text] [regexp {capacitance : 0.0025} $text]
} -result {1 {{cell_rise ("xd_cell_x_A_Y_neg_rise")} {fall_transition ("xd_cell_x_A_Y_neg_fall")}} 0 1}

test characterize-12.1 {twelve added points on either axis are allowed and thirteen are not} -body {
    set grid [dict create slews {1 2} loads {1 2} added_slews 8 added_loads 10]
    list [xd::char::added_points $grid {0 1 2 3} {0 1}] [xd::char::past_bound 12 12 0] \
        [xd::char::past_bound 13 0 0] [xd::char::past_bound 0 13 0]
} -result {{12 12} 0 1 1}

test characterize-12.2 {a table that still misses in the last round is past the bound} -body {
    list [xd::char::past_bound 0 0 [expr {$xd::char::refine_rounds - 2}]] [xd::char::past_bound 0 0 [expr {$xd::char::refine_rounds - 1}]]
} -result {0 1}

test characterize-12.3 {a grid that never grew counts from zero} -body {
    xd::char::added_points [dict create slews {1 2} loads {1 2}] {} {0}
} -result {0 1}

test characterize-13.1 {the CI sample names the corners that make check characterises, every kit cell at the signed-off ones} -body {
    set sample [xd::sample::read [file join $::xd_repo tests cases ci_sample.tcl]]
    set makefile [xd::read_text [file join $::xd_repo Makefile] Makefile]
    regexp -line {^CI_SAMPLED = (.*)$} $makefile -> corners
    set result [list [expr {[lsort [dict keys $sample]] eq [lsort $corners]}]]
    foreach name {sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C} {
        regexp {^([a-z0-9]+)_} $name -> kit
        set cells [dict get [xd::kit::descriptor $kit] cells]
        lappend result [expr {[dict keys [xd::sample::corner_tables $sample $name $cells]] eq [list {*}$cells]}]
    }
    set result
} -result {1 1 1}

test characterize-13.2 {a sample's table names a kit arc, with or without a state suffix, and a clocked group's own edge} -body {
    set facts [char_kit_facts sky130 tt_025C_1v80]
    set info [xd::char::cell_info $facts sky130_fd_sc_hd__mux2i_2]
    set result [list [catch {xd::char::sample_arcs $info {{A0-Y-neg cell_rise} {A1-Y-neg-A00S1 fall_transition}}} message] $message]
    foreach table {{A9-Y-neg cell_rise} {A0-Y-pos cell_rise} {A0-Y-neg-x cell_rise} {A0-Y-neg rise_constraint}} {
        lappend result [catch {xd::char::sample_arcs $info [list $table]} message] $message
    }
    set result
} -result {0 {} 1 {the sample names A9-Y-neg cell_rise, and sky130_fd_sc_hd__mux2i_2 has no such arc (its arcs are A0-Y-neg, A1-Y-neg, S-Y-pos, S-Y-neg)} 1 {the sample names A0-Y-pos cell_rise, and sky130_fd_sc_hd__mux2i_2 has no such arc (its arcs are A0-Y-neg, A1-Y-neg, S-Y-pos, S-Y-neg)} 1 {the sample names A0-Y-neg-x cell_rise, and sky130_fd_sc_hd__mux2i_2 has no such arc (its arcs are A0-Y-neg, A1-Y-neg, S-Y-pos, S-Y-neg)} 1 {rise_constraint is not a delay or transition table}}

test characterize-13.3 {a sampled table needs its arc edge after the split, and the whole build takes every edge} -body {
    set edges [list [dict create key RESET_B-Q-clear-CLK0D1-fall arc RESET_B-Q-clear-CLK0D1 output_edge fall] \
        [dict create key CLK-Q-rising_edge-rise arc CLK-Q-rising_edge output_edge rise]]
    list [xd::char::groups_of dff $edges all] \
        [xd::char::groups_of dff $edges {{RESET_B-Q-clear-CLK0D1 cell_fall}}] \
        [catch {xd::char::groups_of dff $edges {{RESET_B-Q-clear-CLK0D1 cell_rise}}} message] $message
} -result {{{RESET_B-Q-clear-CLK0D1 cell_fall} {RESET_B-Q-clear-CLK0D1 fall_transition} {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}} {{RESET_B-Q-clear-CLK0D1 cell_fall}} 1 {the sample names RESET_B-Q-clear-CLK0D1 cell_rise, and dff has no such table (its arc edges are RESET_B-Q-clear-CLK0D1-fall, CLK-Q-rising_edge-rise)}}

test characterize-13.4 {the quarter-step reruns take each output's first edge, swept or not, with its coarse points when unswept} -body {
    set info [dict create output_grids [dict create Y {slews {0.01 0.1 1.0} loads {0.001 0.01 0.1}} Z {slews {0.02 0.2} loads {0.002 0.02}}]]
    set edges [list [dict create key A1-Y-neg-rise output Y chosen {1 0}] [dict create key D1-Y-neg-rise output Y chosen 0] \
        [dict create key A1-Z-pos-fall output Z chosen 0]]
    set result {}
    foreach swept {{D1-Y-neg-rise} {A1-Y-neg-rise A1-Z-pos-fall}} {
        lappend result [lmap entry [xd::char::quarter_points $info $edges $swept] {
            lassign $entry edge index slew load divider suffix
            list [dict get $edge key] $index $slew $load $divider $suffix
        }]
    }
    set result
} -result {{{A1-Y-neg-rise 1 0.01 0.1 1.0 {}} {A1-Y-neg-rise 1 0.01 0.1 4.0 @quarter} {A1-Y-neg-rise 1 1.0 0.001 1.0 {}} {A1-Y-neg-rise 1 1.0 0.001 4.0 @quarter} {A1-Y-neg-rise 1 0.1 0.01 1.0 {}} {A1-Y-neg-rise 1 0.1 0.01 4.0 @quarter} {A1-Z-pos-fall 0 0.02 0.02 1.0 {}} {A1-Z-pos-fall 0 0.02 0.02 4.0 @quarter} {A1-Z-pos-fall 0 0.2 0.002 1.0 {}} {A1-Z-pos-fall 0 0.2 0.002 4.0 @quarter} {A1-Z-pos-fall 0 0.2 0.02 1.0 {}} {A1-Z-pos-fall 0 0.2 0.02 4.0 @quarter}} {{A1-Y-neg-rise 1 0.01 0.1 4.0 @quarter} {A1-Y-neg-rise 1 1.0 0.001 4.0 @quarter} {A1-Y-neg-rise 1 0.1 0.01 4.0 @quarter} {A1-Z-pos-fall 0 0.02 0.02 4.0 @quarter} {A1-Z-pos-fall 0 0.2 0.002 4.0 @quarter} {A1-Z-pos-fall 0 0.2 0.02 4.0 @quarter}}}

test characterize-13.5 {the summary records the swept states of each combinational arc edge, and no clocked one} -body {
    set edges [list \
        [dict create related A output Y sense negative_unate type combinational output_edge rise chosen {0 2} states {{B 0} {B 1} {B 2}}] \
        [dict create related A output Y sense negative_unate type combinational output_edge fall chosen {1} states {{B 0} {B 1}}] \
        [dict create related CLK output Q sense non_unate type rising_edge output_edge rise chosen {0} states {{D 1}}]]
    lmap entry [xd::char::swept $edges] {list [dict get $entry output_edge] [dict get $entry states]}
} -result {{rise {{B 0} {B 2}}} {fall {{B 1}}}}

test characterize-14.1 {an arc with two swept states becomes one arc per state, each with both edges and a when} -body {
    set states {{A 0 B 1} {A 1 B 0}}
    set arc [dict create related CIN output COUT sense positive_unate type combinational states $states]
    set other [dict create related A output COUT sense positive_unate type combinational states {{B 1 CIN 0}}]
    set info [dict create arcs [list $arc $other]]
    set edges [xd::char::edges $info]
    set scout {}
    set marked {}
    foreach edge $edges {
        dict set edge chosen [expr {[dict get $edge key] eq "CIN-COUT-pos-rise" ? {0 1} : {0}}]
        for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
            dict set scout [dict get [xd::char::state_edge $edge $index] key] corners "[dict get $edge key] $index"
        }
        lappend marked $edge
    }
    lassign [xd::char::split_states $info $marked $scout] info edges scout
    list [lmap arc [dict get $info arcs] {list [xd::char::arc_name $arc] [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]}] \
        [lmap edge $edges {dict get $edge key}] [dict get $scout CIN-COUT-pos-A1B0-fall/s0 corners]
} -result {{{CIN-COUT-pos-A0B1 !A&B} {CIN-COUT-pos-A1B0 A&!B} {A-COUT-pos {}}} {CIN-COUT-pos-A0B1-rise CIN-COUT-pos-A1B0-rise CIN-COUT-pos-A0B1-fall CIN-COUT-pos-A1B0-fall A-COUT-pos-rise A-COUT-pos-fall} {CIN-COUT-pos-fall 1}}

test characterize-14.2 {an arc whose edges each sweep one state, even different ones, keeps one group} -body {
    set arc [dict create related A0 output Y sense negative_unate type combinational states {{A1 0 S 0} {A1 1 S 0}}]
    set info [dict create arcs [list $arc]]
    set marked {}
    set scout {}
    foreach edge [xd::char::edges $info] {
        dict set edge chosen [expr {[dict get $edge output_edge] eq "rise" ? 0 : 1}]
        lappend marked $edge
    }
    lassign [xd::char::split_states $info $marked $scout] info edges scout
    list [lmap arc [dict get $info arcs] {xd::char::arc_name $arc}] [lmap edge $edges {list [dict get $edge key] [dict get $edge chosen]}]
} -result {A0-Y-neg {{A0-Y-neg-rise 0} {A0-Y-neg-fall 1}}}

# Load a kit corner and stand in for the characterisation of one cell
# The stand-in records each cell it is given, so that a test can tell
# whether any cell was started.
proc char_unknown_setup {} {
    set ::char_saved_state $xd::state
    set ::char_started {}
    xd::load_kit sky130 -corner tt_025C_1v80
    rename xd::char::cell xd::char::cell_saved
    proc xd::char::cell {facts cell} {
        lappend ::char_started $cell
        error "stand-in"
    }
}

# Put the characterisation back
proc char_unknown_cleanup {} {
    rename xd::char::cell {}
    rename xd::char::cell_saved xd::char::cell
    set xd::state $::char_saved_state
}

test characterize-15.1 {a cell the kit's Liberty lacks fails before any cell starts, and nothing is written} -setup char_unknown_setup -cleanup char_unknown_cleanup -body {
    set out [file join [temporaryDirectory] unknown-[pid] xd.lib]
    set result {}
    foreach cells {sky130_fd_sc_hd__nand9_1 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand9_1}} {
        lappend result [catch {xd::characterize -cells $cells -out $out} message] $message
    }
    list {*}$result $::char_started [file exists [file dirname $out]]
} -match glob \
  -result {1 {cell sky130_fd_sc_hd__nand9_1 not found in */sky130_fd_sc_hd__tt_025C_1v80.lib; nothing was run or written} 1 {cell sky130_fd_sc_hd__nand9_1 not found in */sky130_fd_sc_hd__tt_025C_1v80.lib; nothing was run or written} {} 0}

test characterize-15.2 {a cell the kit's netlist or LEF lacks fails naming the file} -body {
    set facts [char_kit_facts sky130 tt_025C_1v80]
    set cases [file join $::xd_repo tests cases characterize]
    set no_netlist [dict replace $facts descriptor [dict replace [dict get $facts descriptor] netlist [file join $cases netlist_without_inv_1.spice]]]
    set no_lef [dict replace $facts descriptor [dict replace [dict get $facts descriptor] lef [file join $cases lef_without_inv_1.lef]]]
    list [catch {xd::char::check_cells $no_netlist {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1}} one] $one \
        [catch {xd::char::check_cells $no_lef {sky130_fd_sc_hd__inv_1}} two] $two \
        [catch {xd::char::check_cells $facts {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8}} three] $three
} -match glob -output {xd: sky130 tt_025C_1v80 *} \
  -result {1 {no subcircuit sky130_fd_sc_hd__buf_8 in */tests/cases/characterize/netlist_without_inv_1.spice; nothing was run or written} 1 {no macro sky130_fd_sc_hd__inv_1 in */tests/cases/characterize/lef_without_inv_1.lef; nothing was run or written} 0 {}}

cleanupTests
