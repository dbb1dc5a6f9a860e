# Yosys mapping check
package require json

namespace eval xd::map {
    # Keep ABC off the full adder, because a multi-output cell in the
    # library makes it warn. The patterns are globs and match no sg13g2 cell.
    variable dont_use {sky130_fd_sc_hd__fa_1}
    variable serial 0

    # Name the flop that each kit's design maps to
    variable flops {
        sky130 sky130_fd_sc_hd__dfxtp_1
        sg13g2 sg13g2_dfrbp_1
    }
}

# Look up the flops of a kit
proc xd::map::kit_flops {kit} {
    variable flops
    if {![dict exists $flops $kit]} {
        error "no flop is listed for kit $kit"
    }
    return [dict get $flops $kit]
}

# Find yosys on PATH
proc xd::map::executable {} {
    set path ""
    if {[info exists ::env(PATH)]} {
        set path $::env(PATH)
    }
    foreach directory [split $path :] {
        set file [file join $directory yosys]
        if {$directory ne "" && [file isfile $file] && [file executable $file]} {
            return $file
        }
    }
    error "yosys is not on PATH"
}

# List the cells of a Liberty file
proc xd::map::liberty_cells {file} {
    set text [xd::read_text $file Liberty]
    set cells {}
    foreach {-> name} [regexp -all -inline {(?:^|[\s;{}])cell\s*\(\s*"?([^\s"()]+)"?\s*\)} $text] {
        lappend cells $name
    }
    return $cells
}

# Write the Yosys script
proc xd::map::script {liberty design top folder} {
    variable dont_use
    set quoted [string cat \" $liberty \"]
    set options [join [lmap pattern $dont_use {string cat "-dont_use " $pattern}]]
    set lines [list \
        "read_liberty -lib $quoted" \
        "read_verilog \"$design\"" \
        "synth -top $top -flatten" \
        "dfflibmap -liberty $quoted" \
        "abc -liberty $quoted $options" \
        "opt_clean" \
        "check -assert" \
        "tee -q -o \"[file join $folder stat.json]\" stat -json -liberty $quoted" \
        "write_verilog -noattr \"[file join $folder mapped.v]\""]
    return "[join $lines \n]\n"
}

# Pick Yosys's own warnings from its log
# Yosys echoes every line of ABC's output behind "ABC: ", and those are
# not its own. Its own may carry a source location ("x.v:8: Warning: ...").
proc xd::map::warnings {text} {
    set found {}
    set total 0
    foreach line [split $text \n] {
        if {[string match "ABC:*" $line]} {
            continue
        }
        if {[regexp {^Warnings: [0-9]+ unique messages?, ([0-9]+) total} $line -> total]} {
            continue
        }
        if {[string match -nocase *warning:* $line]} {
            lappend found $line
        }
    }

    # Check the closing count
    if {$total > 0 && ![llength $found]} {
        lappend found "Yosys counts $total warnings that no log line shows"
    }
    return $found
}

# Tell whether a cell is dont_use
proc xd::map::is_dont_use {cell} {
    variable dont_use
    foreach pattern $dont_use {
        if {[string match $pattern $cell]} {
            return 1
        }
    }
    return 0
}

# Judge the mapped cell counts
proc xd::map::judge_cells {types cells} {
    set count 0
    set failures {}
    dict for {type number} $types {
        if {[string match {$*} $type]} {
            lappend failures "$number unmapped $type left in the netlist"
        } elseif {$type ni $cells} {
            lappend failures "$number $type, which the Liberty does not hold"
        } elseif {[is_dont_use $type]} {
            lappend failures "$number $type, which is dont_use"
        } else {
            incr count $number
        }
    }
    if {$count == 0} {
        lappend failures "the netlist holds no cell of the Liberty"
    }
    return [list $count $failures]
}

# Check the names of the required cells
proc xd::map::check_required {required} {
    if {[catch {llength $required}]} {
        error "cannot read the required cells \"$required\""
    }
    set seen {}
    foreach cell $required {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "cannot read the required cell \"$cell\""
        }
        if {$cell in $seen} {
            error "the required cell $cell is listed twice"
        }
        lappend seen $cell
    }
}

# Name the required cells that the Liberty lacks
proc xd::map::judge_liberty {cells required} {
    set failures {}
    foreach cell $required {
        if {$cell ni $cells} {
            lappend failures "the Liberty holds no $cell, which the design must map to"
        }
    }
    return $failures
}

# Name the required cells that the netlist lacks
proc xd::map::judge_required {types cells required} {
    set failures {}
    foreach cell $required {
        if {$cell in $cells && ![dict exists $types $cell]} {
            lappend failures "the netlist holds no $cell, which the design must map to"
        }
    }
    return $failures
}

# Read the cell counts that stat wrote
proc xd::map::read_stats {file} {
    set text [xd::read_text $file "Yosys statistics"]
    if {[catch {::json::json2dict $text} stats] || ![dict exists $stats design num_cells_by_type]} {
        error "cannot read the cell counts in $file"
    }
    return [dict get $stats design num_cells_by_type]
}

# Check that the Liberty and the design can be read
proc xd::map::check_inputs {liberty design} {
    foreach {file what} [list $liberty Liberty $design design] {
        if {![file isfile $file] || ![file readable $file]} {
            error "cannot read the $what $file"
        }
    }
}

# Map a design with a Liberty
# Each required cell must appear in the mapped netlist at least once.
proc xd::map::run {liberty design top folder {required {}}} {
    variable serial

    # Check the inputs
    check_inputs $liberty $design
    check_required $required
    set liberty [file normalize $liberty]
    set design [file normalize $design]
    set cells [liberty_cells $liberty]
    set yosys [executable]

    # Write the script
    set folder [file normalize $folder]
    file mkdir $folder
    set log [file join $folder yosys.log]
    set stats [file join $folder stat.json]
    set netlist [file join $folder mapped.v]
    file delete $log $stats $netlist
    set script [file join $folder map.ys]
    set channel [open $script w]
    puts -nonewline $channel [script $liberty $design $top $folder]
    close $channel

    # Run yosys
    # Give each run a short TMPDIR of its own. ABC hangs when its temporary
    # folder has a long path, and Yosys keeps converted Liberty files in a
    # cache under TMPDIR, keyed on the path and trusted when no older than
    # the Liberty to the second, so a Liberty rewritten in place could be
    # mapped with its previous contents.
    set temporary /tmp/xd-map-[pid]-[incr serial]
    file delete -force $temporary
    file mkdir $temporary
    set status 0
    try {
        exec env TMPDIR=$temporary $yosys -l $log -s $script >& [file join $folder yosys.out]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error message {
        error "cannot run yosys: $message"
    } finally {
        file delete -force $temporary
    }

    # Judge the exit status and the log
    set failures [judge_liberty $cells $required]
    if {$status != 0} {
        lappend failures "yosys exited with status $status"
    }
    if {[catch {xd::read_text $log "Yosys log"} text]} {
        lappend failures $text
        set text ""
    }
    foreach line [split $text \n] {
        if {[string match ERROR:* $line]} {
            lappend failures $line
        }
    }
    lappend failures {*}[warnings $text]

    # Judge the netlist
    set count 0
    set counts {}
    if {$status == 0} {
        if {![file isfile $netlist]} {
            lappend failures "yosys wrote no netlist $netlist"
        }
        if {[catch {read_stats $stats} types]} {
            lappend failures $types
        } else {
            lassign [judge_cells $types $cells] count found
            lappend failures {*}$found
            lappend failures {*}[judge_required $types $cells $required]
            foreach cell $required {
                dict set counts $cell [expr {[dict exists $types $cell] ? [dict get $types $cell] : 0}]
            }
        }
    }

    return [dict create passed [expr {![llength $failures]}] failures $failures \
        cells $count required $counts folder $folder log $log netlist $netlist]
}
