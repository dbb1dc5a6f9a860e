# Flip-flop arcs and stimuli
namespace eval xd::seq {
    # A scout run gives each phase before the measured event this long, and
    # steps at an eighth of the measured ramp but never below the least
    # step. A sg13g2_dfrbp_1 scout with a 2 ns step on a 4.2 ns clock ramp
    # missed the capture altogether.
    variable scout_settle {2e-8 1e-8}
    variable scout_least_step 2e-11

    # Flip-flop decks tighten ngspice's truncation error control, because
    # the latch nodes switch much faster than a loaded output. With the
    # default trtol of 7 and a step of a twentieth of the transition, a
    # sg13g2_dfrbp_1 clock-to-output delay at 0.3 pF moved 1.03 % at a
    # quarter of the step; with trtol=1 it moved 0.002 %.
    variable options trtol=1
}

# Read a cell's ff group
proc xd::seq::ff_facts {node inputs} {
    set groups [xd::lib::children $node ff]
    if {![llength $groups]} {
        return {}
    }
    set cell [dict get $node name]
    if {[llength $groups] > 1} {
        error "$cell has [llength $groups] ff groups; one is characterised"
    }
    set group [lindex $groups 0]
    lassign [dict get $group args] state inverted
    if {$state eq "" || $inverted eq ""} {
        error "$cell ff group needs two variable names, got \"[dict get $group args]\""
    }
    foreach name {clear_preset_var1 clear_preset_var2 clocked_on_also} {
        if {[dict exists $group attrs $name]} {
            error "$cell ff attribute $name is not characterised yet"
        }
    }
    set clock [string trim [xd::lib::attr $group clocked_on ""]]
    if {$clock eq ""} {
        error "$cell ff group has no clocked_on"
    }
    if {$clock ni $inputs} {
        error "$cell is clocked on \"$clock\"; only a rising edge of one input pin is characterised"
    }
    set facts [dict create state $state inverted $inverted clock $clock \
        next_state [xd::lib::attr $group next_state]]
    set data [lsearch -all -inline -exact -not $inputs $clock]
    foreach name {next_state clear preset} {
        set function [xd::lib::attr $group $name ""]
        if {$function eq "" && $name ne "next_state"} {
            dict set facts $name ""
            continue
        }
        set compiled [xd::logic::compile $function]
        foreach pin [lindex $compiled 1] {
            if {$pin ni $data} {
                error "$cell ff $name \"$function\" names $pin, which is not a data input"
            }
        }
        dict set facts $name $function
    }
    if {[dict get $facts clear] ne "" && [dict get $facts preset] ne ""} {
        error "$cell has both clear and preset, which is not characterised yet"
    }
    return $facts
}

# Evaluate an optional ff function
proc xd::seq::active {function vector} {
    if {$function eq ""} {
        return 0
    }
    return [xd::logic::evaluate [xd::logic::compile $function] $vector]
}

# Tell the state a vector leaves after a clock edge
proc xd::seq::captured {ff vector} {
    if {[active [dict get $ff clear] $vector]} {
        return 0
    }
    if {[active [dict get $ff preset] $vector]} {
        return 1
    }
    return [xd::logic::evaluate [xd::logic::compile [dict get $ff next_state]] $vector]
}

# Tell whether neither clear nor preset is asserted
proc xd::seq::released {ff vector} {
    return [expr {![active [dict get $ff clear] $vector] && ![active [dict get $ff preset] $vector]}]
}

# Find the nearest released vector that captures a state
# Vectors are compared pin by pin, and the first of equal distance wins.
proc xd::seq::nearest {ff pins vector state} {
    set best {}
    set distance -1
    foreach candidate [xd::logic::vectors $pins] {
        if {![released $ff $candidate] || [captured $ff $candidate] != $state} {
            continue
        }
        set count 0
        foreach {pin level} $candidate {
            if {[dict get $vector $pin] != $level} {
                incr count
            }
        }
        if {$distance < 0 || $count < $distance} {
            set best $candidate
            set distance $count
        }
    }
    if {$distance < 0} {
        error "no input vector captures $state with clear and preset released"
    }
    return $best
}

# Tell an output's polarity
proc xd::seq::polarity {ff function cell output} {
    set function [string trim $function]
    if {$function eq [dict get $ff state]} {
        return 1
    }
    if {$function eq [dict get $ff inverted]} {
        return 0
    }
    error "$cell output $output has function \"$function\"; an ff output must be [dict get $ff state] or [dict get $ff inverted]"
}

# Name the pin and active edge of a clear or preset
proc xd::seq::asynchronous_pin {ff name cell} {
    set function [dict get $ff $name]
    lassign [xd::logic::compile $function] expression pins
    if {[llength $pins] != 1} {
        error "$cell $name \"$function\" depends on [llength $pins] pins; one is characterised"
    }
    set pin [lindex $pins 0]
    set level [xd::logic::evaluate [list $expression $pins] [list $pin 1]]
    return [list $pin [expr {$level ? "rise" : "fall"}]]
}

# List the arcs of a flip-flop
# A rising clock edge reaches every output. A clear or preset reaches every
# output, and its timing type follows the output's edge, as the kits write it.
proc xd::seq::arcs {info ff} {
    set cell [dict get $info name]
    set clock [dict get $ff clock]
    set data [lsearch -all -inline -exact -not [dict get $info inputs] $clock]
    set arcs {}
    foreach output [dict get $info outputs] {
        set polarity [polarity $ff [dict get $info pins $output function] $cell $output]

        # Clock edge
        set states {}
        set preps {}
        foreach output_edge {rise fall} {
            set wanted [expr {($output_edge eq "rise") == $polarity}]
            set edge_states {}
            set edge_preps {}
            foreach vector [xd::logic::vectors $data] {
                if {[released $ff $vector] && [captured $ff $vector] == $wanted} {
                    lappend edge_states $vector
                    lappend edge_preps [nearest $ff $data $vector [expr {!$wanted}]]
                }
            }
            if {![llength $edge_states]} {
                error "$cell output $output cannot $output_edge on a clock edge"
            }
            dict set states $output_edge $edge_states
            dict set preps $output_edge $edge_preps
        }
        lappend arcs [dict create related $clock output $output sense non_unate type rising_edge \
            input_edges {rise rise} output_edges {rise fall} states $states preps $preps]

        # Clear and preset
        foreach name {clear preset} {
            if {[dict get $ff $name] eq ""} {
                continue
            }
            lassign [asynchronous_pin $ff $name $cell] pin input_edge
            set final [expr {$name eq "clear" ? 0 : 1}]
            set output_edge [expr {($final == $polarity) ? "rise" : "fall"}]
            set others [lsearch -all -inline -exact -not [dict get $info inputs] $pin]
            set edge_states {}
            set edge_preps {}
            foreach vector [xd::logic::vectors $others] {
                set levels [dict remove $vector $clock]
                dict set levels $pin [expr {$input_edge eq "rise" ? 0 : 1}]
                if {![released $ff $levels]} {
                    continue
                }
                lappend edge_states $vector
                lappend edge_preps [nearest $ff $data $levels [expr {!$final}]]
            }
            set type [expr {$output_edge eq "rise" ? "preset" : "clear"}]
            set sense [expr {$input_edge eq $output_edge ? "positive_unate" : "negative_unate"}]
            lappend arcs [dict create related $pin output $output sense $sense type $type \
                input_edges [list $input_edge] output_edges [list $output_edge] \
                states [dict create $output_edge $edge_states] preps [dict create $output_edge $edge_preps]]
        }
    }
    return $arcs
}

# Build a piecewise-linear source
proc xd::seq::pwl {pin points} {
    set times {}
    set last -1.0
    foreach {time level} $points {
        if {$time <= $last} {
            error "the waveform of $pin goes back in time at [format %.6e $time] s"
        }
        set last $time
        lappend times [format %.6e $time] [format %.6g $level]
    }
    return "alter @vin_$pin\[pwl\] = \[ [join $times] \]"
}

# Write the inputs of one flip-flop point
# The clock first loads the opposite state with a fast edge. Then every
# input moves to the point's side state, and the related pin makes its
# edge. SETTLE holds the time the loaded output needs and the time the
# latches need at no load. The inputs move once the latches have settled
# and the output's time less theirs has passed, and the related pin moves
# once the latches have settled again, so that the output has its whole
# time. Returns the source lines and the time at which the related pin's
# ramp starts.
proc xd::seq::stimulus {facts info edge state prep slew fast settle} {
    set vdd [dict get $facts vdd]
    set ff [dict get $info ff]
    set clock [dict get $ff clock]
    set related [dict get $edge related]
    set ramp [xd::char::ramp $facts $slew [dict get $edge input_edge]]
    lassign $settle output latch
    if {![string is double -strict $output] || ![string is double -strict $latch] || $latch <= 0 || $output < $latch} {
        error "settling times \"$settle\" need a latch time that is positive and no longer than the output's"
    }
    set load_edge $xd::char::start_delay
    set switch [expr {$load_edge + $fast + max($output - $latch, $latch)}]
    set event [expr {$switch + $fast + $latch}]

    set lines {}
    foreach pin [dict get $info inputs] {
        if {$pin eq $related} {
            set from [expr {[dict get $edge input_edge] eq "rise" ? 0 : $vdd}]
            set to [expr {$vdd - $from}]
            if {$pin eq $clock} {
                set points [list 0 0 $load_edge 0 [expr {$load_edge + $fast}] $vdd \
                    $switch $vdd [expr {$switch + $fast}] 0 $event 0 [expr {$event + $ramp}] $vdd]
            } else {
                set points [list 0 $from $event $from [expr {$event + $ramp}] $to]
            }
        } elseif {$pin eq $clock} {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            set points [list 0 0 $load_edge 0 [expr {$load_edge + $fast}] $vdd \
                $switch $vdd [expr {$switch + $fast}] $level]
        } else {
            if {![dict exists $state $pin] || ![dict exists $prep $pin]} {
                error "[dict get $info name] side state \"$state\" after \"$prep\" gives no level for $pin"
            }
            set before [expr {[dict get $prep $pin] ? $vdd : 0}]
            set after [expr {[dict get $state $pin] ? $vdd : 0}]
            set points [list 0 $before $switch $before [expr {$switch + $fast}] $after]
        }
        lappend lines [pwl $pin $points]
    }
    return [list $lines $event]
}

# Write one pin-capacitance run of a flip-flop input
# The pin makes its edge with the clock low and every other input at the
# first vector that releases clear and preset, so that no state is loaded.
proc xd::seq::capacitance_lines {facts info pin input_edge slew stop step} {
    set vdd [dict get $facts vdd]
    set ff [dict get $info ff]
    set clock [dict get $ff clock]
    set data [lsearch -all -inline -exact -not [dict get $info inputs] $clock]
    set quiet {}
    foreach vector [xd::logic::vectors $data] {
        if {[released $ff $vector]} {
            set quiet $vector
            break
        }
    }
    if {$quiet eq ""} {
        error "[dict get $info name] has no input vector that releases clear and preset"
    }
    dict set quiet $clock 0
    set start $xd::char::start_delay
    set ramp [xd::char::ramp $facts $slew $input_edge]
    set lines {}
    foreach output [dict get $info outputs] {
        lappend lines "alter cload_$output c=0"
    }
    foreach input [dict get $info inputs] {
        if {$input eq $pin} {
            set from [expr {$input_edge eq "rise" ? 0 : $vdd}]
            set points [list 0 $from $start $from [expr {$start + $ramp}] [expr {$vdd - $from}]]
        } else {
            set level [expr {[dict get $quiet $input] ? $vdd : 0}]
            set points [list 0 $level 1 $level]
        }
        lappend lines [pwl $input $points]
    }
    return [join [list \
        "* input $pin $input_edge in [xd::logic::state_name [dict remove $quiet $pin]]" \
        {*}$lines \
        "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
        "let charge = -1e99" \
        "meas tran charge integ i(vin_$pin) from=0 to=[format %.6e $stop]" \
        "echo \"XD $pin@$input_edge charge \$&charge\""] \n]
}
