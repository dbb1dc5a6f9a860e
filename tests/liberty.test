# Liberty reader and writer tests
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::xd_repo tests cases liberty]
set small [file join $cases small.lib]

# Read a whole file
proc lib_slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the error of a script
proc lib_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Find the kit Liberty files
set sky130_files [lsort [glob -nocomplain /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib]]
set sg13g2_files [lsort [glob -nocomplain /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_*.lib]]
testConstraint kits [expr {[llength $sky130_files] && [llength $sg13g2_files]}]
testConstraint sta [llength [auto_execok sta]]
testConstraint yosys [llength [auto_execok yosys]]

# Parse text

test liberty-1.1 {simple, complex attributes and groups make a tree} -body {
    set nodes [xd::lib::parse {library (lib_a) {
  time_unit : "1ns" ;
  revision : 1 ;
  revision : 2 ;
  capacitive_load_unit (1, "pf") ;
  cell ("c1") {
    area : 2.5 ;
  }
  cell (c2) { }
}}]
    set lib [lindex $nodes 0]
    list [llength $nodes] [dict get $lib type] [dict get $lib name] [dict get $lib args] \
        [dict get $lib attrs] [dict get $lib complex] [dict get $lib line] \
        [llength [dict get $lib groups]] \
        [dict get [lindex [dict get $lib groups] 0] name] \
        [dict get [lindex [dict get $lib groups] 0] line] \
        [dict get [lindex [dict get $lib groups] 0] attrs] \
        [dict get [lindex [dict get $lib groups] 1] line]
} -result {1 library lib_a lib_a {time_unit 1ns revision 2} {{capacitive_load_unit {1 pf}}} 1 2 c1 6 {area 2.5} 9}

test liberty-1.2 {values gives one string per quoted row} -body {
    set lib [lindex [xd::lib::parse {library (x) {
  t (a) {
    values ("1, 2", "3, 4") ;
  }
}}] 0]
    xd::lib::complex_args [lindex [dict get $lib groups] 0] values
} -result {{{1, 2} {3, 4}}}

test liberty-1.3 {comments, continuations and a statement without its ;} -body {
    # Write BACKSLASH for a backslash, since Tcl would join the line it ends
    set lib [lindex [xd::lib::parse [string map {BACKSLASH \\} {/* head
comment */ library (x) { // a line comment
  a : 1
  b : "two" // trailing
  c : BACKSLASH
      3 ;
  d (1, BACKSLASH
     2)
  e : /* inline */ 4;
  g () {
    h : 5
  }
}}]] 0]
    list [dict get $lib line] [dict get $lib attrs] [dict get $lib complex] \
        [dict get [lindex [dict get $lib groups] 0] attrs] \
        [dict get [lindex [dict get $lib groups] 0] name] \
        [dict get [lindex [dict get $lib groups] 0] line]
} -result {2 {a 1 b two c 3 e 4} {{d {1 2}}} {h 5} {} 10}

test liberty-1.4 {quoted strings keep their spaces and escapes} -body {
    set lib [lindex [xd::lib::parse "library (x) \{\n  f : \"A & B\" ;\n  g : \"say \\\"hi\\\"\" ;\n  t : \"L L : - : L ,\\\n  H\" ;\n\}"] 0]
    dict get $lib attrs
} -result {f {A & B} g {say "hi"} t {L L : - : L ,  H}}

test liberty-1.5 {a ; after a group's closing brace is accepted} -body {
    set lib [lindex [xd::lib::parse "library (x) \{\n  g (y) \{\n  \} ;\n  a : 1 ;\n\}"] 0]
    list [llength [dict get $lib groups]] [dict get $lib attrs]
} -result {1 {a 1}}

test liberty-1.6 {a bus pin keeps its bit range or its bit as its group name} -body {
    set lib [lindex [xd::lib::parse [lib_slurp [file join $cases bus.lib]] bus.lib] 0]
    set bus [lindex [xd::lib::children [lindex [xd::lib::children $lib cell] 0] bus] 0]
    lmap pin [xd::lib::children $bus pin] {
        list [dict get $pin name] [dict get $pin line] [xd::lib::attr $pin capacitance]
    }
} -result {{{D[3:0]} 37 0.002} {{D[2]} 40 0.003}}

test liberty-1.7 {a bus pin's name reads back after writing} -body {
    set lib [lindex [xd::lib::parse [lib_slurp [file join $cases bus.lib]] bus.lib] 0]
    set again [lindex [xd::lib::parse [xd::lib::format $lib]] 0]
    set bus [lindex [xd::lib::children [lindex [xd::lib::children $again cell] 0] bus] 0]
    lmap pin [xd::lib::children $bus pin] {dict get $pin name}
} -result {{D[3:0]} {D[2]}}

test liberty-2.1 {an unclosed group names the line where it opened} -body {
    xd::lib::parse "library (x) \{\n  a : 1 ;\n  cell (c) \{\n    b : 2 ;\n\n\}\n" some.lib
} -returnCodes error -result {some.lib:1: unbalanced braces: library group opened here is not closed}

test liberty-2.2 {an unclosed inner group names its opening line} -body {
    xd::lib::parse "library (x) \{\n  a : 1 ;\n  cell (c) \{\n    b : 2 ;\n" some.lib
} -returnCodes error -result {some.lib:3: unbalanced braces: cell group opened here is not closed}

test liberty-2.3 {a stray closing brace names its own line} -body {
    xd::lib::parse "library (x) \{\n  a : 1 ;\n\}\n\n\}\n" stray.lib
} -returnCodes error -result {stray.lib:5: unbalanced braces: a closing brace with no open group}

test liberty-2.4 {an unterminated string names its line} -body {
    xd::lib::parse "library (x) \{\n  a : \"oops ;\n  b : 2 ;\n\}\n" str.lib
} -returnCodes error -result {str.lib:2: unterminated string}

test liberty-2.5 {an unterminated comment names its line} -body {
    xd::lib::parse "library (x) \{\n  a : 1 ;\n /* never closed\n\}\n" com.lib
} -returnCodes error -result {com.lib:3: unterminated comment}

test liberty-2.6 {two values for one attribute cannot be parsed} -body {
    xd::lib::parse "library (x) \{\n  a : 1 2 ;\n\}\n" two.lib
} -returnCodes error -result {two.lib:2: cannot parse "2" after attribute a}

test liberty-2.7 {a word that starts no statement cannot be parsed} -body {
    xd::lib::parse "library (x) \{\n  a b ;\n\}\n" word.lib
} -returnCodes error -result {word.lib:2: cannot parse "b" after a}

test liberty-2.8 {an attribute without a value fails} -body {
    xd::lib::parse "library (x) \{\n  a : ;\n\}\n" novalue.lib
} -returnCodes error -result {novalue.lib:2: attribute a has no value}

test liberty-2.9 {an attribute outside any group fails} -body {
    xd::lib::parse "a : 1 ;\n"
} -returnCodes error -result {<text>:1: attribute a outside any group}

test liberty-2.10 {a missing comma-separated value fails} -body {
    xd::lib::parse "library (x) \{\n  d (1, ) ;\n\}\n" comma.lib
} -returnCodes error -result {comma.lib:2: missing value after , in d}

test liberty-2.11 {an unclosed argument list fails} -body {
    xd::lib::parse "library (x) \{\n  d (1, 2 ;\n\}\n" paren.lib
} -returnCodes error -result {paren.lib:2: cannot parse ";" in the arguments of d}

test liberty-2.12 {a garbled bit range fails naming the file and line} -body {
    lmap name {{D[3:]} {D:0} {D[3:0} {D[3]:0]} {D[:0]}} {
        lib_failure {xd::lib::parse "library (x) \{\n  cell (c) \{\n    pin ($name) \{ \}\n  \}\n\}\n" bits.lib}
    }
} -result {{bits.lib:3: cannot parse ":" in the arguments of pin} {bits.lib:3: cannot parse ":" in the arguments of pin} {bits.lib:3: cannot parse ":" in the arguments of pin} {bits.lib:3: cannot parse ":" in the arguments of pin} {bits.lib:3: cannot parse ":" in the arguments of pin}}

test liberty-2.13 {a kit file that ends its header comment early fails at its line} -body {
    lib_failure {xd::lib::read_header [file join [xd::kit::expand {$PDK_ROOT}] sky130A libs.ref sky130_fd_io lib sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib]}
} -match glob -result {*/sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib:19: cannot parse "\*" after \*}

# Read case files

# Leave the ; off one statement of small.lib on purpose, since a line end
# also closes a statement
test liberty-3.1 {the small case parses whole} -body {
    set lib [lindex [xd::lib::parse [lib_slurp $small] $small] 0]
    list [dict get $lib name] [dict get $lib line] \
        [lmap c [xd::lib::children $lib cell] {dict get $c name}] \
        [dict get [lindex [xd::lib::children $lib cell small_buf] 0] line] \
        [dict get [lindex [xd::lib::children [lindex [xd::lib::children $lib cell small_inv] 0] pin Y] 0] attrs]
} -result {small_lib 4 {small_inv small_buf} 75 {direction output function !A}}

test liberty-3.2 {read_header stops before the first cell} -body {
    set header [xd::lib::read_header $small]
    list [dict get $header name] [dict get $header line] \
        [lmap g [dict get $header groups] {list [dict get $g type] [dict get $g name]}] \
        [xd::lib::complex_args $header voltage_map]
} -result {small_lib 4 {{operating_conditions fast} {operating_conditions typ} {lu_table_template delay_2x3} {lu_table_template slew_3}} {{VDD 1.10} {VSS 0.0}}}

test liberty-3.3 {read_header reads the same in tiny chunks} -body {
    set saved $xd::lib::chunk_size
    set xd::lib::chunk_size 7
    try {
        set tiny [xd::lib::read_header $small]
    } finally {
        set xd::lib::chunk_size $saved
    }
    expr {$tiny eq [xd::lib::read_header $small]}
} -result 1

test liberty-3.4 {read_header never reads what follows the first cell} -setup {
    set lib_file [makeFile "library (h) \{\n  time_unit : \"1ns\" ;\n  cell (c) \{\n    @@@ \"unterminated\n" header_only.lib]
} -body {
    set header [xd::lib::read_header $lib_file]
    list [dict get $header name] [dict get $header attrs] [dict get $header groups]
} -cleanup {
    removeFile header_only.lib
} -result {h {time_unit 1ns} {}}

test liberty-3.4b {read_header skips a cell line inside a comment, in any chunk size} -setup {
    set lib_file [makeFile "library (h) \{\n  /* notes:\n  cell (x) comes later\n  */ // cell (y)\n  time_unit : \"1ns\" ;\n  cell (x) \{\n    @@@\n" comment_cell.lib]
} -body {
    set saved $xd::lib::chunk_size
    set seen {}
    try {
        foreach size {3 8 64 65536} {
            set xd::lib::chunk_size $size
            set header [xd::lib::read_header $lib_file]
            lappend seen [dict get $header attrs]
        }
    } finally {
        set xd::lib::chunk_size $saved
    }
    lsort -unique $seen
} -cleanup {
    removeFile comment_cell.lib
} -result {{time_unit 1ns}}

test liberty-3.5 {read_header names the line of a group left open before the first cell} -body {
    lib_failure {xd::lib::read_header [file join $cases unbalanced xdcase_lo.lib]}
} -match glob -result {*/tests/cases/liberty/unbalanced/xdcase_lo.lib:16: unbalanced braces: operating_conditions group opened here is not closed before the cell group at line 20}

test liberty-3.6 {header facts of the small case} -body {
    xd::lib::header_facts [xd::lib::read_header $small] $small
} -result {library small_lib time_unit 1ns voltage_unit 1V current_unit 1mA pulling_resistance_unit 1kohm leakage_power_unit 1nW capacitive_load_unit {1 pf} input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1 defaults {} nom_process 1 nom_voltage 1.1 nom_temperature 25 operating_conditions {name typ voltage 1.1 temperature 25 process 1} voltage_map {VDD 1.1 VSS 0}}

# Replace or remove one line of the small case
proc lib_header_variant {pattern replacement} {
    set lines {}
    foreach line [split [lib_slurp $::small] \n] {
        if {[string match $pattern $line]} {
            if {$replacement eq ""} {
                continue
            }
            set line $replacement
        }
        lappend lines $line
    }
    return [lindex [xd::lib::parse [join $lines \n] variant.lib] 0]
}

test liberty-3.7 {a missing threshold is an error naming it and the file} -body {
    set lib [lib_header_variant {*output_threshold_pct_fall*} ""]
    lib_failure {xd::lib::header_facts $lib variant.lib}
} -result {output_threshold_pct_fall missing in variant.lib}

test liberty-3.8 {a missing time unit or capacitance unit is an error} -body {
    list [lib_failure {xd::lib::header_facts [lib_header_variant {*time_unit*} ""] variant.lib}] \
        [lib_failure {xd::lib::header_facts [lib_header_variant {*capacitive_load_unit*} ""] variant.lib}]
} -result {{time_unit missing in variant.lib} {capacitive_load_unit missing in variant.lib}}

test liberty-3.8.1 {a missing derate is the Liberty default 1 and is listed, a given one is read} -body {
    set missing [xd::lib::header_facts [lib_header_variant {*slew_derate*} ""] variant.lib]
    set given [xd::lib::header_facts [lib_header_variant {*slew_derate*} {  slew_derate_from_library : 0.5 ;}] variant.lib]
    list [dict get $missing slew_derate_from_library] [dict get $missing defaults] \
        [dict get $given slew_derate_from_library] [dict get $given defaults]
} -result {1 slew_derate_from_library 0.5 {}}

test liberty-3.8.2 {a garbled derate is an error} -body {
    lib_failure {xd::lib::header_facts [lib_header_variant {*slew_derate*} {  slew_derate_from_library : half ;}] variant.lib}
} -result {slew_derate_from_library "half" in variant.lib is not a number}

test liberty-3.9 {two operating conditions and no default is an error} -body {
    lib_failure {xd::lib::header_facts [lib_header_variant {*default_operating_conditions*} ""] variant.lib}
} -result {2 operating_conditions and no default_operating_conditions in variant.lib}

test liberty-3.10 {a default naming no operating conditions is an error} -body {
    lib_failure {xd::lib::header_facts [lib_header_variant {*default_operating_conditions*} {  default_operating_conditions : slow ;}] variant.lib}
} -result {default_operating_conditions slow names no operating_conditions group in variant.lib}

test liberty-3.11 {the default picks among operating conditions} -body {
    dict get [xd::lib::header_facts [lib_header_variant {*default_operating_conditions*} {  default_operating_conditions : fast ;}] variant.lib] operating_conditions
} -result {name fast voltage 1.3 temperature -40 process 1}

test liberty-3.12 {read_cells parses the cells asked, quoted or not} -body {
    set cells [xd::lib::read_cells $small {small_buf small_inv}]
    list [dict keys $cells] [dict get $cells small_inv line] [dict get $cells small_buf line] \
        [dict get $cells small_buf attrs] \
        [lmap p [xd::lib::children [dict get $cells small_inv] pin] {dict get $p name}]
} -result {{small_buf small_inv} 48 75 {area 2.5} {A Y}}

test liberty-3.13 {a cell that read_cells cannot find is an error naming the cell and file} -body {
    lib_failure {xd::lib::read_cells $small {small_inv small_nand}}
} -match glob -result {cell small_nand not found in */tests/cases/liberty/small.lib}

test liberty-3.14 {read_cells does not match a longer name} -body {
    lib_failure {xd::lib::read_cells $small {small_in}}
} -match glob -result {cell small_in not found in *small.lib}

# Read attributes and tables

test liberty-4.1 {attr with and without default} -body {
    set lib [xd::lib::read_header $small]
    list [xd::lib::attr $lib time_unit] [xd::lib::attr $lib nothing fallback] \
        [lib_failure {xd::lib::attr $lib nothing}]
} -result {1ns fallback {library small_lib (line 4) has no attribute nothing}}

test liberty-4.2 {children by type and name} -body {
    set lib [xd::lib::read_header $small]
    list [llength [xd::lib::children $lib operating_conditions]] \
        [dict get [lindex [xd::lib::children $lib operating_conditions typ] 0] attrs] \
        [xd::lib::children $lib operating_conditions nothing]
} -result {2 {process 1 voltage 1.10 temperature 25.0} {}}

test liberty-4.3 {tables take their index from the template or their own, in two or one dimensions} -body {
    set templates [xd::lib::templates [xd::lib::read_header $small]]
    set cells [xd::lib::read_cells $small {small_inv small_buf}]
    set timing [lindex [xd::lib::children [lindex [xd::lib::children [dict get $cells small_inv] pin Y] 0] timing] 0]
    set rise [xd::lib::table [lindex [xd::lib::children $timing cell_rise] 0] $templates]
    set fall [xd::lib::table [lindex [xd::lib::children $timing cell_fall] 0] $templates]
    set timing [lindex [xd::lib::children [lindex [xd::lib::children [dict get $cells small_buf] pin Y] 0] timing] 0]
    set slew [xd::lib::table [lindex [xd::lib::children $timing rise_transition] 0] $templates]
    list $rise $fall $slew
} -result {{index_1 {0.1 0.4} variable_1 input_net_transition index_2 {0.01 0.02 0.05} variable_2 total_output_net_capacitance values {{0.11 0.12 0.15} {0.21 0.22 0.25}}} {index_1 {0.2 0.8} variable_1 input_net_transition index_2 {0.01 0.03 0.09} variable_2 total_output_net_capacitance values {{0.31 0.32 0.35} {0.41 0.42 0.45}}} {index_1 {0.1 0.2 0.4} variable_1 input_net_transition values {{0.05 0.07 0.11}}}}

test liberty-4.4 {a table row of the wrong length is an error} -body {
    set node [lindex [xd::lib::parse "t (x) \{\n  index_1 (\"1, 2\") ;\n  index_2 (\"1, 2, 3\") ;\n  values (\"1, 2, 3\", \"4, 5\") ;\n\}\n"] 0]
    lib_failure {xd::lib::table $node}
} -result {t x (line 1): values row 2 has 2 numbers, expected 3}

test liberty-4.5 {a table with the wrong number of rows, or a word, is an error} -body {
    set rows [lindex [xd::lib::parse "t (x) \{\n  index_1 (\"1, 2\") ;\n  index_2 (\"1, 2\") ;\n  values (\"1, 2\") ;\n\}\n"] 0]
    set word [lindex [xd::lib::parse "t (x) \{\n  index_1 (\"1, 2\") ;\n  index_2 (\"1, 2\") ;\n  values (\"1, 2\", \"3, four\") ;\n\}\n"] 0]
    list [lib_failure {xd::lib::table $rows}] [lib_failure {xd::lib::table $word}]
} -result {{t x (line 1): values has 1 rows, expected 2} {t x (line 1) values: "four" is not a number}}

test liberty-4.6 {a table without index and without its template is an error} -body {
    set node [lindex [xd::lib::parse "t (tmpl) \{\n  values (\"1, 2\") ;\n\}\n"] 0]
    lib_failure {xd::lib::table $node}
} -result {t tmpl (line 1): no index_1 and no template tmpl}

test liberty-4.7 {a table read from the file feeds the lookup} -body {
    set templates [xd::lib::templates [xd::lib::read_header $small]]
    set cells [xd::lib::read_cells $small {small_inv}]
    set timing [lindex [xd::lib::children [lindex [xd::lib::children [dict get $cells small_inv] pin Y] 0] timing] 0]
    set rise [xd::lib::table [lindex [xd::lib::children $timing cell_rise] 0] $templates]
    # Look up the middle of the cell 0.11 0.12 0.21 0.22, whose mean is 0.165
    expr {abs([xd::table::lookup $rise 0.25 0.015] - 0.165) < 1e-12}
} -result 1

# Read kit files

test liberty-5.1 {all kit headers read in under two seconds} -constraints kits -body {
    set start [clock milliseconds]
    set voltages {}
    foreach lib_file [concat $sky130_files $sg13g2_files] {
        set facts [xd::lib::header_facts [xd::lib::read_header $lib_file] $lib_file]
        lappend voltages [dict get $facts operating_conditions voltage]
    }
    set elapsed [expr {[clock milliseconds] - $start}]
    list [expr {$elapsed < 2000}] [llength $voltages] [tcl::mathfunc::min {*}$voltages]
} -result {1 24 1.08}

test liberty-5.2 {read_cells finds a real cell and its 7x7 tables} -constraints kits -body {
    set lib_file [lsearch -inline $sky130_files *ss_n40C_1v28.lib]
    set templates [xd::lib::templates [xd::lib::read_header $lib_file]]
    set cell [dict get [xd::lib::read_cells $lib_file sky130_fd_sc_hd__buf_8] sky130_fd_sc_hd__buf_8]
    # Find the cell line with a plain line search
    set channel [open $lib_file]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string match {*cell ("sky130_fd_sc_hd__buf_8")*} $line]} {
            break
        }
    }
    close $channel
    set timing [lindex [xd::lib::children [lindex [xd::lib::children $cell pin X] 0] timing] 0]
    set rise [xd::lib::table [lindex [xd::lib::children $timing cell_rise] 0] $templates]
    list [expr {[dict get $cell line] == $number}] [xd::lib::attr $timing related_pin] \
        [llength [dict get $rise index_1]] [llength [dict get $rise index_2]] \
        [llength [dict get $rise values]] [dict get $rise variable_1]
} -result {1 A 7 7 7 input_net_transition}

test liberty-5.3 {kit macro files read whole, with their bus pins, and one without a derate takes the default} -body {
    set root [xd::kit::expand {$PDK_ROOT}]
    set result {}
    foreach path {
        sky130A/libs.ref/sky130_sram_macros/lib/sram_1rw1r_32_256_8_sky130_TT_1p8V_100C.lib
        ihp-sg13g2/libs.ref/sg13g2_sram/lib/RM_IHPSG13_1P_256x16_c2_bm_bist_typ_1p20V_25C.lib
    } {
        set file [file join $root $path]
        set facts [xd::lib::header_facts [xd::lib::read_header $file] $file]
        set lib [lindex [xd::lib::parse [lib_slurp $file] $file] 0]
        set pins {}
        foreach bus [xd::lib::children [lindex [xd::lib::children $lib cell] 0] bus] {
            lappend pins {*}[lmap pin [xd::lib::children $bus pin] {dict get $pin name}]
        }
        lappend result [dict get $facts slew_derate_from_library] [dict get $facts defaults] [lrange [lsearch -all -inline $pins *:*] 0 1]
    }
    set result
} -result {1 slew_derate_from_library {{din0[31:0]} {dout0[31:0]}} 0.5 {} {{A_ADDR[7:0]} {A_BM[15:0]}}}

# Write libraries

# Build a one-buffer library
proc lib_small_library {} {
    set rise {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.05 0.08 0.4} {0.12 0.15 0.48}}}
    set fall {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.04 0.07 0.35} {0.1 0.13 0.41}}}
    set rtran {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.02 0.06 0.5} {0.09 0.11 0.52}}}
    set ftran {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.015 0.05 0.45} {0.08 0.1 0.47}}}
    set timing [xd::lib::node timing {} \
        {related_pin A timing_sense positive_unate timing_type combinational} {} [list \
            [xd::lib::table_node cell_rise delay_2x3 $rise] \
            [xd::lib::table_node cell_fall delay_2x3 $fall] \
            [xd::lib::table_node rise_transition delay_2x3 $rtran] \
            [xd::lib::table_node fall_transition delay_2x3 $ftran]]]
    set cell [xd::lib::node cell xd_buf {area 3.75} {} [list \
        [xd::lib::node pg_pin VPWR {pg_type primary_power voltage_name VPWR}] \
        [xd::lib::node pg_pin VGND {pg_type primary_ground voltage_name VGND}] \
        [xd::lib::node pin A {direction input capacitance 0.0021 rise_capacitance 0.0021 fall_capacitance 0.002 related_power_pin VPWR related_ground_pin VGND}] \
        [xd::lib::node pin X {direction output function A max_capacitance 0.1 related_power_pin VPWR related_ground_pin VGND} {} [list $timing]]]]
    set attrs {
        delay_model table_lookup time_unit 1ns voltage_unit 1V current_unit 1mA
        pulling_resistance_unit 1kohm leakage_power_unit 1nW
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1.0 nom_process 1 nom_voltage 1.8 nom_temperature 25
        default_operating_conditions typ
    }
    set complex {
        {technology cmos} {capacitive_load_unit {1 pf}}
        {voltage_map {VPWR 1.8}} {voltage_map {VGND 0}}
    }
    set template [xd::lib::node lu_table_template delay_2x3 \
        {variable_1 input_net_transition variable_2 total_output_net_capacitance} \
        {{index_1 {{0.01, 0.5}}} {index_2 {{0.001, 0.01, 0.1}}}}]
    return [xd::lib::node library xd_small $attrs $complex [list \
        [xd::lib::node operating_conditions typ {process 1 voltage 1.8 temperature 25}] \
        $template $cell]]
}

# Collect warning and error lines
proc lib_complaints {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

test liberty-6.1 {the writer puts the comment first, indents by two, quotes words} -body {
    set text [xd::lib::format [lib_small_library] {{written by the xd tests} {second line}}]
    set lines [split $text \n]
    set rise [lsearch $lines {*cell_rise*}]
    set expected [list \
        "/*" " * written by the xd tests" " * second line" " */" \
        "library (\"xd_small\") \{" \
        "  technology (\"cmos\") ;" \
        "  delay_model : \"table_lookup\" ;"]
    list [expr {[lrange $lines 0 6] eq $expected}] \
        [lsearch -inline $lines {*variable_1*}] \
        [lsearch -inline $lines {*capacitance : 0.0021*}] \
        [lsearch -inline $lines {*function*}] \
        [lsearch -inline $lines {*voltage_map*}] \
        [expr {[lindex $lines $rise] eq "        cell_rise (\"delay_2x3\") \{"}] \
        [lmap line [lrange $lines $rise+3 $rise+4] {string map [list \\ BACKSLASH] $line}]
} -result {1 {    variable_1 : "input_net_transition" ;} {      capacitance : 0.0021 ;} {      function : "A" ;} {  voltage_map ("VPWR", 1.8) ;} 1 {{          values ("0.05, 0.08, 0.4", BACKSLASH} {                  "0.12, 0.15, 0.48") ;}}}

test liberty-6.2 {a formatted tree parses back to the same tree} -body {
    set tree [lib_small_library]
    set again [lindex [xd::lib::parse [xd::lib::format $tree {comment}]] 0]
    set cell [lindex [xd::lib::children $again cell xd_buf] 0]
    set timing [lindex [xd::lib::children [lindex [xd::lib::children $cell pin X] 0] timing] 0]
    set tables {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
        lappend tables [xd::lib::table [lindex [xd::lib::children $timing $type] 0]]
    }
    list [expr {[xd::lib::strip_lines $again] eq [xd::lib::strip_lines $tree]}] \
        [lindex $tables 0] [dict get [lindex $tables 3] values]
} -result {1 {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.05 0.08 0.4} {0.12 0.15 0.48}}} {{0.015 0.05 0.45} {0.08 0.1 0.47}}}

test liberty-6.3 {round trip of the small case file} -body {
    set tree [lindex [xd::lib::parse [lib_slurp $small] $small] 0]
    set again [lindex [xd::lib::parse [xd::lib::format $tree]] 0]
    expr {[xd::lib::strip_lines $again] eq [xd::lib::strip_lines $tree]}
} -result 1

test liberty-6.4 {write goes through a temporary file and reads back} -setup {
    set dir [makeDirectory written]
} -body {
    set lib_file [file join $dir small.lib]
    xd::lib::write $lib_file [lib_small_library] {{written by the xd tests}}
    set header [xd::lib::read_header $lib_file]
    list [glob -nocomplain -tails -directory $dir *] [string range [lib_slurp $lib_file] 0 32] \
        [dict get [xd::lib::header_facts $header $lib_file] operating_conditions]
} -cleanup {
    removeDirectory written
} -result {small.lib {/*
 * written by the xd tests
 */} {name typ voltage 1.8 temperature 25 process 1}}

test liberty-6.5 {sta reads the written library without a warning or an error} -constraints sta -setup {
    set dir [makeDirectory sta_written]
} -body {
    set lib_file [file join $dir xd_small.lib]
    xd::lib::write $lib_file [lib_small_library] {{written by the xd tests}}
    set script [makeFile "read_liberty [list $lib_file]\nputs \"cells: \[llength \[get_lib_cells */*\]\]\"\n" sta_read.tcl]
    set output [exec sta -no_splash -exit $script 2>@1]
    list $output [lib_complaints $output]
} -cleanup {
    removeFile sta_read.tcl
    removeDirectory sta_written
} -result {{cells: 1} {}}

test liberty-6.5.1 {sta reads the bus case and its written copy with the same pins} -constraints sta -setup {
    set dir [makeDirectory sta_bus]
} -body {
    set lib_file [file join $dir bus_lib.lib]
    xd::lib::write $lib_file [lindex [xd::lib::parse [lib_slurp [file join $cases bus.lib]] bus.lib] 0] {{written by the xd tests}}
    set lines {}
    foreach file [list [file join $cases bus.lib] $lib_file] {
        set script [makeFile "read_liberty [list $file]\nforeach pin \[get_lib_pins bus_lib/bus_and/*\] \{puts \"\[get_name \$pin\] \[get_property \$pin capacitance\]\"\}\n" sta_bus.tcl]
        lappend lines [exec sta -no_splash -exit $script 2>@1]
    }
    list [lindex $lines 0] [expr {[lindex $lines 0] eq [lindex $lines 1]}]
} -cleanup {
    removeFile sta_bus.tcl
    removeDirectory sta_bus
} -result {{D 0.000000
D[3] 0.002000
D[2] 0.003000
D[1] 0.002000
D[0] 0.002000
Y 0.000000} 1}

test liberty-6.6 {yosys reads the written library without a warning or an error} -constraints yosys -setup {
    set dir [makeDirectory yosys_written]
} -body {
    set lib_file [file join $dir xd_small.lib]
    xd::lib::write $lib_file [lib_small_library] {{written by the xd tests}}
    set output [exec yosys -q -p "read_liberty -lib $lib_file" 2>@1]
    list $output [lib_complaints $output]
} -cleanup {
    removeDirectory yosys_written
} -result {{} {}}

test liberty-6.7 {the writer refuses what cannot be read back as a keyword} -body {
    lib_failure {xd::lib::format [xd::lib::node library x {{bad name} 1}]}
} -result {"bad name" cannot be written as a Liberty keyword}

# Choose the lowest voltage

test liberty-7.1 {lowest_vdd picks the file of lowest voltage} -body {
    set choice [xd::lib::lowest_vdd [lsort [glob [file join $cases good xdcase_*.lib]]] xdcase_]
    list [dict get $choice corner] [file tail [dict get $choice file]] [dict get $choice voltage] \
        [dict get $choice header name]
} -result {lo xdcase_lo.lib 0.9 xdcase_lo}

test liberty-7.1.1 {lowest_vdd picks the same file when the files come in the other order} -body {
    set choice [xd::lib::lowest_vdd [lsort -decreasing [glob [file join $cases good xdcase_*.lib]]] xdcase_]
    dict get $choice corner
} -result lo

test liberty-7.2 {two files tied at the lowest voltage is an error naming both} -body {
    lib_failure {xd::lib::lowest_vdd [lsort [glob [file join $cases tie xdcase_*.lib]]] xdcase_}
} -match glob -result {*/tie/xdcase_a.lib and */tie/xdcase_b.lib tie at the lowest voltage 1 V; name a corner}

test liberty-7.3 {a file not named by the prefix is an error} -body {
    lib_failure {xd::lib::lowest_vdd [list $small] xdcase_}
} -match glob -result {*small.lib is not named xdcase_CORNER.lib}

cleanupTests
