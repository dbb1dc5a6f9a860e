# Driven wire class
namespace eval xd::driven {
    # The driver's part of the window is this many times its Liberty delay
    # plus transition at the net's total capacitance, since the kit tables
    # may be faster or slower than ngspice at a corner.
    variable driver_margin 2.0

    # The driver pin's waveform bends faster than its transition suggests,
    # so its edge counts as this share of that transition in the step rule
    variable driver_edge_share 0.25

    # The window runs this many largest first moments past the driver
    variable moment_span 10.0
    variable start_delay 1e-11
    variable digits 9
}

# Name the run folder of this process
proc xd::driven::folder {} {
    return [file join $xd::home build wire driven-[pid]]
}

# Read the driver cell from the loaded Liberty
# A driver is a cell of one input and one output pin whose arc from the
# input carries a timing_sense.
proc xd::driven::driver_cell {liberty cell} {
    if {[catch {xd::lib::read_cells $liberty [list $cell]} cells options]} {
        if {[string match "cell * not found in *" $cells]} {
            error "driver $cell is not a cell of $liberty"
        }
        return -options $options $cells
    }
    set node [dict get $cells $cell]
    if {[llength [xd::lib::children $node ff]] || [llength [xd::lib::children $node latch]]} {
        error "driver $cell of $liberty is sequential; a driver has one input and one output"
    }
    set inputs {}
    set outputs {}
    foreach pin [xd::lib::children $node pin] {
        switch -- [xd::lib::attr $pin direction ""] {
            input {lappend inputs [dict get $pin name]}
            output {lappend outputs $pin}
            default {
                error "driver $cell of $liberty has the pin [dict get $pin name] that is neither input nor output"
            }
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "driver $cell of $liberty has [llength $inputs] inputs and [llength $outputs] outputs; a driver has one of each"
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]

    # Find the arc from the input
    set arc {}
    foreach timing [xd::lib::children $output timing] {
        if {[string trim [xd::lib::attr $timing related_pin ""] "\" "] eq $input} {
            set arc $timing
            break
        }
    }
    if {$arc eq ""} {
        error "driver $cell of $liberty has no timing arc from $input to [dict get $output name]"
    }
    set sense [xd::lib::attr $arc timing_sense ""]
    if {$sense ni {positive_unate negative_unate}} {
        error "driver $cell of $liberty has the timing_sense \"$sense\"; a driver is positive_unate or negative_unate"
    }
    return [dict create name $cell input $input output [dict get $output name] sense $sense \
        input_edge [expr {$sense eq "positive_unate" ? "rise" : "fall"}] arc $arc]
}

# Choose the driver of a run
proc xd::driven::choose_driver {net driver command} {
    set name [dict get $net name]
    if {$driver eq ""} {
        if {[dict get $net driver] eq ""} {
            error "$command needs a driver cell: net $name was written with -driver none; name a driver cell of the loaded Liberty"
        }
        set driver [lindex [dict get $net driver] 0]
    }
    set facts [xd::char::corner_facts]
    if {[dict get $net kit] ne "" && [dict get $net kit] ne [dict get $facts kit]} {
        error "net $name was written for kit [dict get $net kit], but kit [dict get $facts kit] is loaded"
    }
    return [list $facts [driver_cell [dict get $facts liberty] $driver]]
}

# Check a measured node
proc xd::driven::check_node {net node} {
    set nodes [dict get $net nodes]
    set index [lsearch -exact $nodes $node]
    if {$index < 0} {
        error "net [dict get $net name] has no node \"$node\""
    }
    if {$index == 0} {
        error "node $node is the driver's output pin of net [dict get $net name]; name a node of the wire"
    }
    return $index
}

# Check an input slew in seconds
proc xd::driven::check_slew {slew} {
    if {![string is double -strict $slew] || !($slew > 0) || $slew > 1e-6} {
        error "input slew \"$slew\" must be a positive number of seconds up to 1e-6"
    }
    return [expr {double($slew)}]
}

# Return the middle input slew of a driver's cell_rise table in seconds
# Take the lower of the two middle entries of an even index.
proc xd::driven::middle_slew {{cell ""}} {
    set facts [xd::char::corner_facts]
    if {$cell eq ""} {
        set cell [dict get $facts descriptor driver]
    }
    set table [arc_table $facts [driver_cell [dict get $facts liberty] $cell] cell_rise]
    set index [dict get $table index_1]
    return [expr {[lindex $index [expr {([llength $index] - 1) / 2}]] * [dict get $facts time_scale]}]
}

# Read one table of the driver's arc
proc xd::driven::arc_table {facts driver group} {
    set tables [xd::lib::children [dict get $driver arc] $group]
    if {[llength $tables] != 1} {
        error "driver [dict get $driver name] has [llength $tables] $group tables in [dict get $facts liberty]"
    }
    set templates [xd::lib::templates [xd::lib::read_header [dict get $facts liberty]]]
    set table [xd::lib::table [lindex $tables 0] $templates]
    set order [list [xd::char::dict_value $table variable_1 ""] [xd::char::dict_value $table variable_2 ""]]
    if {$order ne {input_net_transition total_output_net_capacitance}} {
        error "driver [dict get $driver name] $group is indexed by \"[join $order {" and "}]\", not by input_net_transition and total_output_net_capacitance"
    }
    return $table
}

# Write the child sta script
proc xd::driven::sta_script {liberty verilog spef design transition driver_pin node_pins} {
    variable digits
    set lines [list \
        "read_liberty [list $liberty]" \
        "read_verilog [list $verilog]" \
        "link_design $design" \
        "read_spef [list $spef]" \
        "set_delay_calculator arnoldi" \
        "set_input_transition $transition \[get_ports in\]" \
        "puts {XD units}" \
        "report_units" \
        "puts {XD pin driver}" \
        "report_arrival -digits $digits [list $driver_pin]" \
        "report_slews -digits $digits [list $driver_pin]"]
    foreach pin $node_pins {
        lappend lines \
            "puts [list "XD pin node $pin"]" \
            "report_arrival -digits $digits [list $pin]" \
            "report_slews -digits $digits [list $pin]"
    }
    lappend lines "puts {XD done}" ""
    return [join $lines \n]
}

# Read the figures that the child sta printed
# Every line must be a marker, a unit line or the arrival or slew line of
# the pin being read; any other line, a warning or an error among them, is
# a problem, and so is a stopped sta. The nodes' figures are keyed by pin.
proc xd::driven::sta_figures {output stopped driver_pin node_pins time_scale} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    set problems {}
    set section ""
    set pin ""
    set done 0
    foreach line [split [string trimright $output \n] \n] {
        set line [string trimright $line \r]
        if {$line eq "XD units"} {
            set section units
            continue
        }
        if {$line eq "XD pin driver"} {
            set section driver
            set pin $driver_pin
            continue
        }
        if {[regexp {^XD pin node (\S+)$} $line -> name] && $name in $node_pins} {
            set section $name
            set pin $name
            continue
        }
        if {$line eq "XD done"} {
            set section ""
            set done 1
            continue
        }
        if {$section eq "units" && [regexp {^ (time|capacitance|resistance|voltage|current|power|distance) \S+$} $line -> kind]} {
            if {$kind eq "time"} {
                dict set figures unit [string trim [string range $line 5 end]]
            }
            continue
        }
        if {$section ni {"" units}} {
            if {[regexp "^ r ($number):($number) f ($number):($number)\$" $line -> - rise]} {
                dict set figures $section arrival $rise
                continue
            }
            set quoted [regsub -all {[][\\.*+?(){}^$|]} $pin {\\&}]
            if {[regexp "^$quoted \\^ ($number):($number) v ($number):($number)\$" $line -> - rise]} {
                dict set figures $section slew $rise
                continue
            }
        }
        lappend problems "unclassified line from sta: \"$line\""
    }
    lappend problems {*}[xd::sta_end_problems $stopped $done]

    # Require the unit and every figure
    if {![dict exists $figures unit]} {
        lappend problems "sta reported no time unit"
    } elseif {[catch {xd::char::unit_scale [dict get $figures unit]} scale]
            || abs($scale / $time_scale - 1) > 1e-6} {
        lappend problems "sta's time unit [dict get $figures unit] is not the Liberty header's [format %g $time_scale] s"
    }
    set result [dict create nodes [dict create]]
    foreach section [concat driver $node_pins] {
        set pin [expr {$section eq "driver" ? $driver_pin : $section}]
        foreach {key what} {arrival "rising arrival" slew "rising slew"} {
            if {![dict exists $figures $section $key]} {
                lappend problems "sta reported no $what of $pin"
            } elseif {$section eq "driver"} {
                dict set result driver_$key [expr {[dict get $figures $section $key] * $time_scale}]
            } else {
                dict set result nodes $pin $key [expr {[dict get $figures $section $key] * $time_scale}]
            }
        }
    }
    if {[llength $problems]} {
        error "arnoldi: [join $problems {; }]"
    }
    return $result
}

# Name the pin of a node in the written netlist
proc xd::driven::node_pin {net index} {
    set node [lindex [dict get $net nodes] $index]
    if {[dict get $net receivers_as] eq "cells"} {
        set position [lsearch -exact -integer [dict get $net sinks] $index]
        if {$position >= 0} {
            return $node/[lindex [dict get $net receivers] $position 1]
        }
    }
    return $node
}

# Time a node of a driven net with OpenSTA's arnoldi calculator
# The wire delay is the node's rising arrival minus the driver pin's, as
# OpenSTA prints no wire arc in report_dcalc.
proc xd::driven::arnoldi {net node slew {driver ""}} {
    set result [arnoldi_nodes $net [list $node] $slew $driver]
    set figures [dict get $result nodes $node]
    dict unset result nodes
    return [dict merge [dict create delay [dict get $figures delay] slew [dict get $figures slew] \
        node_arrival [dict get $figures arrival]] $result]
}

# Time several nodes of a driven net in one child sta
proc xd::driven::arnoldi_nodes {net nodes slew {driver ""}} {
    lassign [choose_driver $net $driver "-model arnoldi"] facts cell
    set indexes [lmap node $nodes {check_node $net $node}]
    if {![llength $nodes] || [llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "arnoldi needs distinct nodes to time, not \"$nodes\""
    }
    set slew [check_slew $slew]
    if {![llength [auto_execok sta]]} {
        error "arnoldi: sta is not on PATH"
    }
    set folder [file join [folder] arnoldi]
    file mkdir $folder

    # Write the netlist again for another driver
    set own [expr {[dict get $net driver] ne "" && [lindex [dict get $net driver] 0] eq [dict get $cell name]}]
    if {$own} {
        set verilog [dict get $net verilog]
        set spef [dict get $net spef]
    } else {
        dict set net driver [list [dict get $cell name] [dict get $cell input] [dict get $cell output]]
        set verilog [file join $folder [dict get $net name].v]
        set spef [file join $folder [dict get $net name].spef]
        xd::deck::write_file $verilog [xd::spef::verilog_text $net]
        xd::deck::write_file $spef [xd::spef::spef_text $net]
    }

    # Run one child sta
    set time_scale [dict get $facts time_scale]
    set driver_pin driver/[dict get $cell output]
    set pins [lmap index $indexes {node_pin $net $index}]
    set transition [format %.9g [expr {$slew / $time_scale}]]
    set script [file join $folder arnoldi.tcl]
    xd::deck::write_file $script [sta_script [dict get $facts liberty] $verilog $spef \
        [dict get $net name] $transition $driver_pin $pins]
    lassign [xd::run_sta $script] output stopped
    set figures [sta_figures $output $stopped $driver_pin $pins $time_scale]

    # Key the figures by node
    set driver_arrival [dict get $figures driver_arrival]
    set result [dict create nodes [dict create]]
    foreach node $nodes pin $pins {
        set arrival [dict get $figures nodes $pin arrival]
        dict set result nodes $node [dict create delay [expr {$arrival - $driver_arrival}] \
            slew [dict get $figures nodes $pin slew] arrival $arrival]
    }
    return [dict merge $result [dict create \
        driver_arrival $driver_arrival \
        driver_slew [dict get $figures driver_slew] \
        edge rise \
        driver [dict get $cell name] \
        liberty [dict get $facts liberty] \
        calculator arnoldi]]
}

# Map the driver's subcircuit ports to the deck's nodes
proc xd::driven::driver_ports {facts cell ports} {
    set kit [dict get $facts descriptor]
    set nodes {}
    foreach port $ports {
        if {$port in [dict get $kit power_pins]} {
            lappend nodes vdd
        } elseif {$port in [dict get $kit ground_pins]} {
            lappend nodes 0
        } elseif {$port eq [dict get $cell input]} {
            lappend nodes in
        } elseif {$port eq [dict get $cell output]} {
            lappend nodes n0
        } else {
            error "driver [dict get $cell name] port $port is neither a supply nor its input or output"
        }
    }
    return $nodes
}

# Write the measures of the driver and the nodes
proc xd::driven::measure_lines {facts cell nodes} {
    set header [dict get $facts header]
    set vdd [dict get $facts vdd]
    set input_edge [dict get $cell input_edge]
    set input_level [format %.6g [expr {$vdd * [dict get $header input_threshold_pct_$input_edge] / 100.0}]]
    set output_level [format %.6g [expr {$vdd * [dict get $header output_threshold_pct_rise] / 100.0}]]
    set lower [format %.6g [expr {$vdd * [dict get $header slew_lower_threshold_pct_rise] / 100.0}]]
    set upper [format %.6g [expr {$vdd * [dict get $header slew_upper_threshold_pct_rise] / 100.0}]]

    set lines [list \
        "let driver_delay = -1e99" \
        "meas tran driver_delay trig v(in) val=$input_level $input_edge=1 targ v(n0) val=$output_level rise=1" \
        "let driver_transition = -1e99" \
        "meas tran driver_transition trig v(n0) val=$lower rise=1 targ v(n0) val=$upper rise=1" \
        "echo \"XD driver delay \$&driver_delay\"" \
        "echo \"XD driver transition \$&driver_transition\""]
    foreach node $nodes {
        lappend lines \
            "let delay_$node = -1e99" \
            "meas tran delay_$node trig v(n0) val=$output_level rise=1 targ v($node) val=$output_level rise=1" \
            "let transition_$node = -1e99" \
            "meas tran transition_$node trig v($node) val=$lower rise=1 targ v($node) val=$upper rise=1" \
            "echo \"XD $node delay \$&delay_$node\"" \
            "echo \"XD $node transition \$&transition_$node\""
    }
    return $lines
}

# Size the window and the step of a driven run
# The window runs from the start of the input ramp to its end, then the
# driver's expected delay and transition with a margin, then ten times the
# net's largest first moment. The fastest edge in the circuit is the
# smaller of the input ramp and the driver pin's edge, a share of its
# expected transition, and it sets the step by the wire runs' rule.
proc xd::driven::window {ramp delay transition net_moments} {
    variable driver_margin
    variable driver_edge_share
    variable moment_span
    set largest [tcl::mathfunc::max {*}$net_moments]
    if {!($ramp > 0) || !($transition > 0) || !($largest > 0)} {
        error "cannot size the window from a ramp of $ramp s, a driver transition of $transition s and a largest first moment of $largest s"
    }
    set stop [expr {$ramp + $driver_margin * ($delay + $transition) + $moment_span * $largest}]
    return [list $stop [xd::wire::run_step $stop [expr {min($ramp, $driver_edge_share * $transition)}]]]
}

# Build the ngspice run of a driven net
# The kit's driver subcircuit drives the net's RC network from a straight
# input ramp, and each receiver is an ideal capacitor at its sink. refine
# divides the step for a second simulation.
proc xd::driven::job {net nodes slew {driver ""} {id ""} {refine 1}} {
    variable start_delay
    lassign [choose_driver $net $driver "xd::driven::simulate"] facts cell
    set slew [check_slew $slew]
    if {![llength $nodes]} {
        error "xd::driven::simulate needs at least one node to measure"
    }
    set indexes [lmap node $nodes {check_node $net $node}]
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "xd::driven::simulate was given a node twice: $nodes"
    }
    set header [dict get $facts header]
    set vdd [dict get $facts vdd]
    set time_scale [dict get $facts time_scale]

    # Size the input ramp
    set input_edge [dict get $cell input_edge]
    set ramp [xd::char::ramp $facts [expr {$slew / $time_scale}] $input_edge]
    set levels [expr {$input_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
    set ramp_end [expr {$start_delay + $ramp}]

    # Size the window and the step
    # Take the driver's part from the loaded Liberty's tables of the arc at
    # the net's total capacitance.
    set m1 [dict get [xd::moments::compute $net] m1]
    set load [expr {[xd::spef::total_capacitance $net] / [dict get $facts capacitance_scale]}]
    set expected {}
    foreach group {cell_rise rise_transition} {
        set value [xd::table::lookup [arc_table $facts $cell $group] [expr {$slew / $time_scale}] $load]
        lappend expected [expr {max(0.0, $value) * $time_scale}]
    }
    lassign [window $ramp {*}$expected [lrange $m1 1 end]] stop step
    set step [expr {$step / $refine}]
    set stop [expr {$start_delay + $stop}]

    # Fill the deck
    set subcircuit [xd::char::subcircuit [dict get $facts descriptor netlist] [dict get $cell name]]
    set probes [concat {v(in) v(n0)} [lmap node $nodes {string cat "v($node)"}]]
    set map [dict create \
        net [dict get $net name] \
        cell [dict get $cell name] \
        corner [dict get $facts corner] \
        model_header [dict get $facts model_header] \
        temperature [dict get $facts temperature] \
        vdd $vdd \
        ramp [format "0 %s %.6e %s %.6e %s" [lindex $levels 0] $start_delay [lindex $levels 0] $ramp_end [lindex $levels 1]] \
        ports [join [driver_ports $facts $cell [dict get $subcircuit ports]]] \
        network [xd::spef::spice_network $net] \
        probes [join $probes] \
        step [format %.4e $step] \
        stop [format %.6e $stop] \
        measures [join [measure_lines $facts $cell $nodes] \n]]
    set text [xd::deck::fill [file join $xd::home decks driven_net.sp] $map]
    set info [dict create name [dict get $cell name] subcircuit [dict get $subcircuit text]]
    if {$id eq ""} {
        set id [string map {. _} "driven_[dict get $net name]_[dict get $cell name]"]
    }
    set job [xd::char::job $facts $info $id $text "driven [dict get $net name] [dict get $cell name]"]
    set context [dict create net [dict get $net name] nodes $nodes \
        derate [dict get $header slew_derate_from_library] \
        result [dict create driver [dict get $cell name] edge rise input_edge $input_edge \
            ramp $ramp stop $stop step $step]]
    return [dict create job $job context $context]
}

# Build the ngspice runs of a driven net, its nodes split by memory
# One run keeps the id; split runs add _part1, _part2 and so on. Every
# part measures the driver pin again.
proc xd::driven::jobs {net nodes slew {driver ""} {id ""}} {
    set whole [job $net $nodes $slew $driver $id]
    set result [dict get $whole context result]
    set groups [xd::wire::node_groups $nodes [dict get $result stop] [dict get $result step] 3]
    if {[llength $groups] == 1} {
        return [list $whole]
    }
    set base [dict get $whole job id]
    set parts {}
    set part 0
    foreach group $groups {
        lappend parts [job $net $group $slew $driver ${base}_part[incr part]]
    }
    return $parts
}

# Join the figures of a driven net's runs
# The driver pin's figures are the first run's; nodes and failures are
# joined, CPU times summed, and the whole is cached only when every run was.
proc xd::driven::join_figures {parts} {
    set result [lindex $parts 0]
    foreach part [lrange $parts 1 end] {
        dict set result nodes [dict merge [dict get $result nodes] [dict get $part nodes]]
        dict set result failed [dict merge [dict get $result failed] [dict get $part failed]]
        dict set result cpu [expr {[dict get $result cpu] + [dict get $part cpu]}]
        dict set result cached [expr {[dict get $result cached] && [dict get $part cached]}]
    }
    dict set result runs [llength $parts]
    return $result
}

# Read the figures of a driven run
# A node whose measures failed is listed under failed with its cause and
# has no figure; a failed run or a failed driver pin is an error.
proc xd::driven::figures {context run} {
    set name [dict get $context net]
    if {[dict get $run status] ne "ok"} {
        error "ngspice run of net $name failed: [dict get $run error] (log [dict get $run log])"
    }
    set derate [dict get $context derate]
    set result [dict merge [dict get $context result] [dict create cpu [dict get $run cpu] \
        cached [dict get $run cached] nodes {} failed {}]]
    foreach point [concat driver [dict get $context nodes]] {
        if {[dict exists $run failed $point]} {
            set cause [dict get $run failed $point]
        } elseif {![dict exists $run points $point delay] || ![dict exists $run points $point transition]} {
            set cause "no delay and transition printed"
        } else {
            set delay [dict get $run points $point delay]
            set slew_out [expr {[dict get $run points $point transition] / $derate}]
            if {$point eq "driver"} {
                dict set result driver_delay $delay
                dict set result driver_slew $slew_out
            } else {
                dict set result nodes $point [dict create delay $delay slew $slew_out]
            }
            continue
        }
        dict set result failed $point $cause
    }
    if {[dict exists $result failed driver]} {
        error [failure_text $name [dict get $result failed] [dict get $run log]]
    }
    return $result
}

# Name the failed measures of a driven run
proc xd::driven::failure_text {name failed log} {
    set failures [lmap {point cause} $failed {
        format "%s (%s)" [expr {$point eq "driver" ? "the driver pin" : "node $point"}] $cause
    }]
    return "ngspice measures of net $name failed at [join $failures {, }]; log $log"
}

# Simulate a driven net in ngspice
# Every node must be measured; a failed node is an error here.
proc xd::driven::simulate {net nodes slew {driver ""}} {
    set built [jobs $net $nodes $slew $driver]

    # Run them on one worker
    set options [list -workers 1 -folder [file join [folder] runs]]
    if {[info exists ::env(XD_CACHE)] && $::env(XD_CACHE) ne ""} {
        lappend options -cache $::env(XD_CACHE)
    }
    set runs [xd::deck::run [lmap part $built {dict get $part job}] {*}$options]
    set parts {}
    foreach part $built {
        set run [dict get $runs [dict get $part job id]]
        set result [figures [dict get $part context] $run]
        if {[dict size [dict get $result failed]]} {
            error [failure_text [dict get $part context net] [dict get $result failed] [dict get $run log]]
        }
        lappend parts $result
    }
    set result [join_figures $parts]
    dict unset result failed
    return $result
}
