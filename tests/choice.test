# CI sample choice tests
source [file join [file dirname [info script]] common.tcl]

# Make a summary line of a cell from its fixed and arc edge costs
proc choice_cell {fixed edges {written all}} {
    if {$written eq "all"} {
        set written {}
        foreach key [dict keys $edges] {
            regexp {^(.+)-(rise|fall)$} $key -> arc edge
            lappend written [list $arc cell_$edge] [list $arc ${edge}_transition]
        }
    }
    set cpu $fixed
    foreach cost [dict values $edges] {
        set cpu [expr {$cpu + $cost}]
    }
    return [dict create status ok cpu $cpu written $written costs [dict create fixed $fixed constraints 0.0 edges $edges]]
}

# Make summaries of the three corners with the required cells
# sg13g2 takes 100 s.
proc choice_summaries {{tt_cells {}}} {
    set tt [dict create \
        cell_a [choice_cell 10.0 {A-Y-neg-rise 20.0 A-Y-neg-fall 20.0 B-Y-neg-rise 5.0 B-Y-neg-fall 4.0}] \
        cell_b [choice_cell 20.0 {A-X-pos-rise 11.0 A-X-pos-fall 30.0}]]
    set tt [dict merge $tt $tt_cells]
    set sg [dict create sg13g2_a221oi_1 [choice_cell 40.0 {A1-Y-neg-rise 30.0 A1-Y-neg-fall 30.0}]]
    set ss {}
    foreach {cell arc} {sky130_fd_sc_hd__sdfxtp_1 CLK-Q-rising_edge sky130_fd_sc_hd__a2111oi_1 D1-Y-neg
        sky130_fd_sc_hd__mux2i_2 A0-Y-neg sky130_fd_sc_hd__fa_1 A-COUT-pos sky130_fd_sc_hd__buf_8 A-X-pos} {
        dict set ss $cell [choice_cell 1.0 [dict create $arc-rise 0.5 $arc-fall 0.5 Z-Y-pos-rise 9.0]]
    }
    return [dict create sky130_tt_025C_1v80 $tt sg13g2_slow_1p08V_125C $sg sky130_ss_n40C_1v28 $ss]
}

# List the chosen arcs of a corner
proc choice_arcs {chosen name} {
    lmap entry $chosen {expr {[dict get $entry corner] eq $name ? "[dict get $entry cell] [dict get $entry arc]" : [continue]}}
}

test choice-1.1 {the factor is the slowest run's CPU of sg13g2 over this run's} -body {
    set summaries [choice_summaries]
    format %.4f [xd::choice::scale $summaries]
} -result [format %.4f [expr {3088.0 / 100.0}]]

test choice-1.2 {a missing corner, a failed cell or a corner without CPU has no factor} -body {
    set summaries [choice_summaries]
    set result [list [catch {xd::choice::scale [dict remove $summaries sg13g2_slow_1p08V_125C]} message] $message]
    set broken $summaries
    dict set broken sg13g2_slow_1p08V_125C sg13g2_a221oi_1 status failed
    lappend result [catch {xd::choice::scale $broken} message] $message
    dict set summaries sg13g2_slow_1p08V_125C [dict create cell_b [choice_cell 0.0 {}]]
    lappend result [catch {xd::choice::scale $summaries} message] $message
} -result {1 {no summary of sg13g2_slow_1p08V_125C to scale from} 1 {sg13g2_a221oi_1 failed at sg13g2_slow_1p08V_125C, so the corner's CPU does not compare} 1 {sg13g2_slow_1p08V_125C took no ngspice CPU}}

test choice-2.1 {the cheapest entry is found in either order, and a tie keeps the first} -body {
    set low [dict create cost 1.0 arc low]
    set high [dict create cost 2.0 arc high]
    set tie [dict create cost 1.0 arc tie]
    list [dict get [xd::choice::cheapest [list $low $high]] arc] [dict get [xd::choice::cheapest [list $high $low]] arc] \
        [dict get [xd::choice::cheapest [list $low $tie]] arc] [catch {xd::choice::cheapest {}} message] $message
} -result {low low low 1 {no entry to pick the cheapest from}}

test choice-3.1 {each cell keeps its cheapest arc, the required arcs come in, and cheaper arcs follow within the budget} -body {
    set summaries [choice_summaries]
    set saved $xd::choice::budget

    # Fixed 10 + 20 + 40 + 5 x 1, required 60 + 5 x 1, cheapest 9 + 41, so 190 s before any other arc
    set result {}
    foreach budget {190 229 230} {
        set xd::choice::budget $budget
        set chosen [xd::choice::choose $summaries 1.0]
        lappend result [choice_arcs $chosen sky130_tt_025C_1v80]
    }
    set xd::choice::budget $saved
    lappend result [choice_arcs $chosen sg13g2_slow_1p08V_125C] [llength [choice_arcs $chosen sky130_ss_n40C_1v28]]
} -result {{{cell_a B-Y-neg} {cell_b A-X-pos}} {{cell_a B-Y-neg} {cell_b A-X-pos}} {{cell_a B-Y-neg} {cell_a A-Y-neg} {cell_b A-X-pos}} {{sg13g2_a221oi_1 A1-Y-neg}} 5}

test choice-3.2 {a budget that the required and cheapest arcs already pass fails} -body {
    set saved $xd::choice::budget
    set xd::choice::budget 189
    catch {xd::choice::choose [choice_summaries] 1.0} message
    set xd::choice::budget $saved
    set message
} -result {the required arcs and each cell's cheapest arc take 190 s scaled, past the budget of 189 s}

test choice-3.3 {the factor scales the costs against the budget} -body {
    set saved $xd::choice::budget
    set xd::choice::budget 460
    set chosen [xd::choice::choose [choice_summaries] 2.0]
    set xd::choice::budget $saved
    choice_arcs $chosen sky130_tt_025C_1v80
} -result {{cell_a B-Y-neg} {cell_a A-Y-neg} {cell_b A-X-pos}}

test choice-3.4 {only written arcs are candidates at a signed-off corner} -body {
    set summaries [choice_summaries]
    set saved $xd::choice::budget
    set xd::choice::budget 190
    dict set summaries sky130_tt_025C_1v80 cell_b [choice_cell 20.0 {A-X-pos-rise 11.0 A-X-pos-fall 30.0 B-X-pos-rise 1.0 B-X-pos-fall 1.0} \
        {{A-X-pos cell_rise} {A-X-pos rise_transition} {A-X-pos cell_fall} {A-X-pos fall_transition}}]
    set chosen [xd::choice::choose $summaries 1.0]
    set xd::choice::budget $saved
    choice_arcs $chosen sky130_tt_025C_1v80
} -result {{cell_a B-Y-neg} {cell_b A-X-pos}}

test choice-3.5 {a required arc without a measured cost, a cell without costs or a failed signed-off cell fails} -body {
    set summaries [choice_summaries]
    set result {}
    set broken $summaries
    dict set broken sky130_ss_n40C_1v28 sky130_fd_sc_hd__fa_1 [choice_cell 1.0 {B-COUT-pos-rise 1.0}]
    lappend result [catch {xd::choice::choose $broken 1.0} message] $message
    set broken $summaries
    dict set broken sky130_tt_025C_1v80 cell_b [dict create status ok cpu 1.0 written {}]
    lappend result [catch {xd::choice::choose $broken 1.0} message] $message
    set broken $summaries
    dict set broken sky130_tt_025C_1v80 cell_b [dict create status failed cpu 1.0 costs {fixed 1.0 constraints 0.0 edges {A-X-pos-rise 1.0}}]
    lappend result [catch {xd::choice::choose $broken 1.0} message] $message
} -result {1 {the run measured no cost of sky130_fd_sc_hd__fa_1 A-COUT-pos at sky130_ss_n40C_1v28} 1 {the summary of cell_b at sky130_tt_025C_1v80 has no costs} 1 {cell_b failed at sky130_tt_025C_1v80, so it has no committed arc}}

test choice-4.1 {the written sample reads back with every chosen table} -body {
    set chosen [xd::choice::choose [choice_summaries] 1.0]
    set file [file join [temporaryDirectory] choice-[pid].tcl]
    xd::choice::write_sample $file $chosen "a test run"
    set sample [xd::sample::read $file]
    file delete $file
    list [dict keys $sample] [dict get $sample sky130_tt_025C_1v80 cell_b]
} -result {{sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C sky130_ss_n40C_1v28} {{A-X-pos cell_rise} {A-X-pos rise_transition} {A-X-pos cell_fall} {A-X-pos fall_transition}}}

cleanupTests
