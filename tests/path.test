# Path correlation tests
source [file join [file dirname [info script]] common.tcl]

testConstraint sta [llength [auto_execok sta]]
testConstraint ngspice [llength [auto_execok ngspice]]
set path_work [exec mktemp -d -t xd_path.XXXXXX]
set path_saved_state $xd::state
set path_saved_cache [expr {[info exists ::env(XD_CACHE)] ? $::env(XD_CACHE) : ""}]
set ::env(XD_CACHE) [file join $path_work cache]
set path_cases [file join $::xd_repo tests cases path]

# Make a path pin
proc path_pin {pin edge arrival slew} {
    return [dict create pin $pin cell cell edge $edge arrival $arrival slew $slew cap ""]
}

# Make a three-stage path: a flop, a wire and the end pin
# Arrivals and slews are in ns, crossings and slews in s.
proc path_pins {} {
    return [list [path_pin u1/CLK rise 0.0 0.1] [path_pin u1/Q fall 0.3 0.05] [path_pin u2/A fall 0.32 0.06]]
}
proc path_figures {} {
    return [list [dict create cross 1.0e-9 slew 0.1e-9] [dict create cross 1.25e-9 slew 0.04e-9] \
        [dict create cross 1.3e-9 slew 0.05e-9]]
}

# Make a finished ngspice run of the three-stage path
# The first pin's crossing is in s and the others' in ps after it.
proc path_run {} {
    return [dict create status ok error "" failed {} points [dict create \
        p0 [dict create cross 1.0e-9 slew 0.1e-9] p1 [dict create after_ps 250.0 slew 0.04e-9] \
        p2 [dict create after_ps 300.0 slew 0.05e-9]]]
}

# Time a kit's path in a child sta without ngspice
proc path_timing {kit corner liberty {calculator ""}} {
    xd::load_kit $kit -corner $corner
    set facts [xd::char::corner_facts]
    set options [dict create -from u1/CLK to {-fall_to u9/D} -liberty $liberty -calculator $calculator]
    return [list $facts [xd::path::time_path $facts $options [file join $::path_work $kit-$corner-$liberty]]]
}

test path-1.1 {the committed path designs are the generator's output} -body {
    set folder [file join $path_work designs]
    exec [info nameofexecutable] [file join $::xd_repo scripts write_paths.tcl] -dir $folder
    set same {}
    foreach name {path_sky130.v path_sky130.spef path_sg13g2.v path_sg13g2.spef} {
        lappend same [expr {[xd::read_text [file join $folder $name] new] eq [xd::read_text [file join $::xd_repo designs $name] committed]}]
    }
    set same
} -result {1 1 1 1}

test path-1.2 {an unknown kit has no path} -body {
    xd::path::recipe nokit
} -returnCodes error -result {no path is defined for kit "nokit"; paths exist for sky130, sg13g2}

test path-1.3 {each path net is short, a ladder or a shielded tree} -body {
    set design [xd::path::build_design sg13g2]
    lmap net [dict get $design nets] {dict get $net class}
} -result {short short ladder short tree}

test path-2.1 {pins alternate between inputs and outputs} -body {
    xd::path::pin_kinds [path_pins]
} -result {input output input}

test path-2.2 {an even pin count is refused} -body {
    xd::path::pin_kinds [lrange [path_pins] 0 1]
} -returnCodes error -result {the path has 2 pins; a path from a clock pin to a data pin has an odd count of at least 3}

test path-2.3 {an input and output of two cells are refused} -body {
    xd::path::pin_kinds [list [path_pin u1/CLK rise 0 0.1] [path_pin u2/Q fall 0.3 0.05] [path_pin u3/A fall 0.3 0.05]]
} -returnCodes error -result {path pins u1/CLK and u2/Q should be the input and output of one cell}

test path-3.1 {stages pair by hand count} -body {
    set paired [xd::path::pair [path_pins] [path_figures] 1e-9 {}]
    set cell [lindex [dict get $paired stages] 0]
    set wire [lindex [dict get $paired stages] 1]
    # The flop stage: 0.3 ns against 0.25 ns, slew 0.05 ns against 0.04 ns;
    # the wire: 0.02 ns against 0.05 ns; the path: 0.32 ns against 0.3 ns.
    list [dict get $cell kind] [format %.4f [expr {[dict get $cell delay_error] * 1e12}]] \
        [format %.4f [dict get $cell slew_error]] [dict get $wire kind] \
        [format %.4f [expr {[dict get $wire delay_error] * 1e12}]] [format %.6f [dict get $paired error]]
} -result {cell 50.0000 0.2500 wire -30.0000 0.066667}

test path-3.2 {a pin count unlike the figures' fails} -body {
    xd::path::pair [path_pins] [lrange [path_figures] 0 1] 1e-9 {}
} -returnCodes error -result {3 path pins but 2 ngspice figures}

test path-3.3 {an end that does not arrive after the clock fails} -body {
    set figures [path_figures]
    lset figures 2 [dict create cross 0.9e-9 slew 0.05e-9]
    xd::path::pair [path_pins] $figures 1e-9 {}
} -returnCodes error -match glob -result {ngspice gives the path end u2/A no positive arrival*}

test path-4.1 {ngspice figures are read per pin after the first and the slew derated} -body {
    set figures [xd::path::spice_figures [path_run] [path_pins] 0.5]
    list [dict get [lindex $figures 0] cross] [format %.4g [dict get [lindex $figures 2] cross]] \
        [dict get [lindex $figures 1] slew]
} -result {0.0 3e-10 8e-11}

test path-4.2 {a missing measurement fails} -body {
    set run [path_run]
    dict unset run points p2
    xd::path::spice_figures $run [path_pins] 1.0
} -returnCodes error -result {ngspice measures of the path failed at u2/A (no crossing and slew printed)}

test path-4.3 {a failed measurement fails} -body {
    set run [path_run]
    dict unset run points p1
    dict set run failed p1 "cross: at or below the fail value"
    xd::path::spice_figures $run [path_pins] 1.0
} -returnCodes error -result {ngspice measures of the path failed at u1/Q (cross: at or below the fail value)}

test path-4.4 {a garbled or zero slew fails} -body {
    set run [path_run]
    dict set run points p0 slew 0.0
    dict set run points p1 after_ps 25x
    xd::path::spice_figures $run [path_pins] 1.0
} -returnCodes error -result {ngspice measures of the path failed at u1/CLK (crossing "1.0e-9", slew "0.0"), u1/Q (crossing "25x", slew "0.04e-9")}

test path-4.5 {a failed run fails} -body {
    xd::path::spice_figures [dict create status failed error "ngspice stopped" points {} failed {}] [path_pins] 1.0
} -returnCodes error -result {ngspice run of the path failed: ngspice stopped}

test path-5.1 {the worst stage is found first or last} -body {
    set small [dict create from a to b delay_error 1e-12]
    set large [dict create from c to d delay_error -3e-12]
    list [dict get [xd::path::worst_stage [list $small $large]] from] \
        [dict get [xd::path::worst_stage [list $large $small]] from]
} -result {c c}

test path-5.2 {no stage has no worst} -body {
    xd::path::worst_stage {}
} -returnCodes error -result {no stage to pick the worst from}

test path-5.3 {the gate passes just inside 10 % and fails just past it, either way} -body {
    lmap error {0.0999999 0.1000001 -0.0999999 -0.1000001} {xd::path::passes $error}
} -result {1 0 1 0}

test path-5.4 {a garbled error fails the gate} -body {
    xd::path::passes 0.05x
} -returnCodes error -result {path error "0.05x" is not a number}

test path-5.5 {the step proof takes the largest stage change, first or last} -body {
    set stage [dict create spice_delay 100e-12]
    set moved [dict create spice_delay 101e-12]
    set far [dict create spice_delay 103e-12]
    set reference [dict create spice_arrival 1e-9 stages [list $stage $stage]]
    lmap others [list [list $moved $far] [list $far $moved]] {
        set proof [xd::path::step_proof $reference [dict create spice_arrival 1.002e-9 stages $others]]
        format "%.3f %.3f" [expr {[dict get $proof stage] * 1e12}] [expr {[dict get $proof arrival] * 1e12}]
    }
} -result {{3.000 2.000} {3.000 2.000}}

test path-5.6 {a finer run with other stages fails the step proof} -body {
    xd::path::step_proof [dict create stages {a b}] [dict create stages {a}]
} -returnCodes error -result {the finer run has 1 stages where the reference has 2}

test path-6.1 {options need -from and one end} -body {
    list [catch {xd::path::options {-to u9/D}} first] [catch {xd::path::options {-from u1/CLK -to u9/D -fall_to u9/D}} second] \
        [catch {xd::path::options {-from u1/CLK -to u9/D -liberty kit}} third] $third
} -result {1 1 1 {-liberty must be project or shipped, not "kit"}}

test path-6.2 {options keep the end's edge} -body {
    dict get [xd::path::options {-from u1/CLK -rise_to u9/D}] to
} -result {-rise_to u9/D}

test path-7.1 {the child's output is read by section} -body {
    set output [join {
        {XD units} { time 1ns} { capacitance 1pF} {XD library lib_a} {XD path}
        {Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)}
        {           Cap           Slew          Delay           Time   Description}
        {                  0.100000000    0.000000000    0.000000000 ^ u1/CLK (flop)}
        {   0.005000000    0.047000000    0.339000000    0.339000000 v u1/Q (flop)}
        {                  0.048000000    0.001000000    0.340000000 v u2/A (inv)}
        {                                                0.340000000   data arrival time}
        {(Path is unconstrained)} {XD path end} {XD dcalc u1/CLK u1/Q} {CLK ^ -> Q v}
        {Delay = 0.339000} {Slew = 0.047000} {XD dcalc end} {XD done}
    } \n]
    set figures [xd::path::sta_figures $output ""]
    list [dict get $figures library] [lmap pin [dict get $figures pins] {dict get $pin edge}] \
        [dict get $figures arrival] [dict get $figures dcalc {u1/CLK u1/Q} rise-fall delay]
} -result {lib_a {rise fall fall} 0.340000000 0.339000}

test path-7.2 {an unclassified line, a second library or a stopped sta fails} -body {
    set output [join {{XD units} { time 1ns} {XD library lib_a} {XD library lib_b} {Warning: something} {XD done}} \n]
    xd::path::sta_figures $output "sta stopped with status 1"
} -returnCodes error -result {child sta: unclassified line from sta: "Warning: something"; sta stopped with status 1; sta holds 2 libraries (lib_a, lib_b) where exactly one was read; sta reported no whole path}

test path-7.3 {an output without units or an end fails} -body {
    xd::path::sta_figures "XD library lib_a" ""
} -returnCodes error -result {child sta: sta did not reach the end of its script; sta reported no time unit; sta reported no whole path}

test path-8.1 {write_path_spice fails on the kit netlist and passes on the run-time copy} -constraints sta -body {
    xd::load_kit sg13g2
    set descriptor [xd::kit::descriptor sg13g2]
    set folder [file join $path_work copy]
    file mkdir $folder
    set netlist [dict get $descriptor netlist]
    set cells {sg13g2_dfrbp_1 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_nor3_2 sg13g2_buf_8}
    xd::deck::write_file [file join $folder cells.sp] [xd::path::runtime_copy $netlist $cells]
    xd::deck::write_file [file join $folder models.sp] "* models\n"
    set outputs {}
    foreach subckts [list $netlist [file join $folder cells.sp]] name {kit copy} {
        set script [join [list \
            "read_liberty [file join $::xd_repo liberty xd_sg13g2_slow_1p08V_125C.lib]" \
            "read_verilog [file join $::xd_repo designs path_sg13g2.v]" "link_design path_sg13g2" \
            "create_clock -name clk -period 100 \[get_ports clk\]" \
            "write_path_spice -path_args {-from u1/CLK -to u9/D -unconstrained} -spice_file $folder/$name -lib_subckt_file $subckts -model_file $folder/models.sp -power VDD -ground VSS -simulator ngspice"] \n]
        catch {exec sta -no_splash -exit << $script 2>@1} output
        lappend outputs [expr {[string match "*Error: 1605*" $output] ? "1605" : "no error"}]
    }
    lappend outputs [file exists $folder/copy_1.sp]
} -result {1605 {no error} 1}

test path-8.2 {the run-time copy simulates a cell as the kit subcircuit does} -constraints ngspice -body {
    xd::load_kit sg13g2
    set facts [xd::char::corner_facts]
    set netlist [dict get $facts descriptor netlist]
    set jobs {}
    foreach name {kit copy} text [list [dict get [xd::char::subcircuit $netlist sg13g2_nor3_2] text] \
            [xd::path::runtime_copy $netlist sg13g2_nor3_2]] {
        set deck [join [list "* nor3_2 from the $name text" [dict get $facts model_header] \
            ".include cell.sp" ".temp [dict get $facts temperature]" "vdd vdd 0 [dict get $facts vdd]" \
            "vin a 0 pwl(0 [dict get $facts vdd] 100p [dict get $facts vdd] 200p 0)" \
            "x1 y a 0 0 vdd 0 sg13g2_nor3_2" "cload y 0 10f" \
            .control "set num_threads=1" "set rndseed=1" "tran 1p 2n" \
            "let delay = -1e99" "meas tran delay trig v(a) val=0.54 fall=1 targ v(y) val=0.54 rise=1" \
            "echo \"XD cell delay \$&delay\"" .endc .end] \n]
        lappend jobs [xd::char::job $facts [dict create subcircuit $text] nor3_$name $deck "nor3_2 $name"]
    }
    set runs [xd::deck::run $jobs -workers 2 -folder [file join $path_work runs] -cache $::env(XD_CACHE)]
    set kit [dict get $runs nor3_kit points cell delay]
    set copy [dict get $runs nor3_copy points cell delay]
    list [expr {$kit > 1e-11}] [expr {abs($copy - $kit) <= 1e-6 * $kit}]
} -result {1 1}

test path-9.1 {after load_kit sky130 the child times with the project's built Liberty} -constraints sta -body {
    # The built Liberty is a committed sample of the lowest corner's CI build
    set xd::path::build_liberty $path_cases
    lassign [path_timing sky130 lowest_vdd project] facts timing
    set stage [lindex [dict get $timing pins] 3]
    set input [lindex [dict get $timing pins] 2]

    # Look the u2 delay up in that Liberty at the stage's slew and load
    set file [file join $path_cases xd_sky130_ss_n40C_1v28.lib]
    set templates [xd::lib::templates [xd::lib::read_header $file]]
    set node [dict get [xd::lib::read_cells $file sky130_fd_sc_hd__a2111oi_1] sky130_fd_sc_hd__a2111oi_1]
    set output [lindex [xd::lib::children $node pin Y] 0]
    set arc [lindex [lmap group [xd::lib::children $output timing] {
        if {[string trim [xd::lib::attr $group related_pin ""] "\" "] ne "D1"} continue
        set group
    }] 0]
    set edge [dict get $stage edge]
    set delay_table [xd::lib::table [lindex [xd::lib::children $arc cell_$edge] 0] $templates]
    set slew_table [xd::lib::table [lindex [xd::lib::children $arc ${edge}_transition] 0] $templates]
    set pin_cap [xd::lib::attr [lindex [xd::lib::children [dict get [xd::lib::read_cells $file sky130_fd_sc_hd__mux2i_2] sky130_fd_sc_hd__mux2i_2] pin A0] 0] capacitance]
    set wire 0.00172375
    set load [expr {$wire + $pin_cap}]
    set expected_delay [xd::table::lookup $delay_table [dict get $input slew] $load]
    set expected_slew [xd::table::lookup $slew_table [dict get $input slew] $load]
    set delay [expr {[dict get $stage arrival] - [dict get $input arrival]}]

    # Compare report_dcalc of the arc too, at its own input edge
    set dcalc [dict get $timing dcalc {u2/D1 u2/Y} "[dict get $input edge]-$edge"]
    list [dict get $timing library] [dict get $timing choice label] \
        [expr {abs($delay - $expected_delay) <= 0.002 * $expected_delay}] \
        [expr {abs([dict get $dcalc delay] - $expected_delay) <= 0.002 * $expected_delay}] \
        [expr {abs([dict get $dcalc slew] - $expected_slew) <= 0.005 * $expected_slew}]
} -cleanup {
    set xd::path::build_liberty ""
} -result {xd_sky130_ss_n40C_1v28 {project, built, not signed off} 1 1 1}

test path-9.2 {the shipped Liberty is timed on request} -constraints sta -body {
    lassign [path_timing sky130 lowest_vdd shipped] facts timing
    list [dict get $timing library] [dict get $timing choice label]
} -result {sky130_fd_sc_hd__ss_n40C_1v28 shipped}

test path-9.4 {another corner of the loaded kit takes its own header and Liberty} -body {
    xd::load_kit sky130 -corner lowest_vdd
    set facts [xd::path::corner_facts tt_025C_1v80]
    list [dict get $facts corner] [dict get $facts vdd] [file tail [dict get $facts liberty]] \
        [dict get [xd::char::corner_facts] corner]
} -result {tt_025C_1v80 1.8 sky130_fd_sc_hd__tt_025C_1v80.lib ss_n40C_1v28}

test path-9.5 {an unknown corner of the loaded kit fails} -body {
    xd::load_kit sky130 -corner lowest_vdd
    xd::path::corner_facts ff_nokit
} -returnCodes error -match glob -result {kit sky130 has no Liberty corner "ff_nokit"*}

test path-9.3 {a corner outside the sign-off needs its built Liberty} -body {
    set xd::path::build_liberty [file join $path_work none]
    xd::path::liberty_choice sky130 ss_n40C_1v28 project shipped.lib
} -cleanup {
    set xd::path::build_liberty ""
} -returnCodes error -match glob -result {the project's Liberty of sky130 ss_n40C_1v28 is not built; run make first*}

test path-10.1 {the SDF reads back with every arc annotated and equal arrivals} -constraints sta -body {
    lassign [path_timing sg13g2 lowest_vdd project] facts timing
    set result [dict merge $timing [dict create kit sg13g2 liberty [dict get $timing choice file] \
        folder [file join $path_work sg13g2-lowest_vdd-project]]]
    set check [xd::path::sdf_check $result]
    list [dict get $check pins] [expr {[dict get $check worst] <= 2e-9}] [expr {[dict get $check annotated] > 0}]
} -result {11 1 1}

test path-10.2 {a garbled SDF fails} -constraints sta -body {
    lassign [path_timing sg13g2 lowest_vdd project] facts timing
    set result [dict merge $timing [dict create kit sg13g2 liberty [dict get $timing choice file] \
        folder [file join $path_work sg13g2-lowest_vdd-project]]]
    set text [xd::read_text [dict get $timing sdf] sdf]
    xd::deck::write_file [dict get $timing sdf] [string map {(INSTANCE u2) (INSTANCE u2} $text]
    xd::path::sdf_check $result
} -returnCodes error -match glob -result {SDF *}

test path-10.3 {a missing SDF fails} -body {
    xd::path::sdf_check [dict create kit sg13g2 folder $path_work liberty x.lib sdf [file join $path_work none.sdf]]
} -returnCodes error -match glob -result {the path's SDF * is missing}

# Make a path read back from SDF
proc path_read {shift {missing 0}} {
    set pins [path_pins]
    lset pins 2 [path_pin u2/A fall [expr {0.32 + $shift}] 0.06]
    return [dict create pins $pins annotation [dict create \
        {cell arcs} [dict create total 3 annotated [expr {3 - $missing}] missing $missing] \
        {internal net arcs} [dict create total 1 annotated 1 missing 0]]]
}

test path-10.4 {an arrival just inside the written digits passes and one just past fails} -body {
    list [dict get [xd::path::sdf_compare [path_read 1.9e-9] [path_pins]] annotated] \
        [catch {xd::path::sdf_compare [path_read 2.1e-9] [path_pins]} message] $message
} -match glob -result {3 1 {an arrival read back from the SDF differs by 2.1e-09 from the timed one, more than 2*}}

test path-10.5 {an arc left unannotated fails} -body {
    xd::path::sdf_compare [path_read 0 1] [path_pins]
} -returnCodes error -result {1 cell arcs are not annotated}

test path-10.6 {a missing count, another edge or another pin count fails} -body {
    set read [path_read 0]
    dict unset read annotation {internal net arcs}
    set edges [path_pins]
    lset edges 1 [path_pin u1/Q rise 0.3 0.05]
    list [catch {xd::path::sdf_compare $read [path_pins]} first] $first \
        [catch {xd::path::sdf_compare [path_read 0] $edges} second] $second \
        [catch {xd::path::sdf_compare [path_read 0] [lrange [path_pins] 0 1]} third] $third
} -result {1 {sta reported no count of internal net arcs} 1 {the SDF path passes u1/Q fall where the timed one passes u1/Q rise} 1 {the SDF path has 3 pins where the timed one has 2}}

test path-10.7 {-to must time the worse edge, whichever edge it is} -body {
    list [xd::path::worse_edge 2e-9 {1e-9 2e-9}] [xd::path::worse_edge 2e-9 {2e-9 1e-9}] \
        [catch {xd::path::worse_edge 1e-9 {2e-9 1e-9}} message] $message
} -result {2e-9 2e-9 1 {-to timed 1e-9 s, not the worse edge's 2e-9 s}}

test path-10.8 {-to without both edges fails} -body {
    xd::path::worse_edge 1e-9 {1e-9}
} -returnCodes error -result {1 edge arrivals where a rise and a fall were expected}

test path-11.1 {another timing must pass the reference's pins and edges} -body {
    set reference [dict create pins [path_pins] figures [path_figures]]
    set pins [path_pins]
    lset pins 1 [path_pin u1/Q rise 0.3 0.05]
    xd::path::compare $reference [dict create pins $pins dcalc {}] 1e-9
} -returnCodes error -result {the path passes u1/Q rise where the reference passes u1/Q fall}

test path-12.1 {the written deck gains the clock, data, capture flop and control} -constraints sta -body {
    lassign [path_timing sg13g2 lowest_vdd project] facts timing
    set recipe [xd::path::recipe sg13g2]
    set flop [dict create cell sg13g2_dfrbp_1 clock CLK data D ties {RESET_B 1}]
    set built [xd::path::deck_text [xd::read_text [dict get $timing deck] deck] $facts [dict get $timing pins] $flop]
    set text [dict get $built text]
    list [regexp -line {^vclock clk 0 pwl\(} $text] [regexp -line {^vdata u1/D 0 pwl\(0 1.08 } $text] \
        [regexp -line {^xu9 u9/Q u9/Q_N clk u9/D u9/RESET_B u9/VDD u9/VSS sg13g2_dfrbp_1$} $text] \
        [regexp -line {^\.temp 125$} $text] [regexp -line {^\.tran } $text] [regexp -line {^\.print } $text] \
        [regexp -all -line {^meas tran cross_} $text]
} -result {1 1 1 1 0 0 11}

test path-12.2 {a written deck without its clock source is refused} -constraints sta -body {
    lassign [path_timing sg13g2 lowest_vdd project] facts timing
    set flop [dict create cell sg13g2_dfrbp_1 clock CLK data D ties {RESET_B 1}]
    set written [string map {"v1 clk 0 pwl(" "v1 clock 0 pwl("} [xd::read_text [dict get $timing deck] deck]]
    xd::path::deck_text $written $facts [dict get $timing pins] $flop
} -returnCodes error -result {the written deck holds no clock source of clk; exactly one was expected}

test path-12.4 {a written deck without the launching flop's data source is refused} -constraints sta -body {
    lassign [path_timing sg13g2 lowest_vdd project] facts timing
    set flop [dict create cell sg13g2_dfrbp_1 clock CLK data D ties {RESET_B 1}]
    set written [regsub -line {^v[0-9]+ u1/D 0 \S+$} [xd::read_text [dict get $timing deck] deck] "* no data source"]
    xd::path::deck_text $written $facts [dict get $timing pins] $flop
} -returnCodes error -result {the written deck holds no source of u1/D; exactly one was expected}

test path-12.3 {a path launched by a falling clock is refused} -body {
    set pins [path_pins]
    lset pins 0 [path_pin u1/CLK fall 0 0.1]
    xd::path::stimulus [dict create time_scale 1e-9 header [dict create slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0]] $pins
} -returnCodes error -result {the path starts at a falling clock edge at u1/CLK; the kits' flops launch on the rising edge}

# Restore the state
set xd::state $path_saved_state
if {$path_saved_cache eq ""} {
    unset -nocomplain ::env(XD_CACHE)
} else {
    set ::env(XD_CACHE) $path_saved_cache
}
file delete -force $path_work
cleanupTests
