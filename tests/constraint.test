# Tests of the flip-flop arcs and constraint searches
source [file join [file dirname [info script]] common.tcl]

# Facts of a loaded kit corner, without reading it into sta
proc constraint_kit_facts {kit corner} {
    set saved $xd::state
    xd::load_kit $kit -corner $corner
    set facts [xd::char::corner_facts]
    set xd::state $saved
    return $facts
}

# Make the runs of a search that bisects toward a crossing
proc constraint_trace {lo hi steps crossing} {
    set values [dict create x0 $hi pass0 1 x1 $lo pass1 [expr {$lo >= $crossing}]]
    set low $lo
    set high $hi
    for {set run 2} {$run < $steps + 2} {incr run} {
        set middle [expr {($low + $high) / 2.0}]
        set pass [expr {$middle >= $crossing}]
        dict set values x$run $middle
        dict set values pass$run $pass
        if {$pass} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $values
}

test constraint-1.1 {a search converges on the smallest offset that passed} -body {
    set result [xd::constraint::outcome [constraint_trace -1e-9 1e-9 12 0.3e-9] -1e-9 1e-9 12]
    list [dict get $result status] [expr {[dict get $result value] >= 0.3e-9}] \
        [expr {[dict get $result value] - 0.3e-9 < 2e-9 / 4096}] [format %.4g [dict get $result width]]
} -result {ok 1 1 4.883e-13}

test constraint-1.2 {both bracket ends passing is a failed point, not a figure} -body {
    set values [constraint_trace 1e-9 2e-9 11 0.3e-9]
    xd::constraint::outcome $values 1e-9 2e-9 11
} -result {status failed reason {both bracket ends pass (1e-09 s and 2e-09 s), so the bracket misses the crossing}}

test constraint-1.3 {both bracket ends failing is a failed point} -body {
    xd::constraint::outcome {x0 1e-9 pass0 0 x1 -1e-9 pass1 0} -1e-9 1e-9 12
} -result {status failed reason {both bracket ends fail (-1e-09 s and 1e-09 s), so the bracket misses the crossing}}

test constraint-1.4 {a reversed bracket is a failed point} -body {
    dict get [xd::constraint::outcome {x0 1e-9 pass0 0 x1 -1e-9 pass1 1} -1e-9 1e-9 12] reason
} -match glob -result {the bracket is reversed*}

test constraint-1.5 {a step away from the middle of the bracket fails} -body {
    set values [constraint_trace -1e-9 1e-9 12 0.3e-9]
    dict set values x5 [expr {[dict get $values x5] + 1e-12}]
    dict get [xd::constraint::outcome $values -1e-9 1e-9 12] reason
} -match glob -result {step 4 sat at*}

test constraint-1.6 {a missing step, a garbled verdict and a run past the count fail} -body {
    set values [constraint_trace -1e-9 1e-9 12 0.3e-9]
    set short [dict remove $values x13 pass13]
    set garbled [dict replace $values pass7 maybe]
    set long [dict merge $values {x14 0 pass14 1}]
    lmap case [list $short $garbled $long] {dict get [xd::constraint::outcome $case -1e-9 1e-9 12] reason}
} -result {{step 12 of 12 printed nothing} {step 6 gave the verdict "maybe"} {the search ran past its 12 steps}}

test constraint-1.7 {a bracket end that did not run at its offset fails} -body {
    list [dict get [xd::constraint::outcome {x0 1e-9 pass0 1} -1e-9 1e-9 12] reason] \
        [dict get [xd::constraint::outcome {x0 0.9e-9 pass0 1 x1 -1e-9 pass1 0} -1e-9 1e-9 12] reason]
} -result {{the bracket end run 1 printed no x1} {run 0 sat at 0.9e-9, not at the bracket end 1e-9}}

test constraint-2.1 {the bracket spans both ramps and the margin, and a 6 ns bracket takes 14 steps} -body {
    set check [dict create kind setup]
    lassign [xd::constraint::bracket $check 2e-9 1e-9 1.5e-9] lo hi steps
    list [format %.3g $lo] [format %.3g $hi] $steps
} -result {-3e-09 3e-09 14}

test constraint-2.2 {the step count leaves at most 0.5 ps, just past a power of two in both directions} -body {
    set check [dict create kind setup]
    set result {}
    foreach width {4.096e-9 4.097e-9} {
        lassign [xd::constraint::bracket $check 0 0 [expr {$width / 2.0}]] lo hi steps
        lappend result $steps [expr {($hi - $lo) / 2 ** $steps <= 0.5e-12}] [expr {($hi - $lo) / 2 ** ($steps - 1) > 0.5e-12}]
    }
    set result
} -result {13 1 1 14 1 1}

test constraint-2.3 {a pulse bracket runs from zero to its ramp and margin} -body {
    lassign [xd::constraint::bracket [dict create kind pulse] 9e-9 1e-9 0.5e-9] lo hi steps
    list $lo [format %.3g $hi] $steps
} -result {0.0 1.5e-09 12}

test constraint-3.1 {the largest value is picked in either order} -body {
    list [xd::constraint::largest {1e-10 -2e-10 3e-10}] [xd::constraint::largest {3e-10 1e-10 -2e-10}] \
        [xd::constraint::largest {-3e-10 -1e-10}]
} -result {3e-10 3e-10 -1e-10}

test constraint-3.2 {no value or a garbled value fails} -body {
    list [catch {xd::constraint::largest {}} one] $one [catch {xd::constraint::largest {1e-10 abc}} two] $two \
        [catch {xd::constraint::largest {abc 1e-10}} three] $three
} -result {1 {no value to pick the largest from} 1 {"abc" is not a number} 1 {"abc" is not a number}}

test constraint-4.1 {a moving source time is written as a let in the offset} -body {
    xd::constraint::source D {0 0 {2e-9 -1} 0 {3e-9 -1} 1.2}
} -result {{let t_D_1 = 2.000000e-09 + (-1) * x} {let t_D_2 = 3.000000e-09 + (-1) * x} {alter @vin_D[pwl] = [ 0.000000e+00 0 $&t_D_1 0 $&t_D_2 1.2 ]}}

test constraint-4.2 {a pulse too short for the far rail peaks where both ramps meet} -body {
    set lines [xd::constraint::pulse_source CLK {0 0} 0 1.2 1e-9 1e-9 0.5 0.5]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5] [lindex $lines 6]
} -result {{let t_fall = 1.000000e-09 + x} {if t_fall > 2.000000e-09} {  let t_peak = (1.000000e-09 + t_fall + 1.000000e-09) / 2} {  let v_peak = 0 + (1.2) * (t_peak - 1.000000e-09) / 1.000000e-09}}

test constraint-5.1 {sg13g2_dfrbp_1 has setup and hold of D, recovery and removal, and three pulse widths} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    list [dict get $info constraint_slews] \
        [lmap check [xd::constraint::checks $info] {list [dict get $check name] [dict get $check group] [llength [dict get $check states]]}]
} -result {{0.0186 0.51636 1.263 2.5074} {{D-setup_rising-rise rise_constraint 1} {D-hold_rising-rise rise_constraint 1} {D-setup_rising-fall fall_constraint 1} {D-hold_rising-fall fall_constraint 1} {RESET_B-recovery_rising-rise rise_constraint 1} {RESET_B-removal_rising-rise rise_constraint 1} {RESET_B-min_pulse_width-fall fall_constraint 1} {CLK-min_pulse_width-rise rise_constraint 2} {CLK-min_pulse_width-fall fall_constraint 2}}}

test constraint-5.2 {a hold check loads the new level and captures the old one} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set hold [lindex [xd::constraint::checks $info] 1]
    lindex [dict get $hold states] 0
} -result {prep {RESET_B 1 D 1} levels {RESET_B 1 D 0} expect 0 load 1}

test constraint-5.3 {the scan select of sdfxtp_1 is checked storing either level} -body {
    set facts [constraint_kit_facts sky130 tt_025C_1v80]
    set info [xd::char::cell_info $facts sky130_fd_sc_hd__sdfxtp_1]
    set result {}
    foreach check [xd::constraint::checks $info] {
        if {[dict get $check pin] eq "SCE" && [dict get $check kind] eq "setup" && [dict get $check edge] eq "rise"} {
            set result [lmap state [dict get $check states] {list [dict get $state levels] [dict get $state expect]}]
        }
    }
    set result
} -result {{{D 0 SCD 1 SCE 0} 1} {{D 1 SCD 0 SCE 0} 0}}

test constraint-6.1 {a flip-flop's clock arc loads the opposite state first, and a clear arc sweeps the clock level} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    lmap edge [xd::char::edges $info] {list [dict get $edge key] [dict get $edge input_edge] [llength [dict get $edge states]] [lindex [dict get $edge preps] 0]}
} -result {{CLK-Q-rising_edge-rise rise 1 {D 0 RESET_B 1}} {CLK-Q-rising_edge-fall rise 1 {D 1 RESET_B 1}} {RESET_B-Q-clear-fall fall 4 {D 1 RESET_B 1}} {CLK-Q_N-rising_edge-rise rise 1 {D 1 RESET_B 1}} {CLK-Q_N-rising_edge-fall rise 1 {D 0 RESET_B 1}} {RESET_B-Q_N-preset-rise fall 4 {D 1 RESET_B 1}}}

test constraint-6.2 {an ff output that is not the state or its inverse fails} -body {
    set ff [dict create state IQ inverted IQN]
    list [xd::seq::polarity $ff IQN c Q_N] [catch {xd::seq::polarity $ff "IQ & A" c Q} message] $message
} -result {0 1 {c output Q has function "IQ & A"; an ff output must be IQ or IQN}}

test constraint-6.3 {the nearest vector that captures the other state wins, the first of equal distance} -body {
    set ff [dict create next_state "(D&!SCE) | (SCD&SCE)" clear "" preset ""]
    list [xd::seq::nearest $ff {D SCD SCE} {D 1 SCD 0 SCE 0} 0] [xd::seq::nearest $ff {D SCD SCE} {D 1 SCD 1 SCE 0} 0]
} -result {{D 0 SCD 0 SCE 0} {D 0 SCD 1 SCE 0}}

test constraint-6.4 {a waveform that goes back in time fails} -body {
    list [catch {xd::seq::pwl D {0 0 2e-9 0 1e-9 1.2}} message] $message
} -result {1 {the waveform of D goes back in time at 1.000000e-09 s}}

# The arc tables a search is sized from, made up for sg13g2_dfrbp_1
proc constraint_tables {} {
    set table [dict create index_1 {0.0186 2.5074} index_2 {0.001 0.3} values {{3e-10 3e-10} {3e-10 3e-10}}]
    set slow [dict create index_1 {0.0186 2.5074} index_2 {0.001 0.3} values {{1e-10 1e-10} {1e-10 1e-10}}]
    set tables {}
    foreach key {CLK-Q-rising_edge-rise CLK-Q-rising_edge-fall RESET_B-Q-clear-fall} {
        dict set tables $key [dict create delay $table transition $slow]
    }
    return $tables
}

test constraint-7.1 {an ngspice search whose bracket misses the crossing gives a failed point, not a figure} -setup {
    set saved [array get ::env XD_RUN_FOLDER]
    set ::env(XD_RUN_FOLDER) [file join [temporaryDirectory] constraint-runs-[pid]]
} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set setup [lindex [xd::constraint::checks $info] 0]
    set wanted [list [list $setup 0 0.0186 0.0186 {lo 1e-9 hi 2e-9 steps 11} ""]]
    lassign [xd::constraint::run $facts $info [constraint_tables] $wanted probe] results runs
    dict get $results [xd::constraint::point_name $setup 0 0.0186 0.0186]
} -cleanup {
    file delete -force $::env(XD_RUN_FOLDER)
    unset ::env(XD_RUN_FOLDER)
    array set ::env $saved
} -result {status failed reason {both bracket ends pass (1e-09 s and 2e-09 s), so the bracket misses the crossing}}

test constraint-7.2 {the same search with its own bracket finds a setup inside it} -setup {
    set saved [array get ::env XD_RUN_FOLDER]
    set ::env(XD_RUN_FOLDER) [file join [temporaryDirectory] constraint-runs-[pid]]
} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set setup [lindex [xd::constraint::checks $info] 0]
    set wanted [list [list $setup 0 0.0186 0.0186 {} ""]]
    lassign [xd::constraint::run $facts $info [constraint_tables] $wanted probe] results runs
    set result [dict get $results [xd::constraint::point_name $setup 0 0.0186 0.0186]]
    list [dict get $result status] [expr {[dict get $result value] > -1e-9 && [dict get $result value] < 1e-9}] \
        [expr {[dict get $result width] <= 0.5e-12}]
} -cleanup {
    file delete -force $::env(XD_RUN_FOLDER)
    unset ::env(XD_RUN_FOLDER)
    array set ::env $saved
} -result {ok 1 1}

test constraint-8.1 {the gate pairs cross points a third into the first interval and two thirds into the last} -body {
    set table [dict create index_1 {0.01 0.08 5} index_2 {0.001 1 8} values {{1 2 3} {4 5 6} {7 8 9}}]
    lmap value [xd::constraint::gate_pairs $table] {format %.4g $value}
} -result {0.02 4 1.26 0.01}

test constraint-8.2 {a 1-D table takes its two points, and an axis of one point fails} -body {
    set one [dict create index_1 {0.001 1 8} values {{1 2 3}}]
    set bad [dict create index_1 {0.01} index_2 {0.01 1} values {{1 2}}]
    list [lmap value [xd::constraint::gate_pairs $one] {format %.4g $value}] [catch {xd::constraint::gate_pairs $bad} message] $message
} -result {{0.01 0.01 4 4} 1 {index_1 has 1 point(s); the gate needs an interval}}

test constraint-8.3 {the gate allows 5 % or 2 ps, just past either limit in both directions} -body {
    set result {}
    foreach {written searched} {105.1e-12 100e-12 94.9e-12 100e-12 104.9e-12 100e-12 12.1e-12 10e-12 7.9e-12 10e-12 11.9e-12 10e-12} {
        lappend result [lindex [xd::constraint::gate_judge $written $searched] 2]
    }
    set result
} -result {0 0 1 0 0 1}

test constraint-8.4 {the gate refuses a garbled value} -body {
    list [catch {xd::constraint::gate_judge abc 1e-10} message] $message
} -result {1 {the gate needs two values, got "abc" and "1e-10"}}

# Make a written flip-flop cell with made-up tables
proc constraint_cell {with_constraint} {
    set cell [xd::lib::node cell {flop}]
    set table [dict create index_1 {0.1 1} index_2 {0.01 0.1} values {{0.2 0.3} {0.4 0.5}}]
    set timing [xd::lib::node timing {} {related_pin CLK timing_type rising_edge timing_sense non_unate}]
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        set timing [xd::lib::add_group $timing [xd::lib::table_node $group t $table]]
    }
    set cell [xd::lib::add_group $cell [xd::lib::add_group [xd::lib::node pin {Q} {direction output}] $timing]]
    set pin [xd::lib::node pin {D} {direction input}]
    if {$with_constraint} {
        set setup [xd::lib::node timing {} {related_pin CLK timing_type setup_rising}]
        set one [dict create index_1 {0.1 1} index_2 {0.1 1} values {{0.05 0.06} {0.07 0.08}}]
        set setup [xd::lib::add_group $setup [xd::lib::table_node rise_constraint c $one]]
        set pin [xd::lib::add_group $pin $setup]
    }
    return [xd::lib::add_group $cell $pin]
}

test constraint-8.5 {written tables are read back by check name and arc key, in seconds} -body {
    lassign [xd::constraint::written_tables [constraint_cell 1] 1e-9] constraints arcs
    set round {values {lmap row $values {lmap value $row {format %.4g $value}}}}
    list [dict keys $constraints] [apply $round [dict get $constraints D-setup_rising-rise values]] [dict keys $arcs] \
        [apply $round [dict get $arcs CLK-Q-rising_edge-fall delay values]]
} -result {D-setup_rising-rise {{5e-11 6e-11} {7e-11 8e-11}} {CLK-Q-rising_edge-rise CLK-Q-rising_edge-fall} {{2e-10 3e-10} {4e-10 5e-10}}}

test constraint-8.6 {a written flip-flop without a constraint table reads back none} -body {
    lassign [xd::constraint::written_tables [constraint_cell 0] 1e-9] constraints arcs
    list [dict size $constraints] [dict size $arcs]
} -result {0 2}

test constraint-8.6a {a sampled flip-flop passes only against a committed Liberty that holds it without a constraint table} -body {
    set library [xd::lib::add_group [xd::lib::node library {lib}] [constraint_cell 0]]
    set held [xd::lib::add_group [xd::lib::node library {lib}] [constraint_cell 1]]
    set written [dict create D-setup_rising-rise {}]
    set result [list [catch {xd::constraint::sampled_check flop {} $library 1e-9} message] $message]
    foreach {built committed cell} [list $written $library flop {} $held flop {} "" flop {} $library other] {
        lappend result [catch {xd::constraint::sampled_check $cell $built $committed 1e-9} message] $message
    }
    set result
} -result {0 {} 1 {the sample builds no constraint table, yet the written Liberty holds D-setup_rising-rise} 1 {the committed Liberty holds D-setup_rising-rise, and no CI gate searches them} 1 {there is no committed Liberty to check flop against} 1 {the committed Liberty has no other}}

test constraint-8.7 {the gate reads which constraint tables a characterisation left out, and fails on a missing cell or a failed one} -body {
    set summary [dict create \
        flop {status ok constraint_tables 1 left_out_arcs {D-setup_rising-rise {misses by 5 ps} CLK-Q-rising_edge {misses} CLK-min_pulse_width-fall {misses by 3 ps}}} \
        broken {status failed reason {a deck failed}} \
        plain {status ok left_out_arcs {}}]
    list [xd::constraint::left_out_tables $summary flop] \
        [catch {xd::constraint::left_out_tables $summary other} one] $one \
        [catch {xd::constraint::left_out_tables $summary broken} two] $two \
        [catch {xd::constraint::left_out_tables $summary plain} three] $three
} -result {{D-setup_rising-rise {misses by 5 ps} CLK-min_pulse_width-fall {misses by 3 ps}} 1 {the characterisation summary has no other} 1 {broken was left out: a deck failed} 1 {the characterisation summary of plain has no constraint tables}}

test constraint-9.1 {each swept state of a clear arc gets its own arc with a when condition} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set edges {}
    set scout {}
    foreach edge [xd::char::edges $info] {
        dict set edge chosen [expr {[dict get $edge type] eq "clear" ? {0 3} : {0}}]
        for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
            dict set scout [dict get [xd::char::state_edge $edge $index] key] corners "corners of $index"
        }
        lappend edges $edge
    }
    lassign [xd::char::split_states $info $edges $scout] info edges scout
    set clear [lmap arc [dict get $info arcs] {expr {[dict exists $arc when] ? [list [xd::char::arc_name $arc] [dict get $arc when]] : [continue]}}]
    list $clear [dict get $scout RESET_B-Q-clear-CLK1D1-fall/s0 corners] [llength $edges]
} -result {{{RESET_B-Q-clear-CLK0D0 !CLK&!D} {RESET_B-Q-clear-CLK1D1 CLK&D} {RESET_B-Q_N-preset-CLK0D0 !CLK&!D}} {corners of 3} 7}

test constraint-9.2 {the latches settle before the inputs move, and the output before the event} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set edge [lindex [xd::char::edges $info] 0]
    lassign [xd::seq::stimulus $facts $info $edge [lindex [dict get $edge states] 0] [lindex [dict get $edge preps] 0] 0.0186 2e-11 {3e-9 1e-9}] lines event
    lassign [xd::seq::stimulus $facts $info $edge [lindex [dict get $edge states] 0] [lindex [dict get $edge preps] 0] 0.0186 2e-11 {1e-9 1e-9}] lines short
    list [format %.4g $event] [format %.4g $short] [lindex $lines 1]
} -result {3.05e-09 2.05e-09 {alter @vin_D[pwl] = [ 0.000000e+00 0 1.030000e-09 0 1.050000e-09 1.08 ]}}

test constraint-9.3 {a latch time longer than the output's, or none, fails} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set edge [lindex [xd::char::edges $info] 0]
    set state [lindex [dict get $edge states] 0]
    set prep [lindex [dict get $edge preps] 0]
    list [catch {xd::seq::stimulus $facts $info $edge $state $prep 0.0186 2e-11 {1e-9 2e-9}} one] \
        [catch {xd::seq::stimulus $facts $info $edge $state $prep 0.0186 2e-11 {1e-9}} two] $two
} -result {1 1 {settling times "1e-9" need a latch time that is positive and no longer than the output's}}

test constraint-10.1 {the middles of a grid are those of its cells, and a pulse has one axis} -body {
    set grid [dict create related {1 4} pin {1 9}]
    list [xd::constraint::grid_points [dict create kind setup] $grid] [xd::constraint::grid_points [dict create kind setup] $grid 1] \
        [xd::constraint::grid_points [dict create kind pulse] $grid] [xd::constraint::grid_points [dict create kind pulse] $grid 1]
} -result {{1 1 1 9 4 1 4 9} {2.0 3.0} {1 1 4 4} {2.0 2.0}}

# Make searched values of a check from a function of both slews
proc constraint_values {check grid body} {
    set values {}
    foreach {related pin} [concat [xd::constraint::grid_points $check $grid] [xd::constraint::grid_points $check $grid 1]] {
        for {set index 0} {$index < [llength [dict get $check states]]} {incr index} {
            dict set values [xd::constraint::point_name $check $index $related $pin] [apply [list {r p s} $body] $related $pin $index]
        }
    }
    return $values
}

test constraint-10.2 {a planar table meets its cell middles, and a miss just past 3 % splits both intervals} -body {
    set check [dict create name D-setup_rising-rise kind setup states {a b}]
    set grid [dict create related {1 4} pin {1 9}]
    set planar [constraint_values $check $grid {expr {1e-10 * (1 + $r + 2 * $p)}}]
    set bent [dict replace $planar [xd::constraint::point_name $check 1 2.0 3.0] 9.279e-10]
    set inside [dict replace $planar [xd::constraint::point_name $check 1 2.0 3.0] 9.277e-10]
    list [llength [xd::constraint::misses $check $grid $planar]] \
        [lmap miss [xd::constraint::misses $check $grid $bent] {list [dict get $miss kind] [dict get $miss slew_interval] [dict get $miss load_interval]}] \
        [llength [xd::constraint::misses $check $grid $inside]] [xd::char::split_intervals [xd::constraint::misses $check $grid $bent]]
} -result {0 {{cell 0 0}} 0 {0 0}}

test constraint-10.3 {the largest state sets each entry, whichever state it is} -body {
    set check [dict create name D-setup_rising-rise kind setup states {a b}]
    set grid [dict create related {1 4} pin {1 9}]
    set first [constraint_values $check $grid {expr {$s == 0 ? 2e-10 : 1e-10}}]
    set second [constraint_values $check $grid {expr {$s == 1 ? 2e-10 : 1e-10}}]
    list [dict get [xd::constraint::check_table $check $grid $first ""] values] [dict get [xd::constraint::check_table $check $grid $second ""] values] \
        [dict get [xd::constraint::check_table $check $grid $second 0] values]
} -result {{{2e-10 2e-10} {2e-10 2e-10}} {{2e-10 2e-10} {2e-10 2e-10}} {{1e-10 1e-10} {1e-10 1e-10}}}

test constraint-10.4 {a narrow bracket is centred on the state's table and spans half its spread or the floor} -body {
    set check [dict create name D-setup_rising-rise kind setup states {a}]
    set grid [dict create related {1 4} pin {1 9}]
    set flat [constraint_values $check $grid {expr {1e-10}}]
    set steep [constraint_values $check $grid {expr {1e-10 * $p}}]
    set one [xd::constraint::narrow $check $grid $flat 0 2.0 3.0 5e-9]
    set two [xd::constraint::narrow $check $grid $steep 0 2.0 3.0 5e-9]
    lmap value [list [dict get $one lo] [dict get $one hi] [dict get $one steps] [dict get $one reference] [dict get $two lo] [dict get $two hi]] {format %.4g $value}
} -result {8e-11 1.2e-10 7 5e-09 -1e-10 7e-10}

test constraint-10.5 {a relaxed reference run must sit at its offset and pass} -body {
    set values [constraint_trace -1e-9 1e-9 12 0.3e-9]
    list [dict get [xd::constraint::outcome [dict merge $values {x-1 5e-9 pass-1 1}] -1e-9 1e-9 12 5e-9] status] \
        [dict get [xd::constraint::outcome [dict merge $values {x-1 5e-9 pass-1 0}] -1e-9 1e-9 12 5e-9] reason] \
        [dict get [xd::constraint::outcome $values -1e-9 1e-9 12 5e-9] reason]
} -result {ok {the relaxed reference run at 5e-9 failed} {the relaxed reference run printed nothing}}

test constraint-10.6 {the step count of a bracket, and a bracket of no width fails} -body {
    list [xd::constraint::steps_for 6e-9] [xd::constraint::steps_for 4e-11] [catch {xd::constraint::steps_for 0} message] $message
} -result {14 7 1 {a bracket of width 0 cannot be searched}}

test constraint-11.1 {the quarter-step check allows 2.5 % or 1 ps, just past either limit in both directions} -body {
    set result {}
    foreach {coarse fine} {102.6e-12 100e-12 97.4e-12 100e-12 102.4e-12 100e-12 11.1e-12 10e-12 8.9e-12 10e-12 10.9e-12 10e-12} {
        lassign [xd::constraint::quarter_check $coarse $fine] change allowed
        lappend result [expr {$change <= $allowed}]
    }
    list $result [catch {xd::constraint::quarter_check 1e-10 x} message] $message
} -result {{0 0 1 0 0 1} 1 {the step check needs two values, got "1e-10" and "x"}}

test constraint-11.2 {near zero a cell middle passes within 1.2 ps and misses just past it} -body {
    set check [dict create name D-hold_rising-rise kind setup states {a}]
    set grid [dict create related {1 4} pin {1 9}]
    set flat [constraint_values $check $grid {expr {1e-13}}]
    set point [xd::constraint::point_name $check 0 2.0 3.0]
    list [llength [xd::constraint::misses $check $grid [dict replace $flat $point 1.29e-12]]] \
        [llength [xd::constraint::misses $check $grid [dict replace $flat $point 1.31e-12]]] \
        [llength [xd::constraint::misses $check $grid [dict replace $flat $point -1.09e-12]]] \
        [llength [xd::constraint::misses $check $grid [dict replace $flat $point -1.11e-12]]]
} -result {0 1 0 1}

test constraint-11.3 {a search is sized from the slowest arc table, whichever comes first} -body {
    set facts [constraint_kit_facts sg13g2 slow_1p08V_125C]
    set info [xd::char::cell_info $facts sg13g2_dfrbp_1]
    set setup [lindex [xd::constraint::checks $info] 0]
    set slow [dict create index_1 {0.0186 2.5074} index_2 {0.001 0.3} values {{5e-10 5e-10} {5e-10 5e-10}}]
    set quick [dict create index_1 {0.0186 2.5074} index_2 {0.001 0.3} values {{2e-10 2e-10} {2e-10 2e-10}}]
    set one [dict create CLK-Q-rising_edge-rise [dict create delay $slow transition $quick] CLK-Q-rising_edge-fall [dict create delay $quick transition $slow]]
    set two [dict create CLK-Q-rising_edge-fall [dict create delay $quick transition $slow] CLK-Q-rising_edge-rise [dict create delay $slow transition $quick]]
    list [lmap value [xd::constraint::expected $info $one $setup 0.1 0.001] {format %.3g $value}] \
        [lmap value [xd::constraint::expected $info $two $setup 0.1 0.001] {format %.3g $value}] \
        [catch {xd::constraint::expected $info {} $setup 0.1 0.001} message] $message
} -result {{5e-10 5e-10 1.4e-09} {5e-10 5e-10 1.4e-09} 1 {sg13g2_dfrbp_1 has no arc table CLK-Q-rising_edge-* to size the D-setup_rising-rise search from}}

test constraint-11.4 {the settling times take the slowest corner runs, whichever comes first} -body {
    set slow [dict create delay [dict create index_1 {0.01 1} index_2 {0.001 0.1} values {{3e-10 9e-10} {4e-10 1e-9}}] \
        transition [dict create index_1 {0.01 1} index_2 {0.001 0.1} values {{1e-10 5e-10} {2e-10 6e-10}}]]
    set quick [dict create delay [dict create index_1 {0.01 1} index_2 {0.001 0.1} values {{1e-10 2e-10} {1e-10 2e-10}}] \
        transition [dict create index_1 {0.01 1} index_2 {0.001 0.1} values {{1e-11 2e-11} {1e-11 2e-11}}]]
    set one [xd::char::settle [dict create a/s0 [dict create corners $slow] b/s0 [dict create corners $quick]] 0.1]
    set two [xd::char::settle [dict create b/s0 [dict create corners $quick] a/s0 [dict create corners $slow]] 0.1]
    list [lmap value $one {format %.3g $value}] [lmap value $two {format %.3g $value}] [catch {xd::char::settle {} 0.1} message] $message
} -result {{2.8e-09 8e-10} {2.8e-09 8e-10} 1 {no corner runs to size the settling time from}}

cleanupTests
