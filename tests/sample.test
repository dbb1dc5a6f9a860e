# CI table sample tests
source [file join [file dirname [info script]] common.tcl]

set sample_cases [file join $::xd_repo tests cases sample]
set sample_small [file join $sample_cases small.lib]
set sample_corner sg13g2_slow_1p08V_125C
set sample_cells [dict get [xd::kit::descriptor sg13g2] cells]

# Return the error of a script with the case folder left out
proc sample_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::sample_cases/ {}] $message]
    }
    return "no error"
}

# Read a case sample
proc sample_case {name} {
    return [xd::sample::read [file join $::sample_cases $name.tcl]]
}

# Parse a Liberty file into its library node
proc sample_library {file} {
    return [lindex [xd::lib::parse [xd::read_text $file Liberty] $file] 0]
}

# Cut the small library by a case sample
proc sample_subset {name} {
    set tables [xd::sample::corner_tables [sample_case $name] $::sample_corner $::sample_cells]
    return [xd::sample::subset [sample_library $::sample_small] $tables]
}

# List each table of a library as cell, pin, arc and group
proc sample_tables {library} {
    set result {}
    foreach cell [xd::lib::children $library cell] {
        foreach pin [xd::lib::children $cell pin] {
            foreach timing [xd::lib::children $pin timing] {
                set type [xd::lib::attr $timing timing_type combinational]
                if {[xd::sample::constraint_type $type]} {
                    set arc "[xd::lib::attr $timing related_pin]-[dict get $pin name]-$type"
                } else {
                    set arc [xd::sample::liberty_arc $timing [dict get $pin name]]
                }
                foreach table [dict get $timing groups] {
                    lappend result [list [dict get $cell name] [dict get $pin name] $arc [dict get $table type]]
                }
            }
        }
    }
    return $result
}

# Give the text of a Liberty file from its library group on
proc sample_body {text} {
    return [string range $text [string first "library (" $text] end]
}

# Return the lines of sta output that complain
proc sample_complaints {text} {
    return [lsearch -all -inline -regexp [split $text \n] {(?i)warning|error}]
}

# Read a sample

test sample-1.1 {a good sample reads as corners of cells of table pairs} -body {
    set sample [sample_case good]
    list [dict keys $sample] [dict keys [dict get $sample $sample_corner]] \
        [dict get $sample $sample_corner sg13g2_dfrbp_1] [dict get $sample sky130_tt_025C_1v80]
} -result {{sg13g2_slow_1p08V_125C sky130_tt_025C_1v80} {sg13g2_dfrbp_1 sg13g2_nand2_1} {{CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition} {RESET_B-Q-clear-CLK0D1 cell_fall} {RESET_B-Q-clear-CLK0D1 fall_transition}} {sky130_fd_sc_hd__nand2_1 {{A-Y-neg cell_fall} {A-Y-neg fall_transition}}}}

test sample-1.2 {a constraint group fails, saying that CI builds no constraint table} -body {
    sample_failure {sample_case constraint_group}
} -result {the sample file constraint_group.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_dfrbp_1: "CLK-D-setup_rising rise_constraint" names a constraint table, and CI builds no constraint table}

test sample-1.3 {a group outside the four fails} -body {
    sample_failure {sample_case unknown_group}
} -result {the sample file unknown_group.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: "A-Y-neg rise_power" names the group rise_power; CI builds only cell_rise, cell_fall, rise_transition, fall_transition and no constraint table}

test sample-1.4 {an arc without its sense, a suffix without levels and a table of three words fail} -body {
    lmap name {garbled_arc garbled_suffix garbled_table} {sample_failure [list sample_case $name]}
} -result {{the sample file garbled_arc.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: "A-Y cell_rise" names no arc that the characteriser writes (RELATED-OUTPUT-SENSE or RELATED-OUTPUT-TYPE, then -SUFFIX for a when condition)} {the sample file garbled_suffix.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_dfrbp_1: "RESET_B-Q-clear-CLKD cell_fall" names no arc that the characteriser writes (RELATED-OUTPUT-SENSE or RELATED-OUTPUT-TYPE, then -SUFFIX for a when condition)} {the sample file garbled_table.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: "A-Y-neg cell_rise rise" is not a pair of arc and table group}}

test sample-1.5 {a table, a cell or a corner named twice fails} -body {
    lmap name {table_twice cell_twice corner_twice} {sample_failure [list sample_case $name]}
} -result {{the sample file table_twice.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: "A-Y-neg cell_rise" is named twice} {the sample file cell_twice.tcl at sg13g2_slow_1p08V_125C names sg13g2_nand2_1 twice} {the sample file corner_twice.tcl does not evaluate: sg13g2_slow_1p08V_125C is named twice}}

test sample-1.6 {a cell with an empty table list fails} -body {
    sample_failure {sample_case empty_cell}
} -result {the sample file empty_cell.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_dfrbp_1: no table is named}

test sample-1.7 {a delay table named without its transition table fails} -body {
    sample_failure {sample_case unpaired}
} -result {the sample file unpaired.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: B-Y-neg cell_fall is named without B-Y-neg fall_transition}

test sample-1.8 {a corner of an unknown kit, of a corner the kit lacks, or not named KIT_CORNER fails} -body {
    lmap name {wrong_kit wrong_corner no_corner} {sample_failure [list sample_case $name]}
} -result {{the sample file wrong_kit.tcl at nokit_tt_025C_1v80: nokit is not a kit on this machine (sg13g2, sky130)} {the sample file wrong_corner.tcl at sg13g2_nocorner: kit sg13g2 has no corner nocorner} {the sample file no_corner.tcl at sg13g2: sg13g2 is not a KIT_CORNER name}}

test sample-1.9 {the cell list format, a file that does not evaluate, an endless file, a loop and a missing file fail} -body {
    list {*}[lmap name {old_format broken endless empty_loop} {sample_failure [list sample_case $name]}] \
        [sample_failure {sample_case no_such_sample}]
} -result {{the sample file old_format.tcl at sg13g2_slow_1p08V_125C is not a dict} {the sample file broken.tcl does not evaluate: missing close-brace} {the sample file endless.tcl does not evaluate: too many nested evaluations (infinite loop?)} {the sample file empty_loop.tcl does not evaluate: invalid command name "while"} {cannot read the sample file no_such_sample.tcl}}

test sample-1.10 {a sample within the command limit reads, and one pass more fails} -body {
    list [dict keys [sample_case under_limit]] [sample_failure {sample_case past_limit}]
} -result {sg13g2_slow_1p08V_125C {the sample file past_limit.tcl does not evaluate: command count limit exceeded}}

# Pick a corner's tables

test sample-2.1 {corner tables come in the kit's cell order} -body {
    dict keys [xd::sample::corner_tables [sample_case good] $sample_corner $sample_cells]
} -result {sg13g2_dfrbp_1 sg13g2_nand2_1}

test sample-2.2 {the cell order follows the cell list, in both orders} -body {
    set sample [sample_case good]
    list [dict keys [xd::sample::corner_tables $sample $sample_corner {sg13g2_nand2_1 sg13g2_dfrbp_1}]] \
        [dict keys [xd::sample::corner_tables $sample $sample_corner {sg13g2_dfrbp_1 sg13g2_nand2_1}]]
} -result {{sg13g2_nand2_1 sg13g2_dfrbp_1} {sg13g2_dfrbp_1 sg13g2_nand2_1}}

test sample-2.3 {a cell outside the kit's list fails} -body {
    sample_failure {xd::sample::corner_tables [sample_case outside_kit] $sample_corner $sample_cells}
} -result {the sample names sg13g2_dfrbp_2 at sg13g2_slow_1p08V_125C, which the kit descriptor does not list}

test sample-2.4 {a corner that the sample does not name fails} -body {
    sample_failure {xd::sample::corner_tables [sample_case good] sky130_ss_n40C_1v28 $sample_cells}
} -result {the sample names no corner sky130_ss_n40C_1v28}

# Name a timing group's arc

test sample-3.1 {combinational groups of each sense name their sense} -body {
    list [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin A timing_sense negative_unate timing_type combinational}] Y] \
        [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin A timing_sense positive_unate timing_type combinational}] X] \
        [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin B timing_sense positive_unate}] X]
} -result {A-Y-neg A-X-pos B-X-pos}

test sample-3.2 {clocked groups name their timing type} -body {
    list [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin CLK timing_sense non_unate timing_type rising_edge}] Q] \
        [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin RESET_B timing_sense negative_unate timing_type preset}] Q_N]
} -result {CLK-Q-rising_edge RESET_B-Q_N-preset}

test sample-3.3 {a when condition gives the suffix of each pin and level} -body {
    list [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin RESET_B timing_sense positive_unate timing_type clear when !CLK&D}] Q] \
        [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin A timing_sense positive_unate timing_type combinational when {B & !CIN}}] SUM] \
        [xd::sample::liberty_arc [xd::lib::node timing {} {related_pin A0 timing_sense positive_unate when S}] X]
} -result {RESET_B-Q-clear-CLK0D1 A-SUM-pos-B1CIN0 A0-X-pos-S1}

test sample-3.4 {a sense, type or when that cannot be named fails} -body {
    lmap attrs {
        {related_pin A timing_sense non_unate timing_type combinational}
        {related_pin A timing_type combinational}
        {related_pin CLK timing_type setup_rising}
        {related_pin A timing_sense positive_unate timing_type three_state_enable}
        {related_pin A timing_sense positive_unate when A|B}
        {related_pin A timing_sense positive_unate when !(B)}
        {related_pin A timing_sense positive_unate when {}}
        {related_pin A timing_sense positive_unate when B&&C}
        {related_pin {A B} timing_sense positive_unate}
        {timing_sense positive_unate}
    } {sample_failure {xd::sample::liberty_arc [xd::lib::node timing {} $attrs] Y}}
} -result {{timing group of Y (line 0): cannot name a combinational arc of timing_sense "non_unate"} {timing group of Y (line 0): cannot name a combinational arc of timing_sense ""} {timing group of Y (line 0): cannot name an arc of timing_type setup_rising} {timing group of Y (line 0): cannot name an arc of timing_type three_state_enable} {timing group of Y (line 0): cannot read the when condition "A|B": the term "A|B" is not a pin or ! and a pin} {timing group of Y (line 0): cannot read the when condition "!(B)": the term "!(B)" is not a pin or ! and a pin} {timing group of Y (line 0): cannot read the empty when condition} {timing group of Y (line 0): cannot read the when condition "B&&C": the term "" is not a pin or ! and a pin} {timing group of Y (line 0): cannot name an arc of the pin "A B"} {timing group of Y (line 0): cannot name an arc of the pin ""}}

test sample-3.5 {every table of the committed Liberty sits in a named arc or a constraint group} -body {
    set result {}
    foreach file [lsort [glob -directory [file join $::xd_repo liberty] *.lib]] {
        set text [xd::read_text $file committed]
        set written [regexp -all -line {^\s*(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint) \(} $text]
        set named [llength [sample_tables [sample_library $file]]]
        lappend result [file tail $file] [expr {$written > 0 && $named == $written}]
    }
    set result
} -result {xd_sg13g2_slow_1p08V_125C.lib 1 xd_sky130_tt_025C_1v80.lib 1}

# Cut a library down to a sample

test sample-4.1 {the subset keeps exactly the named tables} -body {
    sample_tables [sample_subset good]
} -result {{sg13g2_nand2_1 Y A-Y-neg cell_rise} {sg13g2_nand2_1 Y A-Y-neg rise_transition} {sg13g2_nand2_1 Y B-Y-neg cell_fall} {sg13g2_nand2_1 Y B-Y-neg fall_transition} {sg13g2_dfrbp_1 Q CLK-Q-rising_edge cell_rise} {sg13g2_dfrbp_1 Q CLK-Q-rising_edge rise_transition} {sg13g2_dfrbp_1 Q RESET_B-Q-clear-CLK0D1 cell_fall} {sg13g2_dfrbp_1 Q RESET_B-Q-clear-CLK0D1 fall_transition}}

test sample-4.2 {the small library holds tables that the sample leaves out, and a constraint group} -body {
    set all [sample_tables [sample_library $sample_small]]
    list [llength $all] [lsearch -all -inline -index 2 $all CLK-D-setup_rising] \
        [llength [lsearch -all -index 2 $all RESET_B-Q-clear-CLK1D1]]
} -result {18 {{sg13g2_dfrbp_1 D CLK-D-setup_rising rise_constraint} {sg13g2_dfrbp_1 D CLK-D-setup_rising fall_constraint}} 2}

test sample-4.3 {the subset keeps only the templates of kept tables, and the header and operating conditions} -body {
    set subset [sample_subset good]
    list [lmap group [dict get $subset groups] {
            expr {[dict get $group type] eq "cell" ? [continue] : "[dict get $group type] [dict get $group name]"}
        }] [expr {[dict get $subset attrs] eq [dict get [sample_library $sample_small] attrs]}] \
        [dict get $subset complex] \
        [expr {[xd::lib::children $subset operating_conditions] eq [xd::lib::children [sample_library $sample_small] operating_conditions]}]
} -result {{{operating_conditions slow_1p08V_125C} {lu_table_template xd_sg13g2_nand2_1_A_Y_neg_rise} {lu_table_template xd_sg13g2_nand2_1_B_Y_neg_fall} {lu_table_template xd_sg13g2_dfrbp_1_CLK_Q_rising_edge_rise} {lu_table_template xd_sg13g2_dfrbp_1_RESET_B_Q_clear_CLK0D1_fall}} 1 {{capacitive_load_unit {1 pf}} {voltage_map {VDD 1.08}} {voltage_map {VSS 0}}} 1}

test sample-4.4 {the subset keeps every pin with its capacitances, the ff group and the supply pins} -body {
    set result {}
    foreach cell [xd::lib::children [sample_subset good] cell] {
        lappend result [dict get $cell name] [lmap group [dict get $cell groups] {list [dict get $group type] [dict get $group name]}]
        foreach pin [xd::lib::children $cell pin] {
            if {[xd::lib::attr $pin direction] eq "input"} {
                lappend result [dict get $pin name] [xd::lib::attr $pin capacitance] [llength [dict get $pin groups]]
            }
        }
    }
    set ff [lindex [xd::lib::children [lindex [xd::lib::children [sample_subset good] cell sg13g2_dfrbp_1] 0] ff] 0]
    lappend result [dict get $ff args] [dict get $ff attrs]
} -result {sg13g2_nand2_1 {{pg_pin VDD} {pg_pin VSS} {pin Y} {pin A} {pin B}} A 0.0031 0 B 0.0033 0 sg13g2_dfrbp_1 {{ff IQ} {pg_pin VDD} {pg_pin VSS} {pin Q} {pin CLK} {pin D} {pin RESET_B}} CLK 0.0035 0 D 0.0016 0 RESET_B 0.0036 0 {IQ IQN} {clocked_on CLK next_state D clear !RESET_B}}

test sample-4.5 {the written subset is the expected file, in the library's order} -setup {
    set dir [makeDirectory sample_written]
} -body {
    set file [file join $dir subset.lib]
    xd::lib::write $file [sample_subset good] {{written by the sample tests}}
    expr {[sample_body [xd::read_text $file subset]] eq [sample_body [xd::read_text [file join $sample_cases good_subset.lib] expected]]}
} -cleanup {
    removeDirectory sample_written
} -result 1

test sample-4.6 {a sample naming a cell, an arc or a group that the library lacks fails} -body {
    lmap name {missing_cell missing_arc missing_group} {sample_failure [list sample_subset $name]}
} -result {{library xd_sg13g2_slow_1p08V_125C: the sample names A-Y-neg cell_rise of sg13g2_inv_1, but the library has no cell sg13g2_inv_1} {library xd_sg13g2_slow_1p08V_125C: the sample names RESET_B-Q-clear-CLK0D0 cell_fall of sg13g2_dfrbp_1, but the cell has no arc RESET_B-Q-clear-CLK0D0} {library xd_sg13g2_slow_1p08V_125C: the sample names RESET_B-Q-clear-CLK0D1 cell_rise of sg13g2_dfrbp_1, but the arc RESET_B-Q-clear-CLK0D1 has no cell_rise}}

test sample-4.7 {a kept cell with a timing group that cannot be named fails} -body {
    set text [string map {{timing_sense : "negative_unate" ;} {timing_sense : "non_unate" ;}} [xd::read_text $sample_small small]]
    set tables [xd::sample::corner_tables [sample_case good] $sample_corner $sample_cells]
    sample_failure {xd::sample::subset [lindex [xd::lib::parse $text] 0] $tables}
} -result {library xd_sg13g2_slow_1p08V_125C: cell sg13g2_nand2_1: timing group of Y (line 108): cannot name a combinational arc of timing_sense "non_unate"}

test sample-4.8 {a cell that holds one arc in two timing groups fails} -body {
    set text [string map {{when : "CLK&D" ;} {when : "!CLK&D" ;}} [xd::read_text $sample_small small]]
    set tables [xd::sample::corner_tables [sample_case good] $sample_corner $sample_cells]
    sample_failure {xd::sample::subset [lindex [xd::lib::parse $text] 0] $tables}
} -result {library xd_sg13g2_slow_1p08V_125C: cell sg13g2_dfrbp_1 holds the arc RESET_B-Q-clear-CLK0D1 in two timing groups}

test sample-4.9 {a kept cell with a bus fails} -body {
    set library [sample_library $sample_small]
    set cell [lindex [xd::lib::children $library cell sg13g2_nand2_1] 0]
    set library [xd::lib::add_group [xd::lib::node library xd_case] [xd::lib::add_group $cell [xd::lib::node bus {D[1:0]}]]]
    sample_failure {xd::sample::subset $library {sg13g2_nand2_1 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}}}
} -result {library xd_case: cell sg13g2_nand2_1 holds the bus D[1:0], whose pins the subset cannot cut}

test sample-4.10 {sta reads the written subset without a warning or an error} -setup {
    set dir [makeDirectory sample_sta]
} -body {
    set file [file join $dir xd_sample.lib]
    xd::lib::write $file [sample_subset good] {{written by the sample tests}}
    set script [makeFile "read_liberty [list $file]\nputs \"cells: \[llength \[get_lib_cells */*\]\]\"\n" sample_sta.tcl]
    set output [exec sta -no_splash -exit $script 2>@1]
    list $output [sample_complaints $output]
} -cleanup {
    removeFile sample_sta.tcl
    removeDirectory sample_sta
} -result {{cells: 2} {}}

# Read the committed Liberty through the subset

test sample-5.1 {the committed Liberty written back through parse and write keeps its text and its tables' numbers} -setup {
    set dir [makeDirectory sample_round]
} -body {
    set result {}
    foreach file [lsort [glob -directory [file join $::xd_repo liberty] *.lib]] {
        set library [sample_library $file]
        set copy [file join $dir [file tail $file]]
        xd::lib::write $copy $library {{written by the sample tests}}
        set again [sample_library $copy]
        set templates [xd::lib::templates $library]
        set differ 0
        set count 0
        foreach cell [xd::lib::children $library cell] cell_again [xd::lib::children $again cell] {
            foreach pin [xd::lib::children $cell pin] pin_again [xd::lib::children $cell_again pin] {
                foreach timing [xd::lib::children $pin timing] timing_again [xd::lib::children $pin_again timing] {
                    foreach table [dict get $timing groups] table_again [dict get $timing_again groups] {
                        incr count
                        if {[xd::lib::table $table $templates] ne [xd::lib::table $table_again $templates]} {
                            incr differ
                        }
                    }
                }
            }
        }
        lappend result [file tail $file] [expr {$count > 0}] $differ \
            [expr {[sample_body [xd::read_text $copy copy]] eq [sample_body [xd::read_text $file committed]]}]
    }
    set result
} -cleanup {
    removeDirectory sample_round
} -result {xd_sg13g2_slow_1p08V_125C.lib 1 0 1 xd_sky130_tt_025C_1v80.lib 1 0 1}

test sample-5.2 {a subset naming every committed delay and transition table keeps them all, and only drops constraint groups} -body {
    set result {}
    foreach file [lsort [glob -directory [file join $::xd_repo liberty] *.lib]] {
        set library [sample_library $file]
        set tables {}
        set expected {}
        foreach table [sample_tables $library] {
            lassign $table cell pin arc group
            if {$group in {cell_rise cell_fall rise_transition fall_transition}} {
                dict lappend tables $cell [list $arc $group]
                lappend expected $table
            }
        }
        set subset [xd::sample::subset $library $tables]
        set same_text [expr {[xd::lib::format $subset] eq [xd::lib::format $library]}]
        lappend result [file tail $file] [expr {[sample_tables $subset] eq $expected}] \
            [expr {$same_text == ([llength $expected] == [llength [sample_tables $library]])}]
    }
    set result
} -result {xd_sg13g2_slow_1p08V_125C.lib 1 1 xd_sky130_tt_025C_1v80.lib 1 1}

# Run the subset script

test sample-6.1 {the script writes a committed subset that sta reads, and without a sample the whole file, equal to the committed one below its header} -setup {
    set dir [makeDirectory sample_script]
    set script [file join $::xd_repo scripts liberty_subset.tcl]
    set sample_file [makeFile [join {
        "dict create \\"
        "    sky130_tt_025C_1v80 {"
        "        sky130_fd_sc_hd__dfxtp_1 {"
        "            {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}"
        "        }"
        "        sky130_fd_sc_hd__nand2_1 {"
        "            {B-Y-neg cell_fall} {B-Y-neg fall_transition}"
        "        }"
        "    }"
    } \n] sample_script.tcl]
    set out [file join $dir xd_sky130_tt_025C_1v80.lib]
} -body {
    set output [exec [info nameofexecutable] $script -sample $sample_file -out $dir sky130_tt_025C_1v80 2>@1]
    set text [xd::read_text $out subset]
    set tables [sample_tables [sample_library $out]]
    set sta_script [makeFile "read_liberty [list $out]\nputs \"cells: \[llength \[get_lib_cells */*\]\]\"\n" sample_script_sta.tcl]
    set sta_output [exec sta -no_splash -exit $sta_script 2>@1]
    set copy_output [exec [info nameofexecutable] $script -out $dir sky130_tt_025C_1v80 2>@1]
    set copy [xd::read_text $out copy]
    set committed [xd::read_text [file join $::xd_repo liberty xd_sky130_tt_025C_1v80.lib] committed]
    list [string map [list $sample_file SAMPLE $out OUT] $output] \
        [string match "/\\*\n \\* Generated by scripts/liberty_subset.tcl from the committed liberty/xd_sky130_tt_025C_1v80.lib.\n \\* It holds * the sample $sample_file names at sky130_tt_025C_1v80,*" $text] \
        $tables $sta_output [sample_complaints $sta_output] \
        [string map [list $out OUT [file join $::xd_repo liberty] LIBERTY] $copy_output] \
        [string match "/\\*\n \\* Generated by scripts/liberty_subset.tcl*" $copy] \
        [expr {[string range $copy [string first "*/\n" $copy]+3 end] eq [string range $committed [string first "*/\n" $committed]+3 end]}]
} -cleanup {
    removeFile sample_script.tcl
    removeFile sample_script_sta.tcl
    removeDirectory sample_script
} -result {{subset: sky130_tt_025C_1v80: the sample SAMPLE names 4 tables of 2 cells
subset: sky130_tt_025C_1v80: wrote OUT} 1 {{sky130_fd_sc_hd__nand2_1 Y B-Y-neg cell_fall} {sky130_fd_sc_hd__nand2_1 Y B-Y-neg fall_transition} {sky130_fd_sc_hd__dfxtp_1 Q CLK-Q-rising_edge cell_rise} {sky130_fd_sc_hd__dfxtp_1 Q CLK-Q-rising_edge rise_transition}} {cells: 2} {} {subset: sky130_tt_025C_1v80: wrote the whole of LIBERTY/xd_sky130_tt_025C_1v80.lib to OUT} 1 1}

test sample-6.2 {the script fails and removes the old file of a corner whose sample names a missing table} -setup {
    set dir [makeDirectory sample_script_missing]
    set script [file join $::xd_repo scripts liberty_subset.tcl]
    set sample_file [makeFile [join {
        "dict create \\"
        "    sg13g2_slow_1p08V_125C {"
        "        sg13g2_nand2_1 {"
        "            {A-Y-pos cell_fall} {A-Y-pos fall_transition}"
        "        }"
        "    }"
    } \n] sample_script_missing.tcl]
    set out [file join $dir xd_sg13g2_slow_1p08V_125C.lib]
} -body {
    exec [info nameofexecutable] $script -out $dir sg13g2_slow_1p08V_125C
    set before [file exists $out]
    set status [catch {exec [info nameofexecutable] $script -sample $sample_file -out $dir sg13g2_slow_1p08V_125C 2>@1} output]
    list $before $status [file exists $out] [string map [list $out OUT] [lrange [split $output \n] 1 2]]
} -cleanup {
    removeFile sample_script_missing.tcl
    removeDirectory sample_script_missing
} -result {1 1 0 {{subset: sg13g2_slow_1p08V_125C: library xd_sg13g2_slow_1p08V_125C: the sample names A-Y-pos cell_fall of sg13g2_nand2_1, but the cell has no arc A-Y-pos; OUT is not written} {subset: 1 of 1 corners failed}}}

test sample-6.3 {the script fails on a corner without a committed Liberty and on a bad sample} -setup {
    set dir [makeDirectory sample_script_bad]
    set script [file join $::xd_repo scripts liberty_subset.tcl]
} -body {
    set missing [catch {exec [info nameofexecutable] $script -out $dir sky130_ss_n40C_1v28 2>@1} output]
    set bad [catch {exec [info nameofexecutable] $script -sample [file join $sample_cases unpaired.tcl] -out $dir sg13g2_slow_1p08V_125C 2>@1} bad_output]
    list $missing [string match {*cannot read the committed Liberty*} $output] [glob -nocomplain -directory $dir *] \
        $bad [string match {subset: the sample file *unpaired.tcl at sg13g2_slow_1p08V_125C, cell sg13g2_nand2_1: B-Y-neg cell_fall is named without B-Y-neg fall_transition*} $bad_output]
} -cleanup {
    removeDirectory sample_script_bad
} -result {1 1 {} 1 1}

cleanupTests
