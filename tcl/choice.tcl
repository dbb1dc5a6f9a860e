# CI sample choice
namespace eval xd::choice {
    variable signed_off {sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C}
    variable corners {sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C sky130_ss_n40C_1v28}

    # Arcs that CI must build: the sky130 path of path correlation at the
    # lowest sky130 corner, and the playback sample's arcs
    variable required {
        sky130_ss_n40C_1v28 sky130_fd_sc_hd__sdfxtp_1 CLK-Q-rising_edge path
        sky130_ss_n40C_1v28 sky130_fd_sc_hd__a2111oi_1 D1-Y-neg path
        sky130_ss_n40C_1v28 sky130_fd_sc_hd__mux2i_2 A0-Y-neg path
        sky130_ss_n40C_1v28 sky130_fd_sc_hd__fa_1 A-COUT-pos path
        sky130_ss_n40C_1v28 sky130_fd_sc_hd__buf_8 A-X-pos path
        sg13g2_slow_1p08V_125C sg13g2_a221oi_1 A1-Y-neg playback
    }

    # The corner that compares machines, and its whole ngspice CPU in the
    # slowest run on record
    variable reference sg13g2_slow_1p08V_125C
    variable slowest_cpu 3088.0

    # CI's characterisation stays within this ngspice CPU, scaled to that run
    variable budget 2400.0
}

# Give the factor from a run to the slowest run on record
# Both ran every table of sg13g2 slow_1p08V_125C with its constraint
# searches. sg13g2 loads its models in about 0.6 s, so the sessions that the
# slowest run lacked save that corner only about 5 % of its CPU, and the
# factor errs on the slow side by as much. A sky130 corner does not
# compare, because the sessions saved it most of its model loads.
proc xd::choice::scale {summaries} {
    variable reference
    variable slowest_cpu
    if {![dict exists $summaries $reference]} {
        error "no summary of $reference to scale from"
    }
    set total 0.0
    dict for {cell facts} [dict get $summaries $reference] {
        if {[dict get $facts status] ne "ok"} {
            error "$cell failed at $reference, so the corner's CPU does not compare"
        }
        set total [expr {$total + [dict get $facts cpu]}]
    }
    if {$total <= 0} {
        error "$reference took no ngspice CPU"
    }
    return [expr {$slowest_cpu / $total}]
}

# List the tables of an arc edge
proc xd::choice::edge_tables {key} {
    if {![regexp {^(.+)-(rise|fall)$} $key -> arc edge]} {
        error "cannot read the arc edge $key"
    }
    return [list $arc [list [list $arc cell_$edge] [list $arc ${edge}_transition]]]
}

# List the candidate arcs of one cell with their costs
# At a signed-off corner only the written arcs are candidates, since the
# committed Liberty holds no other.
proc xd::choice::arcs {name cell facts} {
    variable signed_off
    if {![dict exists $facts costs]} {
        error "the summary of $cell at $name has no costs"
    }
    set arcs {}
    dict for {key cpu} [dict get $facts costs edges] {
        lassign [edge_tables $key] arc tables
        if {![dict exists $arcs $arc]} {
            dict set arcs $arc [dict create cost 0.0 tables {}]
        }
        dict set arcs $arc cost [expr {[dict get $arcs $arc cost] + $cpu}]
        dict set arcs $arc tables [concat [dict get $arcs $arc tables] $tables]
    }
    if {$name in $signed_off} {
        if {[dict get $facts status] ne "ok"} {
            error "$cell failed at $name, so it has no committed arc"
        }
        set written [dict get $facts written]
        set kept {}
        dict for {arc entry} $arcs {
            set tables [lmap table [dict get $entry tables] {expr {$table in $written ? $table : [continue]}}]
            if {[llength $tables]} {
                dict set entry tables $tables
                dict set kept $arc $entry
            }
        }
        set arcs $kept
    }
    return $arcs
}

# Pick the cheapest of some entries
# Ties go to the first in order, so the choice never depends on dict order
# beyond the summaries' own cell order.
proc xd::choice::cheapest {entries} {
    if {![llength $entries]} {
        error "no entry to pick the cheapest from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry cost] < [dict get $best cost]} {
            set best $entry
        }
    }
    return $best
}

# Choose the sample's arcs
proc xd::choice::choose {summaries factor} {
    variable corners
    variable signed_off
    variable required
    variable budget

    # Gather every candidate and each cell's fixed cost
    set candidates {}
    set fixed {}
    foreach name $corners {
        if {![dict exists $summaries $name]} {
            error "no summary of $name"
        }
        dict for {cell facts} [dict get $summaries $name] {
            set arcs [arcs $name $cell $facts]
            dict set fixed $name $cell [dict get $facts costs fixed]
            dict for {arc entry} $arcs {
                lappend candidates [dict merge $entry [dict create corner $name cell $cell arc $arc]]
            }
        }
    }

    # Take the required arcs
    set chosen {}
    set cells {}
    foreach {name cell arc reason} $required {
        set found [lmap entry $candidates {
            expr {[dict get $entry corner] eq $name && [dict get $entry cell] eq $cell
                && ([dict get $entry arc] eq $arc || [string first $arc- [dict get $entry arc]] == 0) ? $entry : [continue]}
        }]
        if {![llength $found]} {
            error "the run measured no cost of $cell $arc at $name"
        }
        foreach entry $found {
            lappend chosen [dict set entry reason $reason]
        }
        dict set cells $name $cell 1
    }

    # Give every signed-off cell its cheapest arc
    foreach name $signed_off {
        dict for {cell cost} [dict get $fixed $name] {
            if {[dict exists $cells $name $cell]} {
                continue
            }
            set own [lmap entry $candidates {expr {[dict get $entry corner] eq $name && [dict get $entry cell] eq $cell ? $entry : [continue]}}]
            if {![llength $own]} {
                error "$cell at $name has no written arc to sample"
            }
            lappend chosen [dict replace [cheapest $own] reason "cheapest of the cell"]
            dict set cells $name $cell 1
        }
    }

    # Count the fixed and chosen costs
    set total 0.0
    dict for {name entries} $cells {
        foreach cell [dict keys $entries] {
            set total [expr {$total + [dict get $fixed $name $cell]}]
        }
    }
    foreach entry $chosen {
        set total [expr {$total + [dict get $entry cost]}]
    }
    if {$total * $factor > $budget} {
        error [format "the required arcs and each cell's cheapest arc take %.0f s scaled, past the budget of %.0f s" \
            [expr {$total * $factor}] $budget]
    }

    # Add the cheapest remaining arcs within the budget
    set taken [lmap entry $chosen {list [dict get $entry corner] [dict get $entry cell] [dict get $entry arc]}]
    set rest [lmap entry $candidates {
        expr {[dict get $entry corner] in $signed_off
            && [list [dict get $entry corner] [dict get $entry cell] [dict get $entry arc]] ni $taken ? $entry : [continue]}
    }]
    foreach entry [lsort -command xd::choice::by_cost $rest] {
        if {($total + [dict get $entry cost]) * $factor > $budget} {
            break
        }
        set total [expr {$total + [dict get $entry cost]}]
        lappend chosen [dict set entry reason "within the budget"]
    }

    # Put the fixed costs beside the arcs
    set result {}
    foreach name $corners {
        dict for {cell cost} [dict get $fixed $name] {
            if {![dict exists $cells $name $cell]} {
                continue
            }
            foreach entry $chosen {
                if {[dict get $entry corner] eq $name && [dict get $entry cell] eq $cell} {
                    lappend result [dict set entry fixed $cost]
                    set cost 0.0
                }
            }
        }
    }
    return $result
}

# Order entries by cost, then by name
proc xd::choice::by_cost {a b} {
    set order [expr {[dict get $a cost] < [dict get $b cost] ? -1 : [dict get $a cost] > [dict get $b cost] ? 1 : 0}]
    if {$order} {
        return $order
    }
    return [string compare "[dict get $a corner] [dict get $a cell] [dict get $a arc]" \
        "[dict get $b corner] [dict get $b cell] [dict get $b arc]"]
}

# Write the sample file
proc xd::choice::write_sample {file chosen run} {
    variable corners
    variable budget
    set lines [list \
        "# CI sample of the characterisation" \
        "# Generated by scripts/choose_sample.tcl from the costs that $run measured." \
        "# Each cell of a signed-off corner keeps its cheapest arc, the lowest sky130" \
        "# corner keeps the arcs of the sky130 path, and the cheapest other arcs" \
        "# follow while CI's ngspice CPU, scaled to the slowest run on record, stays" \
        "# within [format %.0f $budget] s. Run the script again rather than editing this file." \
        "dict create \\"]
    set blocks {}
    foreach name $corners {
        set cells {}
        foreach entry $chosen {
            if {[dict get $entry corner] eq $name} {
                dict lappend cells [dict get $entry cell] {*}[dict get $entry tables]
            }
        }
        if {![dict size $cells]} {
            continue
        }
        set block [list "    $name \{"]
        dict for {cell tables} $cells {
            lappend block "        $cell \{"
            foreach table $tables {
                lappend block "            [list $table]"
            }
            lappend block "        \}"
        }
        lappend block "    \}"
        lappend blocks [join $block \n]
    }
    lappend lines [join $blocks " \\\n"]
    xd::deck::write_file $file [join $lines \n]\n
}

# Write the costs of the chosen arcs
proc xd::choice::write_costs {file chosen factor run} {
    variable budget
    set lines [list \
        "<!-- Generated by scripts/choose_sample.tcl from the characterisation summaries of $run. -->" \
        "# CI sample costs" "" \
        "These costs come from $run. A cell's fixed cost is its scout, state screen and pin capacitance runs, model loads included, and an arc's cost is its share of the grid runs. The scaled column multiplies by [format %.3f $factor], the ratio of the slowest run on record to this run in the ngspice CPU of the whole sg13g2 slow_1p08V_125C corner." "" \
        "| corner | cell | arc | why | tables | fixed CPU s | arc CPU s | scaled s |" \
        "|---|---|---|---|---|---|---|---|"]
    set total 0.0
    foreach entry $chosen {
        set cost [expr {[dict get $entry fixed] + [dict get $entry cost]}]
        set total [expr {$total + $cost}]
        lappend lines [format "| %s | %s | %s | %s | %d | %.1f | %.1f | %.1f |" [dict get $entry corner] [dict get $entry cell] \
            [dict get $entry arc] [dict get $entry reason] [llength [dict get $entry tables]] [dict get $entry fixed] \
            [dict get $entry cost] [expr {$cost * $factor}]]
    }
    lappend lines "" [format "The sample takes %.0f s of this run's ngspice CPU, %.0f s scaled, against a budget of %.0f s scaled." \
        $total [expr {$total * $factor}] $budget]
    xd::deck::write_file $file [join $lines \n]\n
}
