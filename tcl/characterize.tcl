# Cell characterisation
namespace eval xd::char {
    # The transient step is this share of the expected output transition.
    # The input ramp needs no step of its own because its corners are
    # breakpoints and the ramp is linear between them.
    variable step_share 0.025
    variable quarter_step_limit 0.005
    variable midpoint_limit 0.02

    # A midpoint also passes within this many seconds, so that delays near
    # zero at slow input ramps do not refine forever. It keeps the ratio of
    # 2 % to the 5 % of the arc bound against that bound's 2 ps.
    variable midpoint_floor 0.8e-12
    variable added_points_limit 8
    variable refine_rounds 6
    variable scout_stop 5e-6
    variable scout_step 2e-9
    variable start_delay 1e-11

    # ngspice CPU seconds of the cell being characterised
    variable cpu 0.0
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

# Gather what the cell needs
proc xd::char::cell_info {facts cell} {
    set kit [dict get $facts descriptor]
    set node [dict get [xd::lib::read_cells [dict get $facts liberty] [list $cell]] $cell]
    set subcircuit [subcircuit [dict get $kit netlist] $cell]
    set info [dict create name $cell pins {} arcs {} \
        area [lef_area [dict get $kit lef] $cell] \
        subcircuit [dict get $subcircuit text] ports [dict get $subcircuit ports]]

    # Read pins and arcs
    set slews {}
    set loads {}
    foreach pin [xd::lib::children $node pin] {
        set name [dict get $pin name]
        set direction [xd::lib::attr $pin direction]
        if {$direction ni {input output}} {
            error "$cell pin $name has direction $direction, which is not characterised yet"
        }
        dict set info pins $name [dict create direction $direction \
            function [xd::lib::attr $pin function ""]]
        foreach timing [xd::lib::children $pin timing] {
            set type [xd::lib::attr $timing timing_type combinational]
            if {$type ne "combinational"} {
                error "$cell arc $type to $name is not characterised yet"
            }
            dict lappend info arcs [dict create related [xd::lib::attr $timing related_pin] \
                output $name sense [xd::lib::attr $timing timing_sense] type $type]
            set table [xd::lib::table [lindex [xd::lib::children $timing cell_rise] 0]]
            set slews [lsort -real -unique [concat $slews [dict get $table index_1]]]
            set loads [lsort -real -unique [concat $loads [dict get $table index_2]]]
        }
    }
    if {![llength [dict get $info arcs]]} {
        error "$cell has no combinational arc"
    }
    dict set info slews $slews
    dict set info loads $loads
    return $info
}

# List the edges of every arc
proc xd::char::edges {info} {
    set edges {}
    foreach arc [dict get $info arcs] {
        foreach output_edge {rise fall} {
            switch -- [dict get $arc sense] {
                positive_unate {set input_edges [list $output_edge]}
                negative_unate {set input_edges [list [opposite $output_edge]]}
                default {
                    error "[dict get $info name] [dict get $arc related] has sense [dict get $arc sense], which is not characterised yet"
                }
            }
            foreach input_edge $input_edges {
                lappend edges [dict merge $arc [dict create \
                    output_edge $output_edge input_edge $input_edge \
                    key "[dict get $arc related]-[dict get $arc output]-$output_edge"]]
            }
        }
    }
    return $edges
}

proc xd::char::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Give the full input ramp for a slew index
proc xd::char::ramp {facts slew edge} {
    set header [dict get $facts header]
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $facts time_scale] * [dict get $header slew_derate_from_library] * 100.0 / $span}]
}

# Write the control lines of one point
proc xd::char::point_lines {facts edge point slew load stop step} {
    set header [dict get $facts header]
    set vdd [dict get $facts vdd]
    set input_edge [dict get $edge input_edge]
    set output_edge [dict get $edge output_edge]
    set input [dict get $edge related]
    set output [dict get $edge output]
    set ramp [ramp $facts $slew $input_edge]
    variable start_delay

    if {$input_edge eq "rise"} {
        set levels [list 0 $vdd]
    } else {
        set levels [list $vdd 0]
    }
    set input_level [expr {$vdd * [dict get $header input_threshold_pct_$input_edge] / 100.0}]
    set output_level [expr {$vdd * [dict get $header output_threshold_pct_$output_edge] / 100.0}]
    set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_$output_edge] / 100.0}]
    set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_$output_edge] / 100.0}]
    if {$output_edge eq "fall"} {
        lassign [list $upper $lower] lower upper
    }

    set farads [expr {$load * [dict get $facts capacitance_scale]}]
    return [join [list \
        "* point $point" \
        "alter cload c=[format %.6e $farads]" \
        "alter @vin\[pulse\] = \[ [lindex $levels 0] [lindex $levels 1] $start_delay [format %.6e $ramp] [format %.6e $ramp] 1 2 \]" \
        "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
        "let delay = -1e99" \
        "meas tran delay trig v($input) val=$input_level $input_edge=1 targ v($output) val=$output_level $output_edge=1" \
        "let transition = -1e99" \
        "meas tran transition trig v($output) val=$lower $output_edge=1 targ v($output) val=$upper $output_edge=1" \
        "echo \"XD $point delay \$&delay\"" \
        "echo \"XD $point transition \$&transition\""] \n]
}

# Tie side inputs and list the instance ports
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

# Build one arc deck
proc xd::char::arc_job {facts info edge id points} {
    set map [dict create \
        cell [dict get $info name] \
        related_pin [dict get $edge related] \
        output_pin [dict get $edge output] \
        corner [dict get $facts corner] \
        model_header [dict get $facts model_header] \
        temperature [dict get $facts temperature] \
        vdd [dict get $facts vdd] \
        side_inputs "" \
        ports [join [instance_ports $facts $info]] \
        points [join $points \n]]
    set text [xd::deck::fill [file join $xd::home decks arc.sp] $map]
    return [job $facts $info $id $text "[dict get $info name] [dict get $edge key] ([llength $points] points)"]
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

# Estimate delay and transition from the scout
proc xd::char::estimate {scout edge load loads} {
    set key [dict get $edge key]
    set low [lindex $loads 0]
    set high [lindex $loads end]
    set share [expr {($load - $low) / ($high - $low)}]
    set result {}
    foreach name {delay transition} {
        set first [dict get $scout $key low $name]
        set last [dict get $scout $key high $name]
        dict set result $name [expr {abs($first + $share * ($last - $first))}]
    }
    return $result
}

# Choose the window and step of a point
proc xd::char::window {facts scout edge slew load loads} {
    variable step_share
    variable start_delay
    set expected [estimate $scout $edge $load $loads]
    set ramp [ramp $facts $slew [dict get $edge input_edge]]
    set delay [dict get $expected delay]
    set transition [dict get $expected transition]
    set stop [expr {$start_delay + $ramp + 4.0 * ($delay + $transition)}]
    set step [expr {$step_share * $transition}]
    return [list $stop $step]
}

# Run jobs and keep their points
proc xd::char::run_jobs {jobs} {
    set options {}
    if {[info exists ::env(XD_RUN_FOLDER)]} {
        lappend options -folder $::env(XD_RUN_FOLDER)
    }
    variable cpu
    set results [xd::deck::run $jobs {*}$options]
    set points {}
    set failed {}
    set broken {}
    dict for {id result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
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

# Name a grid point
proc xd::char::point_name {edge slew load {suffix ""}} {
    return "[dict get $edge key]@[format %.6g $slew]@[format %.6g $load]$suffix"
}

# Scout each edge at both load ends
proc xd::char::scout {facts info edges} {
    variable scout_stop
    variable scout_step
    set slew [lindex [dict get $info slews] 0]
    set loads [dict get $info loads]
    set jobs {}
    foreach edge $edges {
        set lines {}
        foreach end {low high} load [list [lindex $loads 0] [lindex $loads end]] {
            lappend lines [point_lines $facts $edge "[dict get $edge key]@scout@$end" $slew $load $scout_stop $scout_step]
        }
        lappend jobs [arc_job $facts $info $edge "[dict get $facts kit]-[dict get $facts corner]-[dict get $info name]-[dict get $edge key]-scout" $lines]
    }
    lassign [run_jobs $jobs] points failed broken
    if {[dict size $failed] || [dict size $broken]} {
        error "[dict get $info name]: the scout runs failed: [dict merge $broken $failed]"
    }
    set scout {}
    foreach edge $edges {
        foreach end {low high} {
            dict set scout [dict get $edge key] $end [dict get $points "[dict get $edge key]@scout@$end"]
        }
    }
    return $scout
}

# Group the missing points into decks
proc xd::char::simulate {facts info edges scout wanted round {stretch 1.0}} {
    set loads [dict get $info loads]
    set jobs {}
    foreach edge $edges {
        set lines {}
        foreach {point slew load step_divider} [dict get $wanted [dict get $edge key]] {
            lassign [window $facts $scout $edge $slew $load $loads] stop step
            set stop [expr {$stop * $stretch}]
            lappend lines [point_lines $facts $edge $point $slew $load $stop [expr {$step / $step_divider}]]
        }
        if {![llength $lines]} {
            continue
        }

        # Split long decks where the model load is cheap
        set chunk [expr {[dict get $facts kit] eq "sky130" ? 400 : 40}]
        for {set first 0} {$first < [llength $lines]} {incr first $chunk} {
            set part [lrange $lines $first [expr {$first + $chunk - 1}]]
            set id "[dict get $facts kit]-[dict get $facts corner]-[dict get $info name]-[dict get $edge key]-r$round-$first"
            lappend jobs [arc_job $facts $info $edge $id $part]
        }
    }
    if {![llength $jobs]} {
        return [list {} {} {}]
    }
    return [run_jobs $jobs]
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
    return [dict create status failed cell $cell reason $reason cpu $cpu \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Characterise one cell at the loaded corner
proc xd::char::cell {facts cell} {
    variable added_points_limit
    variable refine_rounds
    variable cpu
    set cpu 0.0
    set started [clock milliseconds]
    set info [cell_info $facts $cell]
    set edges [edges $info]
    puts "xd: $cell at [dict get $facts corner]: [llength $edges] arc edges, grid [llength [dict get $info slews]] x [llength [dict get $info loads]]"

    set scout [scout $facts $info $edges]
    set slews [dict get $info slews]
    set loads [dict get $info loads]
    set values {}
    set added_slews 0
    set added_loads 0
    set check_points {}

    for {set round 0} {$round < $refine_rounds} {incr round} {

        # List the points not yet simulated
        set wanted {}
        foreach edge $edges {
            set list {}
            foreach slew [concat $slews [midpoints $slews]] {
                foreach load [concat $loads [midpoints $loads]] {
                    set point [point_name $edge $slew $load]
                    if {![dict exists $values $point]} {
                        lappend list $point $slew $load 1.0
                    }
                }
            }

            # Rerun two corners at a quarter of the step
            if {$round == 0} {
                foreach slew [list [lindex $slews 0] [lindex $slews end]] load [list [lindex $loads end] [lindex $loads 0]] {
                    lappend list [point_name $edge $slew $load @quarter] $slew $load 4.0
                    lappend check_points [list $edge $slew $load]
                }
            }
            dict set wanted [dict get $edge key] $list
        }
        dict set info loads $loads
        lassign [simulate $facts $info $edges $scout $wanted $round] points failed broken

        # Leave the cell out when a whole deck failed
        dict for {id reason} $broken {
            return [failed_cell $cell $started "deck $id failed: $reason"]
        }

        # Retry failed points once with a longer window
        if {[dict size $failed]} {
            set retry {}
            foreach edge $edges {
                set list {}
                foreach {point slew load divider} [dict get $wanted [dict get $edge key]] {
                    if {[dict exists $failed $point]} {
                        lappend list $point $slew $load $divider
                    }
                }
                dict set retry [dict get $edge key] $list
            }
            puts "xd: $cell: retrying [dict size $failed] failed points with a five times longer window"
            lassign [simulate $facts $info $edges $scout $retry $round-retry 5.0] again failed broken
            set points [dict merge $points $again]
            set failed [dict merge $broken $failed]
            if {[dict size $failed]} {
                return [failed_cell $cell $started "[dict size $failed] points failed, first [lindex $failed 0]: [lindex $failed 1]"]
            }
        }
        set values [dict merge $values $points]

        # Check the step once
        if {$round == 0} {
            foreach check $check_points {
                lassign $check edge slew load
                set coarse [dict get $values [point_name $edge $slew $load] delay]
                set fine [dict get $values [point_name $edge $slew $load @quarter] delay]
                lassign [step_check $coarse $fine] change agrees
                puts [format "xd: %s step check %s slew %g load %g: %.3f %%" $cell [dict get $edge key] $slew $load [expr {100 * $change}]]
                if {!$agrees} {
                    return [failed_cell $cell $started [format "delay moved %.2f %% at a quarter step (%s, slew %g, load %g)" [expr {100 * $change}] [dict get $edge key] $slew $load]]
                }
            }
        }

        # Refine where a midpoint misses
        set found [misses $edges $slews $loads $values]
        if {![llength $found]} {
            break
        }
        set worst [worst_miss $found]
        puts [format "xd: %s round %d: %d midpoints miss, worst by %.3f ps, %.2f times the allowed (%s %s)" \
            $cell $round [llength $found] [expr {1e12 * [dict get $worst error]}] [dict get $worst excess] \
            [dict get $worst edge] [dict get $worst table]]
        if {[info exists ::env(XD_DEBUG)]} {
            foreach miss $found {
                puts [format "  miss %s %s %s slew %g load %g by %.3f ps, %.2f times the allowed" [dict get $miss kind] \
                    [dict get $miss edge] [dict get $miss table] [dict get $miss slew] [dict get $miss load] \
                    [expr {1e12 * [dict get $miss error]}] [dict get $miss excess]]
            }
        }
        lassign [split_intervals $found] slew_intervals load_intervals
        set slew_middles [midpoints $slews]
        set load_middles [midpoints $loads]
        incr added_slews [llength $slew_intervals]
        incr added_loads [llength $load_intervals]
        if {$added_slews > $added_points_limit || $added_loads > $added_points_limit} {
            return [failed_cell $cell $started [format "tables still miss a midpoint by %.3f ps (%.2f times the allowed) after %d added slews and %d added loads" \
                    [expr {1e12 * [dict get $worst error]}] [dict get $worst excess] [expr {$added_slews - [llength $slew_intervals]}] [expr {$added_loads - [llength $load_intervals]}]]]
        }
        foreach i $slew_intervals {
            lappend slews [lindex $slew_middles $i]
        }
        foreach j $load_intervals {
            lappend loads [lindex $load_middles $j]
        }
        set slews [lsort -real $slews]
        set loads [lsort -real $loads]
    }
    if {[llength $found]} {
        return [failed_cell $cell $started "tables still miss a midpoint after $refine_rounds rounds"]
    }

    # Measure pin capacitance
    set capacitance [pin_capacitance $facts $info $edges $scout]

    # Build the tables
    set tables {}
    foreach edge $edges {
        set edge_tables [dict create]
        dict set edge_tables delay [grid_table $edge $slews $loads $values delay]
        dict set edge_tables transition [grid_table $edge $slews $loads $values transition]
        dict set tables [dict get $edge key] $edge_tables
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "xd: %s done, grid %d x %d, %d points, %.1f s, ngspice CPU %.1f s" $cell [llength $slews] \
        [llength $loads] [dict size $values] $seconds $cpu]
    return [dict create status ok cell $cell info $info edges $edges slews $slews loads $loads \
        tables $tables capacitance $capacitance seconds $seconds cpu $cpu points [dict size $values]]
}

# Measure input charge over the swing
proc xd::char::pin_capacitance {facts info edges scout} {
    set slews [dict get $info slews]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex [dict get $info loads] 0]
    set vdd [dict get $facts vdd]
    variable start_delay
    set result {}
    foreach pin [dict keys [dict get $info pins]] {
        if {[dict get $info pins $pin direction] ne "input"} {
            continue
        }
        set lines {}
        set edge {}
        foreach candidate $edges {
            if {[dict get $candidate related] eq $pin} {
                lappend edge $candidate
            }
        }
        if {![llength $edge]} {
            error "[dict get $info name] input $pin drives no arc"
        }
        foreach input_edge {rise fall} {
            set chosen {}
            foreach candidate $edge {
                if {[dict get $candidate input_edge] eq $input_edge} {
                    set chosen $candidate
                }
            }
            lassign [window $facts $scout $chosen $slew $load [dict get $info loads]] stop step
            set ramp [ramp $facts $slew $input_edge]
            set levels [expr {$input_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
            lappend lines [join [list \
                "* input $input_edge" \
                "alter @vin\[pulse\] = \[ [lindex $levels 0] [lindex $levels 1] $start_delay [format %.6e $ramp] [format %.6e $ramp] 1 2 \]" \
                "tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]" \
                "let charge = -1e99" \
                "meas tran charge integ i(vin) from=0 to=[format %.6e $stop]" \
                "echo \"XD $pin@$input_edge charge \$&charge\""] \n]
        }
        set output [dict get [lindex $edge 0] output]
        set map [dict create \
            cell [dict get $info name] \
            related_pin $pin \
            output_pin $output \
            corner [dict get $facts corner] \
            model_header [dict get $facts model_header] \
            temperature [dict get $facts temperature] \
            vdd $vdd \
            side_inputs "" \
            ports [join [instance_ports $facts $info]] \
            load [format %.6e [expr {$load * [dict get $facts capacitance_scale]}]] \
            points [join $lines \n]]
        set text [xd::deck::fill [file join $xd::home decks capacitance.sp] $map]
        set id "[dict get $facts kit]-[dict get $facts corner]-[dict get $info name]-$pin-capacitance"
        lassign [run_jobs [list [job $facts $info $id $text "[dict get $info name] $pin capacitance"]]] points failed broken
        if {[dict size $failed] || [dict size $broken]} {
            error "[dict get $info name] $pin capacitance failed: [dict merge $broken $failed]"
        }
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

# Build one cell group
proc xd::char::cell_node {facts result} {
    set kit [dict get $facts descriptor]
    set info [dict get $result info]
    set cell [dict get $result cell]
    set template "xd_${cell}_delay"
    set power [lindex [dict get $kit power_pins] 0]
    set ground [lindex [dict get $kit ground_pins] 0]

    set node [xd::lib::node cell [list $cell] [dict create area [number [dict get $info area]]]]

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
        set pin_node {}
        if {[dict get $facts_of_pin direction] eq "input"} {
            set rise [dict get $result capacitance $pin rise]
            set fall [dict get $result capacitance $pin fall]
            dict set attrs capacitance [number [expr {($rise + $fall) / 2.0}]]
            dict set attrs rise_capacitance [number $rise]
            dict set attrs fall_capacitance [number $fall]
            dict set attrs max_transition [number [lindex [dict get $result slews] end]]
            set pin_node [xd::lib::node pin [list $pin] $attrs]
        } else {
            dict set attrs function [dict get $facts_of_pin function]
            dict set attrs max_capacitance [number [lindex [dict get $result loads] end]]
            set pin_node [xd::lib::node pin [list $pin] $attrs]
            foreach arc [dict get $info arcs] {
                if {[dict get $arc output] ne $pin} {
                    continue
                }
                set timing [xd::lib::node timing {} [dict create related_pin [dict get $arc related] \
                    timing_sense [dict get $arc sense] timing_type [dict get $arc type]]]
                foreach edge {rise fall} {
                    set key "[dict get $arc related]-$pin-$edge"
                    foreach {name group} [list delay cell_$edge transition ${edge}_transition] {
                        set table [dict get $result tables $key $name]
                        set rows [lmap row [dict get $table values] {lmap value $row {number [expr {$value / [dict get $facts time_scale]}]}}]
                        dict set table values $rows
                        dict set table index_1 [lmap value [dict get $table index_1] {number $value}]
                        dict set table index_2 [lmap value [dict get $table index_2] {number $value}]
                        set timing [xd::lib::add_group $timing [xd::lib::table_node $group $template $table]]
                    }
                }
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

    # Add one template per cell
    foreach result $results {
        set template [xd::lib::node lu_table_template [list "xd_[dict get $result cell]_delay"] \
            [dict create variable_1 input_net_transition variable_2 total_output_net_capacitance]]
        set template [xd::lib::add_complex $template index_1 [list [join [lmap value [dict get $result slews] {number $value}] {, }]]]
        set template [xd::lib::add_complex $template index_2 [list [join [lmap value [dict get $result loads] {number $value}] {, }]]]
        set node [xd::lib::add_group $node $template]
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
        -out [file join $xd::home build liberty xd_${kit}_$corner.lib]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option; use -cells or -out"
        }
        dict set options $option $value
    }
    if {[llength $args] % 2} {
        error "xd::characterize options come in pairs: $args"
    }
    set out [dict get $options -out]
    file mkdir [file dirname $out]

    # Characterise each cell
    set passed {}
    set summary {}
    foreach cell [dict get $options -cells] {
        if {[catch {xd::char::cell $facts $cell} result]} {
            set result [dict create status failed cell $cell reason $result seconds 0 cpu $xd::char::cpu]
        }
        if {[dict get $result status] eq "ok"} {
            lappend passed $result
            dict set summary $cell [dict create status ok seconds [dict get $result seconds] cpu [dict get $result cpu] \
                points [dict get $result points] \
                grid "[llength [dict get $result slews]] x [llength [dict get $result loads]]"]
        } else {
            puts "xd: $cell left out: [dict get $result reason]"
            dict set summary $cell [dict create status failed seconds [dict get $result seconds] cpu [dict get $result cpu] \
                reason [dict get $result reason]]
        }
    }

    # Write the Liberty of the cells that passed
    if {[llength $passed]} {
        set comment [list \
            "Generated by xd::characterize (scripts/characterize.tcl) from ngspice runs of the kit netlists." \
            "Kit $kit, corner $corner, [dict get $facts vdd] V, [dict get $facts temperature] C." \
            "Index positions start from the kit Liberty and are refined where bilinear lookup missed a midpoint." \
            "No table value of a shipped Liberty is copied."]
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
