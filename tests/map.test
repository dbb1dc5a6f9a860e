# Tests of the Yosys mapping check
source [file join [file dirname [info script]] common.tcl]

set map_cases [file join $::xd_repo tests cases map]
set map_runs [file join [temporaryDirectory] map-runs-[pid]]

# Map a case design with a case library
proc map_case {library design {required {}}} {
    set top [file rootname $design]
    return [xd::map::run [file join $::map_cases $library] [file join $::map_cases $design] $top \
        [file join $::map_runs [file rootname $library]_$top] $required]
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

# Required flops

test map-7.1 {the flop library maps the registered design with both flops required} -body {
    set result [map_case flop.lib registered.v {xdcase_dff xdcase_dffrn}]
    list [dict get $result passed] [dict get $result failures] [dict get $result required]
} -result {1 {} {xdcase_dff 2 xdcase_dffrn 1}}

test map-7.2 {the two required flops pass in the other order} -body {
    set result [map_case flop.lib registered.v {xdcase_dffrn xdcase_dff}]
    list [dict get $result passed] [dict get $result failures] [dict get $result required]
} -result {1 {} {xdcase_dffrn 1 xdcase_dff 2}}

test map-7.3 {a single flop is enough to pass} -body {
    set result [map_case flop.lib one_flop.v xdcase_dff]
    set netlist [xd::read_text [dict get $result netlist] netlist]
    list [dict get $result passed] [dict get $result cells] [dict get $result required] [regexp {xdcase_sdff} $netlist]
} -result {1 1 {xdcase_dff 1} 0}

test map-7.4 {a design without a flop fails naming the required flop} -body {
    set result [map_case flop.lib small.v xdcase_dff]
    list [dict get $result passed] [dict get $result failures] [dict get $result required]
} -result {0 {{the netlist holds no xdcase_dff, which the design must map to}} {xdcase_dff 0}}

test map-7.5 {a library without a flop fails naming the missing cell} -body {
    set result [map_case small.lib one_flop.v xdcase_dff]
    list [dict get $result passed] [lindex [dict get $result failures] 0] \
        [llength [map_matching $result "yosys exited with status 1"]] [llength [map_matching $result "ERROR: *cannot be legalized*"]]
} -result {0 {the Liberty holds no xdcase_dff, which the design must map to} 1 1}

test map-7.6 {a library without the cleared flop names that flop only} -body {
    set result [map_case noclear.lib registered.v {xdcase_dff xdcase_dffrn}]
    list [dict get $result passed] [map_matching $result "*xdcase_dff*"] \
        [llength [map_matching $result "ERROR: *\$_DFF_PN0_*cannot be legalized*"]]
} -result {0 {{the Liberty holds no xdcase_dffrn, which the design must map to}} 1}

test map-7.7 {a missing required flop is named in either order} -body {
    set types {xdcase_dff 2 xdcase_inv 1}
    set cells {xdcase_dff xdcase_dffrn xdcase_inv}
    list [xd::map::judge_required $types $cells {xdcase_dff xdcase_dffrn}] \
        [xd::map::judge_required $types $cells {xdcase_dffrn xdcase_dff}]
} -result {{{the netlist holds no xdcase_dffrn, which the design must map to}} {{the netlist holds no xdcase_dffrn, which the design must map to}}}

test map-7.8 {a required cell that the Liberty lacks is named once} -body {
    set cells {xdcase_dff xdcase_inv}
    list [xd::map::judge_liberty $cells {xdcase_dffrn xdcase_dff}] [xd::map::judge_required {xdcase_inv 1} $cells {xdcase_dffrn}]
} -result {{{the Liberty holds no xdcase_dffrn, which the design must map to}} {}}

test map-7.9 {unmapped flops fail} -body {
    xd::map::judge_cells {xdcase_inv 2 $_DFF_P_ 3 $_DFF_PN0_ 1 $dff 1} {xdcase_inv}
} -result {2 {{3 unmapped $_DFF_P_ left in the netlist} {1 unmapped $_DFF_PN0_ left in the netlist} {1 unmapped $dff left in the netlist}}}

test map-7.10 {a garbled list of required cells fails before yosys runs} -body {
    set folder [file join $map_runs garbled-required]
    set matched {}
    foreach {required pattern} [list \
        "xdcase_dff \{xdcase_dffrn" {cannot read the required cells "xdcase_dff \{xdcase_dffrn"} \
        {xdcase_dff xdcase_*} {cannot read the required cell "xdcase_\*"} \
        {xdcase_dff xdcase_dff} {the required cell xdcase_dff is listed twice}] {
        set code [catch {xd::map::run [file join $map_cases flop.lib] [file join $map_cases one_flop.v] one_flop $folder $required} message]
        lappend matched [expr {$code == 1 && [string match $pattern $message]}]
    }
    list {*}$matched [file exists $folder]
} -result {1 1 1 0}

test map-7.11 {each kit names its flop and an unlisted kit fails} -body {
    list [xd::map::kit_flops sky130] [xd::map::kit_flops sg13g2] [catch {xd::map::kit_flops nokit} message] $message
} -result {sky130_fd_sc_hd__dfxtp_1 sg13g2_dfrbp_1 1 {no flop is listed for kit nokit}}

# Kit designs with the case library

test map-8.1 {the sky130 design maps its flops to a plain flop} -body {
    set result [xd::map::run [file join $map_cases flop.lib] [file join $::xd_repo designs map_sky130.v] map_sky130 \
        [file join $map_runs flop_map_sky130] {xdcase_dff}]
    set netlist [xd::read_text [dict get $result netlist] netlist]
    list [dict get $result passed] [dict get $result failures] [dict get $result required] [regexp {xdcase_dffrn|xdcase_sdff} $netlist]
} -result {1 {} {xdcase_dff 4} 0}

test map-8.2 {the sg13g2 design maps its flops to a cleared flop} -body {
    set result [xd::map::run [file join $map_cases flop.lib] [file join $::xd_repo designs map_sg13g2.v] map_sg13g2 \
        [file join $map_runs flop_map_sg13g2] {xdcase_dffrn}]
    set netlist [xd::read_text [dict get $result netlist] netlist]
    list [dict get $result passed] [dict get $result failures] [dict get $result required] [regexp {xdcase_dff |xdcase_sdff} $netlist]
} -result {1 {} {xdcase_dffrn 3} 0}

test map-8.3 {the sg13g2 design fails with a library without a cleared flop} -body {
    set result [xd::map::run [file join $map_cases noclear.lib] [file join $::xd_repo designs map_sg13g2.v] map_sg13g2 \
        [file join $map_runs noclear_map_sg13g2] {xdcase_dffrn}]
    list [dict get $result passed] [lindex [dict get $result failures] 0]
} -result {0 {the Liberty holds no xdcase_dffrn, which the design must map to}}

# Gate script

test map-6.1 {the gate fails on a kit without a written Liberty} -body {
    list [catch {exec tclsh [file join $::xd_repo scripts gate_map.tcl] nokit_typ 2>@1} output] $output
} -match glob -result {1 {map: nokit typ ... failed: cannot read the Liberty *xd_nokit_typ.lib
map: 1 of 1 runs failed*}}

file delete -force $map_runs
cleanupTests
