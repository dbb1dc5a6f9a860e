# Flip-flop constraints
namespace eval xd::constraint {
    # A search stops once its bracket is at most this wide
    variable resolution 0.5e-12

    # A run passes when the output ends within this share of the supply
    # from the right rail and its delay is at most this factor of the
    # relaxed one
    variable rail_share 0.1
    variable pushout 1.1

    # Constraint runs step at this share of the expected clock-to-output
    # delay, and their decks tighten the truncation error control as the
    # arc decks do. The output transition sets the arcs' step, but a search
    # only asks whether the output arrives in time, and a 20 ps step gave
    # the same sg13g2_dfrbp_1 setup as a 2 ps step to 0.5 ps.
    variable step_share 0.1

    # A quarter-step search must agree within this share or these seconds
    variable quarter_limit 0.025
    variable quarter_floor 1e-12

    # A cell middle passes within this share or these seconds, three fifths
    # of the constraint gate's 5 % or 2 ps. A search's value moves by a
    # picosecond or two with its step and resolution, because the delay
    # grows slowly near the 1.1 limit, so the arcs' 2 % or 0.8 ps would
    # chase that noise. The kit's grid is checked once and not refined: two
    # rounds of refinement wrote 2 of the 23 tables of sg13g2_dfrbp_1 and
    # sky130_fd_sc_hd__sdfxtp_1, and the searches of sg13g2_dfrbp_1 alone
    # then took 1,208 s of ngspice CPU, which CI cannot carry.
    variable midpoint_limit 0.03
    variable midpoint_floor 1.2e-12

    # A midpoint search spans at least this much on each side of the table
    variable narrow_floor 2e-11
}

# List the constraint checks of a flip-flop
# Each check holds its states, and each state the input vector before the
# measured events (prep, loaded by a first clock edge where one is
# needed), the levels at the events and the state the cell must end in.
proc xd::constraint::checks {info} {
    set ff [dict get $info ff]
    set cell [dict get $info name]
    set clock [dict get $ff clock]
    set data [lsearch -all -inline -exact -not [dict get $info inputs] $clock]
    set asynchronous {}
    foreach name {clear preset} {
        if {[dict get $ff $name] ne ""} {
            lassign [xd::seq::asynchronous_pin $ff $name $cell] pin active_edge
            dict set asynchronous $pin [dict create name $name active_edge $active_edge \
                final [expr {$name eq "clear" ? 0 : 1}]]
        }
    }
    set checks {}

    # Setup and hold of each data pin
    foreach pin $data {
        if {[dict exists $asynchronous $pin]} {
            continue
        }
        set others [lsearch -all -inline -exact -not $data $pin]
        foreach edge {rise fall} {
            set after [expr {$edge eq "rise" ? 1 : 0}]
            set before [expr {!$after}]
            foreach kind {setup hold} {
                set states {}
                foreach vector [xd::logic::vectors $others] {
                    set old [dict merge $vector [list $pin $before]]
                    set new [dict merge $vector [list $pin $after]]
                    if {![xd::seq::released $ff $old] || ![xd::seq::released $ff $new]} {
                        continue
                    }
                    if {[xd::seq::captured $ff $old] == [xd::seq::captured $ff $new]} {
                        continue
                    }
                    if {$kind eq "setup"} {
                        lappend states [dict create prep $old levels $old expect [xd::seq::captured $ff $new] load 1]
                    } else {
                        lappend states [dict create prep $new levels $old expect [xd::seq::captured $ff $old] load 1]
                    }
                }
                if {![llength $states]} {
                    continue
                }
                lappend checks [dict create kind $kind pin $pin related $clock edge $edge \
                    type ${kind}_rising group ${edge}_constraint states $states]
            }
        }
    }

    # Recovery, removal and the active pulse of each clear or preset pin
    dict for {pin facts} $asynchronous {
        set active_edge [dict get $facts active_edge]
        set release_edge [xd::char::opposite $active_edge]
        set inactive [expr {$active_edge eq "rise" ? 0 : 1}]
        set final [dict get $facts final]
        set others [lsearch -all -inline -exact -not $data $pin]
        set states {}
        foreach vector [xd::logic::vectors $others] {
            set released [dict merge $vector [list $pin $inactive]]
            if {[xd::seq::released $ff $released] && [xd::seq::captured $ff $released] != $final} {
                set held [dict merge $vector [list $pin [expr {!$inactive}]]]
                lappend states [dict create prep $held levels $held expect [xd::seq::captured $ff $released] load 0]
            }
        }
        if {![llength $states]} {
            error "$cell: no input vector lets a clock edge undo the $pin [dict get $facts name]"
        }
        lappend checks [dict create kind recovery pin $pin related $clock edge $release_edge \
            type recovery_rising group ${release_edge}_constraint states $states]
        lappend checks [dict create kind removal pin $pin related $clock edge $release_edge \
            type removal_rising group ${release_edge}_constraint \
            states [lmap state $states {dict replace $state expect $final}]]
        set loaded [lmap state $states {
            set vector [dict replace [dict get $state levels] $pin $inactive]
            dict create prep $vector levels $vector expect $final load 1
        }]
        lappend checks [dict create kind pulse pin $pin related $pin edge $active_edge \
            type min_pulse_width group ${active_edge}_constraint states [lrange $loaded 0 0]]
    }

    # Clock pulses, high and low, storing either level
    set states {}
    foreach stored {1 0} {
        foreach vector [xd::logic::vectors $data] {
            if {[xd::seq::released $ff $vector] && [xd::seq::captured $ff $vector] == $stored} {
                set prep [xd::seq::nearest $ff $data $vector [expr {!$stored}]]
                lappend states [dict create prep $prep levels $vector expect $stored load 1]
                break
            }
        }
    }
    foreach edge {rise fall} {
        lappend checks [dict create kind pulse pin $clock related $clock edge $edge \
            type min_pulse_width group ${edge}_constraint states $states]
    }

    # Name each check
    return [lmap check $checks {
        dict set check name "[dict get $check pin]-[dict get $check type]-[dict get $check edge]"
    }]
}

# Tell where a ramp crosses the input threshold, as a share of the ramp
proc xd::constraint::crossing {facts edge} {
    set threshold [dict get $facts header input_threshold_pct_$edge]
    return [expr {($edge eq "rise" ? $threshold : 100.0 - $threshold) / 100.0}]
}

# Choose the output a search watches
# The first output that follows the state is watched, else the first.
proc xd::constraint::watched {info} {
    set ff [dict get $info ff]
    foreach output [dict get $info outputs] {
        if {[string trim [dict get $info pins $output function]] eq [dict get $ff state]} {
            return [list $output 1]
        }
    }
    set output [lindex [dict get $info outputs] 0]
    return [list $output [xd::seq::polarity $ff [dict get $info pins $output function] [dict get $info name] $output]]
}

# Size the bracket of one point
# The bracket spans both ramps and twice the expected delay plus transition
# on each side of zero, so that its ends lie well clear of the crossing.
# A pulse width runs from zero to its ramp and that margin.
proc xd::constraint::bracket {check related_ramp pin_ramp margin {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $xd::constraint::resolution
    }
    if {[dict get $check kind] eq "pulse"} {
        set lo 0.0
        set hi [expr {$pin_ramp + $margin}]
    } else {
        set half [expr {($related_ramp + $pin_ramp) / 2.0 + $margin}]
        set lo [expr {-$half}]
        set hi $half
    }
    set steps [expr {max(1, int(ceil(log(($hi - $lo) / $resolution) / log(2))))}]
    return [list $lo $hi $steps]
}

# Write a source whose times may move with the offset x
# Each point is a time, given as a number or as {base factor} for
# base + factor * x, and a level.
proc xd::constraint::source {pin points} {
    set lets {}
    set values {}
    set index 0
    foreach {time level} $points {
        if {[llength $time] == 2} {
            lassign $time base factor
            set name t_${pin}_$index
            lappend lets "let $name = [format %.6e $base] + ([format %.6g $factor]) * x"
            lappend values "\$&$name"
        } else {
            lappend values [format %.6e $time]
        }
        lappend values [format %.6g $level]
        incr index
    }
    return [concat $lets [list "alter @vin_$pin\[pwl\] = \[ [join $values] \]"]]
}

# Write the pulse source of a width search
# The pulse's two threshold crossings lie x apart. Where the pulse is too
# short to reach the far rail, both ramps keep their slope and meet at a
# peak below it. PREFIX holds the fixed points before the pulse.
proc xd::constraint::pulse_source {pin prefix from to start ramp first second} {
    set head [join [lmap value $prefix {format %.6g $value}]]
    set rise_end [expr {$start + $ramp}]
    set fall_base [expr {$start + $ramp * ($first - $second)}]
    set f [format %.6g $from]
    set t [format %.6g $to]
    return [list \
        "let t_fall = [format %.6e $fall_base] + x" \
        "let t_end = t_fall + [format %.6e $ramp]" \
        "if t_fall > [format %.6e $rise_end]" \
        "  alter @vin_$pin\[pwl\] = \[ $head [format %.6e $start] $f [format %.6e $rise_end] $t \$&t_fall $t \$&t_end $f \]" \
        "else" \
        "  let t_peak = ([format %.6e $start] + t_fall + [format %.6e $ramp]) / 2" \
        "  let v_peak = $f + ([format %.6g [expr {$to - $from}]]) * (t_peak - [format %.6e $start]) / [format %.6e $ramp]" \
        "  alter @vin_$pin\[pwl\] = \[ $head [format %.6e $start] $f \$&t_peak \$&v_peak \$&t_end $f \]" \
        "end"]
}

# Write one search as a control block
# The relaxed end runs first, then the tight end; the point fails there
# when both ends agree. Each step then halves the bracket. Every run
# prints its offset and verdict, and xd::constraint::outcome reads them.
# OPTIONS may set lo, hi and steps of the bracket, its resolution, a
# step divider and a relaxed reference offset to run first.
proc xd::constraint::search {facts info check state point related_slew pin_slew load estimate {options {}}} {
    variable rail_share
    variable pushout
    variable step_share
    set vdd [dict get $facts vdd]
    set header [dict get $facts header]
    set ff [dict get $info ff]
    set clock [dict get $ff clock]
    set kind [dict get $check kind]
    set pin [dict get $check pin]
    set edge [dict get $check edge]
    lassign [watched $info] output polarity
    lassign $estimate delay transition settle

    # Ramps and bracket
    set related_ramp [xd::char::ramp $facts $related_slew rise]
    set pin_ramp [xd::char::ramp $facts $pin_slew $edge]
    set margin [expr {2.0 * ($delay + $transition)}]
    set resolution ""
    if {[dict exists $options resolution]} {
        set resolution [dict get $options resolution]
    }
    lassign [bracket $check $related_ramp $pin_ramp $margin $resolution] lo hi steps
    set divider 1.0
    set reference ""
    foreach name {lo hi steps divider reference} {
        if {[dict exists $options $name]} {
            set $name [dict get $options $name]
        }
    }
    set first_run [expr {$reference eq "" ? 0 : -1}]
    set fast [xd::char::ramp $facts [lindex [dict get $info constraint_slews] 0] rise]

    # Phases before the measured events
    set start $xd::char::start_delay
    set switch [expr {$start + $fast + $settle}]
    set base [expr {$switch + $fast + $settle}]
    if {![dict get $state load]} {
        set base [expr {$start + $fast}]
    }
    set related_share [crossing $facts rise]
    set pin_share [crossing $facts $edge]
    set far [expr {$reference eq "" ? $hi : max($hi, $reference)}]
    switch -- $kind {
        setup - recovery {
            set clock_time [expr {$base + max($far + $pin_ramp * $pin_share, $related_ramp * $related_share)}]
            set stop [expr {$clock_time + $related_ramp + $margin}]
        }
        hold - removal {
            set clock_time [expr {$base + max(-$lo + $pin_ramp * $pin_share, $related_ramp * $related_share)}]
            set stop [expr {$clock_time + $related_ramp + $margin}]
        }
        pulse {
            set clock_time [expr {$base + $pin_ramp * $pin_share}]
            set stop [expr {$clock_time + $far + $pin_ramp + $margin}]
        }
    }

    # Expected output and its measured edge
    set expected [expr {[dict get $state expect] == $polarity}]
    set low [expr {$rail_share * $vdd}]
    set high [expr {(1.0 - $rail_share) * $vdd}]
    set timed [expr {$kind ne "removal"}]
    set output_edge [expr {$expected ? "rise" : "fall"}]
    set output_level [expr {$vdd * [dict get $header output_threshold_pct_$output_edge] / 100.0}]
    set pin_start [expr {$clock_time - $pin_ramp * $pin_share}]
    set clock_start [expr {$clock_time - $related_ramp * $related_share}]
    if {$kind eq "pulse" && $pin eq $clock && $edge eq "fall"} {
        lassign [list $clock rise $clock_time] trigger_pin trigger_edge trigger_after
    } elseif {$kind eq "pulse"} {
        lassign [list $pin $edge $pin_start] trigger_pin trigger_edge trigger_after
    } else {
        lassign [list $clock rise $clock_start] trigger_pin trigger_edge trigger_after
    }
    set trigger_level [expr {$vdd * [dict get $header input_threshold_pct_$trigger_edge] / 100.0}]

    # Sources that do not move
    set fixed {}
    foreach output_pin [dict get $info outputs] {
        set farads [expr {$output_pin eq $output ? $load * [dict get $facts capacitance_scale] : 0}]
        lappend fixed "alter cload_$output_pin c=[format %.6e $farads]"
    }
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$vdd - $from}]
    set moving {}
    foreach input [dict get $info inputs] {
        set prep [expr {[dict exists $state prep $input] && [dict get $state prep $input] ? $vdd : 0}]
        set level [expr {[dict exists $state levels $input] && [dict get $state levels $input] ? $vdd : 0}]
        if {$input eq $clock} {
            set points [list 0 0]
            if {[dict get $state load]} {
                lappend points $start 0 [expr {$start + $fast}] $vdd
                if {!($kind eq "pulse" && $pin eq $clock && $edge eq "fall")} {
                    lappend points $switch $vdd [expr {$switch + $fast}] 0
                }
            }
            if {$kind eq "pulse" && $pin eq $clock} {
                set level [lindex $points end]
                set moving [pulse_source $clock $points $level [expr {$vdd - $level}] \
                    $pin_start $pin_ramp $pin_share [crossing $facts [xd::char::opposite $edge]]]
                continue
            }
            lappend points $clock_start 0 [expr {$clock_start + $related_ramp}] $vdd
            lappend fixed {*}[source $clock $points]
            continue
        }
        if {$input ne $pin} {
            lappend fixed {*}[source $input [list 0 $prep $switch $prep [expr {$switch + $fast}] $level]]
            continue
        }

        # The constrained pin
        set pin_end [expr {$pin_start + $pin_ramp}]
        switch -- $kind {
            setup - recovery {
                set moving [source $pin [list 0 $from [list $pin_start -1] $from [list $pin_end -1] $to]]
            }
            hold - removal {
                set points [list 0 $to $switch $to [expr {$switch + $fast}] $from]
                if {![dict get $state load]} {
                    set points [list 0 $from]
                }
                set moving [source $pin [concat $points [list [list $pin_start 1] $from [list $pin_end 1] $to]]]
            }
            pulse {
                set moving [pulse_source $pin [list 0 $from] $from $to $pin_start $pin_ramp $pin_share \
                    [crossing $facts [xd::char::opposite $edge]]]
            }
        }
    }

    # One run at offset x
    set step [expr {$step_share * $delay / $divider}]
    set sample [expr {$stop - $step}]
    set run [concat $moving [list \
        "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
        "let delay = -1e99" \
        "meas tran delay trig v($trigger_pin) val=[format %.6g $trigger_level] $trigger_edge=1 td=[format %.6e $trigger_after] targ v($output) val=[format %.6g $output_level] $output_edge=1 td=[format %.6e $trigger_after]" \
        "let final = -1e99" \
        "meas tran final find v($output) at=[format %.6e $sample]" \
        "let good = 1" \
        [expr {$expected ? "if final < [format %.6g $high]" : "if final > [format %.6g $low]"}] \
        "  let good = 0" \
        "end" \
        "if final < -1e98" \
        "  let good = 0" \
        "end"]]
    if {$timed} {
        lappend run \
            "if run = $first_run" \
            "  let relaxed = delay" \
            "end" \
            "if delay < 0" \
            "  let good = 0" \
            "end" \
            "if delay > [format %.6g $pushout] * relaxed" \
            "  let good = 0" \
            "end"
    }
    lappend run \
        "echo \"XD $point x\$&run \$&x\"" \
        "echo \"XD $point pass\$&run \$&good\""

    # Keep the search's own vectors in the constants plot, which outlives
    # each run's plot, by making them before the first run
    set lines [list "* search $point" {*}$fixed \
        "let lo = [format %.9e $lo]" \
        "let hi = [format %.9e $hi]" \
        "let relaxed = -1e99" \
        "let good = 0" \
        "let first = 0" \
        "let run = $first_run" \
        "let x = [expr {$reference eq "" ? "hi" : [format %.9e $reference]}]" \
        "while run < [expr {$steps + 2}]" \
        "if run = 0" \
        "  let x = hi" \
        "end" \
        "if run = 1" \
        "  let x = lo" \
        "end" \
        "if run > 1" \
        "  let x = (lo + hi) / 2" \
        "end"]
    lappend lines {*}[lmap line $run {string cat "  " $line}]
    lappend lines \
        "if run = 0" \
        "  let first = good" \
        "end" \
        "if run = 1" \
        "  if good = first" \
        "    let run = [expr {$steps + 2}]" \
        "  end" \
        "end" \
        "if run > 1" \
        "  if good = 1" \
        "    let hi = x" \
        "  else" \
        "    let lo = x" \
        "  end" \
        "end" \
        "destroy all" \
        "let run = run + 1" \
        "end"
    if {$timed} {
        lappend lines "echo \"XD $point relaxed \$&relaxed\""
    }
    return [dict create text [join $lines \n] lo $lo hi $hi steps $steps stop $stop step $step reference $reference]
}

# Tell whether a printed offset is the one meant
# ngspice prints six significant digits.
proc xd::constraint::close_to {printed meant} {
    if {![string is double -strict $printed]} {
        return 0
    }
    return [expr {abs($printed - $meant) <= 1e-5 * abs($meant) + 1e-21}]
}

# Read one search's runs
# VALUES holds x0, pass0, x1, pass1 and so on. The relaxed end (run 0, at
# HI) must pass and the tight end (run 1, at LO) must fail; each later run
# must sit at the middle of the bracket left by the runs before it. The
# result is the smallest offset that passed. A search with a narrow
# bracket first runs a REFERENCE offset (run -1), which must pass and
# gives the relaxed delay.
proc xd::constraint::outcome {values lo hi steps {reference ""}} {
    if {$reference ne ""} {
        if {![dict exists $values x-1] || ![dict exists $values pass-1]} {
            return [dict create status failed reason "the relaxed reference run printed nothing"]
        }
        if {![close_to [dict get $values x-1] $reference]} {
            return [dict create status failed reason "the relaxed reference run sat at [dict get $values x-1], not at $reference"]
        }
        if {[dict get $values pass-1] != 1} {
            return [dict create status failed reason "the relaxed reference run at $reference failed"]
        }
    }
    foreach run {0 1} {
        foreach name [list x$run pass$run] {
            if {![dict exists $values $name]} {
                return [dict create status failed reason "the bracket end run $run printed no $name"]
            }
        }
    }
    foreach run {0 1} end [list $hi $lo] {
        if {![close_to [dict get $values x$run] $end]} {
            return [dict create status failed reason "run $run sat at [dict get $values x$run], not at the bracket end $end"]
        }
        if {[dict get $values pass$run] ni {0 1 0.0 1.0}} {
            return [dict create status failed reason "run $run gave the verdict \"[dict get $values pass$run]\""]
        }
    }
    set relaxed_pass [expr {[dict get $values pass0] == 1}]
    set tight_pass [expr {[dict get $values pass1] == 1}]
    if {$relaxed_pass == $tight_pass} {
        set word [expr {$relaxed_pass ? "pass" : "fail"}]
        return [dict create status failed reason [format "both bracket ends %s (%.4g s and %.4g s), so the bracket misses the crossing" $word $lo $hi]]
    }
    if {!$relaxed_pass} {
        return [dict create status failed reason [format "the bracket is reversed: the relaxed end %.4g s fails and the tight end %.4g s passes" $hi $lo]]
    }
    set low $lo
    set high $hi
    for {set run 2} {$run < $steps + 2} {incr run} {
        if {![dict exists $values x$run] || ![dict exists $values pass$run]} {
            return [dict create status failed reason "step [expr {$run - 1}] of $steps printed nothing"]
        }
        set middle [expr {($low + $high) / 2.0}]
        if {![close_to [dict get $values x$run] $middle]} {
            return [dict create status failed reason "step [expr {$run - 1}] sat at [dict get $values x$run], not at the middle $middle"]
        }
        switch -- [dict get $values pass$run] {
            1 - 1.0 {set high $middle}
            0 - 0.0 {set low $middle}
            default {
                return [dict create status failed reason "step [expr {$run - 1}] gave the verdict \"[dict get $values pass$run]\""]
            }
        }
    }
    if {[dict exists $values x[expr {$steps + 2}]]} {
        return [dict create status failed reason "the search ran past its $steps steps"]
    }
    return [dict create status ok value $high width [expr {$high - $low}]]
}

# Expect the delay, transition and settling time of a search
# They come from the cell's own arc tables at the watched output's
# smallest load: the clock arc for clock-related checks, the clear or
# preset arc for a pulse on its pin.
proc xd::constraint::expected {info tables check slew load} {
    set ff [dict get $info ff]
    lassign [watched $info] output polarity
    set pin [dict get $check pin]
    if {[dict get $check kind] eq "pulse" && $pin ne [dict get $ff clock]} {
        set prefix "$pin-$output-"
    } else {
        set prefix "[dict get $ff clock]-$output-rising_edge-"
    }
    set delay 0.0
    set transition 0.0
    set settle 0.0
    set found 0
    dict for {key entry} $tables {
        if {![string match $prefix* $key]} {
            continue
        }
        incr found
        set fastest [lindex [dict get $entry delay index_1] 0]
        set delay [expr {max($delay, [xd::table::lookup [dict get $entry delay] $slew $load])}]
        set transition [expr {max($transition, [xd::table::lookup [dict get $entry transition] $slew $load])}]
        set settle [expr {max($settle, 2.0 * ([xd::table::lookup [dict get $entry delay] $fastest $load]
            + [xd::table::lookup [dict get $entry transition] $fastest $load]))}]
    }
    if {!$found} {
        error "[dict get $info name] has no arc table $prefix* to size the [dict get $check name] search from"
    }

    # Let the clock load settle too before a pulse on another pin
    if {[dict get $check kind] eq "pulse" && $pin ne [dict get $ff clock]} {
        set clocked [dict create kind setup pin [dict get $ff clock] name clock]
        set settle [expr {max($settle, [lindex [expected $info $tables $clocked [lindex [dict get $info constraint_slews] 0] $load] 2])}]
    }
    return [list $delay $transition $settle]
}

# Name a search point
proc xd::constraint::point_name {check index related_slew pin_slew {suffix ""}} {
    return "[dict get $check name]/s$index@[format %.6g $related_slew]@[format %.6g $pin_slew]$suffix"
}

# List the slew pairs of a check
# A pulse has one slew, its pin's, which stands in both places.
proc xd::constraint::pairs {check slews} {
    set pairs {}
    foreach related $slews {
        foreach pin $slews {
            if {[dict get $check kind] eq "pulse" && $related != $pin} {
                continue
            }
            lappend pairs $related $pin
        }
    }
    return $pairs
}

# Write the searches of some points
# Each wanted entry is a check, a state index, two slews and options.
proc xd::constraint::searches {facts info tables wanted} {
    lassign [watched $info] output polarity
    set load [lindex [dict get $info output_grids $output loads] 0]
    set lines {}
    set meta {}
    foreach entry $wanted {
        lassign $entry check index related_slew pin_slew options suffix
        set state [lindex [dict get $check states] $index]
        set point [point_name $check $index $related_slew $pin_slew $suffix]
        set slew [expr {[dict get $check kind] eq "pulse" ? $pin_slew : $related_slew}]
        set estimate [expected $info $tables $check $slew $load]
        set search [search $facts $info $check $state $point $related_slew $pin_slew $load $estimate $options]
        lappend lines [dict get $search text]
        dict set meta $point [dict create entry $entry lo [dict get $search lo] hi [dict get $search hi] \
            steps [dict get $search steps] reference [dict get $search reference]]
    }
    return [list $lines $meta]
}

# Run searches and read their outcomes
proc xd::constraint::run {facts info tables wanted name} {
    lassign [searches $facts $info $tables $wanted] lines meta
    set runs 0
    dict for {point facts_of_point} $meta {
        incr runs [expr {[dict get $facts_of_point steps] + ([dict get $facts_of_point reference] eq "" ? 2 : 3)}]
    }
    lassign [xd::char::run_jobs [xd::char::batch $facts $info constraint.sp $name $lines]] points failed broken
    dict for {id reason} $broken {
        error "deck $id failed: $reason"
    }
    set results {}
    dict for {point facts_of_point} $meta {
        if {[dict exists $failed $point]} {
            dict set results $point [dict create status failed reason [dict get $failed $point]]
            continue
        }
        if {![dict exists $points $point]} {
            dict set results $point [dict create status failed reason "the search printed nothing"]
            continue
        }
        dict set results $point [outcome [dict get $points $point] [dict get $facts_of_point lo] \
            [dict get $facts_of_point hi] [dict get $facts_of_point steps] [dict get $facts_of_point reference]]
    }
    return [list $results $runs]
}

# Count the halvings that leave at most the resolution of a bracket
proc xd::constraint::steps_for {width {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $xd::constraint::resolution
    }
    if {!($width > 0)} {
        error "a bracket of width $width cannot be searched"
    }
    return [expr {max(1, int(ceil(log($width / $resolution) / log(2))))}]
}

# List a check's grid points or the middles of its grid cells
# Returns pairs of related and constrained slew. A pulse has one axis, so
# its related slew is its own and its middles are those of its intervals.
proc xd::constraint::grid_points {check grid {middles 0}} {
    set first [dict get $grid related]
    set pulse [expr {[dict get $check kind] eq "pulse"}]
    if {$middles} {
        set first [xd::char::midpoints $first]
    }
    set second [expr {$pulse ? {} : [dict get $grid pin]}]
    if {$middles && !$pulse} {
        set second [xd::char::midpoints $second]
    }
    set pairs {}
    foreach related $first {
        if {$pulse} {
            lappend pairs $related $related
            continue
        }
        foreach pin $second {
            lappend pairs $related $pin
        }
    }
    return $pairs
}

# Make a check's table from searched values
# STATE is a state index, or "" for the largest over the states.
proc xd::constraint::check_table {check grid values state} {
    set indices [expr {$state eq "" ? [lsearch -all [dict get $check states] *] : [list $state]}]
    set pulse [expr {[dict get $check kind] eq "pulse"}]
    set rows {}
    foreach related [dict get $grid related] {
        set row {}
        foreach pin [expr {$pulse ? [list $related] : [dict get $grid pin]}] {
            lappend row [largest [lmap index $indices {dict get $values [point_name $check $index $related $pin]}]]
        }
        lappend rows $row
    }
    if {$pulse} {
        return [dict create index_1 [dict get $grid related] values [list [concat {*}$rows]]]
    }
    return [dict create index_1 [dict get $grid related] index_2 [dict get $grid pin] values $rows]
}

# Look a table up at a slew pair
proc xd::constraint::look_up {table related pin} {
    if {[dict exists $table index_2]} {
        return [xd::table::lookup $table $related $pin]
    }
    return [xd::table::lookup $table $pin]
}

# Find where a check's table misses its midpoints
proc xd::constraint::misses {check grid values} {
    variable midpoint_limit
    variable midpoint_floor
    set table [check_table $check $grid $values ""]
    set first [dict get $grid related]
    set found {}
    foreach {related pin} [grid_points $check $grid 1] {
        set searched [largest [lmap index [lsearch -all [dict get $check states] *] {
            dict get $values [point_name $check $index $related $pin]
        }]]
        set error [expr {abs([look_up $table $related $pin] - $searched)}]
        set allowed [expr {max($midpoint_limit * abs($searched), $midpoint_floor)}]
        if {$error <= $allowed} {
            continue
        }
        set i [interval $first $related]
        if {[dict get $check kind] eq "pulse"} {
            lassign [list slew 0] kind j
        } else {
            lassign [list cell [interval [dict get $grid pin] $pin]] kind j
        }
        lappend found [dict create kind $kind slew_interval $i load_interval $j slew $related load $pin \
            error $error excess [expr {$error / $allowed}] table [dict get $check name] edge [dict get $check name]]
    }
    return $found
}

# Describe a check's grid
proc xd::constraint::grid_shape {check grid} {
    if {[dict get $check kind] eq "pulse"} {
        return "[llength [dict get $grid related]]-point"
    }
    return "[llength [dict get $grid related]] x [llength [dict get $grid pin]]"
}

# Find the interval of an index that holds a value
proc xd::constraint::interval {index value} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        if {$value > [lindex $index $i] && $value < [lindex $index $i+1]} {
            return $i
        }
    }
    error "$value lies in no interval of $index"
}

# Bracket a midpoint search from its neighbours
# The bracket is centred on the state's own table and spans half the
# spread of that table or the floor, whichever is wider. A reference run
# at the relaxed end of the full bracket gives the relaxed delay.
proc xd::constraint::narrow {check grid values index related pin full_hi} {
    variable narrow_floor
    set table [check_table $check $grid $values $index]
    set centre [look_up $table $related $pin]
    set all [concat {*}[dict get $table values]]
    set spread [expr {[largest $all] - [tcl::mathfunc::min {*}$all]}]
    set half [expr {max($narrow_floor, $spread / 2.0)}]
    set lo [expr {$centre - $half}]
    set hi [expr {$centre + $half}]
    return [dict create lo $lo hi $hi steps [steps_for [expr {$hi - $lo}]] reference $full_hi]
}

# Characterise every constraint of a flip-flop
# The grid is the kit's constraint index positions, and a table whose
# bilinear lookup misses a searched cell middle is left out. Each entry
# takes the largest value over the check's states. Returns the tables by
# check name, the number of runs, the step check and the checks left out
# with their misses.
proc xd::constraint::characterize {facts info tables} {
    set cell [dict get $info name]
    set slews [dict get $info constraint_slews]
    set checks [checks $info]
    set grids {}
    foreach check $checks {
        dict set grids [dict get $check name] [dict create related $slews pin $slews]
    }
    lassign [watched $info] output polarity
    set load [lindex [dict get $info output_grids $output loads] 0]

    # Search the grid at full brackets
    set wanted {}
    foreach check $checks {
        for {set index 0} {$index < [llength [dict get $check states]]} {incr index} {
            foreach {related pin} [grid_points $check [dict get $grids [dict get $check name]]] {
                lappend wanted [list $check $index $related $pin {} ""]
            }
        }
    }

    # Search once more at a quarter step at the fastest slews
    set first [lindex $checks 0]
    set fastest [lindex $slews 0]
    lappend wanted [list $first 0 $fastest $fastest {divider 4.0} @quarter]
    puts "xd: $cell constraints: [llength $checks] checks, [llength $wanted] searches on a [llength $slews] x [llength $slews] grid"
    lassign [run $facts $info $tables $wanted constraints] results runs
    set values {}
    dict for {point result} $results {
        if {[dict get $result status] ne "ok"} {
            error "constraint search $point failed: [dict get $result reason]"
        }
        dict set values $point [dict get $result value]
    }

    # Check the step
    set coarse [dict get $values [point_name $first 0 $fastest $fastest]]
    set fine [dict get $values [point_name $first 0 $fastest $fastest @quarter]]
    lassign [quarter_check $coarse $fine] change allowed
    puts [format "xd: %s constraint step check %s: %.3f ps against %.3f ps at a quarter step (allowed %.3f ps)" \
        $cell [dict get $first name] [expr {1e12 * $coarse}] [expr {1e12 * $fine}] [expr {1e12 * $allowed}]]
    if {$change > $allowed} {
        error [format "the %s search moved %.3f ps at a quarter step, more than %.3f ps" [dict get $first name] \
            [expr {1e12 * $change}] [expr {1e12 * $allowed}]]
    }

    # Search the cell middles in narrow brackets around each state's table
    set wanted {}
    foreach check $checks {
        set grid [dict get $grids [dict get $check name]]
        for {set index 0} {$index < [llength [dict get $check states]]} {incr index} {
            foreach {related pin} [grid_points $check $grid 1] {
                set full [bracket_for $facts $info $tables $check $related $pin $load]
                set options [narrow $check $grid $values $index $related $pin $full]
                lappend wanted [list $check $index $related $pin $options ""]
            }
        }
    }
    lassign [run $facts $info $tables $wanted c0] results count
    incr runs $count

    # Search again at the full bracket where the narrow one missed
    set again {}
    foreach entry $wanted {
        lassign $entry check index related pin
        set point [point_name $check $index $related $pin]
        set result [dict get $results $point]
        if {[dict get $result status] eq "ok"} {
            dict set values $point [dict get $result value]
        } elseif {[string match "both bracket ends*" [dict get $result reason]]} {
            lappend again [list $check $index $related $pin {} ""]
        } else {
            error "constraint search $point failed: [dict get $result reason]"
        }
    }
    if {[llength $again]} {
        puts "xd: $cell constraints: [llength $again] of [llength $wanted] narrow brackets missed, searching them at full brackets"
        lassign [run $facts $info $tables $again c0-full] results count
        incr runs $count
        dict for {point result} $results {
            if {[dict get $result status] ne "ok"} {
                error "constraint search $point failed: [dict get $result reason]"
            }
            dict set values $point [dict get $result value]
        }
    }

    # Leave out each table that misses a middle
    set left_out {}
    foreach check $checks {
        set name [dict get $check name]
        set grid [dict get $grids $name]
        set found [misses $check $grid $values]
        if {![llength $found]} {
            continue
        }
        set worst [xd::char::worst_miss $found]
        set reason [format "misses a cell middle by %.3f ps (%.2f times the allowed 3 %% or 1.2 ps) at slews %g and %g ns on a %s grid" \
            [expr {1e12 * [dict get $worst error]}] [dict get $worst excess] [dict get $worst slew] [dict get $worst load] \
            [grid_shape $check $grid]]
        dict set left_out $name $reason
        puts "xd: $cell constraint $name left out ([llength $found] middles miss): $reason"
    }

    # Take the largest value over the states
    set result {}
    foreach check $checks {
        set name [dict get $check name]
        if {[dict exists $left_out $name]} {
            continue
        }
        set table [check_table $check [dict get $grids $name] $values ""]
        dict set result $name [dict create check $check table $table]
        puts [format "xd: %s %s on a %s grid: %s ps" $cell $name [grid_shape $check [dict get $grids $name]] \
            [join [lmap value [concat {*}[dict get $table values]] {format %.1f [expr {1e12 * $value}]}] " "]]
    }
    return [dict create tables $result runs $runs quarter [list $coarse $fine] left_out $left_out]
}

# Compare a searched value with its quarter-step search
# Returns the change and what is allowed.
proc xd::constraint::quarter_check {coarse fine} {
    variable quarter_limit
    variable quarter_floor
    foreach value [list $coarse $fine] {
        if {![string is double -strict $value]} {
            error "the step check needs two values, got \"$coarse\" and \"$fine\""
        }
    }
    return [list [expr {abs($coarse - $fine)}] [expr {max($quarter_limit * abs($fine), $quarter_floor)}]]
}

# Find the relaxed end of a point's full bracket
proc xd::constraint::bracket_for {facts info tables check related pin load} {
    set slew [expr {[dict get $check kind] eq "pulse" ? $pin : $related}]
    lassign [expected $info $tables $check $slew $load] delay transition settle
    lassign [bracket $check [xd::char::ramp $facts $related rise] \
        [xd::char::ramp $facts $pin [dict get $check edge]] [expr {2.0 * ($delay + $transition)}]] lo hi steps
    return $hi
}

# Pick the largest value
proc xd::constraint::largest {values} {
    if {![llength $values]} {
        error "no value to pick the largest from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    return [tcl::mathfunc::max {*}$values]
}

# Build the timing groups of one input pin
proc xd::constraint::groups {facts result pin} {
    if {![dict exists $result constraints]} {
        return {}
    }
    set cell [dict get $result cell]
    set grouped {}
    dict for {name entry} [dict get $result constraints tables] {
        set check [dict get $entry check]
        if {[dict get $check pin] ne $pin} {
            continue
        }
        dict lappend grouped [list [dict get $check related] [dict get $check type]] $entry
    }
    set nodes {}
    dict for {key entries} $grouped {
        lassign $key related type
        set timing [xd::lib::node timing {} [dict create related_pin $related timing_type $type]]
        foreach entry [lsort -command xd::constraint::by_group $entries] {
            set check [dict get $entry check]
            set table [dict get $entry table]
            set rows [lmap row [dict get $table values] {lmap value $row {xd::char::number [expr {$value / [dict get $facts time_scale]}]}}]
            dict set table values $rows
            foreach axis {index_1 index_2} {
                if {[dict exists $table $axis]} {
                    dict set table $axis [lmap value [dict get $table $axis] {xd::char::number $value}]
                }
            }
            set timing [xd::lib::add_group $timing [xd::lib::table_node [dict get $check group] \
                [template_name $cell $check] $table]]
        }
        lappend nodes $timing
    }
    return $nodes
}

# Put rise_constraint before fall_constraint
proc xd::constraint::by_group {a b} {
    return [string compare [dict get $b check group] [dict get $a check group]]
}

# Name a constraint table's template
proc xd::constraint::template_name {cell check} {
    return "xd_${cell}_[string map {- _} [dict get $check name]]"
}

# Build the templates of a cell's constraint tables
proc xd::constraint::templates {result} {
    if {![dict exists $result constraints]} {
        return {}
    }
    set nodes {}
    dict for {name entry} [dict get $result constraints tables] {
        set check [dict get $entry check]
        set table [dict get $entry table]
        set attrs [dict create variable_1 related_pin_transition]
        if {[dict exists $table index_2]} {
            dict set attrs variable_2 constrained_pin_transition
        }
        set template [xd::lib::node lu_table_template [list [template_name [dict get $result cell] $check]] $attrs]
        foreach axis {index_1 index_2} {
            if {[dict exists $table $axis]} {
                set template [xd::lib::add_complex $template $axis [list [join [lmap value [dict get $table $axis] {xd::char::number $value}] {, }]]]
            }
        }
        lappend nodes $template
    }
    return $nodes
}

# Choose the gate's slew pairs of a table
# Each axis gives a point a third of the way into its first interval and
# two thirds into its last, on a log scale, and the pairs cross them, so
# that every pair is off the grid in both axes and one axis is always in
# its last interval. Refinement only ever adds geometric middles, which
# halve an interval on that scale, so no grid choice sees these points. A
# 1-D table takes the two points.
proc xd::constraint::gate_pairs {table} {
    set middles {}
    foreach axis {index_1 index_2} {
        if {![dict exists $table $axis]} {
            continue
        }
        set index [dict get $table $axis]
        if {[llength $index] < 2} {
            error "$axis has [llength $index] point(s); the gate needs an interval"
        }
        set first [expr {[lindex $index 0] ** (2.0 / 3) * [lindex $index 1] ** (1.0 / 3)}]
        set last [expr {[lindex $index end-1] ** (1.0 / 3) * [lindex $index end] ** (2.0 / 3)}]
        lappend middles [list $first $last]
    }
    if {[llength $middles] == 1} {
        lassign [lindex $middles 0] first last
        return [list $first $first $last $last]
    }
    lassign [lindex $middles 0] first_1 last_1
    lassign [lindex $middles 1] first_2 last_2
    return [list $first_1 $last_2 $last_1 $first_2]
}

# Judge a written value against a fine search
# The bound is 5 % of the searched value or 2 ps, whichever is larger.
proc xd::constraint::gate_judge {written searched} {
    foreach value [list $written $searched] {
        if {![string is double -strict $value]} {
            error "the gate needs two values, got \"$written\" and \"$searched\""
        }
    }
    set error [expr {abs($written - $searched)}]
    set allowed [expr {max(0.05 * abs($searched), 2e-12)}]
    return [list $error $allowed [expr {$error <= $allowed}]]
}

# Read a written flip-flop's tables back
# Returns the constraint tables by check name and the arc tables by arc
# edge key, with values in seconds.
proc xd::constraint::written_tables {cell_node time_scale} {
    set constraints {}
    set arcs {}
    foreach pin [xd::lib::children $cell_node pin] {
        set name [dict get $pin name]
        foreach timing [xd::lib::children $pin timing] {
            set related [xd::lib::attr $timing related_pin]
            set type [xd::lib::attr $timing timing_type combinational]
            set when [xd::lib::attr $timing when ""]
            if {$when ne ""} {
                append type "-when-$when"
            }
            foreach edge {rise fall} {
                foreach node [xd::lib::children $timing ${edge}_constraint] {
                    dict set constraints $name-$type-$edge [scaled [xd::lib::table $node] $time_scale]
                }
                foreach delay [xd::lib::children $timing cell_$edge] transition [xd::lib::children $timing ${edge}_transition] {
                    if {$delay eq "" || $transition eq ""} {
                        error "$name arc from $related has cell_$edge and ${edge}_transition in unequal numbers"
                    }
                    dict set arcs $related-$name-$type-$edge [dict create \
                        delay [scaled [xd::lib::table $delay] $time_scale] \
                        transition [scaled [xd::lib::table $transition] $time_scale]]
                }
            }
        }
    }
    return [list $constraints $arcs]
}

# Check a flip-flop that a sample built without constraint tables
# The CI sample builds no constraint table. Until a gate on fixed points
# covers the committed tables, the committed Liberty may hold none either.
# COMMITTED is the committed library node, or nothing when its file is
# missing, which fails.
proc xd::constraint::sampled_check {cell written committed time_scale} {
    if {[dict size $written]} {
        error "the sample builds no constraint table, yet the written Liberty holds [join [dict keys $written] {, }]"
    }
    if {$committed eq ""} {
        error "there is no committed Liberty to check $cell against"
    }
    set found 0
    foreach node [xd::lib::children $committed cell] {
        if {[dict get $node name] ne $cell} {
            continue
        }
        set found 1
        set held [dict keys [lindex [written_tables $node $time_scale] 0]]
        if {[llength $held]} {
            error "the committed Liberty holds [join $held {, }], and no CI gate searches them"
        }
    }
    if {!$found} {
        error "the committed Liberty has no $cell"
    }
}

# Read the constraint tables a characterisation left out
proc xd::constraint::left_out_tables {summary cell} {
    if {![dict exists $summary $cell]} {
        error "the characterisation summary has no $cell"
    }
    set facts [dict get $summary $cell]
    if {[dict get $facts status] ne "ok"} {
        error "$cell was left out: [dict get $facts reason]"
    }
    if {![dict exists $facts constraint_tables]} {
        error "the characterisation summary of $cell has no constraint tables"
    }
    set left_out {}
    dict for {name reason} [dict get $facts left_out_arcs] {
        if {[regexp {^[A-Za-z0-9_]+-(setup|hold|recovery|removal)_rising-(rise|fall)$|^[A-Za-z0-9_]+-min_pulse_width-(rise|fall)$} $name]} {
            dict set left_out $name $reason
        }
    }
    return $left_out
}

# Scale a table's values
proc xd::constraint::scaled {table scale} {
    dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value * $scale}}}]
    return $table
}
