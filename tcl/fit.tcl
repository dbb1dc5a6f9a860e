# Linear cell models
namespace eval xd::fit {
    variable slew_variable input_net_transition
    variable load_variable total_output_net_capacitance
    variable senses {positive_unate negative_unate non_unate}

    # A lookup point this close to an index position (relative) takes that
    # position, because the written Liberty rounds its index to six digits.
    variable snap 1e-5

    # Cells already read, keyed by file, modification time and cell
    variable read_cache [dict create]

    # Cell facts for the decks, keyed by kit, corner and cell
    variable info_cache [dict create]
}

# Read one cell with its library's templates
proc xd::fit::read_cell {file cell} {
    variable read_cache
    if {![file readable $file]} {
        error "cannot read the Liberty $file"
    }
    set key [list $file [file mtime $file] $cell]
    if {[dict exists $read_cache $key]} {
        return [dict get $read_cache $key]
    }
    set library [xd::lib::read_header $file]
    if {[catch {xd::lib::read_cells $file [list $cell]} cells]} {
        if {[string match "cell * not found in *" $cells]} {
            error "unknown cell $cell: $file holds no such cell"
        }
        error $cells
    }
    set result [dict create node [dict get $cells $cell] templates [xd::lib::templates $library] library $library]
    dict set read_cache $key $result
    return $result
}

# Scale to seconds and farads
proc xd::fit::scales {library file} {
    set time [xd::char::unit_scale [xd::lib::attr $library time_unit]]
    set capacitance [xd::lib::complex_args $library capacitive_load_unit]
    if {![llength $capacitance]} {
        error "capacitive_load_unit missing in $file"
    }
    return [list $time [xd::char::unit_scale [join [lindex $capacitance end] ""]]]
}

# Put a table's slew on index_1, in seconds and farads
# The axes are taken from the template's variables, never from their order.
proc xd::fit::orient {table where {time_scale 1.0} {capacitance_scale 1.0}} {
    variable slew_variable
    variable load_variable
    foreach axis {1 2} {
        if {![dict exists $table variable_$axis]} {
            error "$where: its template names no variable_$axis"
        }
    }
    set variables [list [dict get $table variable_1] [dict get $table variable_2]]
    set values [dict get $table values]
    if {$variables eq [list $slew_variable $load_variable]} {
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
    } elseif {$variables eq [list $load_variable $slew_variable]} {
        set loads [dict get $table index_1]
        set slews [dict get $table index_2]
        set turned {}
        for {set column 0} {$column < [llength $slews]} {incr column} {
            lappend turned [lmap row $values {lindex $row $column}]
        }
        set values $turned
    } else {
        error "$where: its template's variables are [join $variables { and }], not $slew_variable and $load_variable"
    }
    if {[llength $loads] < 2} {
        error "$where: a single load point, and a load slope needs two"
    }

    # Convert to seconds and farads
    set slews [lmap slew $slews {expr {$slew * $time_scale}}]
    set loads [lmap load $loads {expr {$load * $capacitance_scale}}]
    set values [lmap row $values {lmap value $row {expr {$value * $time_scale}}}]
    return [dict create index_1 $slews index_2 $loads values $values]
}

# List the combinational timing groups of an arc
proc xd::fit::arc_groups {node cell pin output} {
    set outputs [xd::lib::children $node pin $output]
    if {![llength $outputs]} {
        error "$cell has no pin $output"
    }
    set found {}
    foreach timing [xd::lib::children [lindex $outputs 0] timing] {
        if {$pin ni [split [xd::lib::attr $timing related_pin ""]]} {
            continue
        }
        if {[xd::lib::attr $timing timing_type combinational] ne "combinational"} {
            continue
        }
        lappend found [dict create sense [xd::lib::attr $timing timing_sense non_unate] \
            when [xd::lib::attr $timing when ""] node $timing]
    }
    return $found
}

# Read one table of a timing group
proc xd::fit::group_table {group group_type templates where scales} {
    set tables [xd::lib::children [dict get $group node] $group_type]
    if {[llength $tables] != 1} {
        error "$where has [llength $tables] $group_type tables, expected one"
    }
    return [orient [xd::lib::table [lindex $tables 0] $templates] "$where $group_type" {*}$scales]
}

# List every delay arc of a cell in a Liberty file
# Each is a related pin, an output, an output edge and a sense, taken from
# the unconditional combinational timing groups.
proc xd::fit::shipped_arcs {file cell} {
    set node [dict get [read_cell $file $cell] node]
    set arcs {}
    foreach pin [xd::lib::children $node pin] {
        foreach timing [xd::lib::children $pin timing] {
            if {[xd::lib::attr $timing timing_type combinational] ne "combinational" || [xd::lib::attr $timing when ""] ne ""} {
                continue
            }
            foreach related [split [xd::lib::attr $timing related_pin ""]] {
                if {$related eq ""} {
                    continue
                }
                foreach edge {rise fall} {
                    if {[llength [xd::lib::children $timing cell_$edge]]} {
                        lappend arcs [list $related [dict get $pin name] $edge [xd::lib::attr $timing timing_sense non_unate]]
                    }
                }
            }
        }
    }
    return $arcs
}

# Read the shipped table of an arc
# The unconditional group is the arc's table; a kit's conditional groups
# only repeat it for single side states.
proc xd::fit::shipped_arc {file cell pin output edge sense} {
    set read [read_cell $file $cell]
    set scales [scales [dict get $read library] $file]
    set groups [arc_groups [dict get $read node] $cell $pin $output]
    if {$sense ne ""} {
        set groups [lmap group $groups {expr {[dict get $group sense] eq $sense ? $group : [continue]}}]
    }
    set with [expr {$sense eq "" ? "" : " with sense $sense"}]
    if {![llength $groups]} {
        error "$cell has no combinational arc from $pin to $output$with"
    }
    set plain [lmap group $groups {expr {[dict get $group when] eq "" ? $group : [continue]}}]
    if {![llength $plain]} {
        error "$cell has only conditional timing groups from $pin to $output$with"
    }
    if {[llength $plain] > 1} {
        set found [join [lmap group $plain {dict get $group sense}] ", "]
        error "$cell has [llength $plain] timing groups from $pin to $output ($found); give the sense as the fourth word of -arc"
    }
    set group [lindex $plain 0]
    set where "$cell $pin to $output"
    return [dict create sense [dict get $group sense] \
        table [group_table $group cell_$edge [dict get $read templates] $where $scales]]
}

# Read the project's own tables of an arc
# Every timing group of the senses is read, with or without a when
# condition, because a split arc carries one group per swept state.
proc xd::fit::own_arc {file cell pin output edge senses} {
    set read [read_cell $file $cell]
    set scales [scales [dict get $read library] $file]
    set delay {}
    set transition {}
    foreach group [arc_groups [dict get $read node] $cell $pin $output] {
        if {[dict get $group sense] ni $senses} {
            continue
        }
        set where "$cell $pin to $output"
        if {[dict get $group when] ne ""} {
            append where " when [dict get $group when]"
        }
        lappend delay [group_table $group cell_$edge [dict get $read templates] $where $scales]
        lappend transition [group_table $group ${edge}_transition [dict get $read templates] $where $scales]
    }
    return [dict create delay $delay transition $transition]
}

# Take an index position for a point that rounding moved off it
proc xd::fit::snapped {index x} {
    variable snap
    foreach position $index {
        if {abs($x - $position) <= $snap * abs($position)} {
            return $position
        }
    }
    return $x
}

# Look up several tables at one point
proc xd::fit::lookups {tables slew load} {
    if {![llength $tables]} {
        error "no table to look up"
    }
    return [lmap table $tables {
        xd::table::lookup $table [snapped [dict get $table index_1] $slew] [snapped [dict get $table index_2] $load]
    }]
}

# Look up the largest value of several tables
proc xd::fit::largest {tables slew load} {
    return [tcl::mathfunc::max {*}[lookups $tables $slew $load]]
}

# Look up the smallest value of several tables
proc xd::fit::smallest {tables slew load} {
    return [tcl::mathfunc::min {*}[lookups $tables $slew $load]]
}

# Fit a line through three points
# D0 at (S0, C0), a second load C1 on the same row, and a slope row S2 at C0.
proc xd::fit::through {slew load delay far_load far_delay slope_slew slope_delay} {
    if {$far_load == $load} {
        error "the two load points are equal"
    }
    if {$slope_slew == $slew} {
        error "the slope row is the home row"
    }
    return [dict create slew $slew load $load delay $delay \
        k [expr {($far_delay - $delay) / ($far_load - $load)}] \
        s [expr {($slope_delay - $delay) / ($slope_slew - $slew)}]]
}

# Fit a table at a home row, two loads and a slope row
proc xd::fit::line {table home first last slope_row} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    set fit [through [lindex $slews $home] [lindex $loads $first] [lindex $values $home $first] \
        [lindex $loads $last] [lindex $values $home $last] \
        [lindex $slews $slope_row] [lindex $values $slope_row $first]]
    return [dict merge $fit [dict create home $home loads [list $first $last] slope_row $slope_row]]
}

# Fit the own tables at the same points
proc xd::fit::own_line {tables shipped_fit table} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    lassign [dict get $shipped_fit loads] first last
    set home [lindex $slews [dict get $shipped_fit home]]
    set slope [lindex $slews [dict get $shipped_fit slope_row]]
    set near [lindex $loads $first]
    set far [lindex $loads $last]
    return [through $home $near [largest $tables $home $near] $far [largest $tables $home $far] \
        $slope [largest $tables $slope $near]]
}

# Give a variant's delay
proc xd::fit::predict {fit variant slew load} {
    set delay [expr {[dict get $fit delay] + [dict get $fit k] * ($load - [dict get $fit load])}]
    switch -- $variant {
        linear {}
        slope {set delay [expr {$delay + [dict get $fit s] * ($slew - [dict get $fit slew])}]}
        default {error "unknown variant $variant: should be linear or slope"}
    }
    return $delay
}

# List the rows a variant saw
proc xd::fit::seen_rows {fit variant} {
    if {$variant eq "linear"} {
        return [list [dict get $fit home]]
    }
    return [lsort -integer [list [dict get $fit home] [dict get $fit slope_row]]]
}

# List the grid loads and the midpoints between them
proc xd::fit::probe_loads {loads} {
    set result {}
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        lappend result $low [expr {sqrt($low * $high)}]
    }
    lappend result [lindex $loads end]
    return $result
}

# Give the error of a model against a reference in ps and %, and the reference in ps
proc xd::fit::error_of {model reference} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value]} {
            error "cannot compare \"$model\" with \"$reference\""
        }
    }
    if {$reference == 0} {
        error "the reference delay is zero, so its error has no percentage"
    }
    set difference [expr {$model - $reference}]
    return [list [expr {1e12 * $difference}] [expr {100.0 * $difference / abs($reference)}] [expr {1e12 * $reference}]]
}

# Pick the value of largest magnitude, keeping its sign
# The first of equal magnitudes wins.
proc xd::fit::worst {values} {
    if {![llength $values]} {
        error "no value to pick the worst from"
    }
    set result ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "cannot read the error \"$value\""
        }
        if {$result eq "" || abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Give the median of numbers
proc xd::fit::median {values} {
    if {![llength $values]} {
        error "no value to take the median of"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "cannot read the error \"$value\""
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Sum up errors
# The worst is signed, and the median is taken of the magnitudes.
proc xd::fit::summarize {errors} {
    set ps [lmap error $errors {lindex $error 0}]
    set percent [lmap error $errors {lindex $error 1}]
    return [dict create count [llength $errors] \
        worst_ps [worst $ps] worst_pct [worst $percent] \
        median_ps [median [lmap value $ps {expr {abs($value)}}]] \
        median_pct [median [lmap value $percent {expr {abs($value)}}]]]
}

# Compare both variants with bilinear lookup of a table
proc xd::fit::against_table {fit table} {
    set rows {}
    set unseen {linear {} slope {}}
    set row 0
    foreach slew [dict get $table index_1] {
        set entry [dict create row $row slew $slew]
        foreach variant {linear slope} {
            set errors {}
            foreach load [probe_loads [dict get $table index_2]] {
                lappend errors [error_of [predict $fit $variant $slew $load] [xd::table::lookup $table $slew $load]]
            }
            dict set entry $variant [dict merge [summarize $errors] [dict create errors $errors]]
            dict set entry seen $variant [expr {$row in [seen_rows $fit $variant]}]
            if {![dict get $entry seen $variant]} {
                dict lappend unseen $variant {*}$errors
            }
        }
        lappend rows $entry
        incr row
    }
    set summary {}
    foreach variant {linear slope} {
        dict set summary $variant [summarize [dict get $unseen $variant]]
    }
    return [dict create rows $rows summary $summary]
}

# Name the project's own Liberty and summary of a corner
proc xd::fit::own_files {facts} {
    set folder [file join $xd::home build liberty]
    set name xd_[dict get $facts kit]_[dict get $facts corner]
    return [list [file join $folder $name.lib] [file join $folder $name.summary]]
}

# Find the states the characterisation swept for an arc
proc xd::fit::swept_states {summary_file cell pin output edge senses} {
    if {![file exists $summary_file]} {
        error "no characterisation summary $summary_file; characterise the corner first (make)"
    }
    set summary [xd::pending::read_summary $summary_file]
    if {![dict exists $summary $cell]} {
        error "$cell was not characterised at this corner ($summary_file)"
    }
    set facts [dict get $summary $cell]
    if {[dict get $facts status] ne "ok"} {
        error "$cell was left out of the project's Liberty at this corner: [dict get $facts reason]"
    }
    if {![dict exists $facts swept]} {
        error "$summary_file records no swept states; characterise the corner again"
    }
    set found {}
    foreach entry [dict get $facts swept] {
        if {[dict get $entry related] eq $pin && [dict get $entry output] eq $output
                && [dict get $entry output_edge] eq $edge && [dict get $entry sense] in $senses} {
            dict lappend found [dict get $entry sense] {*}[dict get $entry states]
        }
    }
    if {![dict size $found]} {
        set left_out [dict get $facts left_out_arcs]
        set reasons [dict values [dict filter $left_out key "$pin-$output-*"]]
        error "the project's characterisation of $cell swept no state from $pin to $output $edge[expr {[llength $reasons] ? ": left out, [join $reasons {; }]" : ""}]"
    }
    return [dict map {sense states} $found {lsort -unique $states}]
}

# Make the arc edges of a playback
proc xd::fit::playback_edges {cell pin output edge states} {
    set edges {}
    dict for {sense list} $states {
        set short [dict get {positive_unate pos negative_unate neg} $sense]
        set input_edge [expr {$sense eq "positive_unate" ? $edge : [xd::char::opposite $edge]}]
        lappend edges [dict create related $pin output $output sense $sense type combinational \
            input_edge $input_edge output_edge $edge states $list key "$cell:$pin-$output-$short-$edge"]
    }
    return $edges
}

# Estimate each run's window from the own tables
# Take the largest delay and the smallest transition of the groups, so
# that the window is long enough and the step fine enough for every state.
proc xd::fit::window_tables {facts own edges} {
    set time [dict get $facts time_scale]
    set capacitance [dict get $facts capacitance_scale]
    set grid [lindex [dict get $own delay] 0]
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set tables {}
    foreach name {delay transition} {
        set rows [lmap slew $slews {
            lmap load $loads {
                if {$name eq "delay"} {
                    largest [dict get $own delay] $slew $load
                } else {
                    smallest [dict get $own transition] $slew $load
                }
            }
        }]
        dict set tables $name [dict create index_1 [lmap slew $slews {expr {$slew / $time}}] \
            index_2 [lmap load $loads {expr {$load / $capacitance}}] values $rows]
    }
    set scout {}
    foreach edge $edges {
        for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
            dict set scout [dict get [xd::char::state_edge $edge $index] key] corners $tables
        }
    }
    return $scout
}

# Write the runs of a playback
# POINTS are slew and load pairs in seconds and farads. Every point runs
# each state of each edge, and a run's name keys it to its point.
proc xd::fit::playback_jobs {facts info edges scout points name {stretch 1.0} {only {}}} {
    set time [dict get $facts time_scale]
    set capacitance [dict get $facts capacitance_scale]
    set lines {}
    set runs {}
    set number 0
    foreach point $points {
        lassign $point slew load
        set slew_unit [expr {$slew / $time}]
        set load_unit [expr {$load / $capacitance}]
        foreach edge $edges {
            for {set index 0} {$index < [llength [dict get $edge states]]} {incr index} {
                set keyed [xd::char::state_edge $edge $index]
                set run [xd::char::point_name $keyed $slew_unit $load_unit @p$number]
                dict set runs $run $number
                if {[llength $only] && $run ni $only} {
                    continue
                }
                lassign [xd::char::window $facts $scout $keyed $slew_unit $load_unit] stop step
                lappend lines [xd::char::point_lines $facts $info $edge [lindex [dict get $edge states] $index] \
                    $run $slew_unit $load_unit [expr {$stop * $stretch}] $step]
            }
        }
        incr number
    }
    return [list [xd::char::batch $facts $info arc.sp $name $lines] $runs]
}

# Plan the playback of one arc
proc xd::fit::playback_plan {facts cell pin output edge sense own states points} {
    variable info_cache

    # Read each cell's facts once, since every arc of the cell needs them
    set key [list [dict get $facts kit] [dict get $facts corner] $cell]
    if {![dict exists $info_cache $key]} {
        dict set info_cache $key [xd::char::cell_info $facts $cell]
    }
    set info [dict get $info_cache $key]
    set edges [playback_edges $cell $pin $output $edge $states]
    set scout [window_tables $facts $own $edges]
    set name "playback-$pin-$output-[string map {_unate ""} $sense]-$edge"
    lassign [playback_jobs $facts $info $edges $scout $points $name] jobs runs
    return [dict create facts $facts info $info edges $edges scout $scout points $points name $name \
        jobs $jobs runs $runs]
}

# Run the playbacks of several arcs together
# A run that fails is run once more with a five times longer window, as
# the characterisation does. Each point takes the slowest of its runs, and
# a point with a run that still fails has no delay and keeps the cause.
proc xd::fit::playback_run {plans} {
    set jobs {}
    foreach plan $plans {
        lappend jobs {*}[dict get $plan jobs]
    }
    lassign [xd::char::run_jobs $jobs] points failed broken

    # Retry the failed runs
    set retry {}
    foreach plan $plans {
        set missing [lmap run [dict keys [dict get $plan runs]] {expr {[dict exists $points $run] ? [continue] : $run}}]
        if {[llength $missing]} {
            lassign [playback_jobs [dict get $plan facts] [dict get $plan info] [dict get $plan edges] \
                [dict get $plan scout] [dict get $plan points] "[dict get $plan name]-retry" 5.0 $missing] more
            lappend retry {*}$more
        }
    }
    if {[llength $retry]} {
        puts "xd: playback: retrying the runs of [llength $retry] decks with a five times longer window"
        lassign [xd::char::run_jobs $retry] again failed_again broken_again
        set points [dict merge $points $again]
        set failed [dict merge $failed $failed_again]
        set broken [dict merge $broken $broken_again]
    }

    # Take each point's slowest run
    return [lmap plan $plans {slowest_runs [dict get $plan runs] $points $failed $broken}]
}

# Take each point's slowest run
# RUNS maps each run to its point. A point with a run that failed has no
# delay and keeps the first cause.
proc xd::fit::slowest_runs {runs points failed broken} {
    set delays {}
    set causes {}
    dict for {run number} $runs {
        if {[dict exists $causes $number]} {
            continue
        }
        if {[dict exists $points $run]} {
            set delay [dict get $points $run delay]
            if {![dict exists $delays $number] || $delay > [dict get $delays $number]} {
                dict set delays $number $delay
            }
        } elseif {[dict exists $failed $run]} {
            dict set causes $number "$run: [dict get $failed $run]"
        } elseif {[dict size $broken]} {
            dict set causes $number "$run: deck failed: [lindex [dict values $broken] 0]"
        } else {
            dict set causes $number "$run: no result"
        }
    }
    foreach number [dict keys $causes] {
        dict unset delays $number
    }
    return [dict create delays $delays causes $causes]
}

# List the playback points of a table: every slew row at each load midpoint
proc xd::fit::playback_points {table} {
    set points {}
    set row 0
    foreach slew [dict get $table index_1] {
        foreach load [xd::char::midpoints [dict get $table index_2]] {
            lappend points [list $slew $load $row]
        }
        incr row
    }
    return $points
}

# Compare the models with ngspice
# Per variant and row, four figures: the fit of the shipped table, the fit
# of the own points, and bilinear lookup of each table.
proc xd::fit::playback_figures {fit own_fit table own points run} {
    set figures {shipped_fit own_fit shipped_table own_table}
    set rows {}
    set unseen {}
    set failed {}
    foreach variant {linear slope} {
        foreach figure $figures {
            dict set unseen $variant $figure {}
        }
    }
    set row_count [llength [dict get $table index_1]]
    for {set row 0} {$row < $row_count} {incr row} {
        set slew [lindex [dict get $table index_1] $row]
        set entry [dict create row $row slew $slew]
        set errors {}
        set number 0
        foreach point $points {
            lassign $point point_slew load point_row
            if {$point_row != $row} {
                incr number
                continue
            }
            if {![dict exists $run delays $number]} {
                lappend failed [dict create row $row slew $slew load $load cause [dict get $run causes $number]]
                incr number
                continue
            }
            set reference [dict get $run delays $number]
            set shipped [error_of [xd::table::lookup $table $slew $load] $reference]
            set own_value [error_of [largest [dict get $own delay] $slew $load] $reference]
            foreach variant {linear slope} {
                dict lappend errors "$variant shipped_fit" [error_of [predict $fit $variant $slew $load] $reference]
                dict lappend errors "$variant own_fit" [error_of [predict $own_fit $variant $slew $load] $reference]
                dict lappend errors "$variant shipped_table" $shipped
                dict lappend errors "$variant own_table" $own_value
            }
            incr number
        }
        dict set entry points [expr {[dict size $errors] ? [llength [dict get $errors "linear shipped_fit"]] : 0}]
        foreach variant {linear slope} {
            dict set entry seen $variant [expr {$row in [seen_rows $fit $variant]}]
            foreach figure $figures {
                if {![dict size $errors]} {
                    continue
                }
                set list [dict get $errors "$variant $figure"]
                dict set entry $variant $figure [dict merge [summarize $list] [dict create errors $list]]
                if {![dict get $entry seen $variant]} {
                    dict set unseen $variant $figure [concat [dict get $unseen $variant $figure] $list]
                }
            }
        }
        lappend rows $entry
    }
    set summary {}
    foreach variant {linear slope} {
        foreach figure $figures {
            set list [dict get $unseen $variant $figure]
            if {[llength $list]} {
                dict set summary $variant $figure [summarize $list]
                dict set summary $variant $figure errors $list
            }
        }
    }
    return [dict create rows $rows summary $summary failed $failed]
}

# Read the -arc words
proc xd::fit::arc_words {arc} {
    variable senses
    if {[catch {llength $arc} count] || $count ni {3 4}} {
        error "-arc should be {PIN OUTPUT rise|fall ?SENSE?}, not \"$arc\""
    }
    lassign $arc pin output edge sense
    if {$edge ni {rise fall}} {
        error "-arc edge \"$edge\" should be rise or fall"
    }
    if {$count == 4 && $sense ni $senses} {
        error "-arc sense \"$sense\" should be one of [join $senses {, }]"
    }
    return [list $pin $output $edge $sense]
}

# Check an index position
proc xd::fit::index_option {option value count} {
    set last [expr {$count - 1}]
    if {![string is integer -strict $value] || $value < 0} {
        error "$option \"$value\" should be an index position from 0 to $last"
    }
    if {$value > $last} {
        error "$option $value is past the last index position, $last"
    }
    return [expr {int($value)}]
}

# Fit an arc of the loaded kit's shipped table
proc xd::fit::prepare {cell arc home args} {
    set facts [xd::char::corner_facts]
    lassign [arc_words $arc] pin output edge sense
    set options [dict create -loads "" -slope_row ""]
    foreach {option value} $args {
        dict set options $option $value
    }

    # Read the shipped table
    set shipped [shipped_arc [dict get $facts liberty] $cell $pin $output $edge $sense]
    set table [dict get $shipped table]
    set rows [llength [dict get $table index_1]]
    set columns [llength [dict get $table index_2]]

    # Check the index positions
    set home [index_option -home_slew $home $rows]
    if {[dict get $options -loads] eq ""} {
        set loads [list 0 [expr {$columns - 1}]]
    } else {
        set loads [dict get $options -loads]
        if {[catch {llength $loads} count] || $count != 2} {
            error "-loads should be two index positions {I J}, not \"$loads\""
        }
        set loads [lmap value $loads {index_option -loads $value $columns}]
        if {[lindex $loads 0] == [lindex $loads 1]} {
            error "-loads gives the same index position twice ([lindex $loads 0]); a load slope needs two"
        }
    }
    if {[dict get $options -slope_row] eq ""} {
        if {$rows < 2} {
            error "the table has a single slew row, and a slope row needs a second"
        }
        set slope_row [expr {$home == $rows - 1 ? $home - 1 : $home + 1}]
    } else {
        set slope_row [index_option -slope_row [dict get $options -slope_row] $rows]
        if {$slope_row == $home} {
            error "-slope_row $slope_row is the home row; the slope term needs another row"
        }
    }

    # Fit and compare with the table
    set fit [line $table $home {*}$loads $slope_row]
    xd::table::reset_count
    set against [against_table $fit $table]
    return [dict create kit [dict get $facts kit] corner [dict get $facts corner] cell $cell \
        arc [list $pin $output $edge [dict get $shipped sense]] facts $facts table $table fit $fit \
        against_table $against extrapolated [xd::table::extrapolated_count]]
}

# Plan the playback of a prepared arc
proc xd::fit::prepare_playback {prepared} {
    set facts [dict get $prepared facts]
    lassign [dict get $prepared arc] pin output edge sense
    set cell [dict get $prepared cell]
    set wanted [expr {$sense eq "non_unate" ? {positive_unate negative_unate} : [list $sense]}]
    lassign [own_files $facts] own_file summary_file
    set states [swept_states $summary_file $cell $pin $output $edge $wanted]
    set own [own_arc $own_file $cell $pin $output $edge $wanted]
    if {![llength [dict get $own delay]]} {
        error "the project's Liberty $own_file has no timing group of $cell from $pin to $output"
    }
    set table [dict get $prepared table]
    set points [playback_points $table]
    set plan [playback_plan $facts $cell $pin $output $edge $sense $own $states \
        [lmap point $points {lrange $point 0 1}]]
    set signed_off [expr {[xd::pending::left_out_corner [file join $xd::home signoff pending] \
        [dict get $facts kit] [dict get $facts corner]] eq ""}]
    return [dict merge $prepared [dict create own_file $own_file own $own states $states \
        points $points plan $plan signed_off $signed_off]]
}

# Finish a playback from its runs
proc xd::fit::finish_playback {prepared run} {
    set own_fit [own_line [dict get $prepared own delay] [dict get $prepared fit] [dict get $prepared table]]
    set figures [playback_figures [dict get $prepared fit] $own_fit [dict get $prepared table] \
        [dict get $prepared own] [dict get $prepared points] $run]
    dict set figures own_fit $own_fit
    return [dict set prepared playback $figures]
}

# Format the worst errors and medians of a summary
proc xd::fit::worst_cells {summary} {
    return [list [format %+.1f [dict get $summary worst_pct]] [format %+.2f [dict get $summary worst_ps]]]
}

proc xd::fit::median_cells {summary} {
    return [list [format %.1f [dict get $summary median_pct]] [format %.2f [dict get $summary median_ps]]]
}

# Format a summary line
proc xd::fit::summary_text {summary} {
    return [format "worst %+.1f %% and %+.2f ps, median %.1f %% and %.2f ps" [dict get $summary worst_pct] \
        [dict get $summary worst_ps] [dict get $summary median_pct] [dict get $summary median_ps]]
}

# Print rows as an aligned table
proc xd::fit::print_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    foreach row [linsert $rows 0 $header] {
        puts "  [join [lmap width $widths cell $row {format %-*s $width $cell}] {  }]"
    }
}

# Print a prepared and possibly played-back arc
proc xd::fit::print {result} {
    set fit [dict get $result fit]
    set table [dict get $result table]
    lassign [dict get $result arc] pin output edge sense
    lassign [dict get $fit loads] first last
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    puts [format "xd: cell_fit %s %s to %s %s (%s) at %s %s, shipped cell_%s %d slews x %d loads" \
        [dict get $result cell] $pin $output $edge $sense [dict get $result kit] [dict get $result corner] \
        $edge [llength $slews] [llength $loads]]
    puts [format "xd: home row %d (%.2f ps), loads %d and %d (%.3f and %.3f fF), slope row %d (%.2f ps)" \
        [dict get $fit home] [expr {1e12 * [lindex $slews [dict get $fit home]]}] $first $last \
        [expr {1e15 * [lindex $loads $first]}] [expr {1e15 * [lindex $loads $last]}] \
        [dict get $fit slope_row] [expr {1e12 * [lindex $slews [dict get $fit slope_row]]}]]
    puts [format "xd: D0 = %.3f ps, k = %.4f ps/fF, s = %.4f" [expr {1e12 * [dict get $fit delay]}] \
        [expr {1e-3 * [dict get $fit k]}] [dict get $fit s]]

    # Print the errors against the shipped table
    puts "xd: error against bilinear lookup of the shipped table at each grid load and load midpoint"
    puts "xd: (worst: the signed error of largest magnitude, picked in % and in ps apart; median: of the magnitudes)"
    set rows {}
    foreach entry [dict get $result against_table rows] {
        set seen [lmap variant {linear slope} {expr {[dict get $entry seen $variant] ? $variant : [continue]}}]
        set line [list [dict get $entry row] [format %.2f [expr {1e12 * [dict get $entry slew]}]] \
            [expr {[llength $seen] ? [join $seen ,] : "-"}]]
        foreach variant {linear slope} {
            lappend line {*}[worst_cells [dict get $entry $variant]] {*}[median_cells [dict get $entry $variant]]
        }
        lappend rows $line
    }
    print_table {row "slew ps" "seen by" "linear worst %" "ps" "median %" "ps" "slope worst %" "ps" "median %" "ps"} $rows
    foreach variant {linear slope} {
        set summary [dict get $result against_table summary $variant]
        puts "xd: $variant over the rows it never saw ([dict get $summary count] points): [summary_text $summary]"
    }
    if {[dict get $result extrapolated]} {
        puts "xd: [dict get $result extrapolated] lookups fell outside the grid and were extrapolated"
    }
    if {![dict exists $result playback]} {
        return
    }

    # Print the playback
    set playback [dict get $result playback]
    set own_fit [dict get $playback own_fit]
    puts [format "xd: playback against ngspice at the load midpoints of every row; fit of the own points D0 = %.3f ps, k = %.4f ps/fF, s = %.4f" \
        [expr {1e12 * [dict get $own_fit delay]}] [expr {1e-3 * [dict get $own_fit k]}] [dict get $own_fit s]]
    if {![dict get $result signed_off]} {
        puts "xd: the project's Liberty of [dict get $result kit] [dict get $result corner] is left out of the sign-off ([dict get $result own_file])"
    }
    set names [join [dict values [dict map {sense states} [dict get $result states] {join [lmap state $states {xd::logic::state_name $state}] {, }}]] {; }]
    puts "xd: side states run, the slowest taken at each point: $names"
    set figures {shipped_fit own_fit shipped_table own_table}
    foreach variant {linear slope} {
        puts "xd: $variant variant, worst signed error against ngspice per row"
        set rows {}
        foreach entry [dict get $playback rows] {
            set line [list [dict get $entry row] [format %.2f [expr {1e12 * [dict get $entry slew]}]] \
                [expr {[dict get $entry seen $variant] ? "seen" : "-"}] [dict get $entry points]]
            foreach figure $figures {
                if {[dict exists $entry $variant $figure]} {
                    lappend line {*}[worst_cells [dict get $entry $variant $figure]]
                } else {
                    lappend line - -
                }
            }
            lappend rows $line
        }
        print_table {row "slew ps" seen points "shipped fit %" ps "own fit %" ps "shipped table %" ps "own table %" ps} $rows
        foreach figure $figures {
            if {[dict exists $playback summary $variant $figure]} {
                set summary [dict get $playback summary $variant $figure]
                puts "xd: $variant, [string map {_ " "} $figure], over the rows it never saw ([dict get $summary count] points): [summary_text $summary]"
            }
        }
    }
    foreach miss [dict get $playback failed] {
        puts [format "xd: playback point at slew %.2f ps, load %.3f fF failed: %s" \
            [expr {1e12 * [dict get $miss slew]}] [expr {1e15 * [dict get $miss load]}] [dict get $miss cause]]
    }
}

# Fit a cell arc and report its error
proc xd::cell_fit {cell args} {
    set usage "xd::cell_fit CELL -arc {PIN OUTPUT rise|fall ?SENSE?} -home_slew N ?-loads {I J}? ?-slope_row M? ?-playback?"
    set options [dict create -arc "" -home_slew "" -loads "" -slope_row "" -playback 0]
    for {set i 0} {$i < [llength $args]} {incr i} {
        set option [lindex $args $i]
        switch -exact -- $option {
            -playback {dict set options -playback 1}
            -arc - -home_slew - -loads - -slope_row {
                if {$i + 1 >= [llength $args]} {
                    error "$option needs a value; usage: $usage"
                }
                dict set options $option [lindex $args [incr i]]
            }
            default {error "unknown option $option; usage: $usage"}
        }
    }
    foreach option {-arc -home_slew} {
        if {[dict get $options $option] eq ""} {
            error "$option is missing; usage: $usage"
        }
    }

    # Compute every figure before printing any
    set result [xd::fit::prepare $cell [dict get $options -arc] [dict get $options -home_slew] \
        -loads [dict get $options -loads] -slope_row [dict get $options -slope_row]]
    if {[dict get $options -playback]} {
        set result [xd::fit::prepare_playback $result]
        set run [lindex [xd::fit::playback_run [list [dict get $result plan]]] 0]
        set result [xd::fit::finish_playback $result $run]
    }
    xd::fit::print $result
    foreach key {facts plan} {
        dict unset result $key
    }
    return $result
}
