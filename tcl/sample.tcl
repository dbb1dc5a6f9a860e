# CI table sample
namespace eval xd::sample {
    # Name the arc and table groups that a sample may list
    variable pin_re {[A-Za-z_][A-Za-z0-9_]*}
    variable senses {positive_unate pos negative_unate neg}
    variable clocked_types {rising_edge falling_edge clear preset}
    variable groups {cell_rise cell_fall rise_transition fall_transition}
    variable constraint_groups {rise_constraint fall_constraint}

    # Match the timing types of constraint groups
    variable constraint_types {
        setup_* hold_* non_seq_setup_* non_seq_hold_* recovery_* removal_*
        skew_* nochange_* min_pulse_width minimum_period
    }

    # Stop a sample file after this many commands
    variable command_limit 100000
}

# Match an arc name
proc xd::sample::arc_re {} {
    variable pin_re
    variable senses
    variable clocked_types
    set kinds [join [list {*}[dict values $senses] {*}$clocked_types] |]
    return "^($pin_re)-($pin_re)-($kinds)(?:-((?:$pin_re\[01\])+))?\$"
}

# Evaluate a sample file in a safe interpreter
# Reject a key named twice, since dict create keeps only its last value
# and a corner or cell would drop out of the sample unnoticed.
proc xd::sample::evaluate {file} {
    variable command_limit
    set text [xd::read_text $file "sample file"]
    set child [interp create -safe]
    try {
        # Hide the commands that can loop or wait without running a command
        # The command limit counts only commands, so an empty loop body
        # would never reach it.
        foreach name {while for time vwait update after} {
            $child hide $name
        }
        interp limit $child commands -value $command_limit
        $child eval {
            proc ::sample_dict_create {args} {
                if {[llength $args] % 2} {
                    error "dict create is given an odd number of words"
                }
                set seen {}
                foreach {key value} $args {
                    if {[::tcl::dict::exists $seen $key]} {
                        error "$key is named twice"
                    }
                    ::tcl::dict::set seen $key 1
                }
                return [::tcl::dict::create {*}$args]
            }
            namespace ensemble configure ::dict -map \
                [::tcl::dict::replace [namespace ensemble configure ::dict -map] create ::sample_dict_create]
        }
        if {[catch {$child eval $text} result]} {
            error "the sample file $file does not evaluate: $result"
        }
    } finally {
        interp delete $child
    }
    return $result
}

# Check a word list of key and value pairs
proc xd::sample::pairs {value what} {
    if {[catch {llength $value} count] || $count % 2} {
        error "$what is not a dict"
    }
    set seen {}
    foreach {key item} $value {
        if {[dict exists $seen $key]} {
            error "$what names $key twice"
        }
        dict set seen $key 1
    }
    return $value
}

# Read and check a sample file
proc xd::sample::read {file} {
    variable groups
    variable constraint_groups
    set sample [pairs [evaluate $file] "the sample file $file"]
    set arc_re [arc_re]
    set kits [xd::kit::names]
    set result {}
    foreach {name cells} $sample {
        set where "the sample file $file at $name"

        # Check the corner name
        if {![regexp {^([a-z0-9]+)_(.+)$} $name -> kit corner]} {
            error "$where: $name is not a KIT_CORNER name"
        }
        if {$kit ni $kits} {
            error "$where: $kit is not a kit on this machine ([join $kits {, }])"
        }
        if {![dict exists [xd::kit::descriptor $kit] corners $corner]} {
            error "$where: kit $kit has no corner $corner"
        }
        pairs $cells $where
        if {![llength $cells]} {
            error "$where: no cell is named"
        }

        # Check each cell's tables
        set checked {}
        foreach {cell tables} $cells {
            set where "the sample file $file at $name, cell $cell"
            if {[catch {llength $tables} count]} {
                error "$where: the tables are not a list"
            }
            if {!$count} {
                error "$where: no table is named"
            }
            set seen {}
            foreach table $tables {
                if {[catch {llength $table} size] || $size != 2} {
                    error "$where: \"$table\" is not a pair of arc and table group"
                }
                lassign $table arc group
                if {$group in $constraint_groups} {
                    error "$where: \"$table\" names a constraint table, and CI builds no constraint table"
                }
                if {$group ni $groups} {
                    error "$where: \"$table\" names the group $group; CI builds only [join $groups {, }] and no constraint table"
                }
                if {![regexp -- $arc_re $arc]} {
                    error "$where: \"$table\" names no arc that the characteriser writes (RELATED-OUTPUT-SENSE or RELATED-OUTPUT-TYPE, then -SUFFIX for a when condition)"
                }
                if {[dict exists $seen [list $arc $group]]} {
                    error "$where: \"$table\" is named twice"
                }
                dict set seen [list $arc $group] 1
            }

            # Require each delay table with its transition table
            # OpenSTA warns on a timing group that holds one without the
            # other, and both come from the same runs.
            foreach key [dict keys $seen] {
                lassign $key arc group
                set partner [dict get {cell_rise rise_transition rise_transition cell_rise
                    cell_fall fall_transition fall_transition cell_fall} $group]
                if {![dict exists $seen [list $arc $partner]]} {
                    error "$where: $arc $group is named without $arc $partner"
                }
            }
            dict set checked $cell [lmap table $tables {list {*}$table}]
        }
        dict set result $name $checked
    }
    return $result
}

# Give one corner's tables in the kit's cell order
proc xd::sample::corner_tables {sample name cells} {
    if {![dict exists $sample $name]} {
        error "the sample names no corner $name"
    }
    set chosen [dict get $sample $name]
    foreach cell [dict keys $chosen] {
        if {$cell ni $cells} {
            error "the sample names $cell at $name, which the kit descriptor does not list"
        }
    }
    set result {}
    foreach cell $cells {
        if {[dict exists $chosen $cell]} {
            dict set result $cell [dict get $chosen $cell]
        }
    }
    return $result
}

# Tell a constraint timing type
proc xd::sample::constraint_type {type} {
    variable constraint_types
    foreach pattern $constraint_types {
        if {[string match $pattern $type]} {
            return 1
        }
    }
    return 0
}

# Give the suffix of a when condition
proc xd::sample::when_suffix {when} {
    variable pin_re
    if {[string trim $when] eq ""} {
        error "cannot read the empty when condition"
    }
    set suffix ""
    foreach term [split $when &] {
        if {![regexp "^\\s*(!?)\\s*($pin_re)\\s*\$" $term -> bang pin]} {
            error "cannot read the when condition \"$when\": the term \"$term\" is not a pin or ! and a pin"
        }
        append suffix $pin [expr {$bang eq "!" ? 0 : 1}]
    }
    return $suffix
}

# Name the arc of a timing group
proc xd::sample::liberty_arc {timing output} {
    variable pin_re
    variable senses
    variable clocked_types
    set where "timing group of $output (line [dict get $timing line])"
    set related [xd::lib::attr $timing related_pin ""]
    foreach pin [list $related $output] {
        if {![regexp "^$pin_re\$" $pin]} {
            error "$where: cannot name an arc of the pin \"$pin\""
        }
    }

    # Name the sense or type
    set type [xd::lib::attr $timing timing_type combinational]
    if {$type eq "combinational"} {
        set sense [xd::lib::attr $timing timing_sense ""]
        if {![dict exists $senses $sense]} {
            error "$where: cannot name a combinational arc of timing_sense \"$sense\""
        }
        set kind [dict get $senses $sense]
    } elseif {$type in $clocked_types} {
        set kind $type
    } else {
        error "$where: cannot name an arc of timing_type $type"
    }
    set arc $related-$output-$kind

    # Add the when suffix
    if {[dict exists $timing attrs when]} {
        if {[catch {when_suffix [dict get $timing attrs when]} suffix]} {
            error "$where: $suffix"
        }
        append arc -$suffix
    }
    return $arc
}

# Collect the names of a node's groups
proc xd::sample::group_names {node} {
    set names {}
    foreach child [dict get $node groups] {
        lappend names [dict get $child name] {*}[group_names $child]
    }
    return $names
}

# Cut one cell down to its named tables
proc xd::sample::cell_subset {cell tables} {
    variable groups
    set name [dict get $cell name]
    set wanted {}
    foreach table $tables {
        lassign $table arc group
        dict lappend wanted $arc $group
    }

    # Keep every pin, and only the named tables of each timing group
    set found {}
    set kept {}
    foreach child [dict get $cell groups] {
        if {[dict get $child type] in {bus bundle}} {
            error "cell $name holds the [dict get $child type] [dict get $child name], whose pins the subset cannot cut"
        }
        if {[dict get $child type] ne "pin"} {
            lappend kept $child
            continue
        }
        set pin [dict get $child name]
        set pin_groups {}
        foreach timing [dict get $child groups] {
            if {[dict get $timing type] ne "timing"} {
                lappend pin_groups $timing
                continue
            }
            if {[constraint_type [xd::lib::attr $timing timing_type combinational]]} {
                continue
            }
            if {[catch {liberty_arc $timing $pin} arc]} {
                error "cell $name: $arc"
            }
            if {[dict exists $found $arc]} {
                error "cell $name holds the arc $arc in two timing groups"
            }
            dict set found $arc {}
            if {![dict exists $wanted $arc]} {
                continue
            }
            set table_groups {}
            foreach table [dict get $timing groups] {
                set group [dict get $table type]
                if {$group ni [dict get $wanted $arc]} {
                    continue
                }
                if {$group in [dict get $found $arc]} {
                    error "cell $name arc $arc holds $group twice"
                }
                dict lappend found $arc $group
                lappend table_groups $table
            }
            dict set timing groups $table_groups
            lappend pin_groups $timing
        }
        dict set child groups $pin_groups
        lappend kept $child
    }

    # Fail on a named table that the cell lacks
    foreach table $tables {
        lassign $table arc group
        if {![dict exists $found $arc]} {
            error "the sample names $arc $group of $name, but the cell has no arc $arc"
        }
        if {$group ni [dict get $found $arc]} {
            error "the sample names $arc $group of $name, but the arc $arc has no $group"
        }
    }
    dict set cell groups $kept
    return $cell
}

# Cut a library down to one corner's sample tables
proc xd::sample::subset {library tables} {
    set label "library [dict get $library name]"

    # Cut each named cell
    set cells {}
    foreach group [dict get $library groups] {
        if {[dict get $group type] ne "cell"} {
            continue
        }
        set name [dict get $group name]
        if {![dict exists $tables $name]} {
            continue
        }
        if {[dict exists $cells $name]} {
            error "$label holds the cell $name twice"
        }
        if {[catch {cell_subset $group [dict get $tables $name]} cell]} {
            error "$label: $cell"
        }
        dict set cells $name $cell
    }
    dict for {name cell_tables} $tables {
        if {![dict exists $cells $name]} {
            lassign [lindex $cell_tables 0] arc group
            error "$label: the sample names $arc $group of $name, but the library has no cell $name"
        }
    }

    # Find the templates that the kept tables use
    set used {}
    dict for {name cell} $cells {
        foreach table_name [group_names $cell] {
            dict set used $table_name 1
        }
    }

    # Keep the other groups in the library's order
    set kept {}
    foreach group [dict get $library groups] {
        set type [dict get $group type]
        if {$type eq "cell"} {
            if {[dict exists $cells [dict get $group name]]} {
                lappend kept [dict get $cells [dict get $group name]]
            }
        } elseif {[string match *_template $type]} {
            if {[dict exists $used [dict get $group name]]} {
                lappend kept $group
            }
        } else {
            lappend kept $group
        }
    }
    dict set library groups $kept
    return $library
}
