# Path correlation
namespace eval xd::path {
    # One path per kit
    # The launching flop u1 drives every combinational cell of the kit's
    # fixed set once, and the last one drives the capturing flop's D pin of
    # u9. Each side input is tied to the level of the state that the
    # characterisation swept for the arc (its slowest), taking the rising
    # output's state where the two edges differ. Each net is short
    # (short_um of the kit's routing layer), the client's ladder of xd::net
    # or a seeded shielded tree of xd::net whose last sink is the next pin.
    variable recipes {
        sky130 {
            flop sky130_fd_sc_hd__sdfxtp_1
            clock CLK data D output Q
            ties {SCD 0 SCE 0}
            stages {
                {u2 sky130_fd_sc_hd__a2111oi_1 D1 Y {A1 1 A2 0 B1 0 C1 0}}
                {u3 sky130_fd_sc_hd__mux2i_2 A0 Y {A1 1 S 0}}
                {u4 sky130_fd_sc_hd__fa_1 A COUT {B 0 CIN 1}}
                {u5 sky130_fd_sc_hd__buf_8 A X {}}
            }
            nets {n1 short n2 short n3 {ladder 4 2k 40f} n4 short n5 {tree 12 3}}
        }
        sg13g2 {
            flop sg13g2_dfrbp_1
            clock CLK data D output Q
            ties {RESET_B 1}
            stages {
                {u2 sg13g2_a221oi_1 A1 Y {A2 1 B1 1 B2 0 C1 0}}
                {u3 sg13g2_mux4_1 A0 X {A1 1 A2 0 A3 1 S0 0 S1 0}}
                {u4 sg13g2_nor3_2 A Y {B 0 C 0}}
                {u5 sg13g2_buf_8 A X {}}
            }
            nets {n1 short n2 short n3 {ladder 4 2k 40f} n4 short n5 {tree 12 3}}
        }
    }
    variable short_um 10.0
}

# Give a kit's path recipe
proc xd::path::recipe {kit} {
    variable recipes
    if {![dict exists $recipes $kit]} {
        error "no path is defined for kit \"$kit\"; paths exist for [join [dict keys $recipes] {, }]"
    }
    return [dict get $recipes $kit]
}

# Name a kit's path design
proc xd::path::design_name {kit} {
    return path_$kit
}

# List the path's instances in order
# Each is {instance cell input output ties}, u1 and u9 being the flops.
proc xd::path::instances {kit} {
    set recipe [recipe $kit]
    set flop [dict get $recipe flop]
    set clock [dict get $recipe clock]
    set data [dict get $recipe data]
    set output [dict get $recipe output]
    return [concat [list [list u1 $flop $clock $output [dict get $recipe ties]]] \
        [dict get $recipe stages] \
        [list [list u9 $flop $data "" [dict get $recipe ties]]]]
}

# Build one stage net
# A short net is one piece of the routing layer, a ladder or a tree is
# built as xd::net builds it, and a tree's sinks but the last are side
# loads drawn from the path cells' input pins.
proc xd::path::stage_net {kit name spec routing receivers} {
    variable short_um
    switch -- [lindex $spec 0] {
        short {
            set net [xd::spef::new_net short]
            xd::spef::add_node net n0 -1 0.0 0.0
            set inner 0
            set end [lindex [xd::spef::add_segment net 0 $short_um $routing "" inner] end]
            dict set net sinks [list $end]
            dict set net receivers [list {}]
            dict set net command "$short_um um of [dict get $routing layer]"
        }
        ladder {
            lassign $spec - sections resistance capacitance
            set net [xd::spef::ladder $sections [xd::spef::value $resistance -r] [xd::spef::value $capacitance -c]]
            dict set net command "xd::net ladder -sections $sections -r $resistance -c $capacitance"
        }
        tree {
            lassign $spec - seed sinks
            set net [xd::spef::tree $seed $sinks $routing $receivers]
            if {![dict get $net shielded]} {
                error "the tree of seed $seed with $sinks sinks for net $name of kit $kit is not shielded"
            }
            dict set net command "xd::net tree -seed $seed -sinks $sinks -kit $kit"
        }
        default {
            error "net $name of kit $kit has the unknown kind \"[lindex $spec 0]\""
        }
    }
    dict set net name $name
    return $net
}

# Build a kit's path design
# Return the Verilog and SPEF texts and the nets with their pins.
proc xd::path::build_design {kit} {
    set recipe [recipe $kit]
    set descriptor [xd::kit::descriptor $kit]
    set pins [xd::spef::kit_pins $descriptor]
    set routing [xd::spef::routing $descriptor [dict get $pins units]]
    set instances [instances $kit]
    set cells [lmap stage [dict get $recipe stages] {lindex $stage 1}]
    set receivers [lmap receiver [dict get $pins receivers] {
        if {[lindex $receiver 0] ni $cells} continue
        set receiver
    }]
    set names [dict keys [dict get $recipe nets]]
    if {[llength $names] != [llength $instances] - 1} {
        error "the path of kit $kit has [llength $names] nets for [llength $instances] instances"
    }

    # Wire each net from one instance's output to the next one's input
    set nets {}
    set loads {}
    set serial 0
    foreach name $names from [lrange $instances 0 end-1] to [lrange $instances 1 end] {
        set net [stage_net $kit $name [dict get $recipe nets $name] $routing $receivers]
        set node_pins [lrepeat [llength [dict get $net nodes]] ""]
        lset node_pins 0 [list [lindex $from 0] [lindex $from 3]]
        set sinks [dict get $net sinks]
        foreach sink [lrange $sinks 0 end-1] receiver [lrange [dict get $net receivers] 0 end-1] {
            set load l[incr serial]
            lassign $receiver cell pin
            lappend loads [list $load $cell $pin $name]
            lset node_pins $sink [list $load $pin]
        }
        lset node_pins [lindex $sinks end] [list [lindex $to 0] [lindex $to 2]]
        dict set net node_pins $node_pins
        lappend nets $net
    }
    set design [design_name $kit]
    return [dict create kit $kit design $design nets $nets loads $loads \
        verilog [verilog_text $kit $design $instances $names $loads] \
        spef [spef_text $design $nets $instances $loads]]
}

# List a cell's pins from the committed Liberty
proc xd::path::cell_pins {kit cell} {
    set descriptor [xd::kit::descriptor $kit]
    set file [file join $xd::home liberty xd_${kit}_[dict get $descriptor sink_corner].lib]
    set node [dict get [xd::lib::read_cells $file [list $cell]] $cell]
    set inputs {}
    set outputs {}
    foreach pin [xd::lib::children $node pin] {
        switch -- [xd::lib::attr $pin direction ""] {
            input {lappend inputs [dict get $pin name]}
            output {lappend outputs [dict get $pin name]}
        }
    }
    return [list $inputs $outputs]
}

# Write the path's Verilog
proc xd::path::verilog_text {kit design instances names loads} {
    set recipe [recipe $kit]
    set lines [list "// Path of kit $kit for xd::correlate" \
        "// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl" \
        "module $design (clk, din);" \
        "  input clk, din;" \
        "  wire [join $names {, }];"]

    # Connect the path instances
    set position 0
    foreach instance $instances {
        lassign $instance name cell input output ties
        set connections {}
        if {$name in {u1 u9}} {
            lappend connections ".[dict get $recipe clock](clk)"
            if {$name eq "u1"} {
                lappend connections ".[dict get $recipe data](din)" ".$output\([lindex $names 0])"
            } else {
                lappend connections ".[dict get $recipe data]\([lindex $names end])"
            }
        } else {
            lappend connections ".$input\([lindex $names $position-1])" ".$output\([lindex $names $position])"
        }
        foreach {pin value} $ties {
            lappend connections ".$pin\(1'b$value)"
        }
        lappend lines "  $cell $name ([join $connections {, }]);"
        incr position
    }

    # Tie every other input of a side load low
    foreach load $loads {
        lassign $load name cell pin net
        lassign [cell_pins $kit $cell] inputs
        set connections [list ".$pin\($net)"]
        foreach other $inputs {
            if {$other ne $pin} {
                lappend connections ".$other\(1'b0)"
            }
        }
        lappend lines "  $cell $name ([join $connections {, }]);"
    }
    lappend lines endmodule ""
    return [join $lines \n]
}

# Name a SPEF node of a stage net
proc xd::path::spef_node {net index} {
    set pin [lindex [dict get $net node_pins] $index]
    if {$pin ne ""} {
        return [join $pin :]
    }
    return [dict get $net name]:$index
}

# Write the path's SPEF
# Pin capacitances come from the Liberty that times the path, so only the
# wire's own capacitance is written.
proc xd::path::spef_text {design nets instances loads} {
    set cells [dict create]
    foreach instance $instances {
        dict set cells [lindex $instance 0] [lindex $instance 1]
    }
    foreach load $loads {
        dict set cells [lindex $load 0] [lindex $load 1]
    }
    set lines [list "// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl"]
    foreach net $nets {
        lappend lines "// [dict get $net name]: [dict get $net command]"
    }
    lappend lines {*}[xd::spef::header_lines $design xd::correlate]
    foreach net $nets {
        set count [llength [dict get $net nodes]]
        set total 0.0
        foreach value [dict get $net capacitance] {
            set total [expr {$total + $value}]
        }
        lappend lines "*D_NET [dict get $net name] [xd::spef::number [expr {$total / $xd::spef::spef_capacitance}]]" *CONN
        foreach pin [dict get $net node_pins] {
            if {$pin ne ""} {
                set direction [expr {$pin eq [lindex [dict get $net node_pins] 0] ? "O" : "I"}]
                lappend lines "*I [join $pin :] $direction *D [dict get $cells [lindex $pin 0]]"
            }
        }
        set names {}
        for {set index 0} {$index < $count} {incr index} {
            lappend names [spef_node $net $index]
        }
        lappend lines {*}[xd::spef::parasitic_lines $net [dict get $net capacitance] $names]
        lappend lines *END ""
    }
    return [join $lines \n]
}

# Correlation settings
namespace eval xd::path {
    # The clock's transition at u1/CLK and its period, in the Liberty's
    # time unit; the period lies far past every path
    variable clock_transition 0.1
    variable clock_period 100.0

    # The path gate's bound on the arrival at the end pin
    variable bound 0.10

    # The deck's largest step follows the fastest edge on the path, taken
    # as this share of the smallest rail-to-rail ramp, as in the driven
    # wire runs
    variable edge_share 0.25

    # The path settles within this many times its expected arrival plus
    # transition at its end
    variable settle_share 1.5
    variable start_delay 1e-10

    # The step is divided by this for a second simulation of a path
    variable step_divisor 1

    # Folder of the built Liberty, for a corner outside the sign-off
    variable build_liberty ""
    variable digits 9
}

# Name a run folder of this process
proc xd::path::folder {kit corner} {
    return [file join $xd::home build paths ${kit}_$corner-[pid]]
}

# Choose the Liberty that times a path
# The project's Liberty of a signed-off corner is the committed one; a
# corner left out of the sign-off is timed with the built one, labelled
# as such. The shipped one is the kit's file of the corner.
proc xd::path::liberty_choice {kit corner which shipped} {
    variable build_liberty
    switch -- $which {
        shipped {
            return [dict create file $shipped label "shipped" signed_off ""]
        }
        project {}
        default {error "-liberty must be project or shipped, not \"$which\""}
    }
    set left_out [xd::pending::left_out_corner [file join $xd::home signoff pending] $kit $corner]
    set committed [file join $xd::home liberty xd_${kit}_$corner.lib]
    if {$left_out eq "" && [file readable $committed]} {
        return [dict create file $committed label "project, signed off" signed_off 1]
    }
    set folder $build_liberty
    if {$folder eq ""} {
        set folder [file join $xd::home build liberty]
    }
    set built [file join $folder xd_${kit}_$corner.lib]
    if {![file readable $built]} {
        error "the project's Liberty of $kit $corner is not built; run make first ($built)"
    }
    set label "project, built, not signed off"
    if {$left_out eq ""} {
        set label "project, built, not committed"
    }
    return [dict create file $built label $label signed_off 0]
}

# Write the run-time copy of the path's cells
# OpenSTA 3.1.0's write_path_spice takes the last word of every X line in
# the subcircuit file as a subcircuit to copy, so the kits' device lines
# and a wrapper's last X line before .ends both end in error 1605. Each
# cell is therefore a wrapper around CELL_core with the kit's text, every
# core placed before the wrappers, and a comment line naming the core
# between the wrapper's X line and .ends. The kit files are never changed.
proc xd::path::runtime_copy {netlist cells} {
    set cores {}
    set wrappers {}
    foreach cell [lsort -unique $cells] {
        set subcircuit [xd::char::subcircuit $netlist $cell]
        set text [dict get $subcircuit text]
        set ports [dict get $subcircuit ports]
        set newline [string first \n $text]
        set first [string range $text 0 $newline-1]
        if {![regsub -nocase "^(\\.subckt\\s+)[string map {. \\.} $cell](\\s)" $first "\\1${cell}_core\\2" renamed]} {
            error "cannot rename subcircuit $cell of $netlist"
        }
        lappend cores "$renamed[string range $text $newline end]"
        lappend wrappers [join [list ".subckt $cell [join $ports]" \
            "x1 [join $ports] ${cell}_core" "* ${cell}_core" ".ends" ""] \n]
    }
    return [join [list "* Run-time copy of the kit cells for write_path_spice, written by xd::correlate" \
        "* Each cell wraps its kit subcircuit, renamed CELL_core" "" \
        {*}$cores {*}$wrappers] \n]
}

# Write the child sta script of a path
# The child reads exactly one Liberty, so every figure comes from it.
proc xd::path::sta_script {setup path_args spice} {
    variable digits
    set lines [list \
        "read_liberty [list [dict get $setup liberty]]" \
        "read_verilog [list [dict get $setup verilog]]" \
        "link_design [dict get $setup design]"]
    if {[dict exists $setup sdf]} {
        lappend lines "read_sdf [list [dict get $setup sdf]]"
    } else {
        lappend lines "read_spef [list [dict get $setup spef]]"
    }
    if {[dict get $setup calculator] ne ""} {
        lappend lines "set_delay_calculator [dict get $setup calculator]"
    }
    lappend lines \
        "create_clock -name clk -period [dict get $setup period] \[get_ports clk\]" \
        "set_clock_transition [dict get $setup transition] \[get_clocks clk\]" \
        "puts {XD units}" \
        "report_units" \
        "foreach library \[get_libs *\] {puts \"XD library \[get_name \$library\]\"}" \
        "puts {XD path}" \
        "report_checks $path_args -format full -fields {slew cap input_pins} -digits $digits -no_line_splits" \
        "puts {XD path end}"
    if {[dict exists $setup sdf]} {
        lappend lines "puts {XD annotated}" "report_annotated_delay" "puts {XD done}" ""
        return [join $lines \n]
    }
    lappend lines \
        "# Report each cell arc of the path" \
        "set path_end \[lindex \[find_timing_paths $path_args\] 0\]" \
        "if {\$path_end eq {}} {puts {XD no path}} else {" \
        "    set pins \[lreverse \[lmap pin \[\[\$path_end path\] pins\] {get_full_name \$pin}\]\]" \
        "    foreach from \[lrange \$pins 0 end-1\] to \[lrange \$pins 1 end\] {" \
        "        if {\[string first / \$from\] > 0 && \[lindex \[split \$from /\] 0\] eq \[lindex \[split \$to /\] 0\]} {" \
        "            puts \"XD dcalc \$from \$to\"" \
        "            report_dcalc -from \$from -to \$to -digits $digits" \
        "        }" \
        "    }" \
        "}" \
        "puts {XD dcalc end}"
    if {$spice ne ""} {
        lappend lines \
            "write_path_spice -path_args [list $path_args] -spice_file [list [dict get $spice file]] -lib_subckt_file [list [dict get $spice subckts]] -model_file models.sp -power [dict get $spice power] -ground [dict get $spice ground] -simulator ngspice" \
            "write_sdf -digits $digits -no_timestamp -no_version [list [dict get $spice sdf]]"
    }
    lappend lines "puts {XD done}" ""
    return [join $lines \n]
}

# Read what the child sta printed
# Every line must belong to a known section and shape; a warning, an error
# or any other line is a problem, and so is a stopped sta. Times and
# capacitances are returned in the Liberty's units.
proc xd::path::sta_figures {output stopped} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set problems {}
    set section ""
    set libraries {}
    set pins {}
    set arrival ""
    set dcalc [dict create]
    set arc ""
    set edges ""
    set unit ""
    set annotation [dict create]
    set done 0
    foreach line [split [string trimright $output \n] \n] {
        set line [string trimright $line \r]

        # Follow the sections
        switch -regexp -matchvar match -- $line {
            {^XD units$} {set section units; continue}
            {^XD library (\S+)$} {lappend libraries [lindex $match 1]; continue}
            {^XD path$} {set section path; continue}
            {^XD path end$} {set section ""; continue}
            {^XD no path$} {lappend problems "sta found no path"; continue}
            {^XD dcalc (\S+) (\S+)$} {
                set section dcalc
                set arc [lrange $match 1 2]
                set edges ""
                continue
            }
            {^XD dcalc end$} {set section ""; continue}
            {^XD annotated$} {set section annotated; continue}
            {^XD done$} {set section ""; set done 1; continue}
        }
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $section {
            units {
                if {[regexp {^ (time|capacitance|resistance|voltage|current|power|distance) (\S+)$} $line -> kind value]} {
                    if {$kind eq "time"} {
                        set unit $value
                    }
                    continue
                }
            }
            path {
                # Take the pins up to the data arrival, then accept the rest
                if {$arrival eq "" && [regexp "^\\s*(?:($number)\\s+)?($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" $line -> cap slew delay time edge pin cell]} {
                    lappend pins [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                        arrival $time slew $slew cap $cap]
                    continue
                }
                if {$arrival eq "" && [regexp "^\\s*($number)\\s+data arrival time\$" $line -> time]} {
                    set arrival $time
                    continue
                }
                if {[regexp {^(Startpoint|Endpoint|Path Group|Path Type): } $line]
                        || [regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]
                        || [regexp {^-+$} $line]
                        || [regexp {^\(Path is unconstrained\)$} $line]
                        || [regexp "^\\s*(?:$number\\s+)*(?:-?$number\\s+)?(clock |data (arrival|required) time|library (setup|hold) time|slack \\()" [string trim $line]]
                        || ($arrival ne "" && [regexp "^\\s*(?:$number\\s+)+(\\^|v)\\s+\\S+\\s+\\(\\S+\\)\$" $line])} {
                    continue
                }
            }
            dcalc {
                if {[regexp {^(\S+) (\^|v) -> (\S+) (\^|v)$} $line -> from from_edge to to_edge]} {
                    set edges [list [expr {$from_edge eq "^" ? "rise" : "fall"}] [expr {$to_edge eq "^" ? "rise" : "fall"}]]
                    continue
                }
                if {$edges ne "" && [regexp "^(Delay|Slew|Driver waveform slew) = ($number)\$" $line -> name value]} {
                    set key [dict get {Delay delay Slew slew {Driver waveform slew} driver_slew} $name]
                    dict set dcalc [join $arc " "] [join $edges -] $key $value
                    continue
                }
                if {[regexp {^(Library|Cell|Arc sense|Arc type): } $line]
                        || [regexp {^(Pi model|P = |PVT scale factor = |Table value = |Ceff|Rpi|C2|Elmore)} $line]
                        || [regexp "^------- \\S+ = $number\$" $line]
                        || [regexp "^\\|\\s+\\S+ = $number\$" $line]
                        || [regexp "^\\|(\\s+$number)+\$" $line]
                        || [regexp {^v\s+-+$} $line]
                        || [regexp "^$number \\|(\\s+$number)+\$" $line]
                        || [regexp {^\.+$} $line]} {
                    continue
                }
            }
            annotated {
                if {[regexp {^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)$} $line -> kind total annotated missing]} {
                    dict set annotation $kind [dict create total $total annotated $annotated missing $missing]
                    continue
                }
                if {[regexp {^\s+Not\s*$} $line] || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated$} $line]
                        || [regexp {^-+$} $line] || [regexp {^\s+[0-9]+\s+[0-9]+\s+[0-9]+$} $line]} {
                    continue
                }
            }
        }
        lappend problems "unclassified line from sta: \"$line\""
    }
    lappend problems {*}[xd::sta_end_problems $stopped $done]
    if {$unit eq ""} {
        lappend problems "sta reported no time unit"
    }
    if {[llength $libraries] != 1} {
        lappend problems "sta holds [llength $libraries] libraries ([join $libraries {, }]) where exactly one was read"
    }
    if {[llength $pins] < 2 || $arrival eq ""} {
        lappend problems "sta reported no whole path"
    }
    if {[llength $problems]} {
        error "child sta: [join $problems {; }]"
    }
    return [dict create unit $unit library [lindex $libraries 0] pins $pins arrival $arrival dcalc $dcalc \
        annotation $annotation]
}

# Give each path pin its kind
# The path runs from the clock pin through an output and an input pin per
# stage to the data pin, so pins alternate between input and output, and
# an input and the output after it belong to one instance.
proc xd::path::pin_kinds {pins} {
    if {[llength $pins] % 2 == 0 || [llength $pins] < 3} {
        error "the path has [llength $pins] pins; a path from a clock pin to a data pin has an odd count of at least 3"
    }
    set kinds {}
    set index 0
    foreach pin $pins {
        lappend kinds [expr {$index % 2 ? "output" : "input"}]
        incr index
    }
    foreach {input output} [lrange $pins 0 end-1] {
        set from [dict get $input pin]
        set to [dict get $output pin]
        if {[lindex [split $from /] 0] ne [lindex [split $to /] 0]} {
            error "path pins $from and $to should be the input and output of one cell"
        }
    }
    return $kinds
}

# Give a threshold level in volts
proc xd::path::level {facts kind edge} {
    set header [dict get $facts header]
    set name [expr {$kind eq "input" ? "input_threshold_pct_$edge" : "output_threshold_pct_$edge"}]
    return [expr {[dict get $facts vdd] * [dict get $header $name] / 100.0}]
}

# Write the measures of every path pin
# Each pin's threshold crossing and slew are measured on the path's own
# edge after the measured clock edge starts.
proc xd::path::measure_lines {facts pins start} {
    set header [dict get $facts header]
    set vdd [dict get $facts vdd]
    set lines {}
    set index 0
    foreach pin $pins kind [pin_kinds $pins] {
        set node [dict get $pin pin]
        set edge [dict get $pin edge]
        set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] first second
        set td [format %.6e $start]
        lappend lines \
            "let cross_$index = -1e99" \
            [format "meas tran cross_%d when v(%s)=%.6g %s=1 td=%s" $index $node [level $facts $kind $edge] $edge $td] \
            "let slew_$index = -1e99" \
            [format "meas tran slew_%d trig v(%s) val=%.6g %s=1 td=%s targ v(%s) val=%.6g %s=1 td=%s" \
                $index $node $first $edge $td $node $second $edge $td] \
            "echo \"XD p$index slew \$&slew_$index\""

        # Print later crossings in ps after the first, since echo keeps six digits
        if {$index == 0} {
            lappend lines "echo \"XD p0 cross \$&cross_0\""
        } else {
            lappend lines "let after_$index = (cross_$index - cross_0) * 1e12" \
                "echo \"XD p$index after_ps \$&after_$index\""
        }
        incr index
    }
    return $lines
}

# Plan the deck's stimulus
# A first clock edge loads the opposite state into u1 and the path settles
# to it. The data pin switches once u1's output has settled, while the
# clock is still high, and the measured edge follows the falling one, one
# settling time after the first edge. Times are in seconds.
proc xd::path::stimulus {facts pins} {
    variable settle_share
    variable start_delay
    variable edge_share
    set scale [dict get $facts time_scale]
    set clock [lindex $pins 0]
    if {[dict get $clock edge] ne "rise"} {
        error "the path starts at a falling clock edge at [dict get $clock pin]; the kits' flops launch on the rising edge"
    }
    set ramp [xd::char::ramp $facts [dict get $clock slew] rise]
    set launch [lindex $pins 1]
    set last [lindex $pins end]
    set flop [expr {([dict get $launch arrival] + [dict get $launch slew]) * $scale}]
    set settle [expr {$settle_share * ([dict get $last arrival] + [dict get $last slew]) * $scale}]
    set preload $start_delay
    set switch [expr {$preload + $ramp + $flop}]
    set fall [expr {max($switch + $ramp, $preload + $ramp + $settle / 2)}]
    set measured [expr {max($fall + $ramp + $flop, $preload + $ramp + $settle)}]
    set stop [expr {$measured + $ramp + $settle}]

    # Step by the fastest edge on the path
    set fastest $ramp
    foreach pin $pins {
        set edge_ramp [xd::char::ramp $facts [dict get $pin slew] [dict get $pin edge]]
        if {$edge_ramp > 0} {
            set fastest [expr {min($fastest, $edge_ramp)}]
        }
    }
    set step [expr {[xd::wire::run_step $stop [expr {$edge_share * $fastest}]] / $xd::path::step_divisor}]
    return [dict create ramp $ramp preload $preload switch $switch fall $fall measured $measured \
        stop $stop step $step]
}

# Turn the written path deck into the project's run-time copy
# Every change is named in the deck's comments.
proc xd::path::deck_text {written facts pins flop} {
    set vdd [dict get $facts vdd]
    set plan [stimulus $facts $pins]
    set ramp [dict get $plan ramp]
    set launch [lindex $pins 1]
    set new [expr {[dict get $launch edge] eq "rise" ? $vdd : 0.0}]
    set old [expr {$vdd - $new}]
    set data_pin u1/[dict get $flop data]

    # Write the clock and data sources
    set times {}
    foreach {time level} [list 0 0 [dict get $plan preload] 0 \
            [expr {[dict get $plan preload] + $ramp}] $vdd [dict get $plan fall] $vdd \
            [expr {[dict get $plan fall] + $ramp}] 0 [dict get $plan measured] 0 \
            [expr {[dict get $plan measured] + $ramp}] $vdd] {
        lappend times [format "%.6e %.6g" $time $level]
    }
    set clock_source "vclock clk 0 pwl([join $times { }])"
    set switch [dict get $plan switch]
    set data_source [format "vdata %s 0 pwl(0 %.6g %.6e %.6g %.6e %.6g)" $data_pin $old $switch $old \
        [expr {$switch + $ramp}] $new]

    # Replace the written lines
    set lines [split [string trimright $written \n] \n]
    if {![string match "\\* Path from *" [lindex $lines 0]]} {
        error "the written deck does not start with write_path_spice's title line"
    }
    set found [dict create models 0 subckts 0 tran 0 print 0 clock 0 data 0 end 0]
    set result [list "* excess-delay path deck: [string range [lindex $lines 0] 2 end] at [dict get $facts kit] [dict get $facts corner]" \
        "* Written by OpenSTA's write_path_spice and changed by xd::correlate:" \
        "* the device models and .temp of the corner replace the model file," \
        "* the clock source takes the clock transition that OpenSTA used at u1/CLK" \
        "* (write_path_spice takes the Liberty's smallest slew index) and first loads" \
        "* the opposite state into u1, whose data source then switches while the" \
        "* clock is high (the written deck sets no initial state), the capturing flop u9 loads" \
        "* the last net with its pin (the written deck leaves it out), and the" \
        "* transient takes a largest step from the fastest edge on the path, since" \
        "* the written one has none that ngspice can run over the whole window."]
    set skipping 0
    foreach line [lrange $lines 1 end] {
        if {$skipping} {
            if {[string trim $line] eq "+)"} {
                set skipping 0
            }
            continue
        }
        switch -regexp -- $line {
            {^\.include "models\.sp"$} {
                dict incr found models
                lappend result [dict get $facts model_header] ".temp [dict get $facts temperature]" \
                    "* flop latch nodes switch much faster than a loaded output" ".option noinit trtol=1"
            }
            {^\.include "[^"]+\.subckt"$} {
                dict incr found subckts
                lappend result ".include cell.sp"
            }
            {^\.tran } {dict incr found tran}
            {^\.print tran} {dict incr found print}
            {^v1 clk 0 pwl\($} {
                dict incr found clock
                set skipping 1
                lappend result $clock_source
            }
            {^\.end$} {
                dict incr found end
                lappend result {*}[capture_lines $facts $flop] "" {*}[control_lines $facts $pins $plan] .end
            }
            default {
                if {[regexp "^v\[0-9\]+ [string map {/ \\/} $data_pin] 0 \\S+\$" $line]} {
                    dict incr found data
                    lappend result $data_source
                } else {
                    lappend result $line
                }
            }
        }
    }
    set names [dict create models "model include" subckts "subcircuit include" tran ".tran line" \
        print ".print line" clock "clock source of clk" data "source of $data_pin" end ".end line"]
    dict for {name count} $found {
        if {$count != 1} {
            error "the written deck holds [expr {$count ? $count : "no"}] [dict get $names $name]; exactly one was expected"
        }
    }
    return [dict create text "[join $result \n]\n" plan $plan]
}

# Write the capturing flop
# u9 takes the clock, the last net, its tie levels and its supplies.
proc xd::path::capture_lines {facts flop} {
    set vdd [dict get $facts vdd]
    set kit [dict get $facts descriptor]
    set subcircuit [xd::char::subcircuit [dict get $kit netlist] [dict get $flop cell]]
    set nodes {}
    set sources {}
    foreach port [dict get $subcircuit ports] {
        if {$port eq [dict get $flop clock]} {
            lappend nodes clk
        } elseif {$port eq [dict get $flop data]} {
            lappend nodes u9/$port
        } elseif {$port in [dict get $kit power_pins]} {
            lappend nodes u9/$port
            lappend sources "vu9_$port u9/$port 0 [format %.6g $vdd]"
        } elseif {$port in [dict get $kit ground_pins]} {
            lappend nodes u9/$port
            lappend sources "vu9_$port u9/$port 0 0"
        } elseif {[dict exists $flop ties $port]} {
            lappend nodes u9/$port
            lappend sources "vu9_$port u9/$port 0 [format %.6g [expr {[dict get $flop ties $port] ? $vdd : 0.0}]]"
        } else {
            lappend nodes u9/$port
        }
    }
    return [list "* capturing flop" "xu9 [join $nodes] [dict get $flop cell]" {*}$sources]
}

# Write the control block
proc xd::path::control_lines {facts pins plan} {
    set probes [concat v(clk) [lmap pin $pins {string cat v( [dict get $pin pin] )}]]
    return [list .control "set num_threads=1" "set rndseed=1" "save [join [lsort -unique $probes]]" \
        [format "tran %.4e %.6e 0 %.4e" [dict get $plan step] [dict get $plan stop] [dict get $plan step]] \
        {*}[measure_lines $facts $pins [dict get $plan measured]] .endc]
}

# Collect the facts of a corner of the loaded kit
# The loaded corner's facts are the loaded state's; another corner's are
# read from its shipped Liberty without loading it.
proc xd::path::corner_facts {corner} {
    set facts [xd::char::corner_facts]
    if {$corner eq "" || $corner eq [dict get $facts corner]} {
        return $facts
    }
    set descriptor [dict get $facts descriptor]
    lassign [xd::corner_file $descriptor $corner] file corner header
    set header [xd::lib::header_facts $header $file]
    set conditions [dict get $header operating_conditions]
    return [dict merge $facts [dict create corner $corner liberty $file header $header \
        model_header [xd::kit::model_header $descriptor $corner] \
        vdd [dict get $conditions voltage] temperature [dict get $conditions temperature] \
        time_scale [xd::char::unit_scale [dict get $header time_unit]] \
        capacitance_scale [xd::char::unit_scale [join [dict get $header capacitive_load_unit] ""]]]]
}

# Read the options of xd::correlate
proc xd::path::options {arguments} {
    set usage "xd::correlate -from PIN -to|-rise_to|-fall_to PIN ?-corner CORNER? ?-liberty project|shipped? ?-calculator NAME?"
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value: should be \"$usage\""
    }
    set options [dict create -corner "" -liberty project -calculator ""]
    set ends {}
    foreach {option value} $arguments {
        switch -- $option {
            -from - -corner - -liberty - -calculator {dict set options $option $value}
            -to - -rise_to - -fall_to {
                lappend ends $option
                dict set options to [list $option $value]
            }
            default {error "unknown option $option: should be \"$usage\""}
        }
    }
    if {![dict exists $options -from] || [llength $ends] != 1} {
        error "xd::correlate needs -from and exactly one of -to, -rise_to and -fall_to: should be \"$usage\""
    }
    if {[dict get $options -liberty] ni {project shipped}} {
        error "-liberty must be project or shipped, not \"[dict get $options -liberty]\""
    }
    return $options
}

# Time a path in a child sta and write its deck
proc xd::path::time_path {facts options folder} {
    variable clock_transition
    variable clock_period
    set kit [dict get $facts kit]
    set corner [dict get $facts corner]
    set descriptor [dict get $facts descriptor]
    set design [design_name $kit]
    set verilog [file join $xd::home designs $design.v]
    set spef [file join $xd::home designs $design.spef]
    foreach file [list $verilog $spef] {
        if {![file readable $file]} {
            error "the path design file $file is missing; run tclsh scripts/write_paths.tcl"
        }
    }
    set choice [liberty_choice $kit $corner [dict get $options -liberty] [dict get $facts liberty]]

    # Write the run-time copy of the cells
    file mkdir $folder
    set matches [regexp -all -inline -line {^\s*(\S+)\s+[ul][0-9]+\s*\(} [xd::read_text $verilog "path design"]]
    set cells [lmap {- cell} $matches {set cell}]
    set subckts [file join $folder cells.sp]
    xd::deck::write_file [file join $folder models.sp] "[dict get $facts model_header]\n"
    xd::deck::write_file $subckts [runtime_copy [dict get $descriptor netlist] [lsort -unique $cells]]

    # Run the child
    set path_args [list -from [dict get $options -from] {*}[dict get $options to] -unconstrained]
    set setup [dict create liberty [dict get $choice file] verilog $verilog spef $spef design $design \
        calculator [dict get $options -calculator] period $clock_period transition $clock_transition]
    set spice [dict create file [file join $folder path] subckts $subckts \
        power [lindex [dict get $descriptor power_pins] 0] ground [lindex [dict get $descriptor ground_pins] 0] \
        sdf [file join $folder path.sdf]]
    foreach file [glob -nocomplain -directory $folder path_*.sp path_*.subckt path.sdf] {
        file delete $file
    }
    set script [file join $folder time.tcl]
    xd::deck::write_file $script [sta_script $setup $path_args $spice]
    set here [pwd]
    cd $folder
    try {
        lassign [xd::run_sta $script] output stopped
    } finally {
        cd $here
    }
    set timing [sta_figures $output $stopped]
    if {abs([xd::char::unit_scale [dict get $timing unit]] / [dict get $facts time_scale] - 1) > 1e-6} {
        error "child sta's time unit [dict get $timing unit] differs from the Liberty header's"
    }

    # Find the written files
    set written [glob -nocomplain -directory $folder path_*.sp]
    if {[llength $written] != 1 || ![file readable [dict get $spice sdf]]} {
        error "write_path_spice or write_sdf left [llength $written] decks and [expr {[file readable [dict get $spice sdf]] ? "an" : "no"}] SDF file in $folder"
    }
    return [dict merge $timing [dict create choice $choice deck [lindex $written 0] path_args $path_args \
        sdf [dict get $spice sdf] subckts $subckts script $script]]
}

# Read the crossings and slews of a path run
# Each crossing is returned in s after the first pin's. A failed run, a
# pin without both figures or a garbled figure is an error, because a path
# without every pin has no whole figure.
proc xd::path::spice_figures {run pins derate} {
    if {[dict get $run status] ne "ok"} {
        error "ngspice run of the path failed: [dict get $run error]"
    }
    set figures {}
    set problems {}
    set index 0
    foreach pin $pins {
        set point p$index
        set name [dict get $pin pin]
        set key [expr {$index ? "after_ps" : "cross"}]
        if {[dict exists $run failed $point]} {
            lappend problems "$name ([dict get $run failed $point])"
        } elseif {![dict exists $run points $point $key] || ![dict exists $run points $point slew]} {
            lappend problems "$name (no crossing and slew printed)"
        } else {
            set cross [dict get $run points $point $key]
            set slew [dict get $run points $point slew]
            if {![string is double -strict $cross] || ![string is double -strict $slew] || !($slew > 0)} {
                lappend problems "$name (crossing \"$cross\", slew \"$slew\")"
            } else {
                set after [expr {$index ? $cross * 1e-12 : 0.0}]
                lappend figures [dict create cross $after slew [expr {$slew / $derate}]]
            }
        }
        incr index
    }
    if {[llength $problems]} {
        error "ngspice measures of the path failed at [join $problems {, }]"
    }
    return $figures
}

# Pair each stage of OpenSTA with ngspice
# A stage runs from one path pin to the next, a cell from its input to
# its output and a wire from a driver to the next input. Times are in
# seconds and errors relative to ngspice.
proc xd::path::pair {pins figures time_scale dcalc} {
    if {[llength $pins] != [llength $figures]} {
        error "[llength $pins] path pins but [llength $figures] ngspice figures"
    }
    set kinds [pin_kinds $pins]
    set stages {}
    for {set index 1} {$index < [llength $pins]} {incr index} {
        set from [lindex $pins $index-1]
        set to [lindex $pins $index]
        set sta_delay [expr {([dict get $to arrival] - [dict get $from arrival]) * $time_scale}]
        set spice_delay [expr {[dict get [lindex $figures $index] cross] - [dict get [lindex $figures $index-1] cross]}]
        set sta_slew [expr {[dict get $to slew] * $time_scale}]
        set spice_slew [dict get [lindex $figures $index] slew]
        set stage [dict create kind [expr {[lindex $kinds $index] eq "output" ? "cell" : "wire"}] \
            from [dict get $from pin] to [dict get $to pin] \
            edges [list [dict get $from edge] [dict get $to edge]] cell [dict get $to cell] \
            sta_delay $sta_delay spice_delay $spice_delay delay_error [expr {$sta_delay - $spice_delay}] \
            sta_slew $sta_slew spice_slew $spice_slew slew_error [expr {($sta_slew - $spice_slew) / $spice_slew}]]
        set key "[dict get $from pin] [dict get $to pin]"
        set edge_key [join [dict get $stage edges] -]
        if {[dict get $stage kind] eq "cell" && [dict exists $dcalc $key $edge_key]} {
            foreach name {delay slew} {
                if {[dict exists $dcalc $key $edge_key $name]} {
                    dict set stage dcalc_$name [expr {[dict get $dcalc $key $edge_key $name] * $time_scale}]
                }
            }
        }
        lappend stages $stage
    }
    set first [lindex $figures 0]
    set last [lindex $figures end]
    set sta_arrival [expr {([dict get [lindex $pins end] arrival] - [dict get [lindex $pins 0] arrival]) * $time_scale}]
    set spice_arrival [expr {[dict get $last cross] - [dict get $first cross]}]
    if {!($spice_arrival > 0)} {
        error "ngspice gives the path end [dict get [lindex $pins end] pin] no positive arrival ($spice_arrival s)"
    }
    return [dict create stages $stages sta_arrival $sta_arrival spice_arrival $spice_arrival \
        error [expr {($sta_arrival - $spice_arrival) / $spice_arrival}]]
}

# Pick the stage whose delay misses ngspice by the most time
proc xd::path::worst_stage {stages} {
    if {![llength $stages]} {
        error "no stage to pick the worst from"
    }
    set worst [lindex $stages 0]
    foreach stage [lrange $stages 1 end] {
        if {abs([dict get $stage delay_error]) > abs([dict get $worst delay_error])} {
            set worst $stage
        }
    }
    return $worst
}

# Judge a path against the bound
proc xd::path::passes {error {bound ""}} {
    if {$bound eq ""} {
        set bound $xd::path::bound
    }
    if {![string is double -strict $error]} {
        error "path error \"$error\" is not a number"
    }
    return [expr {abs($error) <= $bound}]
}

# Print a path's stage table
proc xd::path::print {result} {
    puts [format "xd: path %s at %s %s, Liberty %s (%s), calculator %s" \
        [dict get $result path] [dict get $result kit] [dict get $result corner] \
        [dict get $result library] [dict get $result label] [dict get $result calculator]]
    set format "%-5s %-10s %-10s %-9s %10s %10s %8s %10s %10s %8s %10s %10s"
    puts [format $format stage from to edges "sta ps" "spice ps" "error ps" "sta slew" "spice slew" "slew %" "dcalc ps" "dcalc slew"]
    foreach stage [dict get $result stages] {
        set dcalc [lmap name {dcalc_delay dcalc_slew} {
            if {[dict exists $stage $name]} {
                format %.2f [expr {[dict get $stage $name] * 1e12}]
            } else {
                string cat -
            }
        }]
        puts [format $format [dict get $stage kind] [dict get $stage from] [dict get $stage to] \
            [join [lmap edge [dict get $stage edges] {string index $edge 0}] /] \
            [format %.2f [expr {[dict get $stage sta_delay] * 1e12}]] \
            [format %.2f [expr {[dict get $stage spice_delay] * 1e12}]] \
            [format %+.2f [expr {[dict get $stage delay_error] * 1e12}]] \
            [format %.2f [expr {[dict get $stage sta_slew] * 1e12}]] \
            [format %.2f [expr {[dict get $stage spice_slew] * 1e12}]] \
            [format %+.1f [expr {[dict get $stage slew_error] * 100}]] {*}$dcalc]
    }
    puts [format "xd: arrival at %s: OpenSTA %.2f ps, ngspice %.2f ps, error %+.2f %% (bound %.0f %%)" \
        [dict get $result end] [expr {[dict get $result sta_arrival] * 1e12}] \
        [expr {[dict get $result spice_arrival] * 1e12}] [expr {[dict get $result error] * 100}] \
        [expr {$xd::path::bound * 100}]]
}

# Time a path and build its ngspice run
proc xd::path::prepare {arguments} {
    set options [options $arguments]
    set facts [corner_facts [dict get $options -corner]]
    set kit [dict get $facts kit]
    set corner [dict get $facts corner]
    set recipe [recipe $kit]
    set flop [dict create cell [dict get $recipe flop] clock [dict get $recipe clock] \
        data [dict get $recipe data] ties [dict get $recipe ties]]
    set calculator [dict get $options -calculator]
    if {$calculator eq ""} {
        set calculator default
    }
    lassign [dict get $options to] to_option to

    # Time the path and write its deck
    set name [join [list [dict get $options -liberty] $calculator [string trimleft $to_option -]] _]
    set folder [file join [folder $kit $corner] $name]
    set timing [time_path $facts $options $folder]
    set pins [dict get $timing pins]
    set built [deck_text [xd::read_text [dict get $timing deck] "written path deck"] $facts $pins $flop]
    set id path_${kit}_${corner}_[string map {rise r fall f} "[dict get [lindex $pins 1] edge]_[dict get [lindex $pins end] edge]"]
    if {$xd::path::step_divisor != 1} {
        append id _step$xd::path::step_divisor
    }
    set job [xd::char::job $facts [dict create subcircuit [xd::read_text [dict get $timing subckts] "cell copy"]] \
        $id [dict get $built text] "path [dict get $options -from] to $to"]
    return [dict create facts $facts options $options timing $timing built $built job $job \
        calculator $calculator folder $folder to $to]
}

# Run the decks of prepared paths through the runner and its cache
# Paths with the same deck run once.
proc xd::path::run_prepared {prepared} {
    set jobs [dict create]
    foreach path $prepared {
        set job [dict get $path job]
        set id [dict get $job id]
        if {[dict exists $jobs $id] && [dict get $jobs $id text] ne [dict get $job text]} {
            error "two path decks share the id $id but differ"
        }
        dict set jobs $id $job
    }
    set options [list -folder [file join $xd::home build paths runs-[pid]]]
    if {[info exists ::env(XD_CACHE)] && $::env(XD_CACHE) ne ""} {
        lappend options -cache $::env(XD_CACHE)
    }
    return [xd::deck::run [dict values $jobs] {*}$options]
}

# Pair a prepared path with its run and print it
proc xd::path::finish {prepared run} {
    set facts [dict get $prepared facts]
    set timing [dict get $prepared timing]
    set built [dict get $prepared built]
    set pins [dict get $timing pins]
    set figures [spice_figures $run $pins [dict get $facts header slew_derate_from_library]]
    set paired [pair $pins $figures [dict get $facts time_scale] [dict get $timing dcalc]]
    set choice [dict get $timing choice]
    set result [dict merge $paired [dict create kit [dict get $facts kit] corner [dict get $facts corner] \
        path "[dict get $prepared options -from] to [dict get $prepared to]" end [dict get [lindex $pins end] pin] \
        liberty [dict get $choice file] library [dict get $timing library] label [dict get $choice label] \
        signed_off [dict get $choice signed_off] calculator [dict get $prepared calculator] \
        deck [dict get $timing deck] sdf [dict get $timing sdf] folder [dict get $prepared folder] \
        pins $pins figures $figures path_args [dict get $timing path_args] \
        cpu [dict get $run cpu] cached [dict get $run cached] \
        step [dict get $built plan step] stop [dict get $built plan stop]]]
    print $result
    return $result
}

# Correlate a whole path with ngspice
proc xd::correlate {args} {
    set prepared [xd::path::prepare $args]
    set runs [xd::path::run_prepared [list $prepared]]
    return [xd::path::finish $prepared [dict get $runs [dict get $prepared job id]]]
}

# Read a path's SDF back in a fresh sta
# The fresh sta reads the same Liberty and Verilog, no SPEF, and the SDF
# that the child wrote. Every cell and net arc must be annotated and every
# pin's arrival must equal the child's to the written digits.
proc xd::path::sdf_check {result} {
    variable digits
    set kit [dict get $result kit]
    set design [design_name $kit]
    set folder [dict get $result folder]
    set setup [dict create liberty [dict get $result liberty] \
        verilog [file join $xd::home designs $design.v] design $design sdf [dict get $result sdf] \
        calculator "" period $xd::path::clock_period transition $xd::path::clock_transition]
    if {![file readable [dict get $result sdf]]} {
        error "the path's SDF [dict get $result sdf] is missing"
    }
    set script [file join $folder sdf.tcl]
    xd::deck::write_file $script [sta_script $setup [dict get $result path_args] ""]
    lassign [xd::run_sta $script] output stopped
    if {[catch {sta_figures $output $stopped} read]} {
        error "SDF [dict get $result sdf]: $read"
    }

    if {[catch {sdf_compare $read [dict get $result pins]} compared]} {
        error "SDF [dict get $result sdf]: $compared"
    }
    return $compared
}

# Compare a path read back from SDF with the timed one
# Every cell and internal net arc must be annotated, and every pin must be
# passed on the same edge with an arrival within twice the last written
# digit. The largest difference is returned.
proc xd::path::sdf_compare {read timed} {
    variable digits
    set problems {}
    foreach kind {{cell arcs} {internal net arcs}} {
        if {![dict exists $read annotation $kind]} {
            lappend problems "sta reported no count of $kind"
        } elseif {[dict get $read annotation $kind missing] != 0} {
            lappend problems "[dict get $read annotation $kind missing] $kind are not annotated"
        }
    }
    set pins [dict get $read pins]
    set worst 0.0
    if {[llength $pins] != [llength $timed]} {
        lappend problems "the SDF path has [llength $pins] pins where the timed one has [llength $timed]"
    } else {
        foreach pin $pins other $timed {
            if {[dict get $pin pin] ne [dict get $other pin] || [dict get $pin edge] ne [dict get $other edge]} {
                lappend problems "the SDF path passes [dict get $pin pin] [dict get $pin edge] where the timed one passes [dict get $other pin] [dict get $other edge]"
                continue
            }
            set worst [expr {max($worst, abs([dict get $pin arrival] - [dict get $other arrival]))}]
        }
    }
    set limit [expr {2 * 10.0 ** -$digits}]
    if {$worst > $limit} {
        lappend problems "an arrival read back from the SDF differs by [format %.3g $worst] from the timed one, more than $limit"
    }
    if {[llength $problems]} {
        error [join $problems {; }]
    }
    return [dict create pins [llength $pins] worst $worst \
        annotated [dict get $read annotation {cell arcs} annotated]]
}

# Check that a path to an end pin timed the worse of its two edges
# arrivals holds the rising and falling arrivals of the gated edges.
proc xd::path::worse_edge {arrival arrivals} {
    if {[llength $arrivals] != 2} {
        error "[llength $arrivals] edge arrivals where a rise and a fall were expected"
    }
    set worse [tcl::mathfunc::max {*}$arrivals]
    if {abs($arrival - $worse) > 1e-15} {
        error "-to timed $arrival s, not the worse edge's $worse s"
    }
    return $worse
}

# Pair another timing of a path with a reference run's ngspice figures
# The pins and edges must be the reference's, so that the same circuit
# is compared.
proc xd::path::compare {reference timing time_scale} {
    set pins [dict get $timing pins]
    set expected [dict get $reference pins]
    if {[llength $pins] != [llength $expected]} {
        error "the path has [llength $pins] pins where the reference has [llength $expected]"
    }
    foreach pin $pins other $expected {
        if {[dict get $pin pin] ne [dict get $other pin] || [dict get $pin edge] ne [dict get $other edge]} {
            error "the path passes [dict get $pin pin] [dict get $pin edge] where the reference passes [dict get $other pin] [dict get $other edge]"
        }
    }
    return [pair $pins [dict get $reference figures] $time_scale [dict get $timing dcalc]]
}

# Format a time in ps
proc xd::path::ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

# Write the stage table of a path as Markdown
proc xd::path::stage_rows {result} {
    set lines [list "| stage | from | to | edges | OpenSTA delay, ps | ngspice delay, ps | error, ps | OpenSTA slew, ps | ngspice slew, ps | slew error | report_dcalc delay, ps | report_dcalc slew, ps |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach stage [dict get $result stages] {
        set dcalc [lmap name {dcalc_delay dcalc_slew} {
            if {[dict exists $stage $name]} {
                ps [dict get $stage $name]
            } else {
                string cat -
            }
        }]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %+.2f | %s | %s | %+.1f %% | %s | %s |" \
            [dict get $stage kind] [dict get $stage from] [dict get $stage to] [join [dict get $stage edges] /] \
            [ps [dict get $stage sta_delay]] [ps [dict get $stage spice_delay]] \
            [expr {[dict get $stage delay_error] * 1e12}] [ps [dict get $stage sta_slew]] \
            [ps [dict get $stage spice_slew]] [expr {[dict get $stage slew_error] * 100}] {*}$dcalc]
    }
    return $lines
}

# Compare a path run with a second one at a finer step
# Return the arrival's change and the largest change of a stage delay.
proc xd::path::step_proof {reference finer} {
    set stages [dict get $reference stages]
    set others [dict get $finer stages]
    if {[llength $stages] != [llength $others]} {
        error "the finer run has [llength $others] stages where the reference has [llength $stages]"
    }
    set largest 0.0
    foreach stage $stages other $others {
        set largest [expr {max($largest, abs([dict get $stage spice_delay] - [dict get $other spice_delay]))}]
    }
    return [dict create arrival [expr {abs([dict get $reference spice_arrival] - [dict get $finer spice_arrival])}] \
        stage $largest]
}

# Write the path report
# Each result is a gated run of xd::correlate with its SDF check and the
# reported variants compared with its ngspice run.
proc xd::path::write_report {file results run proof} {
    if {![llength $results]} {
        error "no path result to report"
    }
    set lines [list "<!-- Generated by scripts/gate_paths.tcl from $run. -->" \
        "# Path correlation" "" \
        "These figures come from $run. Each kit's path in `designs/` runs from the launching flop u1 through every combinational cell of the kit's fixed set to the D pin of the capturing flop u9. OpenSTA 3.1.0 times it in a child `sta` that reads exactly one Liberty, and `write_path_spice` writes the path, which `xd::correlate` runs in ngspice after the changes that its deck's comments name. The arrival at u9/D is taken from the 50 % crossing of the measured clock edge at u1/CLK, and a path with the project's Liberty and OpenSTA's default calculator passes when it is within [expr {round($xd::path::bound * 100)}] % of ngspice. The other calculators and the kit's shipped Liberty are timed on the same paths and compared with the same ngspice runs. They are reported and not gated." "" \
        "## Whole paths" "" \
        "| kit | corner | edge at u9/D | Liberty | calculator | OpenSTA, ps | ngspice, ps | error | verdict |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        set edge [dict get [lindex [dict get $result pins] end] edge]
        lappend lines [format "| %s | %s | %s | %s (%s) | %s | %s | %s | %+.2f %% | %s |" \
            [dict get $result kit] [dict get $result corner] $edge [dict get $result library] \
            [dict get $result label] [dict get $result calculator] [ps [dict get $result sta_arrival]] \
            [ps [dict get $result spice_arrival]] [expr {[dict get $result error] * 100}] [dict get $result verdict]]
        foreach row [dict get $result variants] {
            lappend lines [format "| %s | %s | %s | %s (%s) | %s | %s | %s | %+.2f %% | reported |" \
                [dict get $result kit] [dict get $result corner] $edge [dict get $row library] \
                [dict get $row label] [dict get $row calculator] [ps [dict get $row sta_arrival]] \
                [ps [dict get $row spice_arrival]] [expr {[dict get $row error] * 100}]]
        }
    }

    # Give the second simulation
    lappend lines "" "## Step" "" \
        [format "Each path deck takes its largest step from the fastest edge on the path by the wire runs' step rule. The %s %s path with %s at u9/D was simulated again at a quarter of its step (%.3g ps instead of %.3g ps): its arrival at u9/D moved by %.3f ps and no stage delay by more than %.3f ps." \
            [dict get $proof kit] [dict get $proof corner] [expr {[dict get $proof edge] eq "rise_to" ? "a rise" : "a fall"}] \
            [expr {[dict get $proof finer] * 1e12}] [expr {[dict get $proof step] * 1e12}] \
            [expr {[dict get $proof arrival] * 1e12}] [expr {[dict get $proof stage] * 1e12}]]

    # Give each gated path's stages
    lappend lines "" "## Stages" "" \
        "A cell stage runs from a cell's input pin to its output pin and a wire stage from a driver pin to the next input. OpenSTA's figures come from the path's pin arrivals and slews, and `report_dcalc` of each cell arc stands beside them. An error is OpenSTA's figure minus ngspice's."
    foreach result $results {
        set edge [dict get [lindex [dict get $result pins] end] edge]
        lappend lines "" "### [dict get $result kit] [dict get $result corner], $edge at u9/D" "" \
            [format "Liberty %s (%s), calculator %s, ngspice step %.3g ps over %.3g ns, %s." [dict get $result library] \
                [dict get $result label] [dict get $result calculator] [expr {[dict get $result step] * 1e12}] \
                [expr {[dict get $result stop] * 1e9}] \
                [expr {[dict get $result cached] ? "read from the result cache" : [format "%.1f s of ngspice CPU" [dict get $result cpu]]}]]
        if {[dict exists $result sdf_check]} {
            set sdf [dict get $result sdf_check]
            lappend lines "The SDF that the child wrote was read back by a fresh `sta` with no error or warning and [dict get $sdf annotated] cell arcs annotated, and no arrival differed from the timed one by more than [format %.3g [dict get $sdf worst]] ns."
        }
        lappend lines "" {*}[stage_rows $result]
    }
    xd::deck::write_file $file "[join $lines \n]\n"
}
