# Table lookup
namespace eval xd::table {
    # Count the lookups outside the grid
    variable extrapolated 0
}

# Return the extrapolation count
proc xd::table::extrapolated_count {} {
    variable extrapolated
    return $extrapolated
}

# Reset the extrapolation count
proc xd::table::reset_count {} {
    variable extrapolated
    set extrapolated 0
    return
}

# Check one index
proc xd::table::check_index {table key} {
    if {![dict exists $table $key]} {
        error "table has no $key"
    }
    set index [dict get $table $key]
    if {[llength $index] < 2} {
        error "$key has [llength $index] point(s); a lookup needs at least two"
    }
    set previous ""
    foreach x $index {
        if {![string is double -strict $x]} {
            error "$key value \"$x\" is not a number"
        }
        if {$previous ne "" && !($x > $previous)} {
            error "$key is not increasing: $previous then $x"
        }
        set previous $x
    }
    return $index
}

# Locate a point on an index
proc xd::table::locate {index x} {
    set last [expr {[llength $index] - 1}]
    set outside 0
    if {$x < [lindex $index 0]} {
        set j 0
        set outside 1
    } elseif {$x > [lindex $index $last]} {
        set j [expr {$last - 1}]
        set outside 1
    } else {
        set j 0
        while {$j < $last - 1 && $x > [lindex $index $j+1]} {
            incr j
        }
    }
    set a [lindex $index $j]
    set b [lindex $index $j+1]
    return [list $j [expr {($x - $a) / double($b - $a)}] $outside]
}

# Look up a table
# Extrapolate outside the grid from the end interval, as OpenSTA does,
# and count each such lookup.
proc xd::table::lookup {table x1 {x2 ""}} {
    variable extrapolated

    # Check the lookup points and indexes
    if {![string is double -strict $x1]} {
        error "lookup point \"$x1\" is not a number"
    }
    set index_1 [check_index $table index_1]
    if {![dict exists $table values]} {
        error "table has no values"
    }
    set values [dict get $table values]
    set two_d [dict exists $table index_2]
    if {$two_d} {
        if {$x2 eq ""} {
            error "2-D table needs two lookup points"
        }
        if {![string is double -strict $x2]} {
            error "lookup point \"$x2\" is not a number"
        }
        set index_2 [check_index $table index_2]
    } else {
        if {$x2 ne ""} {
            error "1-D table given two lookup points"
        }
        set index_2 {}

        # Turn the one row of a 1-D table into a column
        if {[llength $values] != 1} {
            error "1-D table has [llength $values] rows of values, expected 1"
        }
        set values [list {*}[lindex $values 0]]
        set rows {}
        foreach v $values {
            lappend rows [list $v]
        }
        set values $rows
    }

    # Check the values
    set columns [expr {$two_d ? [llength $index_2] : 1}]
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows of values for [llength $index_1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != $columns} {
            error "table row \"$row\" has [llength $row] values, expected $columns"
        }
        foreach v $row {
            if {![string is double -strict $v]} {
                error "table value \"$v\" is not a number"
            }
        }
    }

    # Interpolate
    lassign [locate $index_1 $x1] i t1 out1
    if {$two_d} {
        lassign [locate $index_2 $x2] j t2 out2
        set v00 [lindex $values $i $j]
        set v01 [lindex $values $i $j+1]
        set v10 [lindex $values $i+1 $j]
        set v11 [lindex $values $i+1 $j+1]
        set result [expr {(1 - $t1) * (1 - $t2) * $v00 + $t1 * (1 - $t2) * $v10
                          + (1 - $t1) * $t2 * $v01 + $t1 * $t2 * $v11}]
    } else {
        set out2 0
        set v0 [lindex $values $i 0]
        set v1 [lindex $values $i+1 0]
        set result [expr {(1 - $t1) * $v0 + $t1 * $v1}]
    }
    if {$out1 || $out2} {
        incr extrapolated
    }
    return $result
}
