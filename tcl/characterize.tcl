# Cell characterisation
namespace eval xd::char {
    # The transient step is this share of the expected output transition.
    # The input ramp needs no step of its own because its corners are
    # breakpoints and the ramp is linear between them.
    variable step_share 0.05
    variable quarter_step_limit 0.005
    variable midpoint_limit 0.02

    # A midpoint also passes within this many seconds, so that delays near
    # zero at slow input ramps do not refine forever. It keeps the ratio of
    # 2 % to the 5 % of the arc bound against that bound's 2 ps.
    variable midpoint_floor 0.8e-12
    variable added_points_limit 12
    variable refine_rounds 6
    # The scout runs 400 ns past the ramp with a 2 ns step cap, and once
    # more over 5 us where the output has not crossed by then. A looser cap
    # lets ngspice step over a slow ramp (a sky130 nand2_1 delay of 0.17 ns
    # instead of 1.29 ns at a 5 ns slew).
    variable scout_window 4e-7
    variable scout_stop 5e-6
    variable scout_step 2e-9
    variable start_delay 1e-11

    # ngspice CPU seconds of the cell being characterised
    variable cpu 0.0

    # The same CPU shared out over the runs of each deck, for the CI sample
    variable costs {}
    variable job_points {}
}

# Convert Liberty units to SI
proc xd::char::unit_scale {text} {
    set text [string trim [string tolower $text] "\" "]
    if {![regexp {^([0-9.eE+-]+)\s*([a-z]*)$} $text -> number suffix]} {
        error "cannot read the unit \"$text\""
    }
    set scales {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15
        f 1 mf 1e-3 uf 1e-6 nf 1e-9 pf 1e-12 ff 1e-15}
    if {![dict exists $scales $suffix]} {
        error "cannot read the unit \"$text\""
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Collect the corner facts
proc xd::char::corner_facts {} {
    set state $xd::state
    foreach key {kit corner liberty header model_header} {
        if {![dict exists $state $key]} {
            error "no kit is loaded; run xd::load_kit first"
        }
    }
    set header [dict get $state header]
    set conditions [dict get $header operating_conditions]
    set facts [dict create \
        kit [dict get $state kit] \
        corner [dict get $state corner] \
        liberty [dict get $state liberty] \
        header $header \
        model_header [dict get $state model_header] \
        vdd [dict get $conditions voltage] \
        temperature [dict get $conditions temperature] \
        time_scale [unit_scale [dict get $header time_unit]] \
        capacitance_scale [unit_scale [join [dict get $header capacitive_load_unit] ""]]]
    dict set facts descriptor [xd::kit::descriptor [dict get $facts kit]]
    return $facts
}

# Read one subcircuit from the kit netlist
proc xd::char::subcircuit {netlist cell} {
    set text "\n[xd::read_text $netlist {kit netlist}]"

    # Find the header line alone, because one expression spanning the body is slow on a whole netlist
    if {![regexp -indices -nocase "\n\\.subckt\\s+[string map {. \\.} $cell]\\s" $text whole]} {
        error "no subcircuit $cell in $netlist"
    }
    set start [expr {[lindex $whole 0] + 1}]
    if {![regexp -indices -nocase -start $start {\n\.ends} $text ends]} {
        error "subcircuit $cell in $netlist has no .ends"
    }
    set end [string first "\n" $text [expr {[lindex $ends 0] + 1}]]
    set body [string range $text $start $end]
    set first [string range $body 0 [string first "\n" $body]]
    return [dict create text $body ports [lrange [regexp -all -inline {\S+} $first] 2 end]]
}

# Read the cell area from the kit LEF
proc xd::char::lef_area {lef cell} {
    set text [xd::read_text $lef "kit LEF"]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "no macro $cell in $lef"
    }
    set body [string range $text $start [string first "END $cell" $text $start]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> width height]} {
        error "no SIZE for $cell in $lef"
    }
    return [expr {$width * $height}]
}

# Fail on a cell that the kit's Liberty, netlist or LEF lacks
proc xd::char::check_cells {facts cells} {
    set kit [dict get $facts descriptor]
    try {
        xd::lib::read_cells [dict get $facts liberty] $cells
        foreach cell $cells {
            subcircuit [dict get $kit netlist] $cell
            lef_area [dict get $kit lef] $cell
        }
    } on error message {
        error "$message; nothing was run or written"
    }
}

# Gather what the cell needs
proc xd::char::cell_info {facts cell} {
    set kit [dict get $facts descriptor]
    set node [dict get [xd::lib::read_cells [dict get $facts liberty] [list $cell]] $cell]
    set subcircuit [subcircuit [dict get $kit netlist] $cell]
    set info [dict create name $cell pins {} inputs {} outputs {} arcs {} output_grids {} grids {} \
        area [lef_area [dict get $kit lef] $cell] \
        subcircuit [dict get $subcircuit text] ports [dict get $subcircuit ports]]

    # Read the pins
    foreach pin [xd::lib::children $node pin] {
        set name [dict get $pin name]
        set direction [xd::lib::attr $pin direction]
        if {$direction ni {input output}} {
            error "$cell pin $name has direction $direction, which is not characterised yet"
        }
        dict set info pins $name [dict create direction $direction \
            function [xd::lib::attr $pin function ""]]
        dict lappend info ${direction}s $name
    }
    if {![llength [dict get $info outputs]]} {
        error "$cell has no output pin"
    }

    # Take a flip-flop's arcs from its ff group
    set ff [xd::seq::ff_facts $node [dict get $info inputs]]
    if {[llength $ff]} {
        dict set info ff $ff
        dict set info arcs [xd::seq::arcs $info $ff]
    }

    # Derive every combinational arc from the output functions
    foreach output [expr {[llength $ff] ? {} : [dict get $info outputs]}] {
        set function [dict get $info pins $output function]
        if {$function eq ""} {
            error "$cell output $output has no function"
        }
        set states [xd::logic::sensitising_states $function [dict get $info inputs]]
        foreach input [dict get $info inputs] {
            if {![dict exists $states $input]} {
                continue
            }
            foreach sense {positive_unate negative_unate} {
                if {[dict exists $states $input $sense]} {
                    dict lappend info arcs [dict create related $input output $output sense $sense \
                        type combinational states [dict get $states $input $sense]]
                }
            }
        }
    }
    if {![llength [dict get $info arcs]]} {
        error "$cell has no arc"
    }

    # Start each output grid from the kit's index positions
    foreach pin [xd::lib::children $node pin] {
        set output [dict get $pin name]
        if {$output ni [dict get $info outputs]} {
            continue
        }
        set slews {}
        set loads {}
        foreach timing [xd::lib::children $pin timing] {
            set type [xd::lib::attr $timing timing_type combinational]
            if {$type ni {combinational rising_edge clear preset}} {
                error "$cell arc $type to $output is not characterised yet"
            }
            foreach group {cell_rise cell_fall} {
                foreach table_node [xd::lib::children $timing $group] {
                    set table [xd::lib::table $table_node]
                    set slews [concat $slews [dict get $table index_1]]
                    set loads [concat $loads [dict get $table index_2]]
                }
            }
        }
        if {![llength $slews] || ![llength $loads]} {
            error "$cell output $output has no delay table in the kit Liberty to take index positions from"
        }
        dict set info output_grids $output [dict create slews [merge_index $slews] loads [merge_index $loads]]
    }

    # Start the constraint grid from the kit's constraint index positions
    if {[llength $ff]} {
        set positions {}
        foreach pin [xd::lib::children $node pin] {
            foreach timing [xd::lib::children $pin timing] {
                foreach group {rise_constraint fall_constraint} {
                    foreach table_node [xd::lib::children $timing $group] {
                        set table [xd::lib::table $table_node]
                        foreach axis {index_1 index_2} {
                            if {[dict exists $table $axis]} {
                                lappend positions {*}[dict get $table $axis]
                            }
                        }
                    }
                }
            }
        }
        if {![llength $positions]} {
            error "$cell has no constraint table in the kit Liberty to take index positions from"
        }
        dict set info constraint_slews [merge_index $positions]
    }
    return $info
}

# Sort an index and merge positions that differ only in rounding
proc xd::char::merge_index {values} {
    set merged {}
    foreach value [lsort -real $values] {
        if {$value <= 0} {
            error "index position $value is not positive"
        }
        if {![llength $merged] || $value > [lindex $merged end] * 1.001} {
            lappend merged [expr {double($value)}]
        }
    }
    return $merged
}

# List the edges of every arc
proc xd::char::edges {info} {
    set edges {}
    foreach arc [dict get $info arcs] {
        if {[clocked $arc]} {
            foreach output_edge [dict get $arc output_edges] input_edge [dict get $arc input_edges] {
                lappend edges [dict merge $arc [dict create \
                    output_edge $output_edge input_edge $input_edge chosen {} \
                    states [dict get $arc states $output_edge] preps [dict get $arc preps $output_edge] \
                    arc [arc_name $arc] key "[arc_name $arc]-$output_edge"]]
            }
            continue
        }
        foreach output_edge {rise fall} {
            switch -- [dict get $arc sense] {
                positive_unate {set input_edge $output_edge}
                negative_unate {set input_edge [opposite $output_edge]}
                default {
                    error "[dict get $info name] [dict get $arc related] has sense [dict get $arc sense], which is not characterised yet"
                }
            }
            lappend edges [dict merge $arc [dict create \
                output_edge $output_edge input_edge $input_edge chosen {} \
                arc [arc_name $arc] \
                key "[arc_name $arc]-$output_edge"]]
        }
    }
    return $edges
}

# Name an arc by its pins and sense
proc xd::char::arc_name {arc} {
    if {[clocked $arc]} {
        set name "[dict get $arc related]-[dict get $arc output]-[dict get $arc type]"
    } else {
        set short [dict get {positive_unate pos negative_unate neg} [dict get $arc sense]]
        set name "[dict get $arc related]-[dict get $arc output]-$short"
    }
    if {[dict exists $arc suffix]} {
        append name -[dict get $arc suffix]
    }
    return $name
}

proc xd::char::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Tell a flip-flop's arc edge from a combinational one
proc xd::char::clocked {edge} {
    return [expr {[dict exists $edge type] && [dict get $edge type] ne "combinational"}]
}

# Key an edge in one side state
proc xd::char::state_edge {edge index} {
    return [dict replace $edge key "[dict get $edge key]/s$index"]
}

# Give the full input ramp for a slew index
proc xd::char::ramp {facts slew edge} {
    set header [dict get $facts header]
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $facts time_scale] * [dict get $header slew_derate_from_library] * 100.0 / $span}]
}

# Set every input source and load of one point
# The related pin gets the ramp, each side input its level, the measured
# output the load and every other output none.
proc xd::char::stimulus_lines {facts info edge state slew load} {
    variable start_delay
    set vdd [dict get $facts vdd]
    set input_edge [dict get $edge input_edge]
    set lines [load_lines $facts $info $edge $load]
    foreach input [dict get $info inputs] {
        if {$input eq [dict get $edge related]} {
            set ramp [format %.6e [ramp $facts $slew $input_edge]]
            set levels [expr {$input_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
            lappend lines "alter @vin_$input\[pulse\] = \[ [lindex $levels 0] [lindex $levels 1] $start_delay $ramp $ramp 1 2 \]"
        } else {
            if {![dict exists $state $input]} {
                error "[dict get $info name] side state \"$state\" gives no level for $input"
            }
            set level [expr {[dict get $state $input] ? $vdd : 0}]
            lappend lines "alter @vin_$input\[pulse\] = \[ $level $level 0 1e-12 1e-12 1 2 \]"
        }
    }
    return $lines
}

# Load the measured output and no other
proc xd::char::load_lines {facts info edge load} {
    set lines {}
    foreach output [dict get $info outputs] {
        set farads [expr {$output eq [dict get $edge output] ? $load * [dict get $facts capacitance_scale] : 0}]
        lappend lines "alter cload_$output c=[format %.6e $farads]"
    }
    return $lines
}

# Write the control lines of one point
proc xd::char::point_lines {facts info edge state point slew load stop step {settle ""}} {
    set header [dict get $facts header]
    set vdd [dict get $facts vdd]
    set input_edge [dict get $edge input_edge]
    set output_edge [dict get $edge output_edge]
    set input [dict get $edge related]
    set output [dict get $edge output]

    set input_level [expr {$vdd * [dict get $header input_threshold_pct_$input_edge] / 100.0}]
    set output_level [expr {$vdd * [dict get $header output_threshold_pct_$output_edge] / 100.0}]
    set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_$output_edge] / 100.0}]
    set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_$output_edge] / 100.0}]
    if {$output_edge eq "fall"} {
        lassign [list $upper $lower] lower upper
    }

    # Start a flip-flop's measures at its event
    set after ""
    if {![clocked $edge]} {
        set sources [stimulus_lines $facts $info $edge $state $slew $load]
    } else {
        set index [lsearch -exact [dict get $edge states] $state]
        set fast [ramp $facts [lindex [dict get $info output_grids [dict get $edge output] slews] 0] rise]
        lassign [xd::seq::stimulus $facts $info $edge $state [lindex [dict get $edge preps] $index] \
            $slew $fast $settle] sources event
        set sources [concat [load_lines $facts $info $edge $load] $sources]
        set stop [expr {$event + $stop}]
        set after " td=[format %.6e $event]"
    }

    return [join [list \
        "* point $point" \
        {*}$sources \
        "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
        "let delay = -1e99" \
        "meas tran delay trig v($input) val=$input_level $input_edge=1$after targ v($output) val=$output_level $output_edge=1$after" \
        "let transition = -1e99" \
        "meas tran transition trig v($output) val=$lower $output_edge=1$after targ v($output) val=$upper $output_edge=1$after" \
        "echo \"XD $point delay \$&delay\"" \
        "echo \"XD $point transition \$&transition\"" \
        "destroy all"] \n]
}

# List the instance ports
proc xd::char::instance_ports {facts info} {
    set kit [dict get $facts descriptor]
    set ports {}
    foreach port [dict get $info ports] {
        if {$port in [dict get $kit power_pins]} {
            lappend ports vdd
        } elseif {$port in [dict get $kit ground_pins]} {
            lappend ports 0
        } elseif {[dict exists $info pins $port]} {
            lappend ports $port
        } else {
            error "[dict get $info name] port $port is neither a supply nor a Liberty pin"
        }
    }
    return $ports
}

# Build one deck of points
proc xd::char::cell_job {facts info template id lines label} {
    set vdd [dict get $facts vdd]
    if {[dict exists $info ff]} {
        set sources [lmap input [dict get $info inputs] {string cat "vin_$input $input 0 pwl(0 0 1 0)"}]
    } else {
        set sources [lmap input [dict get $info inputs] {string cat "vin_$input $input 0 pulse(0 $vdd 0 1p 1p 1 2)"}]
    }
    set loads [lmap output [dict get $info outputs] {string cat "cload_$output $output 0 0"}]
    set probes [concat [lmap pin [concat [dict get $info inputs] [dict get $info outputs]] {string cat "v($pin)"}] \
        [lmap input [dict get $info inputs] {string cat "i(vin_$input)"}]]
    set map [dict create \
        cell [dict get $info name] \
        corner [dict get $facts corner] \
        model_header [dict get $facts model_header] \
        temperature [dict get $facts temperature] \
        vdd $vdd \
        sources [join $sources \n] \
        loads [join $loads \n] \
        ports [join [instance_ports $facts $info]] \
        probes [join $probes] \
        options [expr {[dict exists $info ff] ? " $xd::seq::options" : ""}] \
        points ""]
    set text [xd::deck::fill [file join $xd::home decks $template] $map]
    return [dict replace [job $facts $info $id $text $label] commands [join $lines \n]]
}

# Wrap a deck as a runner job
proc xd::char::job {facts info id text label} {
    set kit [dict get $facts descriptor]
    # Key the cache on the device-model files too, since the runner sees only the run folder
    set files [dict create cell.sp [dict get $info subcircuit] models.fingerprint [xd::kit::model_fingerprint $kit]]
    set env [dict get $kit env]
    if {[dict get $kit spiceinit] ne ""} {
        dict set files .spiceinit [xd::read_text [dict get $kit spiceinit] "kit .spiceinit"]
        dict set env PDK_ROOT [xd::kit::expand {$PDK_ROOT}]
    }
    return [dict create id $id text $text files $files env $env \
        label "[dict get $facts kit] [dict get $facts corner] $label"]
}

# Estimate delay and transition of a point
# Interpolate the four corner runs of the point's state in slew and load,
# which follows the slower transitions at slow input ramps.
proc xd::char::estimate {scout edge slew load} {
    set key [dict get $edge key]
    if {![dict exists $scout $key corners]} {
        error "no corner runs of $key to estimate a window from"
    }
    set result {}
    foreach name {delay transition} {
        dict set result $name [expr {abs([xd::table::lookup [dict get $scout $key corners $name] $slew $load])}]
    }
    return $result
}

# Choose the window and step of a point
proc xd::char::window {facts scout edge slew load} {
    variable step_share
    variable start_delay
    set expected [estimate $scout $edge $slew $load]
    set ramp [ramp $facts $slew [dict get $edge input_edge]]
    set delay [dict get $expected delay]
    set transition [dict get $expected transition]
    set threshold [dict get $facts header input_threshold_pct_[dict get $edge input_edge]]
    set crossing [expr {$ramp * max($threshold, 100.0 - $threshold) / 100.0}]
    set stop [expr {$start_delay + $crossing + 2.0 * ($delay + $transition)}]
    set step [expr {$step_share * $transition}]

    return [list $stop $step]
}

# Give a flip-flop's phases time to settle
# The output needs twice the largest delay plus transition that the corner
# runs of any arc edge expect at the fastest slew and this load, and the
# latches twice that at the smallest load.
proc xd::char::settle {scout load {stretch 1.0}} {
    set output 0.0
    set latch 0.0
    dict for {key entry} $scout {
        set expected 0.0
        set unloaded 0.0
        foreach name {delay transition} {
            set table [dict get $entry corners $name]
            set slew [lindex [dict get $table index_1] 0]
            set expected [expr {$expected + abs([xd::table::lookup $table $slew $load])}]
            set unloaded [expr {$unloaded + abs([xd::table::lookup $table $slew [lindex [dict get $table index_2] 0]])}]
        }
        set output [expr {max($output, $expected)}]
        set latch [expr {max($latch, $unloaded)}]
    }
    if {$latch <= 0} {
        error "no corner runs to size the settling time from"
    }
    return [list [expr {2.0 * max($output, $latch) * $stretch}] [expr {2.0 * $latch * $stretch}]]
}

# Size the settling time of a flip-flop point
proc xd::char::settle_for {info scout load stretch} {
    if {![dict exists $info ff]} {
        return ""
    }
    return [settle $scout $load $stretch]
}

# Run jobs and keep their points
proc xd::char::run_jobs {jobs} {
    set options {}
    if {[info exists ::env(XD_RUN_FOLDER)]} {
        lappend options -folder $::env(XD_RUN_FOLDER)
    }
    if {[info exists ::env(XD_CACHE)] && $::env(XD_CACHE) ne ""} {
        lappend options -cache $::env(XD_CACHE)
    }
    variable cpu
    set results [xd::deck::run $jobs {*}$options]
    set points {}
    set failed {}
    set broken {}
    dict for {id result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
        share_cost $id [dict get $result cpu]
        if {[dict get $result status] ne "ok"} {
            dict set broken $id [dict get $result error]
            continue
        }
        dict for {point values} [dict get $result points] {
            dict set points $point $values
        }
        dict for {point reason} [dict get $result failed] {
            dict set failed $point $reason
        }
    }
    return [list $points $failed $broken]
}

# Share a deck's CPU over its runs
# Each run takes a share in proportion to its window over its step, the
# most steps it can take. Scout, screen and pin capacitance runs are the
# cell's fixed cost, grid runs the cost of their arc edge, and constraint
# searches a cost of their own.
proc xd::char::share_cost {id cpu} {
    variable costs
    variable job_points
    if {![dict exists $job_points $id]} {
        return
    }
    lassign [dict get $job_points $id] template runs
    dict unset job_points $id
    set total 0.0
    foreach {name weight} $runs {
        set total [expr {$total + $weight}]
    }
    foreach {name weight} $runs {
        set share [expr {$total > 0 ? $cpu * $weight / $total : $cpu / ([llength $runs] / 2)}]
        if {$template eq "constraint.sp"} {
            set part constraints
        } elseif {[regexp {@(scout|screen)$} $name] || ![regexp {^(.+)/s[0-9]+@} $name -> key]} {
            set part fixed
        } else {
            dict set costs edges $key [expr {[dict_value [dict_value $costs edges {}] $key 0.0] + $share}]
            continue
        }
        dict set costs $part [expr {[dict_value $costs $part 0.0] + $share}]
    }
}

# List the runs of some control lines with their weights
# A run is named by the word after its leading comment (a point name, or
# the input pin of a capacitance run).
proc xd::char::run_weights {lines} {
    set runs {}
    foreach text $lines {
        set name ""
        set weight 0.0
        foreach line [split $text \n] {
            if {$name eq ""} {
                regexp {^\*\s+\S+\s+(\S+)} $line -> name
            }
            if {[regexp {^tran\s+(\S+)\s+(\S+)} $line -> step stop] && $step > 0} {
                set weight [expr {$weight + $stop / $step}]
            }
        }
        lappend runs $name $weight
    }
    return $runs
}

# Name a grid point
proc xd::char::point_name {edge slew load {suffix ""}} {
    return "[dict get $edge key]@[format %.6g $slew]@[format %.6g $load]$suffix"
}

# Split points into decks
# Each deck's control lines go to a worker's open ngspice session, which
# keeps the cell's circuit and device models loaded across rounds, so a
# batch is split evenly over the workers. Points are dealt out in turn, so
# that the decks of one batch cost about the same.
proc xd::char::batch {facts info template name lines} {
    variable job_points
    if {![llength $lines]} {
        return {}
    }
    set decks [expr {min([llength $lines], [xd::deck::workers])}]
    set parts [lrepeat $decks {}]
    set index 0
    foreach line $lines {
        lset parts [expr {$index % $decks}] end+1 $line
        incr index
    }
    set jobs {}
    set number 0
    foreach part $parts {
        set id "[dict get $facts kit]-[dict get $facts corner]-[dict get $info name]-$name-$number"
        dict set job_points $id [list $template [run_weights $part]]
        lappend jobs [cell_job $facts $info $template $id $part "[dict get $info name] $name [incr number]/$decks ([llength $part] points)"]
    }
    return $jobs
}

# Scout each edge at its four grid corners
# Only the first side state is scouted, with a coarse step that leaves the
# time step to ngspice's own error control. The other states borrow its
# estimate for the screen, whose corner runs then give every state its own.
proc xd::char::scout {facts info edges} {
    variable scout_window
    variable scout_stop
    variable scout_step
    set points {}
    foreach long {0 1} {
        set lines {}
        foreach edge $edges {
            set keyed [state_edge $edge 0]
            foreach {slew load} [lrange [screen_points [dict get $info output_grids [dict get $edge output]]] 0 7] {
                set point [point_name $keyed $slew $load @scout]
                if {[dict exists $points $point]} {
                    continue
                }
                set ramp [ramp $facts $slew [dict get $edge input_edge]]
                set stop [expr {$long ? $scout_stop : $ramp + $scout_window}]
                set step $scout_step

                # Keep a flip-flop's scout to a short window and a step below its ramp
                if {[clocked $edge]} {
                    set stop [expr {($long ? 10.0 : 1.0) * ($ramp + [lindex $xd::seq::scout_settle 0])}]
                    set step [expr {max($xd::seq::scout_least_step, min($scout_step, $ramp / 8.0))}]
                }
                lappend lines [point_lines $facts $info $edge [lindex [dict get $edge states] 0] \
                    $point $slew $load $stop $step $xd::seq::scout_settle]
            }
        }
        if {![llength $lines]} {
            break
        }
        lassign [run_jobs [batch $facts $info arc.sp [expr {$long ? "scout-long" : "scout"}] $lines]] found failed broken
        set points [dict merge $points $found]
        if {[dict size $broken] || ($long && [dict size $failed])} {
            error "[dict get $info name]: the scout runs failed: [dict merge $broken $failed]"
        }
    }
    set scout {}
    foreach edge $edges {
        set corners [corner_tables [state_edge $edge 0] [dict get $info output_grids [dict get $edge output]] $points @scout]
        for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
            dict set scout [dict get [state_edge $edge $index] key] corners $corners
        }
    }
    return $scout
}

# Write and run the wanted points
# Each wanted entry is an edge, a state index, a slew, a load, a step
# divider and a suffix. A point that fails is run once more with a five
# times longer window.
proc xd::char::simulate {facts info scout wanted name} {
    set result {}
    set failed {}
    foreach stretch {1.0 5.0} {
        set lines {}
        set named {}
        foreach entry $wanted {
            lassign $entry edge index slew load divider suffix
            set keyed [state_edge $edge $index]
            set point [point_name $keyed $slew $load $suffix]
            lassign [window $facts $scout $keyed $slew $load] stop step
            set state [lindex [dict get $edge states] $index]
            lappend lines [point_lines $facts $info $edge $state $point $slew $load \
                [expr {$stop * $stretch}] [expr {$step / $divider}] [settle_for $info $scout $load $stretch]]
            dict set named $point $entry
        }
        set label [expr {$stretch == 1.0 ? $name : "$name-retry"}]
        lassign [run_jobs [batch $facts $info arc.sp $label $lines]] points failed broken
        if {[dict size $broken]} {
            return [list $result {} $broken]
        }
        set result [dict merge $result $points]
        if {![dict size $failed]} {
            break
        }
        if {$stretch == 1.0} {
            puts "xd: [dict get $info name]: retrying [dict size $failed] failed points with a five times longer window"
            set wanted [lmap point [dict keys $failed] {dict get $named $point}]
        }
    }
    return [list $result $failed {}]
}

# Screen every side state at the grid corners and centre
proc xd::char::screen {facts info edges scout} {
    set wanted {}
    foreach edge $edges {
        set index 0
        foreach state [dict get $edge states] {
            foreach {slew load} [screen_points [dict get $info output_grids [dict get $edge output]]] {
                lappend wanted [list $edge $index $slew $load 1.0 @screen]
            }
            incr index
        }
    }
    lassign [simulate $facts $info $scout $wanted screen] points failed broken
    if {[dict size $broken] || [dict size $failed]} {
        error "[dict get $info name]: the state screen failed: [dict merge $broken $failed]"
    }

    # Choose the states to sweep
    set screened {}
    foreach edge $edges {
        set grid [dict get $info output_grids [dict get $edge output]]
        set results {}
        foreach {slew load} [screen_points $grid] {
            set candidates {}
            for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
                set values [dict get $points [point_name [state_edge $edge $index] $slew $load @screen]]
                lappend candidates [list $index [dict get $values delay] [dict get $values transition]]
            }
            dict set results "$slew $load" $candidates
        }
        lassign [xd::logic::screen_choice $results] chosen wins
        for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
            set keyed [state_edge $edge $index]
            dict set scout [dict get $keyed key] corners [corner_tables $keyed $grid $points @screen]
        }
        dict set edge chosen $chosen
        lappend screened $edge
        set states [dict get $edge states]
        set described [lmap index $chosen {
            format "%s (slowest at %d of 5)" [xd::logic::state_name [lindex $states $index]] [dict get $wins $index]
        }]
        puts "xd: [dict get $info name] screen [dict get $edge key]: [llength $states] states, sweeping [join $described {, }]"
    }
    return [list $screened $scout]
}

# Give each swept state of an arc its own arc
# Where one arc edge sweeps two states, the slowest of them changes across
# the grid and the transition with it, so one merged table steps where the
# state changes. Each state swept by such an arc, and by every clear or
# preset arc (whose clock and data levels do this), gets a timing group
# with a when condition instead, whose tables are smooth. An arc whose
# edges each sweep one state keeps one group.
proc xd::char::split_states {info edges scout} {
    # Find the arcs to split and their states
    set chosen {}
    set always {}
    foreach edge $edges {
        dict lappend chosen [dict get $edge arc] {*}[dict get $edge chosen]
        if {[llength [dict get $edge chosen]] > 1 || ([clocked $edge] && [dict get $edge type] in {clear preset})} {
            dict set always [dict get $edge arc] 1
        }
    }
    set split {}
    dict for {name indices} $chosen {
        set indices [lsort -integer -unique $indices]
        if {[dict exists $always $name]} {
            dict set split $name $indices
        }
    }

    # Make the state arcs
    set kept {}
    set fresh_arcs {}
    foreach edge $edges {
        set name [dict get $edge arc]
        if {![dict exists $split $name]} {
            lappend kept $edge
            continue
        }
        foreach index [dict get $split $name] {
            set state [lindex [dict get $edge states] $index]
            set suffix [join [lmap {pin level} $state {string cat $pin $level}] ""]
            set when [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] "&"]
            set arc [dict create related [dict get $edge related] output [dict get $edge output] \
                sense [dict get $edge sense] type [dict get $edge type] suffix $suffix when $when]
            set output_edge [dict get $edge output_edge]
            if {[clocked $edge]} {
                set prep [lindex [dict get $edge preps] $index]
                dict set arc input_edges [list [dict get $edge input_edge]]
                dict set arc output_edges [list $output_edge]
                dict set arc states [dict create $output_edge [list $state]]
                dict set arc preps [dict create $output_edge [list $prep]]
                set extra [dict create preps [list $prep]]
            } else {
                dict set arc states [list $state]
                set extra {}
            }
            set arc_name [arc_name $arc]
            set fresh [dict merge $edge $extra [dict create states [list $state] chosen {0} \
                arc $arc_name key $arc_name-$output_edge suffix $suffix when $when]]
            dict set scout [dict get [state_edge $fresh 0] key] [dict get $scout [dict get [state_edge $edge $index] key]]
            lappend kept $fresh
            dict set fresh_arcs $name $arc_name $arc
        }
    }

    # Replace each split arc by its state arcs
    set arcs {}
    foreach arc [dict get $info arcs] {
        set name [arc_name $arc]
        if {![dict exists $fresh_arcs $name]} {
            lappend arcs $arc
            continue
        }
        lappend arcs {*}[dict values [dict get $fresh_arcs $name]]
    }
    dict set info arcs $arcs
    return [list $info $kept $scout]
}

# Make delay and transition tables of four corner runs
proc xd::char::corner_tables {edge grid points suffix} {
    set slews [list [lindex [dict get $grid slews] 0] [lindex [dict get $grid slews] end]]
    set loads [list [lindex [dict get $grid loads] 0] [lindex [dict get $grid loads] end]]
    set tables {}
    foreach name {delay transition} {
        set rows [lmap slew $slews {lmap load $loads {dict get $points [point_name $edge $slew $load $suffix] $name}}]
        dict set tables $name [dict create index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

# List the screen points of a grid
proc xd::char::screen_points {grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set middle_slew [lindex $slews [expr {[llength $slews] / 2}]]
    set middle_load [lindex $loads [expr {[llength $loads] / 2}]]
    return [list [lindex $slews 0] [lindex $loads 0] [lindex $slews 0] [lindex $loads end] \
        [lindex $slews end] [lindex $loads 0] [lindex $slews end] [lindex $loads end] \
        $middle_slew $middle_load]
}

# Take the slowest swept state at every point
proc xd::char::merge_states {edges raw} {
    set values {}
    foreach edge $edges {
        set points {}
        foreach index [dict get $edge chosen] {
            set keyed [dict get [state_edge $edge $index] key]
            set length [string length $keyed]
            dict for {point value} $raw {
                if {[string range $point 0 $length-1] eq $keyed && [string index $point $length] eq "@"} {
                    set place [string range $point $length end]
                    if {[string match *@quarter $place]} {
                        continue
                    }
                    dict lappend points $place [list $index [dict get $value delay] [dict get $value transition]]
                }
            }
        }
        dict for {place candidates} $points {
            if {[llength $candidates] != [llength [dict get $edge chosen]]} {
                continue
            }
            lassign [xd::logic::slowest $candidates] index delay transition
            dict set values "[dict get $edge key]$place" [dict create delay $delay transition $transition state $index]
        }
    }
    return $values
}

# Make a table from simulated points
proc xd::char::grid_table {edge slews loads values name} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $values [point_name $edge $slew $load] $name]
        }
        lappend rows $row
    }
    return [dict create index_1 $slews index_2 $loads values $rows]
}

# Geometric midpoints of an index
proc xd::char::midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# Find the midpoints that bilinear lookup misses
proc xd::char::misses {edges slews loads values} {
    variable midpoint_limit
    variable midpoint_floor
    set found {}
    set slew_middles [midpoints $slews]
    set load_middles [midpoints $loads]
    foreach edge $edges {
        foreach name {delay transition} {
            set table [grid_table $edge $slews $loads $values $name]

            # Try midpoints along each axis and in each cell
            set points {}
            for {set i 0} {$i < [llength $slew_middles]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend points slew $i $j [lindex $slew_middles $i] [lindex $loads $j]
                }
            }
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $load_middles]} {incr j} {
                    lappend points load $i $j [lindex $slews $i] [lindex $load_middles $j]
                }
            }
            for {set i 0} {$i < [llength $slew_middles]} {incr i} {
                for {set j 0} {$j < [llength $load_middles]} {incr j} {
                    lappend points cell $i $j [lindex $slew_middles $i] [lindex $load_middles $j]
                }
            }

            foreach {kind i j slew load} $points {
                set simulated [dict get $values [point_name $edge $slew $load] $name]
                set looked_up [xd::table::lookup $table $slew $load]
                set error [expr {abs($looked_up - $simulated)}]
                set allowed [expr {max($midpoint_limit * abs($simulated), $midpoint_floor)}]
                if {$error > $allowed} {
                    lappend found [dict create kind $kind edge [dict get $edge key] table $name \
                        slew_interval $i load_interval $j slew $slew load $load \
                        error $error excess [expr {$error / $allowed}]]
                }
            }
        }
    }
    return $found
}

# Pick the largest miss
proc xd::char::worst_miss {found} {
    if {![llength $found]} {
        error "no miss to pick from"
    }
    set worst [lindex $found 0]
    foreach miss [lrange $found 1 end] {
        if {[dict get $miss excess] > [dict get $worst excess]} {
            set worst $miss
        }
    }
    return $worst
}

# Choose the intervals to split
proc xd::char::split_intervals {found} {
    set slew_intervals {}
    set load_intervals {}
    foreach miss $found {
        switch -- [dict get $miss kind] {
            slew {lappend slew_intervals [dict get $miss slew_interval]}
            load {lappend load_intervals [dict get $miss load_interval]}
        }
    }

    # Split both axes where only the cell midpoint misses
    foreach miss $found {
        if {[dict get $miss kind] eq "cell"
            && [dict get $miss slew_interval] ni $slew_intervals
            && [dict get $miss load_interval] ni $load_intervals} {
            lappend slew_intervals [dict get $miss slew_interval]
            lappend load_intervals [dict get $miss load_interval]
        }
    }
    return [list [lsort -integer -unique $slew_intervals] [lsort -integer -unique $load_intervals]]
}

# Compare a delay with its quarter-step rerun
proc xd::char::step_check {coarse fine} {
    variable quarter_step_limit
    foreach value [list $coarse $fine] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "step check needs two delays, got \"$coarse\" and \"$fine\""
        }
    }
    if {$fine == 0} {
        error "step check cannot judge a zero delay"
    }
    set change [expr {abs($coarse - $fine) / abs($fine)}]
    return [list $change [expr {$change <= $quarter_step_limit}]]
}

# Report a cell that is left out
proc xd::char::failed_cell {cell started reason} {
    variable cpu
    variable costs
    return [dict create status failed cell $cell reason $reason cpu $cpu costs $costs \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Give the output edge of a delay or transition table
proc xd::char::group_edge {group} {
    switch -- $group {
        cell_rise - rise_transition {return rise}
        cell_fall - fall_transition {return fall}
    }
    error "$group is not a delay or transition table"
}

# Check a sample's arcs before any run
# A name may carry the state suffix that a split arc takes later.
proc xd::char::sample_arcs {info sampled} {
    set names [lmap arc [dict get $info arcs] {arc_name $arc}]
    foreach table $sampled {
        lassign $table arc group
        group_edge $group
        set found 0
        foreach name $names {
            set rest [string range $arc [string length $name]+1 end]
            if {$arc eq $name || ([string first $name- $arc] == 0 && [regexp {^([A-Za-z0-9_]+[01])+$} $rest])} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the sample names $arc $group, and [dict get $info name] has no such arc (its arcs are [join $names {, }])"
        }
    }
}

# List the tables to build, as arc and group pairs
# Without a sample, every edge gives its delay and transition table.
proc xd::char::groups_of {cell edges sampled} {
    set keys [lmap edge $edges {dict get $edge key}]
    if {$sampled eq "all"} {
        set groups {}
        foreach edge $edges {
            set output_edge [dict get $edge output_edge]
            lappend groups [list [dict get $edge arc] cell_$output_edge] [list [dict get $edge arc] ${output_edge}_transition]
        }
        return $groups
    }
    foreach table $sampled {
        lassign $table arc group
        if {"$arc-[group_edge $group]" ni $keys} {
            error "the sample names $arc $group, and $cell has no such table (its arc edges are [join $keys {, }])"
        }
    }
    return $sampled
}

# List the quarter-step reruns of a cell
# Each output's first edge is taken over every arc edge, swept or not, so
# that a sample checks the same edge as a whole build. An edge outside the
# sample also runs its coarse points.
proc xd::char::quarter_points {info edges swept_keys} {
    set wanted {}
    set first_of_output {}
    foreach edge $edges {
        if {[dict exists $first_of_output [dict get $edge output]]} {
            continue
        }
        dict set first_of_output [dict get $edge output] 1
        set grid [dict get $info output_grids [dict get $edge output]]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set index [lindex [dict get $edge chosen] 0]
        set middle_slew [lindex $slews [expr {[llength $slews] / 2}]]
        set middle_load [lindex $loads [expr {[llength $loads] / 2}]]
        foreach slew [list [lindex $slews 0] [lindex $slews end] $middle_slew] load [list [lindex $loads end] [lindex $loads 0] $middle_load] {
            if {[dict get $edge key] ni $swept_keys} {
                lappend wanted [list $edge $index $slew $load 1.0 ""]
            }
            lappend wanted [list $edge $index $slew $load 4.0 @quarter]
        }
    }
    return $wanted
}

# Characterise one cell at the loaded corner
proc xd::char::cell {facts cell {sampled all}} {
    variable refine_rounds
    variable cpu
    variable costs
    set cpu 0.0
    set costs [dict create fixed 0.0 constraints 0.0 edges {}]
    set started [clock milliseconds]
    set info [cell_info $facts $cell]
    set edges [edges $info]
    if {$sampled ne "all"} {
        sample_arcs $info $sampled
    }
    set state_count 0
    foreach edge $edges {
        incr state_count [llength [dict get $edge states]]
    }
    puts "xd: $cell at [dict get $facts corner]: [llength [dict get $info arcs]] arcs, [llength $edges] arc edges, $state_count edge states"

    # Scout, then screen the side states
    set scout [scout $facts $info $edges]
    # Screen runs are not reused in the tables, because they ran with the
    # scout's rougher step. Mixing the two steps put steps of about 1 ps
    # into transition tables that the midpoint rule then chased.
    lassign [screen $facts $info $edges $scout] edges scout
    lassign [split_states $info $edges $scout] info edges scout
    set raw {}

    # Keep the edges of the sampled tables
    # Every edge was scouted and screened, so each arc splits into the same
    # state arcs as in a whole build, and only the sampled grids are swept.
    set groups [groups_of $cell $edges $sampled]
    set swept_keys [lsort -unique [lmap {arc group} [join $groups] {string cat $arc - [group_edge $group]}]]
    set all_edges $edges
    set edges [lmap edge $edges {expr {[dict get $edge key] in $swept_keys ? $edge : [continue]}}]

    # Give each arc edge its own grid, starting from its output's
    foreach edge $edges {
        dict set info grids [dict get $edge key] [dict get $info output_grids [dict get $edge output]]
    }

    # Refine each grid until every midpoint is met
    set open {}
    set arc_of {}
    foreach edge $edges {
        lappend open [dict get $edge key]
        dict set arc_of [dict get $edge key] [dict get $edge arc]
    }
    set left_out {}
    set values {}
    for {set round 0} {$round < $refine_rounds && [llength $open]} {incr round} {

        # List the points not yet simulated
        set wanted {}
        foreach edge $edges {
            if {[dict get $edge key] ni $open} {
                continue
            }
            set grid [dict get $info grids [dict get $edge key]]
            set slews [dict get $grid slews]
            set loads [dict get $grid loads]
            foreach index [dict get $edge chosen] {
                set keyed [state_edge $edge $index]
                foreach slew [concat $slews [midpoints $slews]] {
                    foreach load [concat $loads [midpoints $loads]] {
                        if {![dict exists $raw [point_name $keyed $slew $load]]} {
                            lappend wanted [list $edge $index $slew $load 1.0 ""]
                        }
                    }
                }
            }

        }

        # Rerun two corners and the centre of each output's first edge at a quarter of the step
        if {$round == 0} {
            lappend wanted {*}[quarter_points $info $all_edges $swept_keys]
        }
        lassign [simulate $facts $info $scout $wanted r$round] points failed broken

        # Leave the cell out when a deck or a point failed
        dict for {id reason} $broken {
            return [failed_cell $cell $started "deck $id failed: $reason"]
        }
        if {[dict size $failed]} {
            return [failed_cell $cell $started "[dict size $failed] points failed, first [lindex $failed 0]: [lindex $failed 1]"]
        }
        set raw [dict merge $raw $points]
        set values [merge_states $edges $raw]

        # Check the step once per output
        if {$round == 0} {
            foreach entry $wanted {
                lassign $entry edge index slew load divider suffix
                if {$suffix ne "@quarter"} {
                    continue
                }
                set keyed [state_edge $edge $index]
                set coarse [dict get $raw [point_name $keyed $slew $load] delay]
                set fine [dict get $raw [point_name $keyed $slew $load @quarter] delay]
                lassign [step_check $coarse $fine] change agrees
                puts [format "xd: %s step check %s slew %g load %g: %.3f %%" $cell [dict get $edge key] $slew $load [expr {100 * $change}]]
                if {!$agrees} {
                    return [failed_cell $cell $started [format "delay moved %.2f %% at a quarter step (%s, slew %g, load %g)" [expr {100 * $change}] [dict get $edge key] $slew $load]]
                }
            }
        }

        # Refine where a midpoint misses
        set still_open {}
        foreach edge $edges {
            set key [dict get $edge key]
            if {$key ni $open} {
                continue
            }
            set grid [dict get $info grids $key]
            set slews [dict get $grid slews]
            set loads [dict get $grid loads]
            set found [misses [list $edge] $slews $loads $values]
            if {![llength $found]} {
                continue
            }
            set worst [worst_miss $found]
            puts [format "xd: %s %s round %d: %d midpoints miss on a %d x %d grid, worst by %.3f ps, %.2f times the allowed (%s)" \
                $cell $key $round [llength $found] [llength $slews] [llength $loads] [expr {1e12 * [dict get $worst error]}] \
                [dict get $worst excess] [dict get $worst table]]
            if {[info exists ::env(XD_DEBUG)]} {
                foreach miss $found {
                    puts [format "  miss %s %s %s slew %g load %g by %.3f ps, %.2f times the allowed" [dict get $miss kind] \
                        [dict get $miss edge] [dict get $miss table] [dict get $miss slew] [dict get $miss load] \
                        [expr {1e12 * [dict get $miss error]}] [dict get $miss excess]]
                }
            }
            lassign [split_intervals $found] slew_intervals load_intervals
            lassign [added_points $grid $slew_intervals $load_intervals] added_slews added_loads

            # Leave out an arc whose table still misses
            if {[past_bound $added_slews $added_loads $round]} {
                set reason [format "%s %s misses a midpoint by %.3f ps (%.2f times the allowed) at slew %g load %g on a %d x %d grid" \
                    $key [dict get $worst table] [expr {1e12 * [dict get $worst error]}] [dict get $worst excess] \
                    [dict get $worst slew] [dict get $worst load] [llength $slews] [llength $loads]]
                dict lappend left_out [dict get $edge arc] $reason
                puts "xd: $cell arc [dict get $edge arc] left out: $reason"
                continue
            }
            set slew_middles [midpoints $slews]
            set load_middles [midpoints $loads]
            foreach i $slew_intervals {
                lappend slews [lindex $slew_middles $i]
            }
            foreach j $load_intervals {
                lappend loads [lindex $load_middles $j]
            }
            dict set info grids $key [dict create slews [lsort -real $slews] loads [lsort -real $loads] \
                added_slews $added_slews added_loads $added_loads]
            lappend still_open $key
        }

        # Stop refining an edge whose arc is left out
        set open [lmap key $still_open {expr {[dict exists $left_out [dict get $arc_of $key]] ? [continue] : $key}}]
    }
    if {[llength $open]} {
        return [failed_cell $cell $started "grids of [join $open {, }] still open after $refine_rounds rounds"]
    }
    set left_out [dict map {arc reasons} $left_out {join $reasons "; "}]
    set swept_arcs [lsort -unique [lmap edge $edges {dict get $edge arc}]]
    if {[dict size $left_out] == [llength $swept_arcs]} {
        return [failed_cell $cell $started "every arc was left out: [join [dict values $left_out] {; }]"]
    }

    # Measure pin capacitance
    set capacitance [pin_capacitance $facts $info $all_edges $scout]

    # Build the tables
    set tables {}
    foreach edge $edges {
        if {[dict get $edge arc] in [dict keys $left_out]} {
            continue
        }
        set grid [dict get $info grids [dict get $edge key]]
        set edge_tables [dict create]
        dict set edge_tables delay [grid_table $edge [dict get $grid slews] [dict get $grid loads] $values delay]
        dict set edge_tables transition [grid_table $edge [dict get $grid slews] [dict get $grid loads] $values transition]
        dict set tables [dict get $edge key] $edge_tables
    }
    # Search the constraints of a flip-flop
    # A sample builds no constraint table, so it runs no search.
    set constraints {}
    if {[dict exists $info ff] && $sampled eq "all"} {
        set before $cpu
        if {[catch {xd::constraint::characterize $facts $info $tables} constraints]} {
            return [failed_cell $cell $started "constraints: $constraints"]
        }
        dict set constraints cpu [expr {$cpu - $before}]
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set shape [join [lmap edge $edges {
        set key [dict get $edge key]
        expr {[dict exists $left_out [dict get $edge arc]] ? [continue] : [format "%s %d x %d" $key [llength [dict get $info grids $key slews]] [llength [dict get $info grids $key loads]]]}
    }] ", "]
    puts [format "xd: %s done, grid %s, %d points, %.1f s, ngspice CPU %.1f s" $cell $shape [dict size $raw] $seconds $cpu]
    set written {}
    foreach {arc group} [join $groups] {
        if {![dict exists $left_out $arc]} {
            lappend written [list $arc $group]
        }
    }
    set result [dict create status ok cell $cell info $info edges $edges grid $shape left_out $left_out \
        tables $tables groups $written capacitance $capacitance seconds $seconds cpu $cpu points [dict size $raw] \
        costs $costs sampled [expr {$sampled ne "all"}]]
    if {[dict size $constraints]} {
        dict set result constraints $constraints
    }
    return $result
}

# Count the points a refinement would have added per axis
proc xd::char::added_points {grid slew_intervals load_intervals} {
    return [list [expr {[dict_value $grid added_slews 0] + [llength $slew_intervals]}] \
        [expr {[dict_value $grid added_loads 0] + [llength $load_intervals]}]]
}

# Tell whether a refinement goes past the added-point bound or the last round
proc xd::char::past_bound {added_slews added_loads round} {
    variable added_points_limit
    variable refine_rounds
    return [expr {$added_slews > $added_points_limit || $added_loads > $added_points_limit || $round >= $refine_rounds - 1}]
}

# Read a dict entry with a default
proc xd::char::dict_value {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Measure input charge over the swing
proc xd::char::pin_capacitance {facts info edges scout} {
    variable start_delay
    set vdd [dict get $facts vdd]
    set lines {}
    foreach pin [dict get $info inputs] {
        foreach input_edge {rise fall} {
            if {[dict exists $info ff]} {
                set grid [dict get $info output_grids [lindex [dict get $info outputs] 0]]
                set slews [dict get $grid slews]
                set slew [lindex $slews [expr {[llength $slews] / 2}]]
                set load [lindex [dict get $grid loads] 0]
                set ramp [ramp $facts $slew $input_edge]
                set wait [lindex [settle $scout $load] 0]
                lappend lines [xd::seq::capacitance_lines $facts $info $pin $input_edge $slew \
                    [expr {$start_delay + $ramp + $wait}] [expr {($ramp + $wait) / 400.0}]]
                continue
            }
            set chosen {}
            foreach edge $edges {
                if {[dict get $edge related] eq $pin && [dict get $edge input_edge] eq $input_edge} {
                    set chosen $edge
                    break
                }
            }
            if {$chosen eq ""} {
                error "[dict get $info name] input $pin drives no arc on a $input_edge edge"
            }
            set grid [dict get $info output_grids [dict get $chosen output]]
            set slews [dict get $grid slews]
            set slew [lindex $slews [expr {[llength $slews] / 2}]]
            set load [lindex [dict get $grid loads] 0]
            set index [lindex [dict get $chosen chosen] 0]
            set state [lindex [dict get $chosen states] $index]
            lassign [window $facts $scout [state_edge $chosen $index] $slew $load] stop step
            set stop [expr {$stop + [ramp $facts $slew $input_edge]}]
            lappend lines [join [list \
                "* input $pin $input_edge in [xd::logic::state_name $state]" \
                {*}[stimulus_lines $facts $info $chosen $state $slew $load] \
                "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
                "let charge = -1e99" \
                "meas tran charge integ i(vin_$pin) from=0 to=[format %.6e $stop]" \
                "echo \"XD $pin@$input_edge charge \$&charge\""] \n]
        }
    }
    lassign [run_jobs [batch $facts $info arc.sp capacitance $lines]] points failed broken
    if {[dict size $failed] || [dict size $broken]} {
        error "[dict get $info name] pin capacitance failed: [dict merge $broken $failed]"
    }
    set result {}
    foreach pin [dict get $info inputs] {
        foreach input_edge {rise fall} {
            set charge [dict get $points $pin@$input_edge charge]
            dict set result $pin $input_edge [expr {abs($charge) / $vdd / [dict get $facts capacitance_scale]}]
        }
    }
    return $result
}

# Format a number for Liberty
proc xd::char::number {value} {
    return [format %.6g $value]
}

# Name an arc edge's table template
proc xd::char::template_name {cell key} {
    return "xd_${cell}_[string map {- _} $key]"
}

# Build one cell group
proc xd::char::cell_node {facts result} {
    set kit [dict get $facts descriptor]
    set info [dict get $result info]
    set cell [dict get $result cell]
    set power [lindex [dict get $kit power_pins] 0]
    set ground [lindex [dict get $kit ground_pins] 0]
    set slowest 0.0
    dict for {output grid} [dict get $info output_grids] {
        set slowest [expr {max($slowest, [lindex [dict get $grid slews] end])}]
    }

    set node [xd::lib::node cell [list $cell] [dict create area [number [dict get $info area]]]]

    # Add the state of a flip-flop
    if {[dict exists $info ff]} {
        set ff [dict get $info ff]
        set attrs [dict create clocked_on [dict get $ff clock] next_state [dict get $ff next_state]]
        foreach name {clear preset} {
            if {[dict get $ff $name] ne ""} {
                dict set attrs $name [dict get $ff $name]
            }
        }
        set node [xd::lib::add_group $node [xd::lib::node ff [list [dict get $ff state] [dict get $ff inverted]] $attrs]]
    }

    # Add the supply pins
    dict for {pin type} [dict get $kit pg_pins] {
        set attrs [dict create pg_type $type voltage_name $pin]
        if {$type in {nwell pwell}} {
            dict set attrs physical_connection device_layer
        }
        set node [xd::lib::add_group $node [xd::lib::node pg_pin [list $pin] $attrs]]
    }

    # Add the signal pins
    dict for {pin facts_of_pin} [dict get $info pins] {
        set attrs [dict create direction [dict get $facts_of_pin direction] \
            related_power_pin $power related_ground_pin $ground]
        if {[dict get $facts_of_pin direction] eq "input"} {
            set rise [dict get $result capacitance $pin rise]
            set fall [dict get $result capacitance $pin fall]
            dict set attrs capacitance [number [expr {($rise + $fall) / 2.0}]]
            dict set attrs rise_capacitance [number $rise]
            dict set attrs fall_capacitance [number $fall]
            dict set attrs max_transition [number $slowest]
            if {[dict exists $info ff] && $pin eq [dict get $info ff clock]} {
                dict set attrs clock true
            }
            set pin_node [xd::lib::node pin [list $pin] $attrs]
            foreach timing [xd::constraint::groups $facts $result $pin] {
                set pin_node [xd::lib::add_group $pin_node $timing]
            }
            set node [xd::lib::add_group $node $pin_node]
            continue
        }
        dict set attrs function [dict get $facts_of_pin function]
        dict set attrs max_capacitance [number [lindex [dict get $info output_grids $pin loads] end]]
        set pin_node [xd::lib::node pin [list $pin] $attrs]
        foreach arc [dict get $info arcs] {
            set name [arc_name $arc]
            if {[dict get $arc output] ne $pin || [dict exists $result left_out $name]} {
                continue
            }
            set attrs [dict create related_pin [dict get $arc related] \
                timing_sense [dict get $arc sense] timing_type [dict get $arc type]]
            if {[dict exists $arc when]} {
                dict set attrs when [dict get $arc when]
            }
            set timing [xd::lib::node timing {} $attrs]
            set output_edges {rise fall}
            if {[dict exists $arc output_edges]} {
                set output_edges [dict get $arc output_edges]
            }
            set count 0
            foreach edge $output_edges {
                foreach {kind group} [list delay cell_$edge transition ${edge}_transition] {
                    if {[list $name $group] ni [dict get $result groups]} {
                        continue
                    }
                    incr count
                    set table [dict get $result tables $name-$edge $kind]
                    set rows [lmap row [dict get $table values] {lmap value $row {number [expr {$value / [dict get $facts time_scale]}]}}]
                    dict set table values $rows
                    dict set table index_1 [lmap value [dict get $table index_1] {number $value}]
                    dict set table index_2 [lmap value [dict get $table index_2] {number $value}]
                    set timing [xd::lib::add_group $timing [xd::lib::table_node $group [template_name $cell $name-$edge] $table]]
                }
            }
            if {$count} {
                set pin_node [xd::lib::add_group $pin_node $timing]
            }
        }
        set node [xd::lib::add_group $node $pin_node]
    }
    return $node
}

# Build the library group
proc xd::char::library_node {facts results} {
    set header [dict get $facts header]
    set kit [dict get $facts descriptor]
    set corner [dict get $facts corner]
    set attrs [dict create delay_model table_lookup]
    foreach name {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library} {
        if {[dict exists $header $name]} {
            dict set attrs $name [dict get $header $name]
        }
    }
    set conditions [dict get $header operating_conditions]
    dict set attrs nom_process [dict get $conditions process]
    dict set attrs nom_voltage [dict get $conditions voltage]
    dict set attrs nom_temperature [dict get $conditions temperature]
    dict set attrs default_operating_conditions $corner

    set node [xd::lib::node library [list "xd_[dict get $facts kit]_$corner"] $attrs]
    set node [xd::lib::add_complex $node capacitive_load_unit [dict get $header capacitive_load_unit]]
    dict for {pin type} [dict get $kit pg_pins] {
        set voltage [expr {$type in {primary_power nwell} ? [dict get $facts vdd] : 0}]
        set node [xd::lib::add_complex $node voltage_map [list $pin $voltage]]
    }
    set node [xd::lib::add_group $node [xd::lib::node operating_conditions [list $corner] \
        [dict create process [dict get $conditions process] voltage [dict get $conditions voltage] \
            temperature [dict get $conditions temperature]]]]

    # Add one template per arc edge
    foreach result $results {
        dict for {key grid} [dict get $result info grids] {
            if {![dict exists $result tables $key]} {
                continue
            }
            set template [xd::lib::node lu_table_template [list [template_name [dict get $result cell] $key]] \
                [dict create variable_1 input_net_transition variable_2 total_output_net_capacitance]]
            set template [xd::lib::add_complex $template index_1 [list [join [lmap value [dict get $grid slews] {number $value}] {, }]]]
            set template [xd::lib::add_complex $template index_2 [list [join [lmap value [dict get $grid loads] {number $value}] {, }]]]
            set node [xd::lib::add_group $node $template]
        }
    }
    foreach result $results {
        foreach template [xd::constraint::templates $result] {
            set node [xd::lib::add_group $node $template]
        }
    }
    foreach result $results {
        set node [xd::lib::add_group $node [cell_node $facts $result]]
    }
    return $node
}

# Characterise the loaded corner and write its Liberty
proc xd::characterize {args} {
    set facts [xd::char::corner_facts]
    set kit [dict get $facts kit]
    set corner [dict get $facts corner]
    set options [dict create \
        -cells [dict get $facts descriptor cells] \
        -tables all \
        -sample "" \
        -out [file join $xd::home build liberty xd_${kit}_$corner.lib]]
    if {[llength $args] % 2} {
        error "xd::characterize options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option; use -cells, -tables, -sample or -out"
        }
        dict set options $option $value
    }
    set out [dict get $options -out]

    # Take the sampled tables of each cell
    set tables [dict get $options -tables]
    if {$tables ne "all"} {
        dict set options -cells [dict keys $tables]
    }

    # Find every cell in the kit's files before any deck runs
    xd::char::check_cells $facts [dict get $options -cells]

    file mkdir [file dirname $out]

    # Characterise each cell
    set passed {}
    set summary {}
    foreach cell [dict get $options -cells] {
        set sampled [expr {$tables eq "all" ? "all" : [dict get $tables $cell]}]
        set launches $xd::deck::launches
        if {[catch {xd::char::cell $facts $cell $sampled} result]} {
            set result [dict create status failed cell $cell reason $result seconds 0 cpu $xd::char::cpu costs $xd::char::costs]
        }
        dict set result processes [expr {$xd::deck::launches - $launches}]
        if {[dict get $result status] eq "ok"} {
            lappend passed $result
            set written [dict get $result groups]
            dict set summary $cell [dict create status ok seconds [dict get $result seconds] cpu [dict get $result cpu] \
                points [dict get $result points] grid [dict get $result grid] \
                arcs [llength [lsort -unique [lmap table $written {lindex $table 0}]]] \
                tables [llength $written] \
                written $written \
                left_out_arcs [dict get $result left_out] \
                swept [xd::char::swept [dict get $result edges]] \
                costs [dict get $result costs] processes [dict get $result processes]]
            if {[dict exists [dict get $result info] ff] && [dict get $result sampled]} {
                dict set summary $cell constraint_tables 0
                dict set summary $cell constraint_runs 0
                dict set summary $cell constraint_cpu 0
                dict set summary $cell constraints "none in the sample"
            }
            if {[dict exists $result constraints]} {
                dict set summary $cell constraint_tables [dict size [dict get $result constraints tables]]
                dict set summary $cell constraint_runs [dict get $result constraints runs]
                dict set summary $cell constraint_cpu [dict get $result constraints cpu]
                dict set summary $cell left_out_arcs [dict merge [dict get $result left_out] \
                    [dict get $result constraints left_out]]
            }
        } else {
            puts "xd: $cell left out: [dict get $result reason]"
            dict set summary $cell [dict create status failed seconds [dict get $result seconds] cpu [dict get $result cpu] \
                reason [dict get $result reason] processes [dict get $result processes] costs [dict get $result costs]]
        }
    }

    # End the open ngspice sessions
    xd::deck::close_sessions

    # Write the Liberty of the cells that passed
    if {[llength $passed]} {
        set comment [list \
            "Generated by xd::characterize (scripts/characterize.tcl) from ngspice runs of the kit netlists." \
            "Kit $kit, corner $corner, [dict get $facts vdd] V, [dict get $facts temperature] C." \
            "Index positions start from the kit Liberty and are refined where bilinear lookup missed a midpoint." \
            "Each entry is the slowest sensitising side state. No table value of a shipped Liberty is copied."]
        if {[dict get $options -sample] ne ""} {
            lappend comment "A sample, not the whole kit: [dict get $options -sample]."
        }
        set left_out [xd::pending::left_out_corner [file join $xd::home signoff pending] $kit $corner]
        if {$left_out ne ""} {
            lappend comment "Not signed off. Its pending row reads: $left_out"
            puts "xd: $kit $corner is left out of the sign-off: $left_out"
        }
        xd::lib::write $out [xd::char::library_node $facts $passed] $comment
        puts "xd: wrote $out with [llength $passed] cells"
    } else {
        file delete $out
        puts "xd: no cell passed at $kit $corner; $out is not written"
    }
    return $summary
}

# List the swept states of every combinational arc edge
# The playback of the cell study runs the same states.
proc xd::char::swept {edges} {
    set result {}
    foreach edge $edges {
        if {[clocked $edge]} {
            continue
        }
        set states [lmap index [dict get $edge chosen] {lindex [dict get $edge states] $index}]
        lappend result [dict create related [dict get $edge related] output [dict get $edge output] \
            sense [dict get $edge sense] output_edge [dict get $edge output_edge] states $states]
    }
    return $result
}
