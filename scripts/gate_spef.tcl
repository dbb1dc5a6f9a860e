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

foreach kit {sky130 sg13g2} {
    set kit_folder [file join $folder $kit]
    set nets {}

    # Write the ladders of 1 to 8 sections and an undriven one
    for {set sections 1} {$sections <= 8} {incr sections} {
        lappend nets [xd::spef::find_net [xd::net ladder -sections $sections -r 2k -c 40f -kit $kit -dir $kit_folder]]
    }
    lappend nets [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -kit $kit -driver none \
        -name open4 -dir $kit_folder]]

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
    set result [xd::spef::sta_read [dict get $pins file] $nets $kit_folder]
    if {[dict get $result stopped] ne ""} {
        fail "$kit: [dict get $result stopped]"
    }
    foreach problem [dict get $result problems] {
        fail "$kit: $problem"
    }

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

if {$failures} {
    puts "spef gate: $failures failures"
    exit 1
}
puts "spef gate: passed; sta read every written SPEF with no error or warning"
