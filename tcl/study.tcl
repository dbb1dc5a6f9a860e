# Wire study
package require sha256

namespace eval xd::study {
    variable kits {sky130 sg13g2}
    variable set_variables {slew_positions ladder_sections ladder_um training held_out ci_sample}

    # Trees and slews of the net set
    # Small trees are of 3 to 8 sinks and large trees of 15 to 120, each
    # with a least count in every list of each kit.
    variable tree_sinks {3 8}
    variable least_trees 12
    variable large_sinks {15 120}
    variable least_large 6
    variable slew_count 4
    variable slowest_slew 1.5e-9

    # Generator constants that the committed choice hashes
    variable range_names {trunk_segments branch_segments segment_um section_um shielded_share
        long_um cluster_sinks stub_um length_step_um}

    # Hashes that the committed choice holds
    variable hash_names {training_sha256 held_out_sha256 ranges_sha256 training_nets_sha256 held_out_nets_sha256}

    # Models that can be recommended, in the order the study lists them;
    # krylov is the converged model
    variable candidates {elmore gamma3 ratio ratio_c2 krylov}

    # c2 refit on a log grid, then by golden-section steps
    variable c2_range {1e-3 1e3}
    variable c2_grid 61
    variable c2_steps 80

    # Histogram bins, with an open bin past the last one on each side
    variable bin_widths {pct 5.0 ps 2.0}
    variable bins_each_side 10
    variable bar_width 40

    # Results files
    variable results_title "# excess-delay results"
    variable columns {kit class drive role model net node ramp_ps input_ps delay_ps reference_ps slew_ps reference_slew_ps note order converged}
    variable optional_numbers {ramp_ps input_ps delay_ps reference_ps slew_ps reference_slew_ps}
}

# Check a count within bounds
proc xd::study::integer_in {value low high what} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "$what must be a whole number from $low to $high, not \"$value\""
    }
    return [expr {int($value)}]
}

# Read the variables that a Tcl file sets
# The file runs in a safe interpreter.
proc xd::study::read_variables {file what names} {
    set text [xd::read_text $file $what]
    set child [interp create -safe]
    try {
        if {[catch {interp eval $child $text} message]} {
            error "cannot read the $what $file: $message"
        }
        set result [dict create]
        foreach name $names {
            if {[catch {interp eval $child [list set $name]} value]} {
                error "the $what $file sets no $name"
            }
            dict set result $name $value
        }
    } finally {
        interp delete $child
    }
    return $result
}

# Read the fixed net set
proc xd::study::read_net_set {file} {
    variable set_variables
    return [check_net_set [read_variables $file "net set" $set_variables] $file]
}

# Check a net set
proc xd::study::check_net_set {set file} {
    variable kits
    variable tree_sinks
    variable large_sinks
    variable least_trees
    variable least_large
    variable slew_count

    # Check the slews and ladders
    set positions [dict get $set slew_positions]
    if {[catch {llength $positions}] || [llength $positions] != $slew_count} {
        error "the net set $file must give $slew_count slew positions, not \"$positions\""
    }
    set previous -1
    foreach position $positions {
        integer_in $position 0 1000 "a slew position of $file"
        if {$position <= $previous} {
            error "the slew positions of $file must rise, not \"$positions\""
        }
        set previous $position
    }
    set sections [dict get $set ladder_sections]
    if {[catch {llength $sections}] || ![llength $sections]} {
        error "the net set $file gives no ladder sections"
    }
    foreach count $sections {
        integer_in $count 1 1000 "a ladder's sections in $file"
    }
    set length [dict get $set ladder_um]
    if {![string is double -strict $length] || !($length > 0) || $length > 1e5} {
        error "the ladder length of $file must be a positive number of um up to 1e5, not \"$length\""
    }

    # Check the tree lists
    foreach list {training held_out} {
        set trees [dict get $set $list]
        if {[catch {dict size $trees}] || [lsort [dict keys $trees]] ne [lsort $kits]} {
            error "the $list list of $file must name the kits [join $kits { and }] once each"
        }
        foreach kit $kits {
            set seeds {}
            set counts {small 0 large 0}
            foreach tree [dict get $trees $kit] {
                if {[catch {llength $tree} size] || $size != 2} {
                    error "a $kit $list tree of $file must be a seed and a sink count, not \"$tree\""
                }
                lassign $tree seed sinks
                integer_in $seed 1 2147483646 "a $kit $list seed of $file"
                set size [tree_size $sinks]
                if {$size eq ""} {
                    error "the sinks of $kit $list seed $seed in $file must be a whole number from [join $tree_sinks { to }] or from [join $large_sinks { to }], not \"$sinks\""
                }
                dict incr counts $size
                if {$seed in $seeds} {
                    error "$kit $list seed $seed stands twice in $file"
                }
                lappend seeds $seed
            }
            if {[dict get $counts small] < $least_trees} {
                error "the $kit $list list of $file holds [dict get $counts small] trees of [join $tree_sinks { to }] sinks, fewer than $least_trees"
            }
            if {[dict get $counts large] < $least_large} {
                error "the $kit $list list of $file holds [dict get $counts large] trees of [join $large_sinks { to }] sinks, fewer than $least_large"
            }
            dict set set seeds $list $kit $seeds
        }
    }
    foreach kit $kits {
        foreach seed [dict get $set seeds training $kit] {
            if {$seed in [dict get $set seeds held_out $kit]} {
                error "$kit seed $seed stands in both the training and the held-out list of $file"
            }
        }
    }
    dict unset set seeds

    # Check the driven sample
    set sample [dict get $set ci_sample]
    if {[catch {dict size $sample}] || [lsort [dict keys $sample]] ne [lsort $kits]} {
        error "the CI sample of $file must name the kits [join $kits { and }] once each"
    }
    return $set
}

# Tell a small tree from a large one by its sinks
# Return small, large, or nothing for a count in neither range.
proc xd::study::tree_size {sinks} {
    variable tree_sinks
    variable large_sinks
    if {![string is integer -strict $sinks]} {
        return ""
    }
    foreach {size range} [list small $tree_sinks large $large_sinks] {
        if {$sinks >= [lindex $range 0] && $sinks <= [lindex $range 1]} {
            return $size
        }
    }
    return ""
}

# Hash the seed lists
proc xd::study::seed_hashes {set} {
    set result [dict create]
    foreach list {training held_out} {
        set lines {}
        foreach kit [lsort [dict keys [dict get $set $list]]] {
            foreach tree [dict get $set $list $kit] {
                lappend lines "$kit [join $tree { }]"
            }
        }
        dict set result $list [sha2::sha256 -hex [join $lines \n]]
    }
    return $result
}

# Hash the generator's range constants
proc xd::study::range_hash {} {
    variable range_names
    set lines [lmap name $range_names {
        if {![info exists xd::spef::$name]} {
            error "the tree generator has no range constant $name"
        }
        format "%s %s" $name [set xd::spef::$name]
    }]
    return [sha2::sha256 -hex [join $lines \n]]
}

# Fingerprint the generated nets
# Hash each role's nets, node by node, so that a change to the generator's
# code is caught like a change of seeds or ranges. Lines are sorted by net
# name, so the order in which the kits were built does not count.
proc xd::study::net_fingerprints {entries} {
    set lines [dict create training {} held_out {}]
    foreach entry $entries {
        set net [dict get $entry net]
        set role [dict get $entry role]
        if {![dict exists $lines $role]} {
            error "net [dict get $net name] has the role \"$role\", not training or held_out"
        }
        set text [list [dict get $net name] [dict get $entry class] [dict get $net shielded] \
            [dict get $net nodes] [dict get $net parent]]
        foreach key {resistance capacitance load} {
            lappend text [lmap value [dict get $net $key] {format %.10g $value}]
        }
        lappend text [dict get $net sinks] [dict get $net receivers]
        dict lappend lines $role $text
    }
    set result [dict create]
    dict for {role texts} $lines {
        if {![llength $texts]} {
            error "no $role net to fingerprint"
        }
        dict set result $role [sha2::sha256 -hex [join [lsort -index 0 $texts] \n]]
    }
    return $result
}

# Compare the hashes with the committed ones
# fingerprints gives the net fingerprint of each role. Return one line per
# difference.
proc xd::study::hash_differences {committed set fingerprints} {
    set now [seed_hashes $set]
    dict set now ranges [range_hash]
    dict set now training_nets [dict get $fingerprints training]
    dict set now held_out_nets [dict get $fingerprints held_out]
    set differences {}
    foreach {key what} {training "training seed list" held_out "held-out seed list" ranges "generator's range constants"
            training_nets "generated training nets" held_out_nets "generated held-out nets"} {
        if {[dict get $committed ${key}_sha256] ne [dict get $now $key]} {
            lappend differences "the $what changed since the recommendation (sha256 [dict get $now $key], committed [dict get $committed ${key}_sha256])"
        }
    }
    if {[dict get $committed share] != $xd::wire::convergence_share} {
        lappend differences "the convergence share is $xd::wire::convergence_share, not the recommendation's [dict get $committed share]"
    }
    return $differences
}

# Read the committed recommendation
# order is converged, for the krylov model whose order converges by the
# share, or a fixed order.
proc xd::study::read_recommended {file} {
    variable candidates
    variable hash_names
    set result [read_variables $file recommendation [list model order share c2 run {*}$hash_names]]
    if {[dict get $result model] ni $candidates} {
        error "the recommendation $file names the model \"[dict get $result model]\", not one of [join $candidates {, }]"
    }
    if {[dict get $result order] ne "converged"} {
        integer_in [dict get $result order] {*}$xd::wire::order_range "the krylov order of $file"
    }
    set share [dict get $result share]
    if {![string is double -strict $share] || !($share > 0) || $share >= 1} {
        error "the convergence share of $file must lie between 0 and 1, not \"$share\""
    }
    set c2 [dict get $result c2]
    if {![string is double -strict $c2] || $c2 < [lindex $xd::study::c2_range 0] || $c2 > [lindex $xd::study::c2_range 1]} {
        error "the refitted c2 of $file must lie from [join $xd::study::c2_range { to }], not \"$c2\""
    }
    foreach name $hash_names {
        if {![regexp {^[0-9a-f]{64}$} [dict get $result $name]]} {
            error "$name of $file is not a sha256"
        }
    }
    return $result
}

# Write the committed recommendation
proc xd::study::recommended_text {facts} {
    variable hash_names
    set lines [list "# Recommended wire model" \
        "# Written by scripts/study_wires.tcl (make recommend) from [dict get $facts run]." \
        "# The held-out gate recomputes the hashes of the seed lists, the range" \
        "# constants and the generated nets, and fails when one differs or when" \
        "# the convergence share differs from the wire models' own." ""]
    foreach name [list model order share c2 run {*}$hash_names] {
        lappend lines [list set $name [dict get $facts $name]]
    }
    return "[join $lines \n]\n"
}

# Give the input slews of the loaded kit
# Take them by position from the index_1 of the driver's cell_rise table.
proc xd::study::kit_slews {positions} {
    variable slowest_slew
    set facts [xd::char::corner_facts]
    set cell [xd::driven::driver_cell [dict get $facts liberty] [dict get $facts descriptor driver]]
    set index [dict get [xd::driven::arc_table $facts $cell cell_rise] index_1]
    set slews {}
    foreach position $positions {
        if {$position >= [llength $index]} {
            error "slew position $position lies past the [llength $index] entries of [dict get $cell name] cell_rise index_1"
        }
        lappend slews [expr {[lindex $index $position] * [dict get $facts time_scale]}]
    }
    if {[lindex $slews end] < $slowest_slew} {
        error [format "the slowest study slew of %s, %.4g ns, is faster than %.4g ns" [dict get $facts kit] \
            [expr {[lindex $slews end] * 1e9}] [expr {$slowest_slew * 1e9}]]
    }
    return $slews
}

# Load a kit's lowest-supply corner and give its levels and study slews
proc xd::study::load_ramps {kit set} {
    xd::load_kit $kit -corner lowest_vdd
    return [list [xd::wire::loaded_levels] [kit_slews [dict get $set slew_positions]]]
}

# Build the nets of one kit
# Ladders are training nets; trees are training or held-out as listed.
proc xd::study::build_nets {kit set roles folder} {
    set descriptor [xd::kit::descriptor $kit]
    set pins [xd::spef::kit_pins $descriptor]
    set routing [xd::spef::routing $descriptor [dict get $pins units]]
    set entries {}

    # Write the ladders
    if {"training" in $roles} {
        set length [dict get $set ladder_um]
        set resistance [format %.6g [expr {[dict get $routing resistance] * $length}]]
        set capacitance [format %.6g [expr {[dict get $routing capacitance] * $length}]]
        foreach sections [dict get $set ladder_sections] {
            set name [xd::net ladder -sections $sections -r $resistance -c $capacitance -kit $kit \
                -name ${kit}_ladder$sections -dir $folder]
            lappend entries [dict create net [xd::spef::find_net $name] class ladder role training]
        }
    }

    # Write the trees
    foreach role $roles {
        foreach tree [dict get $set $role $kit] {
            lassign $tree seed sinks
            set net [xd::spef::find_net [xd::net tree -seed $seed -sinks $sinks -kit $kit -dir $folder]]
            if {[tree_size $sinks] eq "large"} {
                set class large
            } else {
                set class [expr {[dict get $net shielded] ? "shielded" : "tree"}]
            }
            lappend entries [dict create net $net class $class role $role]
        }
    }
    return $entries
}

# Name a net's sinks
proc xd::study::sinks {net} {
    return [lmap index [dict get $net sinks] {lindex [dict get $net nodes] $index}]
}

# Run the ramp-driven references of nets
# Return, per net name and slew, the figures and the failed sinks, with the
# ngspice CPU time of every run as measured when it was made, and the count
# of runs taken from the cache.
proc xd::study::ramp_references {entries slews levels folder} {
    set jobs {}
    set plan {}
    foreach entry $entries {
        set net [dict get $entry net]
        set position 0
        foreach slew $slews {
            set parts [xd::wire::reference_jobs $net [sinks $net] $slew $levels [dict get $net name]_slew$position]
            lappend jobs {*}[lmap part $parts {dict get $part job}]
            lappend plan [list [dict get $net name] $slew [lmap part $parts {list [dict get $part job id] [dict get $part nodes]}]]
            incr position
        }
    }
    set runs [xd::deck::run $jobs {*}[run_options $folder]]
    set result [dict create cpu 0.0 runs [llength $jobs] cached 0 points {}]
    foreach item $plan {
        lassign $item name slew parts
        set joined [dict create figures {} failed {}]
        foreach part $parts {
            lassign $part id nodes
            set run [dict get $runs $id]
            if {[dict exists $run cached] && [dict get $run cached]} {
                dict incr result cached
            }
            dict set result cpu [expr {[dict get $result cpu] + [dict get $run cpu]}]
            if {[dict get $run status] ne "ok"} {
                foreach node $nodes {
                    dict set joined failed $node "the run failed: [dict get $run error]"
                }
            } else {
                set points [xd::wire::reference_points $run $nodes $levels $id]
                dict set joined figures [dict merge [dict get $joined figures] [dict get $points figures]]
                dict set joined failed [dict merge [dict get $joined failed] [dict get $points failed]]
            }
        }
        dict set result points $name $slew $joined
    }
    return $result
}

# Give each net its ramps as the models' input slews
proc xd::study::ramp_inputs {points} {
    set inputs [dict create]
    dict for {name byramp} $points {
        foreach ramp [dict keys $byramp] {
            dict set inputs $name $ramp $ramp
        }
    }
    return $inputs
}

# Name the committed model's rows
proc xd::study::committed_model {committed} {
    set model [dict get $committed model]
    if {$model eq "krylov" && [dict get $committed order] ne "converged"} {
        return krylov[dict get $committed order]
    }
    return $model
}

# Give the runner's options
proc xd::study::run_options {folder} {
    set options [list -folder $folder]
    if {[info exists ::env(XD_CACHE)] && $::env(XD_CACHE) ne ""} {
        lappend options -cache $::env(XD_CACHE)
    }
    return $options
}

# Give the settings of a model
# krylov is the krylov model at its converged order, krylovN the krylov
# model at order N, and ratio_c2 the ratio model with c2 refitted.
proc xd::study::settings {model levels slew c2} {
    set settings [dict create levels $levels slew $slew]
    if {$model eq "krylov"} {
        return [list krylov [dict set settings order converged]]
    }
    if {[regexp {^krylov([0-9]+)$} $model -> order]} {
        return [list krylov [dict set settings order $order]]
    }
    switch -- $model {
        ratio {
            set anchors [xd::moments::anchors]
        }
        ratio_c2 {
            set anchors [xd::moments::anchors $c2]
        }
        elmore - gamma3 - gamma3_ramp {
            return [list $model $settings]
        }
        default {
            error "the study has no model \"$model\""
        }
    }
    dict set settings c1 [dict get $anchors c1]
    dict set settings c2 [dict get $anchors c2]
    return [list ratio $settings]
}

# Format a time in ps, or a dash for none
# Keep ten digits, since six moved a model's figure by up to 5e-6 of
# itself and could carry an error just past the bound onto it.
proc xd::study::ps {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.10g [expr {$value * 1e12}]]
}

# Give the rows of models at every sink of nets
# references holds, per net and ramp slew, the figures and failed sinks;
# inputs gives the input slew that the models take, per net and ramp slew.
proc xd::study::model_rows {kit drive entries models references inputs c2 levels} {
    set rows {}
    foreach entry $entries {
        set net [dict get $entry net]
        set name [dict get $net name]
        set head [list $kit [dict get $entry class] $drive [dict get $entry role]]

        # Prepare each model once per net
        # Only the input slew changes from ramp to ramp.
        set contexts [dict create]
        foreach model $models {
            lassign [settings $model $levels 0.0 $c2] kind model_settings
            dict set contexts $model [xd::wire::prepare $net $kind $model_settings]
        }

        dict for {ramp reference} [dict get $references $name] {
            set input [dict get $inputs $name $ramp]

            # List the failed references
            dict for {node cause} [dict get $reference failed] {
                lappend rows [concat $head [list ngspice $name $node [ps $ramp] [ps $input] - - - - $cause - -]]
            }

            foreach model $models {
                set context [dict get $contexts $model]
                dict set context settings slew $input
                dict for {node figures} [dict get $reference figures] {
                    set index [lsearch -exact [dict get $net nodes] $node]
                    set figure [xd::wire::figure $context $index]
                    set delay -
                    set slew -
                    set note [dict get $figure reason]
                    if {[dict get $figure figure]} {
                        set delay [ps [dict get $figure delay]]
                        set slew [ps [dict get $figure slew]]
                    }
                    set order [expr {[dict exists $figure reached] ? [dict get $figure reached] : "-"}]
                    set converged [expr {[dict exists $figure converged] ? [dict get $figure converged] : "-"}]
                    lappend rows [concat $head [list $model $name $node [ps $ramp] [ps $input] $delay \
                        [ps [dict get $figures delay]] $slew [ps [dict get $figures slew]] $note $order $converged]]
                }
            }
        }
    }
    return $rows
}

# Read a row into a dict
proc xd::study::row {values} {
    variable columns
    set row [dict create]
    foreach column $columns value $values {
        dict set row $column $value
    }
    return $row
}

# Give the bound of a sink in ps
proc xd::study::bound {reference} {
    return [expr {[xd::wire::bound [expr {$reference * 1e-12}]] * 1e12}]
}

# Tell whether a row's order did not converge
proc xd::study::unconverged {row} {
    return [expr {[dict get $row converged] eq "0"}]
}

# Give a row's error
# Return the error in ps and in %, and its share of the bound; a row
# without a figure or reference has an infinite share.
proc xd::study::error_of {row} {
    set delay [dict get $row delay_ps]
    set reference [dict get $row reference_ps]
    if {$delay eq "-" || $reference eq "-"} {
        return [dict create ps "" pct "" share Inf]
    }
    if {$reference == 0} {
        error "the reference delay at [dict get $row net] [dict get $row node] is zero"
    }
    set difference [expr {$delay - $reference}]
    return [dict create ps $difference pct [expr {100.0 * $difference / abs($reference)}] \
        share [expr {abs($difference) / [bound $reference]}]]
}

# Pick the row of the largest magnitude of a key
# key is ps, pct or share; the first row wins a tie, and rows without
# the figure are passed over.
proc xd::study::worst {rows key} {
    set best ""
    set largest -1.0
    foreach row $rows {
        set error [error_of $row]
        if {[dict get $error ps] eq ""} {
            continue
        }
        set value [dict get $error $key]
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set best $row
        }
    }
    return $best
}

# Sum up rows
proc xd::study::summarize {rows} {
    set percent {}
    set picoseconds {}
    set missing 0
    set failed 0
    set unconverged 0
    foreach row $rows {
        if {[dict get $row reference_ps] eq "-"} {
            incr failed
            continue
        }
        if {[unconverged $row]} {
            incr unconverged
        }
        if {[dict get $row delay_ps] eq "-"} {
            incr missing
            continue
        }
        set error [error_of $row]
        lappend percent [expr {abs([dict get $error pct])}]
        lappend picoseconds [expr {abs([dict get $error ps])}]
    }
    set result [dict create points [llength $rows] figures [llength $percent] missing $missing failed $failed \
        unconverged $unconverged median_pct "" median_ps "" worst_pct "" worst_ps "" worst_share ""]
    if {[llength $percent]} {
        dict set result median_pct [xd::fit::median $percent]
        dict set result median_ps [xd::fit::median $picoseconds]
        dict set result worst_pct [worst $rows pct]
        dict set result worst_ps [worst $rows ps]
        dict set result worst_share [worst $rows share]
    }
    return $result
}

# Give the worst share of the bound over rows
# A row without a figure or reference counts as infinite, and so does a
# row whose order did not converge.
proc xd::study::worst_share {rows} {
    if {![llength $rows]} {
        error "no point to take the worst share of the bound from"
    }
    set largest 0.0
    foreach row $rows {
        set share [expr {[unconverged $row] ? Inf : [dict get [error_of $row] share]}]
        if {$share > $largest} {
            set largest $share
        }
    }
    return $largest
}

# Choose the recommended model
# shares gives each candidate's worst share of the bound on the training
# nets; the smallest wins, and the earlier candidate wins a tie.
proc xd::study::recommend {shares} {
    set best ""
    foreach model [dict keys $shares] {
        if {$best eq "" || [dict get $shares $model] < [dict get $shares $best]} {
            set best $model
        }
    }
    if {$best eq "" || [dict get $shares $best] == Inf} {
        error "no candidate model has a figure at every training sink"
    }
    return $best
}

# Refit c2 of the ratio model
# points holds m1, mu2, kappa, the input slew and the reference delay of
# each training sink. c2 minimises the sum of squared relative errors,
# with c1 = lambda* c2, over a log grid and then golden-section steps.
proc xd::study::fit_c2 {points} {
    variable c2_range
    variable c2_grid
    variable c2_steps
    if {![llength $points]} {
        error "no training point to refit c2 on"
    }
    set lambda [dict get [xd::moments::anchors] lambda]
    set cost [list apply {{points lambda logc2} {
        set c2 [expr {exp($logc2)}]
        set sum 0.0
        foreach point $points {
            lassign $point m1 mu2 kappa slew reference
            set eta [expr {$slew / sqrt($mu2)}]
            set delay [expr {$m1 * exp(-$lambda * $c2 * $kappa / ($eta + $c2))}]
            set sum [expr {$sum + (($delay - $reference) / $reference) ** 2}]
        }
        return $sum
    }} $points $lambda]

    # Scan the grid
    lassign [lmap value $c2_range {expr {log($value)}}] low high
    set step [expr {($high - $low) / ($c2_grid - 1)}]
    set best 0
    set values {}
    for {set index 0} {$index < $c2_grid} {incr index} {
        lappend values [{*}$cost [expr {$low + $index * $step}]]
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }

    # Narrow the best cell
    set left [expr {$low + max(0, $best - 1) * $step}]
    set right [expr {$low + min($c2_grid - 1, $best + 1) * $step}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    set first [expr {$right - $golden * ($right - $left)}]
    set second [expr {$left + $golden * ($right - $left)}]
    set first_cost [{*}$cost $first]
    set second_cost [{*}$cost $second]
    for {set count 0} {$count < $c2_steps} {incr count} {
        if {$first_cost <= $second_cost} {
            set right $second
            set second $first
            set second_cost $first_cost
            set first [expr {$right - $golden * ($right - $left)}]
            set first_cost [{*}$cost $first]
        } else {
            set left $first
            set first $second
            set first_cost $second_cost
            set second [expr {$left + $golden * ($right - $left)}]
            set second_cost [{*}$cost $second]
        }
    }
    set logc2 [expr {($left + $right) / 2}]
    return [dict create c2 [expr {exp($logc2)}] cost [{*}$cost $logc2] points [llength $points]]
}

# Gather the refit's points from ramp-driven training rows
proc xd::study::c2_points {rows nets} {
    set points {}
    set moments [dict create]
    foreach row $rows {
        if {[dict get $row model] ne "elmore" || [dict get $row reference_ps] eq "-"} {
            continue
        }
        set name [dict get $row net]
        if {![dict exists $moments $name]} {
            dict set moments $name [xd::moments::compute [dict get $nets $name]]
        }
        set index [lsearch -exact [dict get $nets $name nodes] [dict get $row node]]
        set m1 [lindex [dict get $moments $name m1] $index]
        set mu2 [lindex [dict get $moments $name mu2] $index]
        set kappa [lindex [dict get $moments $name kappa] $index]
        if {!($mu2 > 0)} {
            continue
        }
        lappend points [list $m1 $mu2 $kappa [expr {[dict get $row input_ps] * 1e-12}] \
            [expr {[dict get $row reference_ps] * 1e-12}]]
    }
    return $points
}

# Judge the committed model on the held-out rows
# rows are the committed model's ramp-driven held-out rows with their
# failed references; differences are the hash lines.
proc xd::study::gate {rows differences} {
    set failures $differences
    if {![llength $rows]} {
        lappend failures "no held-out sink was measured"
    }
    foreach row $rows {
        set where "[dict get $row kit] [dict get $row net] [dict get $row node] at ramp [dict get $row ramp_ps] ps"
        if {[dict get $row reference_ps] eq "-"} {
            lappend failures "$where has no ngspice figure ([dict get $row note])"
        } elseif {[dict get $row delay_ps] eq "-"} {
            lappend failures "$where has no [dict get $row model] figure ([dict get $row note])"
        } elseif {[unconverged $row]} {
            lappend failures "$where is [dict get $row note]"
        } else {
            set error [error_of $row]
            if {[dict get $error share] > 1.0} {
                lappend failures [format "%s misses by %+.3f ps (%+.2f %%), %.2f times the bound of %.3f ps" $where \
                    [dict get $error ps] [dict get $error pct] [dict get $error share] [bound [dict get $row reference_ps]]]
            }
        }
    }
    return [dict create passed [expr {![llength $failures]}] failures $failures]
}

# Write a results file
proc xd::study::write_results {file title facts rows} {
    variable results_title
    variable columns
    set lines [list "$results_title: $title" "#facts [list $facts]" [join $columns \t]]
    foreach values $rows {
        if {[llength $values] != [llength $columns]} {
            error "a results row has [llength $values] fields, not [llength $columns]: $values"
        }
        foreach value $values {
            if {[string first \t $value] >= 0 || [string first \n $value] >= 0 || [string first \r $value] >= 0} {
                error "a results field holds a tab or a line break: \"$value\""
            }
        }
        lappend lines [join $values \t]
    }
    file mkdir [file dirname $file]
    xd::deck::write_file $file.tmp "[join $lines \n]\n"
    file rename -force $file.tmp $file
}

# Read a results file
# Return its title, facts and rows; anything unparsed is an error naming
# the file and line.
proc xd::study::read_results {file} {
    variable results_title
    variable columns
    variable optional_numbers
    set text [xd::read_text $file "results file"]
    set lines [split [string trimright $text \n] \n]
    if {![regexp "^[string map {. \\.} $results_title]: (.+)\$" [lindex $lines 0] -> title]} {
        error "$file:1: not a results file of excess-delay"
    }
    if {![regexp {^#facts (.*)$} [lindex $lines 1] -> packed]
            || [catch {llength $packed} size] || $size != 1 || [catch {dict size [lindex $packed 0]}]} {
        error "$file:2: cannot read the facts line"
    }
    set facts [lindex $packed 0]
    if {[lindex $lines 2] ne [join $columns \t]} {
        error "$file:3: the column line is not \"[join $columns { }]\""
    }
    set rows {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set values [split $line \t]
        if {[llength $values] != [llength $columns]} {
            error "$file:$number: [llength $values] fields, not [llength $columns]"
        }
        set row [row $values]
        foreach column {kit class drive role model net node} {
            if {[dict get $row $column] eq ""} {
                error "$file:$number: no $column"
            }
        }
        foreach column $optional_numbers {
            set value [dict get $row $column]
            if {$value ne "-" && (![string is double -strict $value] || [string match -nocase *n* $value])} {
                error "$file:$number: $column \"$value\" is not a number"
            }
        }
        if {[dict get $row order] ne "-" && (![string is integer -strict [dict get $row order]] || [dict get $row order] < 1)} {
            error "$file:$number: order \"[dict get $row order]\" is not a positive whole number"
        }
        if {[dict get $row converged] ni {- 0 1}} {
            error "$file:$number: converged \"[dict get $row converged]\" is not 0, 1 or -"
        }
        if {[dict get $row reference_ps] eq "-" && [dict get $row note] eq ""} {
            error "$file:$number: a point without a reference gives no cause"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$file holds no results"
    }
    return [dict create title $title facts $facts rows $rows]
}

# Give the bin of a value
# Bin k holds values from k to k + 1 widths, so a value on an edge falls
# in the bin above it; the end bins are open.
proc xd::study::bin_of {value width} {
    variable bins_each_side
    set bin [expr {int(floor($value / double($width)))}]
    return [expr {max(-$bins_each_side - 1, min($bins_each_side, $bin))}]
}

# Name a bin
proc xd::study::bin_name {bin width unit} {
    variable bins_each_side
    set edge [expr {$bins_each_side * $width}]
    if {$bin < -$bins_each_side} {
        return [format "below %s %s" [format %+g -$edge] $unit]
    }
    if {$bin >= $bins_each_side} {
        return [format "%s %s and up" [format %+g $edge] $unit]
    }
    return [format "%s to %s %s" [format %+g [expr {$bin * $width}]] [format %+g [expr {($bin + 1) * $width}]] $unit]
}

# Count values into bins
proc xd::study::histogram {values width} {
    set counts [dict create]
    foreach value $values {
        dict incr counts [bin_of $value $width]
    }
    return $counts
}

# Group rows by kit, class, drive and model
proc xd::study::groups {rows} {
    set groups [dict create]
    foreach row $rows {
        if {[dict get $row model] eq "ngspice"} {
            continue
        }
        dict lappend groups [list [dict get $row kit] [dict get $row class] [dict get $row drive] [dict get $row model]] $row
    }
    return $groups
}

# Describe where a row lies
proc xd::study::place {row} {
    set text "[dict get $row net] [dict get $row node]"
    if {[dict get $row ramp_ps] ne "-"} {
        append text [format ", ramp %.4g ps" [dict get $row ramp_ps]]
    }
    return $text
}

# Give the histogram lines of one group
proc xd::study::histogram_lines {rows} {
    variable bin_widths
    variable bar_width
    set lines {}
    foreach {key unit} {pct % ps ps} {
        set width [dict get $bin_widths $key]
        set values {}
        foreach row $rows {
            set value [dict get [error_of $row] $key]
            if {$value ne ""} {
                lappend values $value
            }
        }
        if {![llength $values]} {
            lappend lines "  no error in $unit"
            continue
        }
        set counts [histogram $values $width]
        set bins [lsort -integer [dict keys $counts]]
        set largest [tcl::mathfunc::max {*}[dict values $counts]]
        lappend lines "  error in $unit, bins of [format %g $width] $unit"
        for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
            set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
            set bar [expr {$count ? max(1, round($bar_width * $count / double($largest))) : 0}]
            lappend lines [format "  %-22s %6d %s" [bin_name $bin $width $unit] $count [string repeat # $bar]]
        }
        set row [worst $rows $key]
        set error [error_of $row]
        if {$key eq "pct"} {
            lappend lines [format "  worst %+.2f %% (%+.3f ps) at %s" [dict get $error pct] [dict get $error ps] [place $row]]
        } else {
            lappend lines [format "  worst %+.3f ps (%+.2f %%) at %s" [dict get $error ps] [dict get $error pct] [place $row]]
        }
    }
    return $lines
}

# Print the histograms of results files
proc xd::report {args} {
    set usage "xd::report ?RESULTS ...?"
    foreach arg $args {
        if {[string match -* $arg]} {
            error "unknown option $arg: should be \"$usage\""
        }
    }
    set files $args
    if {![llength $files]} {
        set files [list [file join $xd::home build study wires.tsv] [file join $xd::home build study cells.tsv]]
    }
    set summary [dict create]
    foreach file $files {
        if {![file exists $file]} {
            error "no results file $file; run make (or make study) to write it"
        }
        set results [xd::study::read_results $file]
        puts "xd: report: [dict get $results title] from $file"
        dict for {group rows} [xd::study::groups [dict get $results rows]] {
            lassign $group kit class drive model
            set sums [xd::study::summarize $rows]
            puts [format "xd: report: %s %s %s %s, %d points, %d without a figure, %d without a reference" \
                $kit $class $drive $model [dict get $sums points] [dict get $sums missing] [dict get $sums failed]]
            foreach line [xd::study::histogram_lines $rows] {
                puts $line
            }
            dict set summary $file $group $sums
        }
    }
    return $summary
}

# Format a row's worst error for a table
proc xd::study::worst_cells {sums} {
    set row [dict get $sums worst_pct]
    if {$row eq ""} {
        return {- - - - -}
    }
    set error [error_of $row]
    set ps_row [dict get $sums worst_ps]
    set share_row [dict get $sums worst_share]
    return [list [format "%+.2f %%" [dict get $error pct]] [format %.1f [dict get $row reference_ps]] \
        [format %+.3f [dict get [error_of $ps_row] ps]] [format %.2f [dict get [error_of $share_row] share]] \
        [place $share_row]]
}

# Write the wire study's report
proc xd::study::wire_markdown {results} {
    variable bin_widths
    set facts [dict get $results facts]
    set rows [dict get $results rows]
    set run [dict get $facts run]
    set lines [list "<!-- Generated by scripts/study_wires.tcl (make study-wires) from [string map {-- -} $run]. -->" \
        "# Wire-model study" "" "These figures come from $run." ""]
    lappend lines "Every wire model is compared with ngspice at every sink of the fixed net set in `tests/cases/nets.tcl`, at four input ramps per kit. An error is the model's delay minus ngspice's, in % of ngspice's. The bound at a sink is 5 % or 2 ps, whichever is larger, and a share of 1.00 is an error exactly at the bound. In the ramp-driven class an ideal straight ramp drives the root. In the driven class the kit's buf_8 transistor netlist drives the root from the same ramps, the wire delay runs from the driver pin's 50 % crossing, and the ramp-driven models take as input slew the driver pin slew that OpenSTA's arnoldi calculator computes for the same net. The krylov model raises its order at each sink and ramp until the delay and the slew move by less than a tenth of the bound between two orders, up to order 20; a point still moving at order 20 is counted as not converged and as a miss. The refitted c2 and the recommended model were chosen on the ramp-driven training nets only, and the model is recommended for the ramp-driven class."
    lappend lines ""

    # List the nets and ramps
    lappend lines "## Nets and ramps" "" "| kit | corner | class | training nets | held-out nets | sinks | input ramps, ps |" "|---|---|---|---|---|---|---|"
    dict for {kit kit_facts} [dict get $facts kits] {
        foreach class {ladder tree shielded large} {
            set counts {training 0 held_out 0}
            set sinks 0
            foreach net [dict get $facts nets $kit] {
                lassign $net name net_class role sink_count
                if {$net_class eq $class} {
                    dict incr counts $role
                    incr sinks $sink_count
                }
            }
            lappend lines "| $kit | [dict get $kit_facts corner] | $class | [dict get $counts training] | [dict get $counts held_out] | $sinks | [join [dict get $kit_facts slews] {, }] |"
        }
    }
    lappend lines ""

    # Give the choices
    set fit [dict get $facts c2]
    lappend lines "## Choices on the training nets" ""
    lappend lines [format "The ratio variant's c2 was refitted to %.5g (c1 = %.5g) by least squares of the relative delay error over %d training sinks and ramps, against the paper's 0.7515." \
        [dict get $fit c2] [expr {[dict get [xd::moments::anchors] lambda] * [dict get $fit c2]}] [dict get $fit points]]
    lappend lines "" "| candidate | worst training error, times the bound |" "|---|---|"
    dict for {model share} [dict get $facts candidate_shares] {
        lappend lines [format "| %s | %s |" [label $model] [expr {$share == Inf ? "no figure or not converged at some sink" : [format %.3f $share]}]]
    }
    set recommended [dict get $facts recommended]
    lappend lines "" "This run recommends [label $recommended] for the ramp-driven class."
    set committed [dict get $facts committed]
    if {[dict size $committed]} {
        set name [label [committed_model $committed]]
        lappend lines "The committed recommendation in `tests/cases/recommended.tcl` is $name, with a convergence share of [dict get $committed share], for the ramp-driven class, made by [dict get $committed run]."
        if {[committed_model $committed] ne $recommended} {
            lappend lines "This run's choice differs from the committed one, which stays until a commit of its own changes it."
        }

        # Give the driven class's worst error beside it
        lappend lines "" "The driven class is a finding and gates nothing. There the committed model's worst errors are:" "" \
            "| kit | driven points | not converged | worst share of the bound | at |" "|---|---|---|---|---|"
        foreach kit [dict keys [dict get $facts kits]] {
            set chosen [lmap row $rows {expr {[dict get $row kit] eq $kit && [dict get $row drive] eq "driven"
                && [dict get $row model] eq [committed_model $committed] ? $row : [continue]}}]
            if {![llength $chosen]} {
                lappend lines "| $kit | 0 | - | - | - |"
                continue
            }
            set sums [summarize $chosen]
            set worst [dict get $sums worst_share]
            lappend lines [format "| %s | %d | %d | %s | %s |" $kit [dict get $sums points] [dict get $sums unconverged] \
                [expr {$worst eq "" ? "-" : [format %.2f [dict get [error_of $worst] share]]}] [expr {$worst eq "" ? "-" : [place $worst]}]]
        }

        set sums [dict get $committed summary]
        set verdict [dict get $committed verdict]
        lappend lines "" "## Held-out gate" ""
        lappend lines [format "On the ramp-driven held-out nets the committed model was measured at %d sinks and ramps, %d of them without a figure, %d not converged and %d without an ngspice figure. Its worst error there is %s times the bound, so it %s the gate." \
            [dict get $sums points] [dict get $sums missing] [dict get $sums unconverged] [dict get $sums failed] \
            [expr {[dict get $sums worst_share] eq "" ? "-" : [format %.3f [dict get [error_of [dict get $sums worst_share]] share]]}] \
            [expr {[dict get $verdict passed] ? "passes" : "fails"}]]
        foreach failure [dict get $verdict failures] {
            lappend lines "- $failure"
        }

        # Give the gate's figures per class
        lappend lines "" "| kit | class | held-out sinks and ramps | not converged | worst share of the bound | at |" "|---|---|---|---|---|---|"
        set classes [dict create]
        foreach row $rows {
            if {[dict get $row drive] eq "ramp" && [dict get $row role] eq "held_out"
                    && [dict get $row model] in [list [committed_model $committed] ngspice]} {
                dict lappend classes [list [dict get $row kit] [dict get $row class]] $row
            }
        }
        foreach key [lsort -command xd::study::compare_kit_class [dict keys $classes]] {
            set class_sums [summarize [dict get $classes $key]]
            set worst [dict get $class_sums worst_share]
            lappend lines [format "| %s | %d | %d | %s | %s |" [join $key { | }] [dict get $class_sums points] \
                [dict get $class_sums unconverged] \
                [expr {$worst eq "" ? "-" : [format %.3f [dict get [error_of $worst] share]]}] [expr {$worst eq "" ? "-" : [place $worst]}]]
        }
    } else {
        lappend lines "No recommendation was committed when this run was made."
    }
    lappend lines ""

    # Count the orders that the krylov model reached
    lappend lines "## Converged krylov orders" "" "Each point's order is the one whose figure is reported. A point that stopped below order 20 either moved by less than a tenth of the bound or reached a complete basis, where the figure is exact." "" \
        "| kit | drive | class | points | lowest order | median order | highest order | not converged |" "|---|---|---|---|---|---|---|---|"
    set reached [dict create]
    foreach row $rows {
        if {[dict get $row model] eq "krylov" && [dict get $row order] ne "-"} {
            dict lappend reached [list [dict get $row kit] [dict get $row drive] [dict get $row class]] $row
        }
    }
    foreach key [lsort [dict keys $reached]] {
        set orders [lsort -integer [lmap row [dict get $reached $key] {dict get $row order}]]
        set missed [llength [lmap row [dict get $reached $key] {expr {[unconverged $row] ? 1 : [continue]}}]]
        lappend lines "| [join $key { | }] | [llength $orders] | [lindex $orders 0] | [xd::fit::median $orders] | [lindex $orders end] | $missed |"
    }
    lappend lines ""

    # Tabulate every model
    lappend lines "## Errors by model" ""
    lappend lines "The median is taken of the magnitudes. The worst in % is given with the ngspice delay it is a share of, and the worst share of the bound with its point. A point without a figure counts in its own column and in no median. A krylov point not converged counts in its own column and in the medians and worst errors by its figure at order 20."
    lappend lines "" "| kit | drive | class | nets | model | points | without a figure | not converged | median | median, ps | worst | ngspice there, ps | worst, ps | worst share of the bound | at |" "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set groups [dict create]
    foreach row $rows {
        if {[dict get $row model] ne "ngspice"} {
            dict lappend groups [list [dict get $row kit] [dict get $row drive] [dict get $row class] [dict get $row role] [dict get $row model]] $row
        }
    }
    foreach group [lsort -command xd::study::compare_groups [dict keys $groups]] {
        lassign $group kit drive class role model
        set sums [summarize [dict get $groups $group]]
        set median [expr {[dict get $sums median_pct] eq "" ? {- -} : [list [format "%.2f %%" [dict get $sums median_pct]] [format %.3f [dict get $sums median_ps]]]}]
        lappend lines "| $kit | $drive | $class | [string map {_ -} $role] | [label $model] | [dict get $sums points] | [dict get $sums missing] | [dict get $sums unconverged] | [join $median { | }] | [join [worst_cells $sums] { | }] |"
    }
    lappend lines ""

    # Count the gamma3 sinks without a figure
    lappend lines "## gamma3 figures" "" "gamma3 gives no figure where mu2, mu3 or its median is not positive, and marks a figure whose fitted t0 is negative." "" "| kit | drive | sinks and ramps | without a figure | marked |" "|---|---|---|---|---|"
    set gamma [dict create]
    foreach row $rows {
        if {[dict get $row model] ne "gamma3"} {
            continue
        }
        set key [list [dict get $row kit] [dict get $row drive]]
        dict update gamma $key counts {
            if {![info exists counts]} {
                set counts {points 0 missing 0 marked 0}
            }
            dict incr counts points
            if {[dict get $row delay_ps] eq "-"} {
                dict incr counts missing
            } elseif {[dict get $row note] ne ""} {
                dict incr counts marked
            }
        }
    }
    dict for {key counts} $gamma {
        lappend lines "| [join $key { | }] | [dict get $counts points] | [dict get $counts missing] | [dict get $counts marked] |"
    }
    lappend lines ""

    # Say what the driven class ran on
    lappend lines "## The driven class" ""
    dict for {kit kit_facts} [dict get $facts kits] {
        lappend lines "At $kit the driver runs at [dict get $kit_facts corner], and OpenSTA reads the kit's shipped Liberty of that corner, [file tail [dict get $kit_facts liberty]]."
    }
    lappend lines "The project's own Liberty of sky130 ss_n40C_1v28 is not signed off, as its row in `signoff/pending` says, so the driven class does not use it. The driven class is measured and reported, and gates nothing."
    lappend lines ""

    # Draw the histograms
    lappend lines "## Histograms" "" "Each table counts the errors of every model in bins of [format %g [dict get $bin_widths pct]] %, training and held-out nets together. The console output of \`xd::report\` gives the same counts with bins in ps."
    foreach kit [dict keys [dict get $facts kits]] {
        foreach drive {ramp driven} {
            foreach class {ladder tree shielded large} {
                set counts [dict create]
                set models {}
                foreach row $rows {
                    if {[dict get $row kit] ne $kit || [dict get $row drive] ne $drive || [dict get $row class] ne $class
                            || [dict get $row model] eq "ngspice"} {
                        continue
                    }
                    set model [dict get $row model]
                    if {$model ni $models} {
                        lappend models $model
                    }
                    set pct [dict get [error_of $row] pct]
                    set bin [expr {$pct eq "" ? "none" : [bin_of $pct [dict get $bin_widths pct]]}]
                    dict incr counts [list $model $bin]
                }
                if {![llength $models]} {
                    continue
                }
                lappend lines "" "### $kit, $drive, $class" ""
                lappend lines "| error | [join [lmap model $models {label $model}] { | }] |" "|---|[string repeat ---| [llength $models]]"
                set bins [lsort -integer -unique [lmap key [dict keys $counts] {expr {[lindex $key 1] eq "none" ? [continue] : [lindex $key 1]}}]]
                if {[llength $bins]} {
                    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
                        set cells [lmap model $models {expr {[dict exists $counts [list $model $bin]] ? [dict get $counts [list $model $bin]] : 0}}]
                        lappend lines "| [bin_name $bin [dict get $bin_widths pct] %] | [join $cells { | }] |"
                    }
                }
                set cells [lmap model $models {expr {[dict exists $counts [list $model none]] ? [dict get $counts [list $model none]] : 0}}]
                lappend lines "| no figure | [join $cells { | }] |"
            }
        }
    }
    lappend lines ""

    # List the failed points
    lappend lines "## Failed reference points" ""
    set failed [lmap row $rows {expr {[dict get $row model] eq "ngspice" ? $row : [continue]}}]
    if {[llength $failed]} {
        lappend lines "| kit | drive | net | node | ramp, ps | cause |" "|---|---|---|---|---|---|"
        foreach row $failed {
            lappend lines "| [dict get $row kit] | [dict get $row drive] | [dict get $row net] | [dict get $row node] | [dict get $row ramp_ps] | [dict get $row note] |"
        }
    } else {
        lappend lines "Every sink was measured at every ramp in both classes."
    }

    # Give the cost
    lappend lines "" "## Cost" "" "The ngspice CPU time of a run taken from the result cache is the one measured when the run was made." "" "| part | time |" "|---|---|"
    lappend lines [format "| %d ramp-driven ngspice runs, %d of them from the cache | %.0f s of ngspice CPU |" \
        [dict get $facts ramp_runs] [dict get $facts ramp_cached] [dict get $facts ramp_cpu]]
    lappend lines [format "| %d driven ngspice runs, %d of them from the cache | %.0f s of ngspice CPU |" \
        [dict get $facts driven_runs] [dict get $facts driven_cached] [dict get $facts driven_cpu]]
    lappend lines [format "| arnoldi child sta runs | %.0f s |" [dict get $facts arnoldi_seconds]]
    lappend lines [format "| whole study | %.0f s of wall time |" [dict get $facts seconds]]
    return "[join $lines \n]\n"
}

# Order kit and class pairs, the classes as the net set lists them
proc xd::study::compare_kit_class {first second} {
    return [compare_groups [list [lindex $first 0] ramp [lindex $first 1] training elmore] \
        [list [lindex $second 0] ramp [lindex $second 1] training elmore]]
}

# Order table groups by kit, drive, class, role and model
proc xd::study::compare_groups {first second} {
    set ranks {drive {ramp driven} class {ladder tree shielded large} role {training held_out}
        model {elmore gamma3 gamma3_ramp ratio ratio_c2 arnoldi krylov}}
    foreach index {0 1 2 3 4} key {kit drive class role model} {
        set left [lindex $first $index]
        set right [lindex $second $index]
        if {$left eq $right} {
            continue
        }
        if {$key eq "kit"} {
            return [string compare $left $right]
        }
        set order [dict get $ranks $key]
        set left_rank [expr {$left in $order ? [lsearch -exact $order $left] : [llength $order]}]
        set right_rank [expr {$right in $order ? [lsearch -exact $order $right] : [llength $order]}]
        if {$left_rank != $right_rank} {
            return [expr {$left_rank < $right_rank ? -1 : 1}]
        }
        return [string compare $left $right]
    }
    return 0
}

# Label a model for the reports
proc xd::study::label {model} {
    if {$model eq "krylov"} {
        return "krylov, converged"
    }
    if {[regexp {^krylov([0-9]+)$} $model -> number]} {
        return "krylov, order $number"
    }
    switch -- $model {
        ratio_c2 {return "ratio, c2 refitted"}
        gamma3_ramp {return "gamma3_ramp (ramp variant)"}
        default {return $model}
    }
}
