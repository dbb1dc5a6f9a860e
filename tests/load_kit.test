# load_kit tests
source [file join [file dirname [info script]] common.tcl]

set lk_cases [file join $::xd_repo tests cases liberty]
testConstraint kits [expr {[llength [glob -nocomplain /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib]]
                         && [llength [glob -nocomplain /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib]]}]
testConstraint sta [llength [auto_execok sta]]

# Save xd::state, since other test files share this interpreter
set lk_saved_state $xd::state

# Describe a kit over case files
proc lk_case_kit {folder} {
    dict create name xdcase library xdcase liberty_prefix xdcase_ \
        liberty_glob [file join $::lk_cases $folder xdcase_*.lib] \
        model_header {.lib models.lib {section}} \
        corners {lo {section L} hi {section H} a {section A} b {section B} c {section C}}
}

# Reset the state and stub read_liberty
# The stand-in for sta's read_liberty records each file it is given.
proc lk_setup {} {
    set ::xd::state {sentinel untouched}
    set ::lk_read {}
    proc ::read_liberty {path} {
        lappend ::lk_read $path
    }
}

# Remove the stub
proc lk_cleanup {} {
    rename ::read_liberty {}
}

# Return the error, the state check and the reads
proc lk_failure {script} {
    set before $::xd::state
    if {![catch {uplevel 1 $script} result]} {
        return [list "no error: $result"]
    }
    return [list $result [expr {$::xd::state eq $before}] $::lk_read]
}

# Collect warning and error lines
proc lk_complaints {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Fail without a state change or a read

test load_kit-1.1 {an unknown kit} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_kit nokit}
} -result {{unknown kit nokit; kits on this machine: sg13g2, sky130} 1 {}}

test load_kit-1.2 {an unknown corner keyword lists the corners} -setup lk_setup -cleanup lk_cleanup -constraints kits -body {
    lk_failure {xd::load_kit sky130 -corner fastest}
} -match glob -result {{kit sky130 has no Liberty corner "fastest"; use lowest_vdd or one of: ff_100C_1v65, *, ss_n40C_1v28, *, tt_025C_1v80, tt_100C_1v80} 1 {}}

test load_kit-1.3 {an unknown option or a missing value} -setup lk_setup -cleanup lk_cleanup -body {
    list [lk_failure {xd::load_kit sky130 -voltage 1.8}] [lk_failure {xd::load_kit sky130 -corner}]
} -result {{{unknown option -voltage: should be -corner} 1 {}} {{wrong # args: should be "xd::load_kit KIT ?-corner lowest_vdd|CORNER?"} 1 {}}}

test load_kit-1.4 {two case files tied at the lowest voltage} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_descriptor [lk_case_kit tie]}
} -match glob -result {{*/tie/xdcase_a.lib and */tie/xdcase_b.lib tie at the lowest voltage 1 V; name a corner} 1 {}}

test load_kit-1.5 {a case header missing a threshold} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_descriptor [lk_case_kit nothreshold]}
} -match glob -result {{slew_upper_threshold_pct_rise missing in */nothreshold/xdcase_lo.lib} 1 {}}

test load_kit-1.6 {a case file with unbalanced braces names the file and line} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_descriptor [lk_case_kit unbalanced]}
} -match glob -result {{*/tests/cases/liberty/unbalanced/xdcase_lo.lib:16: unbalanced braces: operating_conditions group opened here is not closed before the cell group at line 20} 1 {}}

test load_kit-1.7 {a corner without a device-model section} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_descriptor [lk_case_kit good] -corner mid}
} -result {{kit xdcase has no device-model corner for mid} 1 {}}

test load_kit-1.8 {a real corner without a device-model section} -setup lk_setup -cleanup lk_cleanup -constraints kits -body {
    lk_failure {xd::load_kit sky130 -corner ff_100C_1v65}
} -result {{kit sky130 has no device-model corner for ff_100C_1v65} 1 {}}

test load_kit-1.9 {a kit whose glob finds nothing} -setup lk_setup -cleanup lk_cleanup -body {
    lk_failure {xd::load_descriptor [lk_case_kit nothing_here]}
} -match glob -result {{kit xdcase: no Liberty files match */nothing_here/xdcase_*.lib} 1 {}}

# Load kits

test load_kit-2.1 {the case kit loads its lowest voltage corner, sets the state and reads once} -setup lk_setup -cleanup lk_cleanup -body {
    set corner [xd::load_descriptor [lk_case_kit good]]
    list $corner [lsort [dict keys $xd::state]] [file tail [dict get $xd::state liberty]] \
        [dict get $xd::state model_header] [dict get $xd::state header slew_lower_threshold_pct_rise] \
        [dict get $xd::state header capacitive_load_unit] [llength $::lk_read] \
        [expr {[lindex $::lk_read 0] eq [dict get $xd::state liberty]}]
} -output "xd: xdcase lo 0.9 V 25 C from [file join $lk_cases good xdcase_lo.lib]\n" \
  -result {lo {corner header kit liberty model_header sentinel} xdcase_lo.lib {.lib models.lib L} 30 {1 ff} 1 1}

test load_kit-2.2 {the case kit loads a named corner} -setup lk_setup -cleanup lk_cleanup -body {
    list [xd::load_descriptor [lk_case_kit tie] -corner c] [dict get $xd::state header operating_conditions voltage]
} -output "xd: xdcase c 1.2 V 25 C from [file join $lk_cases tie xdcase_c.lib]\n" -result {c 1.2}

test load_kit-2.2.1 {a case header without a derate loads with the Liberty default, and says so} -setup lk_setup -cleanup lk_cleanup -body {
    xd::load_descriptor [lk_case_kit noderate]
    list [dict get $xd::state header slew_derate_from_library] [dict get $xd::state header defaults] [llength $::lk_read]
} -output "xd: xdcase lo 0.9 V 25 C from [file join $lk_cases noderate xdcase_lo.lib]\nxd: slew_derate_from_library is absent from the header and taken as the Liberty default 1\n" \
  -result {1 slew_derate_from_library 1}

test load_kit-2.3 {lowest_vdd picks ss_n40C_1v28 in sky130} -setup lk_setup -cleanup lk_cleanup -constraints kits -body {
    set corner [xd::load_kit sky130]
    set header [dict get $xd::state header]
    list $corner [dict get $xd::state kit] [file tail [dict get $xd::state liberty]] \
        [dict get $header operating_conditions] \
        [lmap key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                   slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                   slew_derate_from_library} {dict get $header $key}] \
        [lmap key {time_unit voltage_unit current_unit capacitive_load_unit} {dict get $header $key}] \
        [dict get $xd::state model_header] [llength $::lk_read]
} -match glob -output "xd: sky130 ss_n40C_1v28 1.28 V -40 C from */sky130_fd_sc_hd__ss_n40C_1v28.lib\n" \
  -result {ss_n40C_1v28 sky130 sky130_fd_sc_hd__ss_n40C_1v28.lib {name ss_n40C_1v28 voltage 1.28 temperature -40 process 1} {50 50 50 50 20 20 80 80 1} {1ns 1V 1mA {1 pf}} {.lib */sky130.lib.spice ss} 1}

test load_kit-2.4 {lowest_vdd picks slow_1p08V_125C in sg13g2} -setup lk_setup -cleanup lk_cleanup -constraints kits -body {
    set corner [xd::load_kit sg13g2 -corner lowest_vdd]
    set header [dict get $xd::state header]
    list $corner [dict get $header operating_conditions voltage] \
        [lmap key {input_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_derate_from_library} {dict get $header $key}] \
        [lmap key {time_unit voltage_unit current_unit leakage_power_unit capacitive_load_unit} {dict get $header $key}] \
        [dict get $xd::state model_header]
} -match glob -output "xd: sg13g2 slow_1p08V_125C 1.08 V 125 C from *\n" \
  -result {slow_1p08V_125C 1.08 {50 50 20 80 1} {1ns 1V 1uA 1pW {1 pf}} {.lib cornerMOSlv.lib mos_ss}}

test load_kit-2.5 {sky130 loads a named corner} -setup lk_setup -cleanup lk_cleanup -constraints kits -body {
    list [xd::load_kit sky130 -corner tt_025C_1v80] [dict get $xd::state header operating_conditions] \
        [lindex [dict get $xd::state model_header] end] [file tail [lindex $::lk_read 0]]
} -match glob -output "xd: sky130 tt_025C_1v80 1.8 V 25 C from *\n" \
  -result {tt_025C_1v80 {name tt_025C_1v80 voltage 1.8 temperature 25 process 1} tt sky130_fd_sc_hd__tt_025C_1v80.lib}

test load_kit-2.6 {the ccsnoise files are never taken} -constraints kits -body {
    catch {xd::load_kit sky130 -corner ss_n40C_1v60_ccsnoise} result
    set result
} -match glob -result {kit sky130 has no Liberty corner "ss_n40C_1v60_ccsnoise"*}

test load_kit-3.1 {inside sta the library is read without a warning or an error} -constraints {kits sta} -setup {
    set lk_script [makeFile [join [list \
        [list lappend auto_path [file join $::xd_repo tcl]] \
        {package require xd} \
        {set corner [xd::load_kit sg13g2]} \
        {puts "library [get_full_name [lindex [get_libs *] 0]]"} \
        {puts "cells [expr {[llength [get_lib_cells */*]] > 50}]"} \
        {puts "state [dict get $xd::state corner]"}] \n] load_kit_sta.tcl]
} -body {
    set output [exec sta -no_splash -exit $lk_script 2>@1]
    list [lrange [split $output \n] 1 end] [string match "xd: sg13g2 slow_1p08V_125C 1.08 V 125 C from *" [lindex [split $output \n] 0]] \
        [lk_complaints $output]
} -cleanup {
    removeFile load_kit_sta.tcl
} -result {{{library sg13g2_stdcell_slow_1p08V_125C} {cells 1} {state slow_1p08V_125C}} 1 {}}

# Restore xd::state
set xd::state $lk_saved_state
cleanupTests
