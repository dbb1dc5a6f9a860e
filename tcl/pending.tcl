# Pending list rules
namespace eval xd::pending {
    # Checks whose misses are accuracy gates and may never stand pending
    variable accuracy_checks {arcs reference gate}
}

# Read the rows of a pending file
proc xd::pending::read_rows {file} {
    if {![file readable $file]} {
        error "cannot read the pending list $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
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
