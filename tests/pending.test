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

cleanupTests
