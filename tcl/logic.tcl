# Cell logic and side states
namespace eval xd::logic {}

# Split a Liberty function into tokens
proc xd::logic::tokens {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest blank]} {
            incr position [string length $blank]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?} $rest name]} {
            lappend tokens $name
            incr position [string length $name]
        } elseif {[string index $rest 0] in {! ' & * | + ^ ( ) 0 1}} {
            lappend tokens [string index $rest 0]
            incr position
        } else {
            error "cannot read \"[string index $rest 0]\" at position $position of the function \"$text\""
        }
    }
    return $tokens
}

# Compile a Liberty function to a Tcl expression
# Liberty binds inversion first, then XOR, then AND (which a blank between
# two operands also means), then OR.
proc xd::logic::compile {text} {
    variable tokens [tokens $text]
    variable at 0
    variable source $text
    variable names {}
    if {![llength $tokens]} {
        error "the function \"$text\" is empty"
    }
    set expression [parse_or]
    if {$at < [llength $tokens]} {
        error "cannot read \"[lindex $tokens $at]\" after the end of the function \"$text\""
    }
    return [list $expression [lsort -unique $names]]
}

proc xd::logic::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

# Parse operands joined by one level of operators
proc xd::logic::parse_chain {operators next joiner} {
    variable at
    set terms [list [$next]]
    while {[peek] in $operators} {
        incr at
        lappend terms [$next]
    }
    return "([join $terms $joiner])"
}

proc xd::logic::parse_or {} {
    return [parse_chain {| +} parse_and " || "]
}

proc xd::logic::parse_and {} {
    variable at
    variable tokens
    set terms [list [parse_xor]]
    while {1} {
        set next [peek]
        if {$next in {& *}} {
            incr at
        } elseif {$next eq "" || $next in {| + ) ^ '}} {
            break
        }
        lappend terms [parse_xor]
    }
    return "([join $terms { && }])"
}

proc xd::logic::parse_xor {} {
    return [parse_chain ^ parse_unary " != "]
}

proc xd::logic::parse_unary {} {
    variable at
    variable tokens
    variable source
    variable names
    set token [peek]
    incr at
    switch -- $token {
        "" {error "the function \"$source\" ends too early"}
        ! {return "(!([parse_unary]))"}
        ( {
            set inner [parse_or]
            if {[peek] ne ")"} {
                error "the function \"$source\" has an unclosed parenthesis"
            }
            incr at
            set result $inner
        }
        0 - 1 {set result $token}
        default {
            if {![regexp {^[A-Za-z_]} $token]} {
                error "cannot read \"$token\" in the function \"$source\""
            }
            lappend names $token
            set result "\$v([list $token])"
        }
    }
    while {[peek] eq "'"} {
        incr at
        set result "(!$result)"
    }
    return $result
}

# Evaluate a compiled function for one input vector
proc xd::logic::evaluate {compiled vector} {
    lassign $compiled expression names
    array set v $vector
    foreach name $names {
        if {![info exists v($name)]} {
            error "no value for $name in the vector $vector"
        }
    }
    return [expr $expression ? 1 : 0]
}

# List every vector of the given pins
proc xd::logic::vectors {pins} {
    set vectors [list {}]
    foreach pin $pins {
        set longer {}
        foreach vector $vectors {
            lappend longer [concat $vector [list $pin 0]] [concat $vector [list $pin 1]]
        }
        set vectors $longer
    }
    return $vectors
}

# Find the side states that sensitise each input to an output
# Returns a dict from input pin to a dict of sense (positive_unate or
# negative_unate) to the list of side states, each a list of pin and level.
proc xd::logic::sensitising_states {function inputs} {
    set compiled [compile $function]
    foreach name [lindex $compiled 1] {
        if {$name ni $inputs} {
            error "the function \"$function\" names $name, which is not an input"
        }
    }
    set result {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach state [vectors $others] {
            set low [evaluate $compiled [concat $state [list $input 0]]]
            set high [evaluate $compiled [concat $state [list $input 1]]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            set states {}
            if {[dict exists $result $input $sense]} {
                set states [dict get $result $input $sense]
            }
            dict set result $input $sense [lappend states $state]
        }
    }
    return $result
}

# Name a side state
proc xd::logic::state_name {state} {
    if {![llength $state]} {
        return "no side input"
    }
    return [join [lmap {pin level} $state {string cat $pin = $level}] " "]
}

# Pick the slowest state at one point
# Each candidate is a list of state index, delay and transition. The first
# of equal delays wins, so that the pick does not depend on rounding order.
proc xd::logic::slowest {candidates} {
    if {![llength $candidates]} {
        error "no state to pick the slowest from"
    }
    set worst {}
    foreach candidate $candidates {
        if {[llength $candidate] != 3 || ![string is double -strict [lindex $candidate 1]]} {
            error "cannot read the state result \"$candidate\""
        }
        if {$worst eq "" || [lindex $candidate 1] > [lindex $worst 1]} {
            set worst $candidate
        }
    }
    return $worst
}

# Choose the states to sweep from the screen
# SCREEN maps each screen point to its candidates. The state slowest at the
# most points is swept, and so is every other state that beats it at some
# point by more than the tolerance (0.5 % or 0.2 ps, whichever is larger).
# States closer than that are ties, and sweeping them would only make the
# transition table jump between near-equal states. Returns the sorted state
# indices with a count of wins per state.
proc xd::logic::screen_choice {screen {relative 0.005} {absolute 0.2e-12}} {
    if {![dict size $screen]} {
        error "the screen holds no point"
    }
    set wins {}
    dict for {point candidates} $screen {
        dict incr wins [lindex [slowest $candidates] 0]
    }
    set primary ""
    dict for {index count} $wins {
        if {$primary eq "" || $count > [dict get $wins $primary]} {
            set primary $index
        }
    }
    set chosen [list $primary]
    dict for {point candidates} $screen {
        set base ""
        foreach candidate $candidates {
            if {[lindex $candidate 0] == $primary} {
                set base [lindex $candidate 1]
            }
        }
        if {$base eq ""} {
            error "the screen point $point has no run of state $primary"
        }
        set worst [slowest $candidates]
        set margin [expr {max($relative * abs($base), $absolute)}]
        if {[lindex $worst 1] - $base > $margin && [lindex $worst 0] ni $chosen} {
            lappend chosen [lindex $worst 0]
        }
    }
    return [list [lsort -integer $chosen] $wins]
}
