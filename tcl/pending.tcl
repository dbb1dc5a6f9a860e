# Pending list rules
namespace eval xd::pending {
    # Checks whose misses are accuracy gates and may never stand pending
    variable accuracy_checks {arcs reference gate}
}

# Read the rows of a pending file
proc xd::pending::read_rows {file} {
    set text [xd::read_text $file "pending list"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_*.-]+(?::[^\s:]+){1,2})\s+(\S.*)$} $line -> key reason]} {
            error "$file:$number: cannot read the row \"$line\""
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Return the rows that hold an accuracy gate
proc xd::pending::accuracy_rows {rows} {
    variable accuracy_checks
    set found {}
    foreach row $rows {
        set check [lindex [split [lindex $row 0] :] 1]
        if {$check in $accuracy_checks} {
            lappend found $row
        }
    }
    return $found
}

# Return the reason a corner is left out, or nothing
proc xd::pending::left_out_corner {file kit corner} {
    foreach row [read_rows $file] {
        if {[lindex $row 0] eq "$kit:liberty:$corner/present"} {
            return [lindex $row 1]
        }
    }
    return ""
}

# Read a characterisation summary
proc xd::pending::read_summary {file} {
    set text [xd::read_text $file "characterisation summary"]
    set summary {}
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} count] || $count != 2
            || [catch {dict get [lindex $line 1] status} status] || $status ni {ok failed}} {
            error "$file: cannot read the line \"$line\""
        }
        dict set summary [lindex $line 0] [lindex $line 1]
    }
    if {![dict size $summary]} {
        error "$file holds no cell"
    }
    return $summary
}

# Return the left-out cells that no row names
proc xd::pending::unlisted_cells {rows kit corner summary} {
    set keys [lmap row $rows {lindex $row 0}]
    set unlisted {}
    dict for {cell facts} $summary {
        if {[dict get $facts status] eq "ok"} {
            continue
        }
        if {"$kit:liberty:$cell/$corner/present" ni $keys && "$kit:liberty:$corner/present" ni $keys} {
            lappend unlisted $cell
        }
    }
    return $unlisted
}

# Return the left-out arcs that no row names
# An arc is named as xd:arc:CELL/ARC/CORNER, or by its whole corner.
proc xd::pending::unlisted_arcs {rows kit corner summary} {
    set keys [lmap row $rows {lindex $row 0}]
    set unlisted {}
    dict for {cell facts} $summary {
        if {[dict get $facts status] ne "ok" || ![dict exists $facts left_out_arcs]} {
            continue
        }
        foreach arc [dict keys [dict get $facts left_out_arcs]] {
            if {"xd:arc:$cell/$arc/$corner" ni $keys && "$kit:liberty:$corner/present" ni $keys} {
                lappend unlisted $cell/$arc
            }
        }
    }
    return $unlisted
}

# Return the present items of a sign-off report that only a wildcard row holds
proc xd::pending::unnamed_present_items {rows name items cells} {
    set keys [lmap row $rows {lindex $row 0}]
    set unnamed {}
    foreach item $items {
        if {![dict exists $item name] || ![dict exists $item status]} {
            error "a sign-off item lacks its name or status: $item"
        }
        set item_name [dict get $item name]
        if {[dict get $item status] eq "pass" || ![string match */present $item_name]} {
            continue
        }
        set parts [split $item_name /]

        # Name a left-out corner, or a built cell, by its own row
        if {[llength $parts] == 2 || ([llength $parts] == 3 && [lindex $parts 0] in $cells)} {
            if {"$name:liberty:$item_name" ni $keys} {
                lappend unnamed $item_name
            }
        }
    }
    return $unnamed
}

# Give the arcs, tables, largest grid and points of a summary line
proc xd::pending::summary_row {facts} {
    if {[dict get $facts status] ne "ok"} {
        return {- - - -}
    }
    set slews 0
    set loads 0
    foreach {whole n m} [regexp -all -inline {([0-9]+) x ([0-9]+)} [dict get $facts grid]] {
        set slews [expr {max($slews, $n)}]
        set loads [expr {max($loads, $m)}]
    }
    return [list [dict get $facts arcs] [dict get $facts tables] "${slews}x$loads" [dict get $facts points]]
}

# Give the note of a summary line
proc xd::pending::summary_note {facts} {
    if {[dict exists $facts reason]} {
        return [dict get $facts reason]
    }
    if {[dict exists $facts left_out_arcs] && [dict size [dict get $facts left_out_arcs]]} {
        return "arcs left out: [join [dict keys [dict get $facts left_out_arcs]] {, }]"
    }
    return ""
}
