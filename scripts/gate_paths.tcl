# Path gate inside sta
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the report file from the environment, since sta passes no arguments
set report ""
if {[info exists ::env(XD_PATHS_REPORT)]} {
    set report $::env(XD_PATHS_REPORT)
}

# Time each path at each corner with the project's Liberty
# Both edges at u9/D are gated, and -to, which the client types, must
# time the worse of them. The decks run side by side on the runner's
# workers, and a deck that two paths share runs once. The other
# calculators and the shipped Liberty are timed on the same paths and
# compared with the same ngspice runs, and are reported only. Each kit is
# loaded once, since sta warns when a library is read again.
set targets {{sky130 lowest_vdd} {sky130 tt_025C_1v80} {sg13g2 lowest_vdd}}
set variants {{project arnoldi} {project dmp_ceff_two_pole} {shipped ""}}
set failed 0
set prepared {}
foreach target $targets {
    lassign $target kit wanted
    if {[catch {xd::load_kit $kit -corner $wanted} corner]} {
        puts "xd: path gate: $kit $wanted failed: $corner"
        set failed 1
        continue
    }
    foreach edge {rise_to fall_to to} {
        puts "xd: path gate: timing $kit $corner, u1/CLK to u9/D, -$edge"
        if {[catch {xd::path::prepare [list -from u1/CLK -$edge u9/D]} path]} {
            puts "xd: path gate: $kit $corner -$edge failed: $path"
            set failed 1
            continue
        }
        lappend prepared [list $kit $corner $edge $path]
    }

    # Simulate one path again at a quarter step for the report
    if {$report ne "" && $kit eq "sg13g2"} {
        set xd::path::step_divisor 4
        set failure [catch {xd::path::prepare {-from u1/CLK -rise_to u9/D}} path]
        set xd::path::step_divisor 1
        if {$failure} {
            puts "xd: path gate: $kit $corner -rise_to at a quarter step failed: $path"
            set failed 1
        } else {
            lappend prepared [list $kit $corner quarter_step $path]
        }
    }
}

# Run every deck
if {[catch {xd::path::run_prepared [lmap entry $prepared {lindex $entry 3}]} runs]} {
    puts "xd: path gate: the ngspice runs failed: $runs"
    set runs {}
    set failed 1
}

# Judge each path
set results {}
set worst_arrival [dict create]
set others [dict create]
foreach entry $prepared {
    lassign $entry kit corner edge path
    set facts [dict get $path facts]
    set id [dict get $path job id]
    if {![dict exists $runs $id]} {
        puts "xd: path gate: $kit $corner -$edge has no ngspice run"
        set failed 1
        continue
    }
    if {[catch {xd::path::finish $path [dict get $runs $id]} reference]} {
        puts "xd: path gate: $kit $corner -$edge failed: $reference"
        set failed 1
        continue
    }
    if {$edge in {to quarter_step}} {
        dict set others "$kit $corner" $edge $reference
        continue
    }
    set verdict [expr {[xd::path::passes [dict get $reference error]] ? "pass" : "FAIL"}]
    if {$verdict ne "pass"} {
        set failed 1
    }
    set worst [xd::path::worst_stage [dict get $reference stages]]
    puts [format "xd: path gate: %s %s -%s %s, error %+.2f %%, worst stage %s to %s by %+.2f ps" \
        $kit $corner $edge $verdict [expr {[dict get $reference error] * 100}] \
        [dict get $worst from] [dict get $worst to] [expr {[dict get $worst delay_error] * 1e12}]]
    dict set reference verdict $verdict
    dict set reference variants {}
    dict set worst_arrival "$kit $corner" $edge [dict get $reference sta_arrival]

    # Read the SDF back
    if {[catch {xd::path::sdf_check $reference} sdf]} {
        puts "xd: path gate: $kit $corner -$edge SDF failed: $sdf"
        set failed 1
    } else {
        puts [format "xd: path gate: SDF read back with %d cell arcs annotated, arrivals differing by at most %.3g ns" \
            [dict get $sdf annotated] [dict get $sdf worst]]
        dict set reference sdf_check $sdf
    }

    # Report the other calculators and the shipped Liberty
    foreach variant $variants {
        lassign $variant liberty calculator
        set name [expr {$calculator eq "" ? "default" : $calculator}]
        set options [dict create -from u1/CLK to [list -$edge u9/D] -liberty $liberty -calculator $calculator]
        set folder [file join [xd::path::folder $kit $corner] ${liberty}_${name}_$edge]
        if {[catch {
            set timing [xd::path::time_path $facts $options $folder]
            set paired [xd::path::compare $reference $timing [dict get $facts time_scale]]
        } message]} {
            puts "xd: path gate: $kit $corner -$edge $liberty $name failed: $message"
            set failed 1
            continue
        }
        set row [dict merge $paired [dict create liberty $liberty calculator $name \
            library [dict get $timing library] label [dict get $timing choice label]]]
        puts [format "xd: path report: %s %s -%s, %s Liberty %s, calculator %s: OpenSTA %.2f ps, ngspice %.2f ps, error %+.2f %%" \
            $kit $corner $edge $liberty [dict get $row library] $name \
            [expr {[dict get $row sta_arrival] * 1e12}] [expr {[dict get $row spice_arrival] * 1e12}] \
            [expr {[dict get $row error] * 100}]]
        dict lappend reference variants $row
    }
    lappend results $reference
}

# Check that -to timed the worse edge
foreach key [dict keys $worst_arrival] {
    if {[dict size [dict get $worst_arrival $key]] != 2 || ![dict exists $others $key to]} {
        continue
    }
    set plain [dict get $others $key to]
    if {[catch {xd::path::worse_edge [dict get $plain sta_arrival] [dict values [dict get $worst_arrival $key]]} message]} {
        puts "xd: path gate: $key $message"
        set failed 1
    } else {
        puts "xd: path gate: $key -to timed the worse edge"
    }
}

# Compare the quarter-step run
if {$report ne ""} {
    set reference ""
    foreach result $results {
        if {[dict get $result kit] eq "sg13g2" && [dict get [lindex [dict get $result pins] end] edge] eq "rise"} {
            set reference $result
        }
    }
    set finer ""
    dict for {key runs_of} $others {
        if {[dict exists $runs_of quarter_step]} {
            set finer [dict get $runs_of quarter_step]
        }
    }
    if {$reference eq "" || $finer eq ""} {
        puts "xd: path gate: the sg13g2 rise at a quarter step has no reference or no run"
        set failed 1
    } else {
        set proof [xd::path::step_proof $reference $finer]
        puts [format "xd: path report: at a quarter step the arrival moved %.3f ps and a stage delay at most %.3f ps" \
            [expr {[dict get $proof arrival] * 1e12}] [expr {[dict get $proof stage] * 1e12}]]
        set step_proof [dict merge $proof [dict create kit sg13g2 corner [dict get $reference corner] \
            edge rise_to step [dict get $reference step] finer [dict get $finer step]]]
    }
}

# Write the report
if {$report ne ""} {
    set commit [string trim [exec git -C $xd::home rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $xd::home status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set command "make paths-report"
    if {[info exists ::env(XD_PATHS_RUN)] && $::env(XD_PATHS_RUN) ne ""} {
        set command $::env(XD_PATHS_RUN)
    }
    set run "`$command` on commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d]"
    if {![info exists step_proof]} {
        puts "xd: path gate: no quarter-step run to report"
        set failed 1
    } elseif {[catch {xd::path::write_report $report $results $run $step_proof} message]} {
        puts "xd: path gate: cannot write $report: $message"
        set failed 1
    } else {
        puts "xd: path report written to $report"
    }
}
puts "xd: path gate [expr {$failed ? "FAILED" : "passed"}]"
exit $failed
