# Tests of the Yosys mapping check
source [file join [file dirname [info script]] common.tcl]

set map_cases [file join $::xd_repo tests cases map]
set map_runs [file join [temporaryDirectory] map-runs-[pid]]

# Map a case design with a case library
proc map_case {library design} {
    set top [file rootname $design]
    return [xd::map::run [file join $::map_cases $library] [file join $::map_cases $design] $top \
        [file join $::map_runs [file rootname $library]_$top]]
}

# Pick the failures that match a pattern
proc map_matching {result pattern} {
    return [lsearch -all -inline -glob [dict get $result failures] $pattern]
}

# Good runs

test map-1.1 {the small library maps the case design} -body {
    set result [map_case small.lib small.v]
    set netlist [xd::read_text [dict get $result netlist] netlist]
    list [dict get $result passed] [dict get $result failures] [expr {[dict get $result cells] > 1}] \
        [regexp {xdcase_nand2 } $netlist] [regexp {\$_} $netlist]
} -result {1 {} 1 1 0}

test map-1.2 {a single inverter is enough to pass} -body {
    set result [map_case small.lib one.v]
    list [dict get $result passed] [dict get $result cells]
} -result {1 1}

test map-1.3 {the script keeps ABC off the full adder and maps flops first} -body {
    set script [xd::map::script /x/a.lib /x/a.v top /x/run]
    list [regexp {\nabc -liberty "/x/a.lib" -dont_use sky130_fd_sc_hd__fa_1\n} $script] \
        [regexp {dfflibmap -liberty "/x/a.lib"\nabc } $script]
} -result {1 1}

# Yosys warnings

test map-2.1 {an implicitly declared net makes Yosys warn and the run fail} -body {
    set result [map_case small.lib implicit.v]
    list [dict get $result passed] [llength [map_matching $result "*Warning: Identifier `\\\\product' is implicitly declared.*"]]
} -result {0 1}

test map-2.2 {lines echoed from ABC are not Yosys warnings} -body {
    xd::map::warnings [join {
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
        {ABC: Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").}
        {ABC: + &nf }
        {Found and reported 0 problems.}
    } \n]
} -result {}

test map-2.3 {Yosys's own warnings count, with or without a location} -body {
    xd::map::warnings [join {
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
        {Warning: ABC: Merged scl conversion failed, using liberty format}
        {/x/a.v:8: Warning: Identifier `\t' is implicitly declared.}
        {Warnings: 2 unique messages, 2 total}
    } \n]
} -result {{Warning: ABC: Merged scl conversion failed, using liberty format} {/x/a.v:8: Warning: Identifier `\t' is implicitly declared.}}

test map-2.4 {a closing warning count without a warning line fails} -body {
    xd::map::warnings "Checking module top...\nWarnings: 1 unique messages, 1 total\nEnd of script."
} -result {{Yosys counts 1 warnings that no log line shows}}

# Missing and garbled inputs

test map-3.1 {a missing Liberty fails before yosys runs} -body {
    set folder [file join $map_runs missing]
    list [catch {xd::map::run [file join $map_cases no-such.lib] [file join $map_cases small.v] small $folder} message] \
        [string match "cannot read the Liberty *no-such.lib" $message] [file exists $folder]
} -result {1 1 0}

test map-3.2 {a missing design fails before yosys runs} -body {
    xd::map::run [file join $map_cases small.lib] [file join $map_cases no-such.v] small [file join $map_runs missing]
} -returnCodes error -match glob -result {cannot read the design *no-such.v}

test map-3.3 {a garbled Liberty fails} -body {
    set result [map_case garbled.lib small.v]
    list [dict get $result passed] [lindex [dict get $result failures] 0] [llength [map_matching $result "ERROR: *liberty*"]]
} -result {0 {yosys exited with status 1} 1}

test map-3.4 {a garbled statistics file fails} -body {
    set file [makeFile "\{\"design\": \{\"num_cells\": 3" stat.json]
    xd::map::read_stats $file
} -cleanup {
    removeFile stat.json
} -returnCodes error -match glob -result {cannot read the cell counts in *stat.json}

test map-3.5 {yosys missing from PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $map_runs no-tools]
} -body {
    xd::map::run [file join $map_cases small.lib] [file join $map_cases small.v] small [file join $map_runs no-tools]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {yosys is not on PATH}

# Libraries that cannot map

test map-4.1 {a library without an inverting cell fails in ABC} -body {
    set result [map_case noinv.lib small.v]
    list [dict get $result passed] [lindex [dict get $result failures] 0] [llength [map_matching $result "ERROR: ABC*"]]
} -result {0 {yosys exited with status 1} 1}

test map-4.2 {a library without a buffer fails in ABC} -body {
    set result [map_case nobuf.lib small.v]
    list [dict get $result passed] [lindex [dict get $result failures] 0] [llength [map_matching $result "ERROR: ABC*"]]
} -result {0 {yosys exited with status 1} 1}

test map-4.3 {a design that maps to no cell fails} -body {
    set result [map_case small.lib through.v]
    list [dict get $result passed] [dict get $result cells] [dict get $result failures]
} -result {0 0 {{the netlist holds no cell of the Liberty}}}

test map-4.4 {a cached library of the same path is not reused after a rewrite} -setup {
    set folder [file join $map_runs rewrite]
    file mkdir $folder
} -body {
    set library [file join $folder xd.lib]
    set design [file join $map_cases small.v]
    file copy -force [file join $map_cases small.lib] $library
    set first [dict get [xd::map::run $library $design small [file join $folder first]] passed]
    file copy -force [file join $map_cases noinv.lib] $library
    set second [xd::map::run $library $design small [file join $folder second]]
    set log [xd::read_text [dict get $second log] log]
    list $first [dict get $second passed] [llength [map_matching $second "ERROR: ABC*"]] [regexp {cached merged SCL} $log]
} -result {1 0 1 0}

# Cell counts

test map-5.1 {only cells of the Liberty count} -body {
    xd::map::judge_cells {xdcase_inv 3 xdcase_nand2 4} {xdcase_buf xdcase_inv xdcase_nand2}
} -result {7 {}}

test map-5.2 {an unmapped internal cell fails} -body {
    xd::map::judge_cells {xdcase_inv 3 $_AND_ 1} {xdcase_inv}
} -result {3 {{1 unmapped $_AND_ left in the netlist}}}

test map-5.3 {a cell that the Liberty does not hold fails} -body {
    xd::map::judge_cells {other_cell 2} {xdcase_inv}
} -result {0 {{2 other_cell, which the Liberty does not hold} {the netlist holds no cell of the Liberty}}}

test map-5.4 {a dont_use cell fails} -body {
    xd::map::judge_cells {sky130_fd_sc_hd__fa_1 1 sky130_fd_sc_hd__inv_1 2} {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}
} -result {2 {{1 sky130_fd_sc_hd__fa_1, which is dont_use}}}

test map-5.5 {cell names are read quoted and unquoted} -body {
    set file [makeFile "library (x) \{\n  cell (a_1) \{\n  \}\n  cell(\"b_2\") \{\n  \}\n\}\n" names.lib]
    xd::map::liberty_cells $file
} -cleanup {
    removeFile names.lib
} -result {a_1 b_2}

# Gate script

test map-6.1 {the gate fails on a kit without a written Liberty} -body {
    list [catch {exec tclsh [file join $::xd_repo scripts gate_map.tcl] nokit_typ 2>@1} output] $output
} -match glob -result {1 {map: nokit typ ... failed: cannot read the Liberty *xd_nokit_typ.lib
map: 1 of 1 runs failed*}}

file delete -force $map_runs
cleanupTests
