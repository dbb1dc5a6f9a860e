source [file join [file dirname [info script]] common.tcl]

# Write a pending file into the test folder
proc write_pending {text} {
    set file [makeFile $text pending.case]
    return $file
}

test pending-1 {the project's own list reads and holds no accuracy gate} -body {
    set rows [xd::pending::read_rows [file join $::xd_repo signoff pending]]
    list [expr {[llength $rows] > 0}] [xd::pending::accuracy_rows $rows]
} -result {1 {}}

test pending-2 {a row of the arcs check is an accuracy gate} -body {
    set rows [xd::pending::read_rows [write_pending "sky130:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/rise  6 % off\nxd:part:flops  not built yet\n"]]
    lsort [lmap row [xd::pending::accuracy_rows $rows] {lindex $row 0}]
} -result {sky130:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/rise}

test pending-3 {the gate row is found in either order} -body {
    set rows [xd::pending::read_rows [write_pending "xd:part:flops  not built yet\nsg13g2:reference  median 30 %\n"]]
    lmap row [xd::pending::accuracy_rows $rows] {lindex $row 0}
} -result {sg13g2:reference}

test pending-4 {a left-out corner is no accuracy gate} -body {
    set rows [xd::pending::read_rows [write_pending "sky130:liberty:ss_n40C_1v28/present  left out, median 31 %\n"]]
    xd::pending::accuracy_rows $rows
} -result {}

test pending-4.1 {a left-out corner is found by its exact row only} -body {
    set file [write_pending "sky130:liberty:*/present  not built yet\nsky130:liberty:ss_n40C_1v28/present  left out, median 26.2 %\n"]
    list [xd::pending::left_out_corner $file sky130 ss_n40C_1v28] [xd::pending::left_out_corner $file sky130 tt_025C_1v80] \
        [xd::pending::left_out_corner $file sg13g2 ss_n40C_1v28]
} -result {{left out, median 26.2 %} {} {}}

test pending-5 {a row without a reason fails} -body {
    xd::pending::read_rows [write_pending "xd:part:flops\n"]
} -returnCodes error -match glob -result {*cannot read the row*}

test pending-6 {a missing list fails} -body {
    xd::pending::read_rows [file join [temporaryDirectory] no-such-pending]
} -returnCodes error -match glob -result {cannot read the pending list*}

test pending-7 {the script fails on a gate row and prints the list} -body {
    set file [write_pending "xd:gate:held_out_wires  2.8 times the bound\n"]
    set code [catch {exec tclsh [file join $::xd_repo scripts check_pending.tcl] $file 2>@1} output]
    list $code [string match "*may not stand*held_out_wires*" $output]
} -result {1 1}

test pending-8.1 {a left-out cell without a named row is found, one with its row is not} -body {
    set summary [dict create \
        cell_a [dict create status failed reason "delay moved 0.7 %"] \
        cell_b [dict create status ok] \
        cell_c [dict create status failed reason "2 points failed"]]
    set rows [list [list "kit1:liberty:*/present" "not built yet"] \
        [list "kit1:liberty:cell_c/corner1/present" "left out, 2 points failed"]]
    xd::pending::unlisted_cells $rows kit1 corner1 $summary
} -result {cell_a}

test pending-8.2 {a row for the whole corner names every left-out cell of it} -body {
    set summary [dict create cell_a [dict create status failed reason x]]
    list [xd::pending::unlisted_cells [list [list "kit1:liberty:corner1/present" "left out"]] kit1 corner1 $summary] \
        [xd::pending::unlisted_cells [list [list "kit1:liberty:corner2/present" "left out"]] kit1 corner1 $summary]
} -result {{} cell_a}

test pending-8.2a {a left-out arc needs its own row or its whole corner's} -body {
    set summary [dict create \
        cell_a [dict create status ok left_out_arcs {A-Y-neg {misses by 3 ps} B-Y-neg {misses by 4 ps}}] \
        cell_b [dict create status ok left_out_arcs {}] \
        cell_c [dict create status failed reason x]]
    set rows [list [list "xd:arc:*" "an arc left out"] [list "xd:arc:cell_a/B-Y-neg/corner1" "misses by 4 ps"]]
    list [xd::pending::unlisted_arcs $rows kit1 corner1 $summary] \
        [xd::pending::unlisted_arcs [list [list "xd:arc:cell_a/B-Y-neg/corner2" x]] kit1 corner1 $summary] \
        [xd::pending::unlisted_arcs [list [list "kit1:liberty:corner1/present" x]] kit1 corner1 $summary]
} -result {cell_a/A-Y-neg {cell_a/A-Y-neg cell_a/B-Y-neg} {}}

test pending-8.3 {a summary is read, and a garbled one fails} -body {
    set good [makeFile "cell_a {status ok seconds 1 cpu 2}\ncell_b {status failed reason x}\n" good.summary]
    set bad [makeFile "cell_a {status maybe}\n" bad.summary]
    list [dict keys [xd::pending::read_summary $good]] [catch {xd::pending::read_summary $bad} message] \
        [string match "*cannot read the line*" $message]
} -result {{cell_a cell_b} 1 1}

test pending-8.4 {a missing or empty summary fails} -body {
    set empty [makeFile "" empty.summary]
    list [catch {xd::pending::read_summary [file join [temporaryDirectory] none.summary]}] \
        [catch {xd::pending::read_summary $empty} message] $message
} -match glob -result {1 1 {*holds no cell}}

test pending-9.1 {a left-out corner or built cell needs its own row, a cell not built yet does not} -body {
    set items [list \
        [dict create name corner1/present status fail] \
        [dict create name corner2/present status fail] \
        [dict create name built_cell/corner2/present status fail] \
        [dict create name later_cell/corner2/present status fail] \
        [dict create name corner2/opensta status fail] \
        [dict create name other_cell/corner2/present status pass]]
    set rows [list [list "kit1:liberty:*/present" "not built yet"] \
        [list "kit1:liberty:corner1/present" "left out, median 26 %"]]
    xd::pending::unnamed_present_items $rows kit1 $items {built_cell other_cell}
} -result {corner2/present built_cell/corner2/present}

test pending-9.2 {a sign-off item without a status fails} -body {
    xd::pending::unnamed_present_items {} kit1 [list [dict create name corner1/present]] {}
} -returnCodes error -match glob -result {a sign-off item lacks its name or status*}

test pending-9.3 {the script fails when the named row of a left-out corner is dropped} -body {
    set text [xd::read_text [file join $::xd_repo signoff pending] "pending list"]
    set file [write_pending [regsub -line {^sky130:liberty:ss_n40C_1v28/present.*$} $text ""]]

    # Give the script a build folder of its own with one summary and one report
    set build [file join [temporaryDirectory] build-[pid]]
    file mkdir [file join $build liberty] [file join $build signoff sky130]
    makeFile "sky130_fd_sc_hd__buf_8 {status ok seconds 1 cpu 1}" [file join $build liberty xd_sky130_tt_025C_1v80.summary]
    makeFile {{"checks": {"liberty": {"items": [{"name": "ss_n40C_1v28/present", "status": "fail"}]}}}} \
        [file join $build signoff sky130 report.json]
    set results {}
    foreach pending [list $file [file join $::xd_repo signoff pending]] {
        lappend results [catch {exec env XD_BUILD=$build tclsh [file join $::xd_repo scripts check_pending.tcl] $pending sky130_tt_025C_1v80 2>@1} output]
        lappend results [string match "*sky130 ss_n40C_1v28/present fails, and no row names it*" $output]
    }
    set results
} -cleanup {
    file delete -force $build
} -result {1 1 0 0}

cleanupTests
