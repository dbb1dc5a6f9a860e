# RC nets and SPEF
namespace eval xd::spef {
    # Size limits
    # OpenSTA 3.1.0 read a 10,000-node ladder in 3 s, a 20,000-node one in
    # 9 s, and crashed in report_net on ladders of 25,000 nodes and more.
    variable node_limit 10000
    variable sink_limit 2500

    # Ladder totals in ohm and F
    variable resistance_range {1e-3 1e9}
    variable capacitance_range {1e-18 1e-6}

    # Tree ranges, lengths in um
    variable trunk_segments {1 3}
    variable branch_segments {1 3}
    variable segment_um {20 200}
    variable section_um 100
    variable shielded_share 0.5
    variable long_um {500 1500}
    variable cluster_sinks {2 4}
    variable stub_um {5 30}
    variable length_step_um 0.1

    # A per-um value outside these ranges (ohm/um, F/um) means a misread unit
    variable plausible_resistance {0.01 100}
    variable plausible_capacitance {1e-17 1e-15}

    # Words that OpenSTA's Verilog reader or SPEF takes as its own
    variable reserved {
        always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
        deassign default defparam design disable edge else end endcase endconfig endfunction
        endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
        fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
        instance integer join large liblist library localparam macromodule medium module nand
        negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
        primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
        realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
        signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
        tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
        weak0 weak1 while wire wor xnor xor
        n0 in driver
    }

    # SPEF units of every written file
    variable spef_capacitance 1e-12
    variable spef_resistance 1.0
}

# Read a value with a SPICE suffix
proc xd::spef::value {text option} {
    set result [xd::spice_number $text]
    if {$result eq ""} {
        error "$option: cannot read \"$text\" as a value; give a number with an optional SPICE suffix (2k, 40f, 1.5p, 1meg)"
    }
    if {$result != $result || abs($result) > 1e300} {
        error "$option: \"$text\" is not a finite value"
    }
    if {$result <= 0} {
        error "$option must be positive, not $text"
    }
    return $result
}

# Read a value within bounds
proc xd::spef::bounded {text option range unit} {
    set result [value $text $option]
    lassign $range low high
    if {$result < $low || $result > $high} {
        error "$option must lie from [string trimright "[format %g $low] to [format %g $high] $unit"], not $text"
    }
    return $result
}

# Read a whole number within bounds
proc xd::spef::count {text option low high} {
    if {![regexp {^[0-9]+$} $text] || [string length $text] > 12} {
        error "$option: cannot read \"$text\" as a whole number"
    }
    scan $text %d number
    if {$number < $low || $number > $high} {
        error "$option must lie from $low to $high, not $text"
    }
    return $number
}

# Start a net
proc xd::spef::new_net {class} {
    return [dict create class $class nodes {} parent {} resistance {} capacitance {} \
        load {} sinks {} receivers {} shielded 0]
}

# Add a node to a net
proc xd::spef::add_node {net_name name parent resistance capacitance} {
    upvar 1 $net_name net
    dict lappend net nodes $name
    dict lappend net parent $parent
    dict lappend net resistance $resistance
    dict lappend net capacitance $capacitance
    dict lappend net load 0.0
    return [expr {[llength [dict get $net nodes]] - 1}]
}

# Build a uniform ladder
proc xd::spef::ladder {sections resistance capacitance} {
    variable node_limit
    if {$sections + 1 > $node_limit} {
        error "-sections: $sections sections make [expr {$sections + 1}] nodes, more than the limit of $node_limit"
    }
    set net [new_net ladder]
    set section_r [expr {double($resistance) / $sections}]
    set section_c [expr {double($capacitance) / $sections}]
    add_node net n0 -1 0.0 0.0
    for {set index 1} {$index <= $sections} {incr index} {
        add_node net n$index [expr {$index - 1}] $section_r $section_c
    }
    dict set net sinks [list $sections]
    dict set net receivers [list {}]
    dict set net sections $sections
    return $net
}

# Draw from a range
proc xd::spef::draw {range} {
    lassign $range low high
    return [expr {$low + ($high - $low) * rand()}]
}

# Draw a whole number from a range
proc xd::spef::draw_count {low high} {
    return [expr {$low + int(($high - $low + 1) * rand())}]
}

# Draw a length rounded to the length step
proc xd::spef::draw_length {range} {
    variable length_step_um
    set steps [expr {round([draw $range] / $length_step_um)}]
    return [expr {max(1, $steps) * $length_step_um}]
}

# Lay a wire segment from a node
# A segment is split into equal sections no longer than section_um, each a
# pi section with half its capacitance at either end.
proc xd::spef::add_segment {net_name start length routing end_name inner_name} {
    variable section_um
    variable node_limit
    upvar 1 $net_name net
    upvar 1 $inner_name inner
    set pieces [expr {max(1, int(ceil($length / $section_um - 1e-9)))}]

    # Stop before the pieces pass the node limit
    # Check here and not once the net is built, because a net far past the
    # limit could take minutes and much memory to build.
    set size [expr {[llength [dict get $net nodes]] + $pieces}]
    if {$size > $node_limit} {
        throw [list XD NODE_LIMIT $size] "$size nodes, more than the limit of $node_limit"
    }
    set piece [expr {double($length) / $pieces}]
    set r [expr {[dict get $routing resistance] * $piece}]
    set c [expr {[dict get $routing capacitance] * $piece}]
    set created {}
    set node $start
    for {set index 1} {$index <= $pieces} {incr index} {
        # Take the list out of the dict, so that lset need not copy it
        set capacitances [dict get $net capacitance]
        dict set net capacitance {}
        lset capacitances $node [expr {[lindex $capacitances $node] + $c / 2}]
        dict set net capacitance $capacitances
        if {$index == $pieces && $end_name ne ""} {
            set name $end_name
        } else {
            set name n[incr inner]
        }
        set node [add_node net $name $node $r [expr {$c / 2}]]
        lappend created $node
    }
    return $created
}

# Build a seeded tree
# Every draw comes from Tcl's own generator after srand of the seed, so the
# same seed gives the same tree on every machine.
proc xd::spef::tree {seed sinks routing receivers} {
    variable trunk_segments
    variable branch_segments
    variable segment_um
    variable shielded_share
    variable long_um
    variable cluster_sinks
    variable stub_um
    if {![llength $receivers]} {
        error "no receiver pins to load the sinks with"
    }
    expr {srand($seed)}
    set net [new_net tree]
    set inner 0
    add_node net n0 -1 0.0 0.0

    try {
        # Lay the trunk
        set trunk [list 0]
        set node 0
        for {set index [draw_count {*}$trunk_segments]} {$index > 0} {incr index -1} {
            set created [add_segment net $node [draw_length $segment_um] $routing "" inner]
            lappend trunk {*}$created
            set node [lindex $created end]
        }
        set branch_points $trunk

        # Choose the shielding branch
        set cluster 0
        if {$sinks >= 3 && rand() < $shielded_share} {
            lassign $cluster_sinks low high
            set cluster [draw_count $low [expr {min($high, $sinks - 1)}]]
            dict set net shielded 1
        }

        # Lay the ordinary branches
        set sink_nodes {}
        set sink_receivers {}
        for {set sink 1} {$sink <= $sinks - $cluster} {incr sink} {
            set node [lindex $branch_points [expr {int([llength $branch_points] * rand())}]]
            set count [draw_count {*}$branch_segments]
            for {set index 1} {$index <= $count} {incr index} {
                set end_name [expr {$index == $count ? "s$sink" : ""}]
                set created [add_segment net $node [draw_length $segment_um] $routing $end_name inner]
                set node [lindex $created end]
                if {$index < $count} {
                    lappend branch_points {*}$created
                } else {
                    lappend branch_points {*}[lrange $created 0 end-1]
                }
            }
            lappend sink_nodes $node
            lappend sink_receivers [lindex $receivers [expr {int([llength $receivers] * rand())}]]
        }

        # Lay the long branch into its cluster of sinks
        if {$cluster} {
            set start [lindex $trunk [expr {int([llength $trunk] * rand())}]]
            set end [lindex [add_segment net $start [draw_length $long_um] $routing "" inner] end]
            for {set sink [expr {$sinks - $cluster + 1}]} {$sink <= $sinks} {incr sink} {
                set node [lindex [add_segment net $end [draw_length $stub_um] $routing s$sink inner] end]
                lappend sink_nodes $node
                lappend sink_receivers [lindex $receivers [expr {int([llength $receivers] * rand())}]]
            }
        }
    } trap {XD NODE_LIMIT} {message} {
        error "tree of seed $seed with $sinks sinks grows to $message"
    }

    # Load the sinks with their receiver pins
    set loads [dict get $net load]
    foreach node $sink_nodes receiver $sink_receivers {
        lset loads $node [lindex $receiver 2]
    }
    dict set net load $loads
    dict set net sinks $sink_nodes
    dict set net receivers [lmap receiver $sink_receivers {lrange $receiver 0 1}]
    return $net
}

# Write the tree of the fewest sinks that reaches a node count
proc xd::spef::tree_reaching {target seed kit folder} {
    variable sink_limit
    set low 1
    set high $sink_limit
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set net [find_net [xd::net tree -seed $seed -sinks $middle -kit $kit -dir $folder]]
        if {[llength [dict get $net nodes]] >= $target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return [find_net [xd::net tree -seed $seed -sinks $low -kit $kit -dir $folder]]
}

# Return the total capacitance of a net in farads
proc xd::spef::total_capacitance {net} {
    set total 0.0
    foreach wire [dict get $net capacitance] load [dict get $net load] {
        set total [expr {$total + $wire + $load}]
    }
    return $total
}

# Read a resistance unit in ohms
# Liberty allows 1ohm, 10ohm, 100ohm and 1kohm.
proc xd::spef::resistance_unit {text} {
    set text [string trim [string tolower $text] "\" "]
    if {![regexp {^(1|10|100)\s*(k?)ohm$} $text -> number prefix]} {
        error "cannot read the resistance unit \"$text\""
    }
    return [expr {$number * ($prefix eq "k" ? 1e3 : 1.0)}]
}

# Read the routing layer of a kit
# The flow platform's setRC.tcl gives the layer in the Liberty units of the
# platform per um, which for both kits are kohm and pF.
proc xd::spef::routing {descriptor units} {
    variable plausible_resistance
    variable plausible_capacitance
    set flow /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow $::env(FLOW_HOME)
    }
    lassign [dict get $descriptor routing] platform layer
    set file [file join $flow platforms $platform setRC.tcl]
    set text [xd::read_text $file "flow platform RC file"]

    # Find the layer line
    # Take the last line of the layer, since each one overrides the ones
    # before it when the flow sources the file.
    set found {}
    set number 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne "set_layer_rc"} {
            continue
        }
        if {[llength $words] % 2 == 0} {
            error "$file:$line_number: cannot read the set_layer_rc line, whose options do not come in pairs"
        }
        set options [lrange $words 1 end]
        if {[dict exists $options -layer] && [dict get $options -layer] eq $layer} {
            set found $options
            set number $line_number
        }
    }
    if {![llength $found]} {
        error "$file has no set_layer_rc line for layer $layer"
    }

    # Scale to ohm and F per um
    set result [dict create platform $platform layer $layer file $file]
    foreach {key unit range} [list resistance [dict get $units resistance] $plausible_resistance \
            capacitance [dict get $units capacitance] $plausible_capacitance] {
        if {![dict exists $found -$key] || ![string is double -strict [dict get $found -$key]]} {
            error "$file:$number: cannot read the -$key of layer $layer"
        }
        set value [expr {[dict get $found -$key] * $unit}]
        lassign $range low high
        if {$value < $low || $value > $high} {
            error "$file:$number: layer $layer $key of $value per um lies outside $low to $high; check its units"
        }
        dict set result $key $value
    }
    return $result
}

# Read the sink pins, drivers and units of a kit
# The pins are the inputs of the combinational cells in the committed
# Liberty of the kit's sink corner, in file order. A driver is any
# combinational cell with one input and one output.
proc xd::spef::kit_pins {descriptor} {
    variable pin_cache
    set kit [dict get $descriptor name]
    set file [file join $xd::home liberty xd_${kit}_[dict get $descriptor sink_corner].lib]
    if {![file readable $file]} {
        error "cannot read the committed Liberty $file"
    }

    # Reuse the pins while the file's text is unchanged
    # The text and not the time stamp is compared, since a file rewritten
    # within one second at the same size keeps both.
    set text [xd::read_text $file "committed Liberty"]
    if {[info exists pin_cache] && [dict exists $pin_cache $file] && [dict get $pin_cache $file text] eq $text} {
        return [dict get $pin_cache $file result]
    }
    set library [lindex [xd::lib::parse $text $file] 0]
    set capacitance [xd::char::unit_scale [join [lindex [xd::lib::complex_args $library capacitive_load_unit] end] ""]]
    set resistance [resistance_unit [xd::lib::attr $library pulling_resistance_unit]]

    # Collect the pins
    set receivers {}
    set drivers [dict create]
    foreach cell [xd::lib::children $library cell] {
        if {[llength [xd::lib::children $cell ff]]} {
            continue
        }
        set name [dict get $cell name]
        set inputs {}
        set outputs {}
        foreach pin [xd::lib::children $cell pin] {
            switch -- [xd::lib::attr $pin direction ""] {
                input {lappend inputs $pin}
                output {lappend outputs [dict get $pin name]}
            }
        }
        if {[llength $inputs] == 1 && [llength $outputs] == 1} {
            dict set drivers $name [list $name [dict get [lindex $inputs 0] name] [lindex $outputs 0]]
        }
        foreach pin $inputs {
            set value [xd::lib::attr $pin capacitance ""]
            if {![string is double -strict $value] || $value <= 0} {
                error "$file: pin [dict get $pin name] of $name has no positive capacitance"
            }
            lappend receivers [list $name [dict get $pin name] [expr {$value * $capacitance}]]
        }
    }
    if {![dict exists $drivers [dict get $descriptor driver]]} {
        error "$file holds no driver cell [dict get $descriptor driver] with one input and one output"
    }
    set result [dict create file $file receivers $receivers drivers $drivers \
        driver [dict get $descriptor driver] \
        units [dict create resistance $resistance capacitance $capacitance]]
    dict set pin_cache $file [dict create text $text result $result]
    return $result
}

# Format a SPEF number
proc xd::spef::number {value} {
    return [format %.10g $value]
}

# Map each sink node to its position in the sink list
proc xd::spef::sink_positions {net} {
    set positions [dict create]
    set position 0
    foreach node [dict get $net sinks] {
        dict set positions $node $position
        incr position
    }
    return $positions
}

# Name the SPEF node of a net node
proc xd::spef::node_name {net index positions} {
    set name [lindex [dict get $net nodes] $index]
    if {$index == 0 && [dict get $net driver] ne ""} {
        return driver:[lindex [dict get $net driver] 2]
    }
    if {[dict exists $positions $index] && [dict get $net receivers_as] eq "cells"} {
        return $name:[lindex [dict get $net receivers] [dict get $positions $index] 1]
    }
    return $name
}

# Write the SPEF header
proc xd::spef::header_lines {design program} {
    return [list {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$design\"" \
        {*DATE "not recorded"} \
        {*VENDOR "excess-delay"} \
        "*PROGRAM \"$program\"" \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 PF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        ""]
}

# Write the capacitance and resistance sections of a net
# Each node has its written capacitance and its SPEF name by index.
proc xd::spef::parasitic_lines {net written names} {
    variable spef_capacitance
    variable spef_resistance
    set lines [list *CAP]
    set entry 0
    foreach value $written name $names {
        if {$value > 0} {
            lappend lines "[incr entry] $name [number [expr {$value / $spef_capacitance}]]"
        }
    }
    lappend lines *RES
    set entry 0
    for {set index 1} {$index < [llength $names]} {incr index} {
        set parent [lindex [dict get $net parent] $index]
        set value [expr {[lindex [dict get $net resistance] $index] / $spef_resistance}]
        lappend lines "[incr entry] [lindex $names $parent] [lindex $names $index] [number $value]"
    }
    return $lines
}

# Write a net as SPEF text
# Each sink's receiver capacitance is a node capacitance where the sink is
# a port, and OpenSTA takes it from the Liberty where the sink is a cell pin.
proc xd::spef::spef_text {net} {
    variable spef_capacitance
    set name [dict get $net name]
    set cells [expr {[dict get $net receivers_as] eq "cells"}]
    set positions [sink_positions $net]
    set lines [list "// Written by [dict get $net command]" \
        "// excess-delay tcl/spef.tcl; every value comes from the generator" \
        {*}[header_lines $name xd::net]]

    # Sum the written capacitance
    set written {}
    set total 0.0
    foreach wire [dict get $net capacitance] load [dict get $net load] {
        set value [expr {$cells ? $wire : $wire + $load}]
        lappend written $value
        set total [expr {$total + $value}]
    }
    lappend lines "*D_NET n0 [number [expr {$total / $spef_capacitance}]]"

    # List the connections
    lappend lines *CONN
    if {[dict get $net driver] ne ""} {
        lappend lines "*I [node_name $net 0 $positions] O *D [lindex [dict get $net driver] 0]"
    } else {
        lappend lines "*P n0 I"
    }
    set count [llength [dict get $net nodes]]
    for {set index 1} {$index < $count} {incr index} {
        if {$cells && [dict exists $positions $index]} {
            set cell [lindex [dict get $net receivers] [dict get $positions $index] 0]
            lappend lines "*I [node_name $net $index $positions] I *D $cell"
        } else {
            lappend lines "*P [node_name $net $index $positions] O"
        }
    }

    # List the capacitances and resistances
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names [node_name $net $index $positions]
    }
    lappend lines {*}[parasitic_lines $net $written $names]
    lappend lines *END ""
    return [join $lines \n]
}

# Write a net as SPICE elements
# Each receiver is an ideal capacitor at its sink.
proc xd::spef::spice_network {net} {
    set nodes [dict get $net nodes]
    set lines {}
    foreach node $nodes parent [dict get $net parent] resistance [dict get $net resistance] \
            wire [dict get $net capacitance] load [dict get $net load] {
        if {$parent >= 0} {
            lappend lines "r$node [lindex $nodes $parent] $node [number $resistance]"
        }
        if {$wire + $load > 0} {
            lappend lines "c$node $node 0 [number [expr {$wire + $load}]]"
        }
    }
    return [join $lines \n]
}

# Write the netlist that links a net
# Every non-root node is a zero-load output port, so that OpenSTA can
# report it; a sink may instead be the input pin of its receiver cell.
proc xd::spef::verilog_text {net} {
    set name [dict get $net name]
    set cells [expr {[dict get $net receivers_as] eq "cells"}]
    set positions [sink_positions $net]
    set ports {}
    set inputs {}
    set outputs {}
    set body {}
    if {[dict get $net driver] ne ""} {
        lassign [dict get $net driver] cell input output
        lappend ports in
        lappend inputs in
        lappend body "  wire n0;" "  $cell driver (.${input}(in), .${output}(n0));"
    } else {
        lappend ports n0
        lappend inputs n0
    }
    set count [llength [dict get $net nodes]]
    for {set index 1} {$index < $count} {incr index} {
        set node [lindex [dict get $net nodes] $index]
        if {$cells && [dict exists $positions $index]} {
            lassign [lindex [dict get $net receivers] [dict get $positions $index]] cell pin
            lappend body "  $cell $node (.${pin}(n0));"
        } else {
            lappend ports $node
            lappend outputs $node
            lappend body "  assign $node = n0;"
        }
    }
    set lines [list "// Written by [dict get $net command]" "module $name ([join $ports {, }]);"]
    lappend lines "  input [join $inputs {, }];"
    if {[llength $outputs]} {
        lappend lines "  output [join $outputs {, }];"
    }
    lappend lines {*}$body endmodule ""
    return [join $lines \n]
}

# Check a net or design name
proc xd::spef::check_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "-name: \"$name\" must be a plain identifier (letters, digits, _)"
    }
    if {$name in $xd::spef::reserved} {
        error "-name: \"$name\" is a word of Verilog or of the written netlist"
    }
    return $name
}

# Look up a net written before
proc xd::spef::find_net {name} {
    if {$name eq ""} {
        if {![dict exists $xd::state net]} {
            error "no net written yet; run xd::net first"
        }
        set name [dict get $xd::state net]
    }
    if {![dict exists $xd::state nets $name]} {
        error "unknown net $name; run xd::net first"
    }
    return [dict get $xd::state nets $name]
}

# Write a ladder or a tree
proc xd::net {class args} {
    variable state
    set usage "xd::net ladder -sections M -r R -c C ?-name NAME? ?-kit KIT? ?-driver CELL|none? ?-dir DIR?\n\
        or xd::net tree -seed S -sinks K ?-name NAME? ?-kit KIT? ?-driver CELL|none? ?-receivers ports|cells? ?-dir DIR?"
    switch -- $class {
        ladder {set required {-sections -r -c}; set known {-sections -r -c -name -kit -driver -dir}}
        tree {set required {-seed -sinks}; set known {-seed -sinks -name -kit -driver -receivers -dir}}
        default {error "unknown net class \"$class\": should be\n$usage"}
    }

    # Read the options
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value: should be\n$usage"
    }
    set options [dict create]
    foreach {option value} $args {
        if {$option ni $known} {
            error "unknown option $option for a $class: should be\n$usage"
        }
        dict set options $option $value
    }
    foreach option $required {
        if {![dict exists $options $option]} {
            error "$class needs $option: should be\n$usage"
        }
    }

    # Choose the kit
    set kit ""
    if {[dict exists $options -kit]} {
        set kit [dict get $options -kit]
    } elseif {[dict exists $state kit]} {
        set kit [dict get $state kit]
    }
    set driver_wanted [expr {![dict exists $options -driver] || [dict get $options -driver] ne "none"}]
    if {$kit eq "" && ($class eq "tree" || $driver_wanted)} {
        error "no kit loaded; run xd::load_kit, give -kit, or give -driver none for an undriven ladder"
    }
    set descriptor {}
    if {$kit ne ""} {
        set descriptor [xd::kit::descriptor $kit]
    }

    # Check the values
    set receivers_as ports
    if {[dict exists $options -receivers]} {
        set receivers_as [dict get $options -receivers]
        if {$receivers_as ni {ports cells}} {
            error "-receivers must be ports or cells, not \"$receivers_as\""
        }
    }
    if {$class eq "ladder"} {
        set sections [xd::spef::count [dict get $options -sections] -sections 1 [expr {$xd::spef::node_limit - 1}]]
        set resistance [xd::spef::bounded [dict get $options -r] -r $xd::spef::resistance_range ohm]
        set capacitance [xd::spef::bounded [dict get $options -c] -c $xd::spef::capacitance_range F]
        set name ladder$sections
        set command "xd::net ladder -sections $sections -r [dict get $options -r] -c [dict get $options -c]"
        if {$kit ne ""} {
            append command " -kit $kit"
        }
    } else {
        set seed [xd::spef::count [dict get $options -seed] -seed 1 2147483646]
        set sinks [xd::spef::count [dict get $options -sinks] -sinks 1 $xd::spef::sink_limit]
        set name tree_${kit}_${seed}_$sinks
        set command "xd::net tree -seed $seed -sinks $sinks -kit $kit"
        if {$receivers_as eq "cells"} {
            append name _cells
            append command " -receivers cells"
        }
    }
    if {[dict exists $options -name]} {
        set name [xd::spef::check_name [dict get $options -name]]
        append command " -name $name"
    }
    set folder [file join $xd::home build nets]
    if {[dict exists $options -dir]} {
        set folder [dict get $options -dir]
    }

    # Find the driver
    set driver ""
    set pins {}
    if {$kit ne ""} {
        set pins [xd::spef::kit_pins $descriptor]
    }
    if {$driver_wanted} {
        set cell [dict get $pins driver]
        if {[dict exists $options -driver]} {
            set cell [dict get $options -driver]
            append command " -driver $cell"
        }
        if {![dict exists $pins drivers $cell]} {
            error "-driver: $cell is not a cell of one input and one output in [dict get $pins file]; give one of [join [dict keys [dict get $pins drivers]] {, }] or none"
        }
        set driver [dict get $pins drivers $cell]
    } else {
        append command " -driver none"
    }

    # Build the net
    if {$class eq "ladder"} {
        set net [xd::spef::ladder $sections $resistance $capacitance]
    } else {
        set routing [xd::spef::routing $descriptor [dict get $pins units]]
        set net [xd::spef::tree $seed $sinks $routing [dict get $pins receivers]]
        dict set net routing $routing
        dict set net seed $seed
    }
    dict set net name $name
    dict set net kit $kit
    dict set net driver $driver
    dict set net receivers_as $receivers_as
    dict set net command $command

    # Write the files
    # Write both files under temporary names first, so that a failed write
    # leaves neither
    set texts [list [xd::spef::spef_text $net] [xd::spef::verilog_text $net]]
    set files [list [file join $folder $name.spef] [file join $folder $name.v]]
    set temporary [lmap file $files {format %s.%d.tmp $file [pid]}]
    try {
        file mkdir $folder
        foreach file $files {
            if {[file isdirectory $file]} {
                error "$file is a folder"
            }
        }
        foreach file $temporary text $texts {
            xd::deck::write_file $file $text
        }
        foreach file $files from $temporary {
            file rename -force $from $file
        }
    } on error {message} {
        file delete -force {*}$temporary
        error "cannot write net $name into $folder: $message"
    }
    lassign $files spef verilog
    dict set net spef $spef
    dict set net verilog $verilog
    if {[dict exists $state nets $name]} {
        puts "xd: net $name replaces the net of that name written before"
    }
    dict set state nets $name $net
    dict set state net $name

    set nodes [llength [dict get $net nodes]]
    set total [expr {[xd::spef::total_capacitance $net] * 1e15}]
    if {$class eq "ladder"} {
        set shape [expr {$sections == 1 ? "1 section" : "$sections sections"}]
    } else {
        set shape [expr {$sinks == 1 ? "1 sink" : "$sinks sinks"}]
    }
    if {[dict get $net shielded]} {
        append shape ", shielded"
    }
    puts [format "xd: net %s: %s, %d nodes, %.4g fF in all, written to %s" $name $shape $nodes $total $spef]
    return $name
}

# Parse what sta printed for the written nets
# Every line must be a marker of the script or a known line of report_net;
# any other line, a warning or an error among them, is a problem.
proc xd::spef::sta_output {output names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set range "($number)(?:-($number))?"
    set known [list \
        {^xd: (sky130|sg13g2) \S+ [0-9.]+ V -?[0-9.]+ C from \S+$} \
        {^xd: net [A-Za-z0-9_]+: .* written to \S+$} \
        {^xd: net [A-Za-z0-9_]+ replaces the net of that name written before$} \
        {^Net n0$} {^ Number of (drivers|loads|pins): [0-9]+$} {^$} {^(Driver|Load) pins$} \
        {^ [A-Za-z_][A-Za-z0-9_]* (input|output) port$} \
        {^ driver/[A-Za-z0-9_]+ output \([A-Za-z0-9_]+\)$} \
        "^ s\[0-9\]+/\[A-Za-z0-9_\]+ input \\(\[A-Za-z0-9_\]+\\) $range\$"]
    set results [dict create]
    set problems {}
    set current ""
    foreach line [split [string trimright $output \n] \n] {
        set line [string trimright $line \r]
        if {[regexp {^XD net (\S+)$} $line -> name]} {
            set current $name
            dict set results $name [dict create]
            continue
        }
        if {[regexp {^XD done (\S+)$} $line -> name]} {
            if {$name ne $current} {
                lappend problems "sta ended net $name inside net $current"
            } elseif {[dict size [dict get $results $name]] != 3} {
                lappend problems "sta printed no pin, wire and total capacitance for net $name"
            } else {
                dict set results $name done 1
            }
            set current ""
            continue
        }
        if {$current ne "" && [regexp "^ (Pin|Wire|Total) capacitance: $range\$" $line -> kind low high]} {
            if {$high eq ""} {
                set high $low
            }
            dict set results $current [string tolower $kind] [list $low $high]
            continue
        }
        set matched 0
        foreach pattern $known {
            if {($current ne "" || [string match "xd: *" $line]) && [regexp -- $pattern $line]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend problems "unclassified line from sta: \"$line\""
        }
    }

    # Require every net
    foreach name $names {
        if {![dict exists $results $name done]} {
            lappend problems "sta did not finish net $name"
        }
    }
    return [dict create nets $results problems $problems]
}

# Read written nets into a child sta
# The prelude reads exactly one Liberty, so no other library can bind a
# cell, and may run the package's own commands first.
proc xd::spef::sta_read {prelude nets folder} {
    if {![llength [auto_execok sta]]} {
        error "sta is not on PATH"
    }
    set lines $prelude
    set names {}
    foreach net $nets {
        set name [dict get $net name]
        lappend names $name
        lappend lines "puts {XD net $name}" \
            "read_verilog [list [dict get $net verilog]]" \
            "link_design $name" \
            "read_spef [list [dict get $net spef]]" \
            "report_net -digits 15 n0" \
            "puts {XD done $name}"
    }
    file mkdir $folder
    set script [file join $folder read_nets.tcl]
    xd::deck::write_file $script "[join $lines \n]\n"
    set stopped ""
    # Feed the script on standard input, because sta takes a script name
    # apart at its spaces
    if {[catch {exec sta -no_splash -exit <$script 2>@1} output options]} {
        set stopped "sta stopped: [lindex [dict get $options -errorcode] 0]"
    }
    return [dict merge [sta_output $output $names] [dict create stopped $stopped]]
}

# Compare OpenSTA's total capacitance of a net with the net's own sum
# A sink that is a cell pin carries the Liberty's rise and fall
# capacitance, so OpenSTA gives a range, which must hold the sum.
proc xd::spef::total_problem {net figures scale {tolerance 1e-6}} {
    set name [dict get $net name]
    if {![dict exists $figures total]} {
        return "net $name: sta gave no total capacitance"
    }
    lassign [dict get $figures total] low high
    foreach value [list $low $high] {
        if {![string is double -strict $value]} {
            return "net $name: cannot read the total capacitance \"$value\""
        }
    }
    set sum [total_capacitance $net]
    set low [expr {$low * $scale}]
    set high [expr {$high * $scale}]
    if {$sum < $low * (1 - $tolerance) || $sum > $high * (1 + $tolerance)} {
        return [format "net %s: OpenSTA's total capacitance %.10g to %.10g F misses the net's own %.10g F by more than %g" \
            $name $low $high $sum $tolerance]
    }
    return ""
}
