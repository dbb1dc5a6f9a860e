# SPEF reading gate
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd
source [file join $xd::home scripts net_cases.tcl]

set folder [file join $xd::home build nets gate]
file delete -force $folder
set failures 0

# Report a failure
proc fail {message} {
    puts "spef gate: FAILED: $message"
    incr ::failures
}

# Report what sta could not read
proc fail_reading {label result} {
    if {[dict get $result stopped] ne ""} {
        fail "$label: [dict get $result stopped]"
    }
    foreach problem [dict get $result problems] {
        fail "$label: $problem"
    }
}

foreach kit {sky130 sg13g2} {
    set kit_folder [file join $folder $kit]
    set nets {}

    # Write the ladders of 1 to 8 sections and an undriven one
    for {set sections 1} {$sections <= 8} {incr sections} {
        lappend nets [xd::spef::find_net [xd::net ladder -sections $sections -r 2k -c 40f -kit $kit -dir $kit_folder]]
    }
    lappend nets [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -kit $kit -driver none \
        -name open4 -dir $kit_folder]]

    # Write the deepest ladder the node limit allows
    lappend nets [xd::spef::find_net [xd::net ladder -sections [expr {$xd::spef::node_limit - 1}] \
        -r 2k -c 40f -kit $kit -name deepest -dir $kit_folder]]

    # Write the committed trees again and compare them
    foreach command $xd_net_cases {
        if {[dict get [lrange $command 2 end] -kit] ne $kit} {
            continue
        }
        set net [xd::spef::find_net [{*}$command -dir $kit_folder]]
        lappend nets $net
        set name [dict get $net name]
        set committed [file join $xd::home tests cases nets $name.spef]
        if {[catch {xd::read_text $committed "committed SPEF"} text]} {
            fail $text
        } elseif {$text ne [xd::read_text [dict get $net spef] SPEF]} {
            fail "$name is not written again byte for byte as $committed"
        } else {
            puts "spef gate: $name equals its committed SPEF"
        }
    }

    # Read them all into one child sta
    set pins [xd::spef::kit_pins [xd::kit::descriptor $kit]]
    puts "spef gate: reading [llength $nets] $kit nets into sta with [dict get $pins file]"
    set result [xd::spef::sta_read [list "read_liberty [list [dict get $pins file]]"] $nets $kit_folder]
    fail_reading $kit $result

    # Compare the total capacitance
    foreach net $nets {
        set name [dict get $net name]
        if {![dict exists $result nets $name done]} {
            continue
        }
        set problem [xd::spef::total_problem $net [dict get $result nets $name] [dict get $pins units capacitance]]
        if {$problem ne ""} {
            fail "$kit: $problem"
        } else {
            puts [format "spef gate: %-24s read with no warning, %s pF in all" $name \
                [join [lsort -unique [dict get $result nets $name total]] " to "]]
        }
    }
}

# Run the client's commands inside sta
# The child loads the kit's lowest-supply corner, so its shipped Liberty is
# the one library read, and writes the two nets of the statement of work.
foreach kit {sky130 sg13g2} {
    set inside [file join $folder inside_$kit]
    set outside [file join $folder outside_$kit]
    set commands [list "xd::net ladder -sections 4 -r 2k -c 40f" "xd::net tree -seed 7 -sinks 5"]
    set nets {}
    foreach command $commands {
        set net [xd::spef::find_net [{*}$command -kit $kit -dir $outside]]
        dict set net spef [file join $inside [file tail [dict get $net spef]]]
        dict set net verilog [file join $inside [file tail [dict get $net verilog]]]
        lappend nets $net
    }
    set prelude [list "lappend auto_path [list [file join $xd::home tcl]]" "package require xd" \
        "xd::load_kit $kit -corner lowest_vdd"]
    foreach command $commands {
        lappend prelude "$command -dir [list $inside]"
    }
    puts "spef gate: running [join $commands { and }] inside sta after xd::load_kit $kit"
    set result [xd::spef::sta_read $prelude $nets $inside]
    fail_reading "$kit inside sta" $result
    foreach net $nets {
        set name [dict get $net name]
        foreach extension {spef v} {
            set file [file join $inside $name.$extension]
            if {[catch {xd::read_text $file "net file"} text]} {
                fail $text
            } elseif {$text ne [xd::read_text [file join $outside $name.$extension] "net file"]} {
                fail "$file written inside sta differs from the one written in tclsh"
            }
        }
        if {[dict exists $result nets $name done]} {
            puts [format "spef gate: %-24s written and read inside sta with no warning, %s pF in all" $name \
                [join [lsort -unique [dict get $result nets $name total]] " to "]]
        }
    }
}

if {$failures} {
    puts "spef gate: $failures failures"
    exit 1
}
puts "spef gate: passed; sta read every written SPEF with no error or warning"
