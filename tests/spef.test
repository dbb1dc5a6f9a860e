# Net generator and SPEF writer tests
source [file join [file dirname [info script]] common.tcl]
source [file join $::xd_repo scripts net_cases.tcl]

testConstraint sta [llength [auto_execok sta]]
set spef_work [file join [temporaryDirectory] spef-[pid]]
set spef_saved_state $xd::state

# Run xd::net into a fresh folder and list what it wrote
proc net_into {folder class args} {
    file delete -force $folder
    set code [catch {xd::net $class -dir $folder {*}$args} result]
    set written [lsort [glob -nocomplain -tails -directory $folder *]]
    return [list $code $result $written]
}

# Return the lines of a SPEF section
proc section_lines {text start stop} {
    set lines [split $text \n]
    set first [lsearch -exact $lines $start]
    set last [lsearch -exact $lines $stop]
    return [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
}

# Value parser

test spef-1.1 {values take SPICE suffixes in either case} -body {
    lmap text {2k 40f 1.5p 1meg 1MEG 2K 1m 3u 5n 1g 1t 3.3e-15 .5n 7} {
        format %.6g [xd::spef::value $text -r]
    }
} -result {2000 4e-14 1.5e-12 1e+06 1e+06 2000 0.001 3e-06 5e-09 1e+09 1e+12 3.3e-15 5e-10 7}

test spef-1.1a {a leading zero is a decimal digit, as SPICE reads it} -body {
    lmap text {010 08 0100 040f 00.5k} {
        format %.6g [xd::spef::value $text -r]
    }
} -result {10 8 100 4e-14 500}

test spef-1.2 {a garbled or empty value fails naming the option} -body {
    lmap text {2kk abc {} {2 k} 1e 40ff k 1x} {
        list [catch {xd::spef::value $text -c} message] [string match "-c: cannot read*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test spef-1.3 {a value that is not positive or not finite fails} -body {
    list [catch {xd::spef::value 0 -r} one] $one [catch {xd::spef::value -2k -r} two] $two \
        [catch {xd::spef::value 1e400 -r} three] $three
} -result {1 {-r must be positive, not 0} 1 {-r must be positive, not -2k} 1 {-r: "1e400" is not a finite value}}

test spef-1.3a {ladder totals outside their ranges fail just past each bound} -body {
    lmap arguments {
        {-r 1m -c 1p} {-r 0.99m -c 1p} {-r 1g -c 1p} {-r 1.01g -c 1p} {-r 1e40 -c 1p} {-r 1e-320 -c 1p}
        {-r 1k -c 1e-18} {-r 1k -c 0.99e-18} {-r 1k -c 1u} {-r 1k -c 1.01u} {-r 1k -c 1e290}
    } {
        lassign [net_into $spef_work ladder -sections 2 -driver none {*}$arguments] code message written
        list $code [llength $written]
    }
} -result {{0 2} {1 0} {0 2} {1 0} {1 0} {1 0} {0 2} {1 0} {0 2} {1 0} {1 0}}

test spef-1.3b {a value outside its range names the option and its bounds} -body {
    lindex [net_into $spef_work ladder -sections 2 -driver none -r 1k -c 1e290] 1
} -result {-c must lie from 1e-18 to 1e-06 F, not 1e290}

test spef-1.4 {counts fail outside their bounds and on a garbled number} -body {
    list [xd::spef::count 1 -sinks 1 9] [xd::spef::count 9 -sinks 1 9] \
        [catch {xd::spef::count 0 -sinks 1 9} one] $one [catch {xd::spef::count 10 -sinks 1 9} two] $two \
        [catch {xd::spef::count 4.5 -sinks 1 9} three] $three [catch {xd::spef::count {} -sinks 1 9}]
} -result {1 9 1 {-sinks must lie from 1 to 9, not 0} 1 {-sinks must lie from 1 to 9, not 10} 1 {-sinks: cannot read "4.5" as a whole number} 1}

# Ladder

test spef-2.1 {a ladder has M equal sections from n0 to nM} -body {
    set net [xd::spef::ladder 4 2000.0 40e-15]
    list [dict get $net nodes] [dict get $net parent] [dict get $net resistance] \
        [dict get $net capacitance] [dict get $net sinks]
} -result {{n0 n1 n2 n3 n4} {-1 0 1 2 3} {0.0 500.0 500.0 500.0 500.0} {0.0 1e-14 1e-14 1e-14 1e-14} 4}

test spef-2.2 {the ladder SPEF carries every section in ohm and pF} -body {
    lassign [net_into $spef_work ladder -sections 4 -r 2k -c 40f -kit sky130] code name written
    set text [xd::read_text [file join $spef_work ladder4.spef] SPEF]
    list $code $name $written [lindex [split $text \n] 0] \
        [regexp {\n\*T_UNIT 1 NS\n\*C_UNIT 1 PF\n\*R_UNIT 1 OHM\n} $text] \
        [regexp {\n\*D_NET n0 0.04\n} $text] \
        [section_lines $text *CAP *RES] [section_lines $text *RES *END] \
        [section_lines $text *CONN *CAP]
} -result {0 ladder4 {ladder4.spef ladder4.v} {// Written by xd::net ladder -sections 4 -r 2k -c 40f -kit sky130} 1 1 {{1 n1 0.01} {2 n2 0.01} {3 n3 0.01} {4 n4 0.01}} {{1 driver:X n1 500} {2 n1 n2 500} {3 n2 n3 500} {4 n3 n4 500}} {{*I driver:X O *D sky130_fd_sc_hd__buf_8} {*P n1 O} {*P n2 O} {*P n3 O} {*P n4 O}}}

test spef-2.3 {an undriven ladder has an input port at its root} -body {
    lassign [net_into $spef_work ladder -sections 2 -r 1k -c 10f -driver none -name open2] code name written
    set verilog [xd::read_text [file join $spef_work open2.v] Verilog]
    set text [xd::read_text [file join $spef_work open2.spef] SPEF]
    list $code $written [regexp {module open2 \(n0, n1, n2\);\n  input n0;\n  output n1, n2;\n  assign n1 = n0;\n  assign n2 = n0;\nendmodule} $verilog] \
        [section_lines $text *CONN *CAP] [lindex [section_lines $text *RES *END] 0]
} -result {0 {open2.spef open2.v} 1 {{*P n0 I} {*P n1 O} {*P n2 O}} {1 n0 n1 500}}

test spef-2.4 {a ladder at the node limit is written and one node past it fails} -body {
    set limit $xd::spef::node_limit
    lassign [net_into $spef_work ladder -sections [expr {$limit - 1}] -r 1k -c 1p -driver none -name big] code
    set nodes [llength [dict get [xd::spef::find_net big] nodes]]
    lassign [net_into $spef_work ladder -sections $limit -r 1k -c 1p -driver none] code2 message written
    list $code [expr {$nodes == $limit}] $code2 $message $written
} -result [list 0 1 1 "-sections must lie from 1 to [expr {$xd::spef::node_limit - 1}], not $xd::spef::node_limit" {}]

test spef-2.5 {ladder errors name the option and write nothing} -body {
    lmap arguments {
        {-sections 0 -r 1k -c 1p -driver none}
        {-sections 4 -r 2kk -c 1p -driver none}
        {-sections 4 -r 1k -c abc -driver none}
        {-sections 4 -r 1k -c {} -driver none}
        {-sections 4 -r -1k -c 1p -driver none}
        {-sections 4 -c 1p -driver none}
        {-sections 4 -r 1k -c 1p -driver none -colour red}
        {-sections 4 -r 1k -c 1p -driver}
        {-sections 4 -r 1k -c 1p -driver none -name 4x}
    } {
        lassign [net_into $spef_work ladder {*}$arguments] code message written
        list $code [lindex [split $message :] 0] $written
    }
} -result {{1 {-sections must lie from 1 to 9999, not 0} {}} {1 -r {}} {1 -c {}} {1 -c {}} {1 {-r must be positive, not -1k} {}} {1 {ladder needs -r} {}} {1 {unknown option -colour for a ladder} {}} {1 {option -driver has no value} {}} {1 -name {}}}

test spef-2.6 {a driven net needs a kit, and a wrong kit or driver fails} -setup {
    set xd::state {}
} -body {
    list [lindex [net_into $spef_work ladder -sections 2 -r 1k -c 1p] 1] \
        [lindex [net_into $spef_work ladder -sections 2 -r 1k -c 1p -kit nokit] 1] \
        [lindex [net_into $spef_work ladder -sections 2 -r 1k -c 1p -kit sky130 -driver sky130_fd_sc_hd__nand2_1] 1] \
        [lindex [net_into $spef_work ladder -sections 2 -r 1k -c 1p -kit sky130 -driver sky130_fd_sc_hd__inv_1] 0]
} -cleanup {
    set xd::state $spef_saved_state
} -match glob -result {{no kit loaded; run xd::load_kit, give -kit, or give -driver none for an undriven ladder} {unknown kit nokit; kits on this machine: sg13g2, sky130} {-driver: sky130_fd_sc_hd__nand2_1 is not a cell of one input and one output in *} 0}

test spef-2.7 {a name that Verilog or the netlist takes as its own fails} -body {
    lmap name {reg supply0 tri wand parameter inout specify module n0 in driver} {
        lassign [net_into $spef_work ladder -sections 2 -r 1k -c 1p -driver none -name $name] code message written
        list $code $written
    }
} -result {{1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}} {1 {}}}

test spef-2.8 {a failed write leaves neither file} -body {
    file delete -force $spef_work
    file mkdir [file join $spef_work blocked.v]
    set code [catch {xd::net ladder -sections 2 -r 1k -c 1p -driver none -name blocked -dir $spef_work} message]
    list $code [string match "cannot write net blocked into *" $message] \
        [lsort [glob -nocomplain -tails -directory $spef_work *]]
} -result {1 1 blocked.v}

test spef-2.9 {a ladder records its kit and a later net of the same name says that it replaces it} -body {
    set name [xd::net ladder -sections 3 -r 1k -c 1p -kit sg13g2 -dir $spef_work]
    set first [lindex [split [xd::read_text [file join $spef_work $name.spef] SPEF] \n] 0]
    xd::net ladder -sections 3 -r 1k -c 1p -kit sky130 -dir $spef_work
    set first
} -output "*xd: net ladder3 replaces the net of that name written before*" -match glob \
    -result {// Written by xd::net ladder -sections 3 -r 1k -c 1p -kit sg13g2}

# Tree

test spef-3.1 {the committed trees are written again byte for byte} -body {
    set misses {}
    foreach command $xd_net_cases {
        set name [{*}$command -dir $spef_work]
        set written [xd::read_text [file join $spef_work $name.spef] SPEF]
        set committed [xd::read_text [file join $::xd_repo tests cases nets $name.spef] SPEF]
        if {$written ne $committed} {
            lappend misses "$name differs; rerun tclsh scripts/net_cases.tcl only if the change is meant"
        }
        if {[lindex [split $committed \n] 0] ne "// Written by $command"} {
            lappend misses "$name does not name its command"
        }
    }
    set misses
} -result {}

test spef-3.2 {the same seed gives the same tree and another seed another} -body {
    xd::net tree -seed 11 -sinks 4 -kit sky130 -dir $spef_work -name first
    xd::net tree -seed 11 -sinks 4 -kit sky130 -dir $spef_work -name second
    xd::net tree -seed 12 -sinks 4 -kit sky130 -dir $spef_work -name third
    set texts [lmap name {first second third} {
        string map [list $name NAME] [join [lrange [split [xd::read_text [file join $spef_work $name.spef] SPEF] \n] 1 end] \n]
    }]
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}]
} -result {1 0}

test spef-3.3 {every tree section is a length of the kit's layer within the generator's ranges} -body {
    set misses {}
    foreach kit {sky130 sg13g2} {
        foreach seed {1 2 3 4 5 6 7 8} {
            xd::net tree -seed $seed -sinks 6 -kit $kit -dir $spef_work
            set net [xd::spef::find_net tree_${kit}_${seed}_6]
            set routing [dict get $net routing]
            set per_um [dict get $routing resistance]
            set shortest [lindex $xd::spef::stub_um 0]
            foreach resistance [lrange [dict get $net resistance] 1 end] {
                set length [expr {$resistance / $per_um}]
                if {$length < $shortest - 1e-6 || $length > $xd::spef::section_um + 1e-6} {
                    lappend misses "$kit seed $seed: a section of $length um"
                }
            }
            # Each pi section puts half its capacitance at each end
            set wire [expr {[tcl::mathop::+ {*}[dict get $net capacitance]]}]
            set expected [expr {[tcl::mathop::+ {*}[lrange [dict get $net resistance] 1 end]] / $per_um * [dict get $routing capacitance]}]
            if {abs($wire / $expected - 1) > 1e-9} {
                lappend misses "$kit seed $seed: wire capacitance $wire against $expected"
            }
            if {[llength [dict get $net sinks]] != 6} {
                lappend misses "$kit seed $seed: [llength [dict get $net sinks]] sinks"
            }
        }
    }
    set misses
} -result {}

test spef-3.4 {sink loads are the receiver pins' capacitances from the committed Liberty} -body {
    set net [xd::spef::find_net tree_sg13g2_7_6]
    set pins [xd::spef::kit_pins [xd::kit::descriptor sg13g2]]
    set misses {}
    foreach sink [dict get $net sinks] receiver [dict get $net receivers] {
        set match [lsearch -inline -index 0 -all [dict get $pins receivers] [lindex $receiver 0]]
        set pin [lsearch -inline -index 1 $match [lindex $receiver 1]]
        if {$pin eq "" || [lindex [dict get $net load] $sink] != [lindex $pin 2]} {
            lappend misses $receiver
        }
    }
    set loaded [llength [lsearch -all -not -exact [dict get $net load] 0.0]]
    list [file tail [dict get $pins file]] $loaded $misses
} -result {xd_sg13g2_slow_1p08V_125C.lib 6 {}}

test spef-3.5 {a shielded tree has a long branch into a cluster of sinks} -body {
    set net [xd::spef::find_net tree_sky130_1_6]
    set parents [dict get $net parent]
    set per_um [dict get $net routing resistance]
    # Find the longest run of wire from a node with one child into a fork
    set children [lrepeat [llength $parents] 0]
    foreach parent [lrange $parents 1 end] {
        lset children $parent [expr {[lindex $children $parent] + 1}]
    }
    set longest 0.0
    foreach sink [dict get $net sinks] {
        set length 0.0
        for {set node [lindex $parents $sink]} {$node > 0} {set node [lindex $parents $node]} {
            if {[lindex $children $node] > 1 && $length > 0} {
                break
            }
            set length [expr {$length + [lindex [dict get $net resistance] $node] / $per_um}]
        }
        set longest [expr {max($longest, $length)}]
    }
    list [dict get $net shielded] [expr {$longest >= [lindex $xd::spef::long_um 0]}]
} -result {1 1}

test spef-3.5a {a shielded tree of 3 or 4 sinks keeps a sink on an ordinary branch} -body {
    lmap {sinks seed} {3 1 3 4 4 4 4 6} {
        set net [xd::spef::find_net [xd::net tree -seed $seed -sinks $sinks -kit sky130 -dir $spef_work]]
        set parents [dict get $net parent]
        set per_um [dict get $net routing resistance]
        puts "spef: seed $seed with $sinks sinks has [llength $parents] nodes"

        # Name the sinks that hang from the fork of the last sink
        set fork [lindex $parents [lindex [dict get $net sinks] end]]
        set cluster {}
        foreach sink [dict get $net sinks] {
            if {[lindex $parents $sink] == $fork} {
                lappend cluster [lindex [dict get $net nodes] $sink]
            }
        }

        # Measure the wire from the root to that fork
        set length 0.0
        for {set node $fork} {$node > 0} {set node [lindex $parents $node]} {
            set length [expr {$length + [lindex [dict get $net resistance] $node] / $per_um}]
        }
        list [dict get $net shielded] [llength [dict get $net sinks]] $cluster \
            [expr {$length >= [lindex $xd::spef::long_um 0]}]
    }
} -result {{1 3 {s2 s3} 1} {1 3 {s2 s3} 1} {1 4 {s2 s3 s4} 1} {1 4 {s3 s4} 1}}

test spef-3.6 {tree errors fail just past each limit and write nothing} -body {
    lmap arguments [list \
        {-seed 7 -sinks 0 -kit sky130} \
        [list -seed 7 -sinks [expr {$xd::spef::sink_limit + 1}] -kit sky130] \
        {-seed 0 -sinks 5 -kit sky130} \
        {-seed x -sinks 5 -kit sky130} \
        {-seed 7 -kit sky130} \
        {-seed 7 -sinks 5 -kit nokit} \
        {-seed 7 -sinks 5 -kit sky130 -receivers wires} \
        {-seed 7 -sinks 5 -kit sky130 -sections 4}] {
        lassign [net_into $spef_work tree {*}$arguments] code message written
        list $code [lindex [split $message \n] 0] $written
    }
} -result [list \
    {1 {-sinks must lie from 1 to 2500, not 0} {}} \
    [list 1 "-sinks must lie from 1 to 2500, not [expr {$xd::spef::sink_limit + 1}]" {}] \
    {1 {-seed must lie from 1 to 2147483646, not 0} {}} \
    {1 {-seed: cannot read "x" as a whole number} {}} \
    {1 {tree needs -sinks: should be} {}} \
    {1 {unknown kit nokit; kits on this machine: sg13g2, sky130} {}} \
    {1 {-receivers must be ports or cells, not "wires"} {}} \
    {1 {unknown option -sections for a tree: should be} {}}]

test spef-3.7 {the largest sink count stays within the node limit} -body {
    set name [xd::net tree -seed 3 -sinks $xd::spef::sink_limit -kit sg13g2 -dir $spef_work]
    set nodes [llength [dict get [xd::spef::find_net $name] nodes]]
    expr {$nodes > $xd::spef::sink_limit && $nodes <= $xd::spef::node_limit}
} -result 1

test spef-3.7a {a drawn tree past the node limit fails, and one at the limit passes} -body {
    set pins [xd::spef::kit_pins [xd::kit::descriptor sky130]]
    set routing [xd::spef::routing [xd::kit::descriptor sky130] [dict get $pins units]]
    set nodes [llength [dict get [xd::spef::tree 7 5 $routing [dict get $pins receivers]] nodes]]
    set saved $xd::spef::node_limit
    try {
        set xd::spef::node_limit $nodes
        set at [llength [dict get [xd::spef::tree 7 5 $routing [dict get $pins receivers]] nodes]]
        set xd::spef::node_limit [expr {$nodes - 1}]
        set code [catch {xd::spef::tree 7 5 $routing [dict get $pins receivers]} message]
    } finally {
        set xd::spef::node_limit $saved
    }
    list [expr {$at == $nodes}] $code [string match "tree of seed 7 with 5 sinks grows to $nodes nodes, more than the limit of [expr {$nodes - 1}]" $message]
} -result {1 1 1}

test spef-3.7b {a tree far past the node limit stops at the first segment that passes it} -body {
    set saved $xd::spef::node_limit
    try {
        set xd::spef::node_limit 200
        lassign [net_into $spef_work tree -seed 3 -sinks $xd::spef::sink_limit -kit sg13g2] code message written
    } finally {
        set xd::spef::node_limit $saved
    }
    puts "spef: $message"

    # Allow one segment of the longest drawn length past the limit
    set pieces [expr {int(ceil([lindex $xd::spef::long_um 1] / double($xd::spef::section_um)))}]
    set matched [regexp {^tree of seed 3 with 2500 sinks grows to ([0-9]+) nodes, more than the limit of 200$} $message -> size]
    list $code $matched [expr {$matched && $size > 200 && $size <= 200 + $pieces}] $written
} -result {1 1 1 {}}

test spef-3.8 {a tree with one sink works} -body {
    set net [xd::spef::find_net [xd::net tree -seed 7 -sinks 1 -kit sky130 -dir $spef_work]]
    list [llength [dict get $net sinks]] [dict get $net shielded]
} -result {1 0}

test spef-3.9 {a cell sink is an instance pin with its wire capacitance alone} -body {
    set text [xd::read_text [file join $::xd_repo tests cases nets tree_sky130_1_6_cells.spef] SPEF]
    set net [xd::spef::find_net [xd::net tree -seed 1 -sinks 6 -kit sky130 -receivers cells -dir $spef_work]]
    set sink [lindex [dict get $net sinks] 0]
    lassign [lindex [dict get $net receivers] 0] cell pin
    set wire [expr {[lindex [dict get $net capacitance] $sink] * 1e12}]
    list [regexp "\n\\*I s1:$pin I \\*D $cell\n" $text] \
        [regexp "\n\[0-9\]+ s1:$pin [xd::spef::number $wire]\n" $text]
} -result {1 1}

# Routing layers

# Write a case platform with one RC file
proc case_platform {text} {
    set folder [file join $::spef_work flow platforms case]
    file mkdir $folder
    set channel [open [file join $folder setRC.tcl] w]
    puts $channel $text
    close $channel
    return [file join $::spef_work flow]
}

# Read a layer of the case platform
proc case_routing {text layer} {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [case_platform $text]
    try {
        return [xd::spef::routing [dict create routing [list case $layer]] {resistance 1000.0 capacitance 1e-12}]
    } finally {
        set ::env(FLOW_HOME) $saved
    }
}

test spef-4.1 {a layer is read in either option order and scaled to ohm and F per um} -body {
    set text "# case\nset_layer_rc -layer met2 -resistance 2.0e-03 -capacitance 1.0e-04\nset_layer_rc -layer met1 -capacitance 2.0E-04 -resistance 1.5e-03"
    set one [case_routing $text met1]
    set two [case_routing $text met2]
    list [format %.6g [dict get $one resistance]] [format %.6g [dict get $one capacitance]] \
        [format %.6g [dict get $two resistance]] [format %.6g [dict get $two capacitance]]
} -result {1.5 2e-16 2 1e-16}

test spef-4.2 {a missing layer, a garbled value and a misread unit fail} -body {
    list [catch {case_routing "set_layer_rc -layer met2 -resistance 1e-3 -capacitance 1e-4" met1} one] \
        [string match "*has no set_layer_rc line for layer met1" $one] \
        [catch {case_routing "set_layer_rc -layer met1 -resistance 1e-3x -capacitance 1e-4" met1} two] \
        [string match "*setRC.tcl:1: cannot read the -resistance of layer met1" $two] \
        [catch {case_routing "set_layer_rc -layer met1 -resistance 1 -capacitance 1e-4" met1} three] \
        [string match "*resistance of 1000.0 per um lies outside*" $three] \
        [catch {case_routing "set_layer_rc -layer met1 -resistance 1e-3" met1}]
} -result {1 1 1 1 1 1 1}

test spef-4.3 {the kits' own layers come from the flow platforms} -body {
    lmap kit {sky130 sg13g2} {
        set pins [xd::spef::kit_pins [xd::kit::descriptor $kit]]
        set routing [xd::spef::routing [xd::kit::descriptor $kit] [dict get $pins units]]
        list [dict get $routing platform] [dict get $routing layer] \
            [expr {[dict get $routing resistance] > 0.5 && [dict get $routing resistance] < 3}] \
            [expr {[dict get $routing capacitance] > 1e-16 && [dict get $routing capacitance] < 2e-16}]
    }
} -result {{sky130hd met1 1 1} {ihp-sg13g2 Metal2 1 1}}

test spef-4.4 {the resistance units of Liberty are read, and any other fails} -body {
    list [xd::spef::resistance_unit 1kohm] [xd::spef::resistance_unit {"1ohm"}] \
        [xd::spef::resistance_unit 100ohm] [catch {xd::spef::resistance_unit 1Mohm}] \
        [catch {xd::spef::resistance_unit 1kilo}] [catch {xd::spef::resistance_unit 2kohm}]
} -result {1000.0 1.0 100.0 1 1 1}

test spef-4.5 {the last line of a layer counts, as when the flow sources the file} -body {
    set text "set_layer_rc -layer met1 -resistance 1e-3 -capacitance 1e-4\nset_layer_rc -layer met1 -resistance 2e-3 -capacitance 1e-4"
    format %.6g [dict get [case_routing $text met1] resistance]
} -result 2

test spef-4.6 {each layer value fails just past its range and passes at its bounds} -body {
    lmap {resistance capacitance} {
        1e-5 1e-4 0.99e-5 1e-4 0.1 1e-4 0.101 1e-4
        1e-3 1e-5 1e-3 0.99e-5 1e-3 1e-3 1e-3 1.01e-3
    } {
        catch {case_routing "set_layer_rc -layer met1 -resistance $resistance -capacitance $capacitance" met1}
    }
} -result {0 1 0 1 0 1 0 1}

test spef-4.7 {a missing or garbled capacitance fails, and a line of another command is not read} -body {
    set good "set_layer_rc -layer met1 -resistance 1e-3 -capacitance 1e-4"
    list [catch {case_routing "set_layer_rc -layer met1 -resistance 1e-3" met1} one] \
        [string match "*setRC.tcl:1: cannot read the -capacitance of layer met1" $one] \
        [catch {case_routing "$good\nset_layer_rc -layer met1 -resistance 1e-3 -capacitance 1e-4e" met1} two] \
        [string match "*setRC.tcl:2: cannot read the -capacitance of layer met1" $two] \
        [format %.6g [dict get [case_routing "$good\nset_wire_rc -layer met1 -resistance 5e-3 -capacitance 1e-4" met1] resistance]]
} -result {1 1 1 1 1}

test spef-4.9 {a set_layer_rc line whose options do not come in pairs fails naming its line, for any layer} -body {
    set good "set_layer_rc -layer met1 -resistance 1e-3 -capacitance 1e-4"
    list [catch {case_routing "$good\nset_layer_rc -layer met1 -resistance 1e-3 -capacitance" met1} one] \
        [string match "*setRC.tcl:2: cannot read the set_layer_rc line, whose options do not come in pairs" $one] \
        [catch {case_routing "set_layer_rc -layer met2 -resistance\n$good" met1} two] \
        [string match "*setRC.tcl:1: cannot read the set_layer_rc line*" $two]
} -result {1 1 1 1}

# Receiver pins

# Read the pins of a case kit whose one input pin has the given capacitance
proc case_pins {value {home ""}} {
    if {$home eq ""} {
        set home [file join $::spef_work home[incr ::spef_pin_case]]
    }
    file mkdir [file join $home liberty]
    set attribute [expr {$value eq "" ? "" : "capacitance : $value ;"}]
    set text {library ("xd_case") {
  capacitive_load_unit (1, "pf") ;
  pulling_resistance_unit : "1kohm" ;
  cell ("BUF") {
    pin ("A") { direction : "input" ; ATTRIBUTE }
    pin ("X") { direction : "output" ; }
  }
}}
    set channel [open [file join $home liberty xd_case_corner.lib] w]
    puts $channel [string map [list ATTRIBUTE $attribute] $text]
    close $channel
    set saved $xd::home
    set xd::home $home
    try {
        return [xd::spef::kit_pins [dict create name case sink_corner corner driver BUF]]
    } finally {
        set xd::home $saved
    }
}

test spef-4.8 {a pin capacitance that is zero, negative, garbled or missing fails} -body {
    set pins [case_pins 0.002]
    set result [list [lindex [dict get $pins receivers] 0 0] [lindex [dict get $pins receivers] 0 1] \
        [format %.6g [lindex [dict get $pins receivers] 0 2]]]
    foreach value {0 -0.002 abc 2e-3x {}} {
        set code [catch {case_pins $value} message]
        lappend result [list $code [string match "*xd_case_corner.lib: pin A of BUF has no positive capacitance" $message]]
    }
    set result
} -result {BUF A 2e-15 {1 1} {1 1} {1 1} {1 1} {1 1}}

test spef-4.10 {a Liberty rewritten at once with another pin capacitance of the same length gives the new pins} -body {
    set home [file join $spef_work rewritten]
    set first [lindex [dict get [case_pins 0.002 $home] receivers] 0 2]
    set file [file join $home liberty xd_case_corner.lib]
    set stamp [file mtime $file]
    set size [file size $file]
    set second [lindex [dict get [case_pins 0.003 $home] receivers] 0 2]
    file mtime $file $stamp
    list [format %.6g $first] [format %.6g $second] [expr {[file size $file] == $size}] \
        [format %.6g [lindex [dict get [case_pins 0.003 $home] receivers] 0 2]]
} -result {2e-15 3e-15 1 3e-15}

# OpenSTA reading

test spef-5.1 {the reading check passes report_net lines and flags every other line} -body {
    set output [join {
        {xd: sky130 ss_n40C_1v28 1.28 V -40 C from /opt/x.lib}
        {xd: net ladder4: 4 sections, 5 nodes, 40 fF in all, written to /tmp/ladder4.spef}
        {xd: something else}
        {XD net a} {Net n0} { Pin capacitance: 0.0000000000} { Wire capacitance: 0.0400000000}
        { Total capacitance: 0.0400000000} { Number of drivers: 1} {} {Driver pins}
        { driver/X output (sky130_fd_sc_hd__buf_8)} {Load pins} { n1 output port}
        { s1/A input (sg13g2_nor3_2) 0.0060038799-0.0061726500} {XD done a}
        {XD net b} {Warning 1654: b.spef line 27, node n0:j7 not a pin or net:number}
        { Pin capacitance: 0} { Wire capacitance: 0} { Total capacitance: 0} {XD done b}
    } \n]
    set result [xd::spef::sta_output $output {a b c}]
    list [dict get $result nets a total] [dict exists $result nets b done] [dict get $result problems]
} -result {{0.0400000000 0.0400000000} 1 {{unclassified line from sta: "xd: something else"} {unclassified line from sta: "Warning 1654: b.spef line 27, node n0:j7 not a pin or net:number"} {sta did not finish net c}}}

test spef-5.2 {a net without its figures or cut off fails} -body {
    set output "XD net a\nNet n0\n Total capacitance: 0.04\nXD done a\nXD net b\nNet n0"
    dict get [xd::spef::sta_output $output {a b}] problems
} -result {{sta printed no pin, wire and total capacitance for net a} {sta did not finish net a} {sta did not finish net b}}

test spef-5.3 {the total check passes within 1e-6 and fails just past it in both directions} -body {
    set net [xd::spef::ladder 1 1000.0 1e-12]
    dict set net name one
    lmap total {1.0000009 0.9999991 1.0000011 0.9999989 {} 1.0x} {
        expr {[xd::spef::total_problem $net [dict create total [list $total $total]] 1e-12] eq ""}
    }
} -result {1 1 0 0 0 0}

test spef-5.4 {a cell range must hold the sum, and a missing total fails} -body {
    set net [xd::spef::ladder 1 1000.0 1e-12]
    dict set net name one
    list [xd::spef::total_problem $net {total {0.99 1.01}} 1e-12] \
        [string match "*misses*" [xd::spef::total_problem $net {total {1.001 1.01}} 1e-12]] \
        [string match "*misses*" [xd::spef::total_problem $net {total {0.98 0.999}} 1e-12]] \
        [xd::spef::total_problem $net {} 1e-12]
} -result {{} 1 1 {net one: sta gave no total capacitance}}

test spef-6.1 {OpenSTA's total capacitance of a ladder and a tree equals the nets' own sums} -constraints sta -body {
    set problems {}
    # Write into a folder whose name holds a space
    set folder [file join $spef_work "with space"]
    foreach {kit command} {
        sky130 {xd::net ladder -sections 4 -r 2k -c 40f -kit sky130}
        sg13g2 {xd::net tree -seed 7 -sinks 5 -kit sg13g2}
        sg13g2 {xd::net tree -seed 1 -sinks 6 -kit sg13g2 -receivers cells}
        sky130 {xd::net ladder -sections 3 -r 1k -c 0.0123456789f -kit sky130 -name tiny}
    } {
        set net [xd::spef::find_net [{*}$command -dir $folder]]
        set pins [xd::spef::kit_pins [xd::kit::descriptor $kit]]
        set result [xd::spef::sta_read [list "read_liberty [list [dict get $pins file]]"] [list $net] \
            [file join $folder sta_$kit]]
        lappend problems {*}[dict get $result problems]
        if {[dict get $result stopped] ne ""} {
            lappend problems [dict get $result stopped]
        }
        set name [dict get $net name]
        if {[dict exists $result nets $name]} {
            set problem [xd::spef::total_problem $net [dict get $result nets $name] [dict get $pins units capacitance]]
            if {$problem ne ""} {
                lappend problems $problem
            }
            puts [format "spef: %s total capacitance %s pF from sta, %.10g pF summed" $name \
                [dict get $result nets $name total] [expr {[xd::spef::total_capacitance $net] * 1e12}]]
        }
    }
    set problems
} -result {}

# SPICE elements

test spef-7.1 {a node capacitor holds its wire and its load, and a bare node has none} -body {
    set net [xd::spef::new_net tree]
    xd::spef::add_node net n0 -1 0.0 0.0
    xd::spef::add_node net n1 0 100.0 1e-15
    xd::spef::add_node net s1 1 200.0 2e-15
    xd::spef::add_node net s2 1 50.0 0.0
    dict set net load {0.0 0.0 3e-15 4e-15}
    xd::spef::spice_network $net
} -result "rn1 n0 n1 100\ncn1 n1 0 1e-15\nrs1 n1 s1 200\ncs1 s1 0 5e-15\nrs2 n1 s2 50\ncs2 s2 0 4e-15"

test spef-7.2 {every sink capacitor of a drawn tree adds the receiver pin to the wire} -body {
    set net [xd::spef::find_net [xd::net tree -seed 7 -sinks 5 -kit sg13g2 -dir $spef_work]]
    set lines [split [xd::spef::spice_network $net] \n]
    set misses {}
    foreach sink [dict get $net sinks] {
        set name [lindex [dict get $net nodes] $sink]
        set sum [expr {[lindex [dict get $net capacitance] $sink] + [lindex [dict get $net load] $sink]}]
        if {"c$name $name 0 [xd::spef::number $sum]" ni $lines || [lindex [dict get $net load] $sink] <= 0} {
            lappend misses $name
        }
    }
    list [llength [dict get $net sinks]] $misses
} -result {5 {}}

# Clean up
file delete -force $spef_work
set xd::state $spef_saved_state
cleanupTests
