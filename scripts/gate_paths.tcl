# Path gate inside sta
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Read the report file from the environment, since sta passes no arguments
set report ""
if {[info exists ::env(XD_PATHS_REPORT)]} {
    set report $::env(XD_PATHS_REPORT)
}

# Time each path at each corner with the project's Liberty
# Both edges at u9/D are gated. The other calculators and the shipped
# Liberty are timed on the same paths and compared with the same ngspice
# runs, and are reported only.
set targets {{sky130 lowest_vdd} {sky130 tt_025C_1v80} {sg13g2 lowest_vdd}}
set variants {{project arnoldi} {project dmp_ceff_two_pole} {shipped ""}}
set failed 0
set results {}
foreach target $targets {
    lassign $target kit wanted
    if {[catch {xd::load_kit $kit -corner $wanted} corner]} {
        puts "xd: path gate: $kit $wanted failed: $corner"
        set failed 1
        continue
    }
    set facts [xd::char::corner_facts]
    set worst_arrival [dict create]
    foreach edge {rise_to fall_to} {
        puts "xd: path gate: $kit $corner, u1/CLK to u9/D, -$edge"
        if {[catch {xd::correlate -from u1/CLK -$edge u9/D} reference]} {
            puts "xd: path gate: $kit $corner -$edge failed: $reference"
            set failed 1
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
        dict set worst_arrival $edge [dict get $reference sta_arrival]

        # Simulate one path again at a quarter step for the report
        if {$report ne "" && $kit eq "sg13g2" && $edge eq "rise_to"} {
            set xd::path::step_divisor 4
            set failure [catch {xd::correlate -from u1/CLK -$edge u9/D} finer]
            set xd::path::step_divisor 1
            if {$failure} {
                puts "xd: path gate: $kit $corner -$edge at a quarter step failed: $finer"
                set failed 1
            } else {
                set proof [xd::path::step_proof $reference $finer]
                puts [format "xd: path report: at a quarter step the arrival moved %.3f ps and a stage delay at most %.3f ps" \
                    [expr {[dict get $proof arrival] * 1e12}] [expr {[dict get $proof stage] * 1e12}]]
                set step_proof [dict merge $proof [dict create kit $kit corner $corner edge $edge \
                    step [dict get $reference step] finer [dict get $finer step]]]
            }
        }
    }

    # Time the worse edge as the client types it
    if {[dict size $worst_arrival] == 2} {
        if {[catch {xd::correlate -from u1/CLK -to u9/D} plain]} {
            puts "xd: path gate: $kit $corner -to failed: $plain"
            set failed 1
        } elseif {abs([dict get $plain sta_arrival] - [tcl::mathfunc::max {*}[dict values $worst_arrival]]) > 1e-15} {
            puts "xd: path gate: $kit $corner -to timed [dict get $plain sta_arrival] s, not the worse edge's"
            set failed 1
        }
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
