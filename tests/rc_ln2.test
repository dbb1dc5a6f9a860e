# RC section delay tests
source [file join [file dirname [info script]] common.tcl]

set work [exec mktemp -d -t xd_rc_ln2.XXXXXX]
set template [file join $::xd_repo decks rc_net.sp]
set tolerance 0.005

# Return the relative error of a delay against R C ln 2
proc ln2_error {delay resistance capacitance} {
    foreach value [list $delay $resistance $capacitance] {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }
    if {$resistance <= 0 || $capacitance <= 0} {
        error "R and C must be positive: $resistance $capacitance"
    }
    return [expr {$delay / ($resistance * $capacitance * log(2)) - 1}]
}

# Check a delay against R C ln 2
proc meets_ln2 {delay resistance capacitance} {
    expr {abs([ln2_error $delay $resistance $capacitance]) <= $::tolerance}
}

# Return the job of one RC section
proc section_job {id resistance capacitance {output_fraction 0.5}} {
    set vdd 1.0
    set tau [expr {$resistance * $capacitance}]
    set net [xd::spef::ladder 1 $resistance $capacitance]
    set input [format %.6g [expr {0.5 * $vdd}]]
    set output [format %.6g [expr {$output_fraction * $vdd}]]
    set measures [join [list \
        "let delay = -1e99" \
        "meas tran delay trig v(n0) val=$input rise=1 targ v(n1) val=$output rise=1" \
        "echo XD $id delay \$&delay"] \n]
    set map [list \
        net "section $id" \
        network [xd::spef::spice_network $net] \
        vdd $vdd \
        probes "v(n0) v(n1)" \
        ramp [format %.6g [expr {$tau / 1000}]] \
        step [format %.6g [expr {$tau / 2000}]] \
        stop [format %.6g [expr {5 * $tau}]] \
        measures $measures]
    return [dict create id $id text [xd::deck::fill $::template $map] label "rc_net $id"]
}

# Run every section once
# Set the above, below and inside output levels so that the delay misses
# RC ln 2 by just over 0.5 % or stays just inside it.
set sections {
    nominal    1000   1e-12   0.5
    unequal    4700   33e-15  0.5
    forty      1000   1e-12   0.4
    above      1000   1e-12   0.5021
    below      1000   1e-12   0.4979
    inside     1000   1e-12   0.5016
}
set jobs {}
foreach {id resistance capacitance fraction} $sections {
    lappend jobs [section_job $id $resistance $capacitance $fraction]
}
set results [xd::deck::run $jobs -workers 2 -cache [file join $work cache] -folder [file join $work runs]]

# Return the measured delay of a section
proc delay_of {id} {
    set result [dict get $::results $id]
    if {[dict get $result status] ne "ok"} {
        error "section $id failed: [dict get $result error]"
    }
    if {![dict exists $result points $id delay]} {
        error "section $id has no delay: [dict get $result failed]"
    }
    return [dict get $result points $id delay]
}

# Report the errors
foreach {id resistance capacitance fraction} $sections {
    if {![catch {delay_of $id} delay]} {
        puts [format "rc_net %-8s R %g C %g output at %g: delay %.6g s, error %+.3f %%" \
            $id $resistance $capacitance $fraction $delay \
            [expr {100 * [ln2_error $delay $resistance $capacitance]}]]
    }
}

# Test the tolerance check
test rc_ln2-1.1 {the check passes errors just inside 0.5 % in both directions} -body {
    set rc_ln2 [expr {1000 * 1e-12 * log(2)}]
    list [meets_ln2 [expr {$rc_ln2 * 1.00499}] 1000 1e-12] [meets_ln2 [expr {$rc_ln2 * 0.99501}] 1000 1e-12]
} -result {1 1}

test rc_ln2-1.2 {the check fails errors just past 0.5 % in both directions} -body {
    set rc_ln2 [expr {1000 * 1e-12 * log(2)}]
    list [meets_ln2 [expr {$rc_ln2 * 1.00501}] 1000 1e-12] [meets_ln2 [expr {$rc_ln2 * 0.99499}] 1000 1e-12]
} -result {0 0}

test rc_ln2-1.3 {the check fails on a missing or garbled delay} -body {
    list [catch {meets_ln2 "" 1000 1e-12}] [catch {meets_ln2 6.9e-10x 1000 1e-12}] \
        [catch {meets_ln2 6.9e-10 0 1e-12}]
} -result {1 1 1}

# Check simulated sections
test rc_ln2-2.1 {1 kohm and 1 pF give RC ln 2 within 0.5 %} -body {
    meets_ln2 [delay_of nominal] 1000 1e-12
} -result 1

test rc_ln2-2.2 {4.7 kohm and 33 fF give RC ln 2 within 0.5 %} -body {
    meets_ln2 [delay_of unequal] 4700 33e-15
} -result 1

test rc_ln2-3.1 {an output threshold at 40 % misses RC ln 2} -body {
    meets_ln2 [delay_of forty] 1000 1e-12
} -result 0

test rc_ln2-3.2 {an output threshold at 50.21 % misses RC ln 2 by just over 0.5 %} -body {
    set error [ln2_error [delay_of above] 1000 1e-12]
    list [meets_ln2 [delay_of above] 1000 1e-12] [expr {$error > 0.005 && $error < 0.007}]
} -result {0 1}

test rc_ln2-3.3 {an output threshold at 49.79 % misses RC ln 2 by just over 0.5 % below} -body {
    set error [ln2_error [delay_of below] 1000 1e-12]
    list [meets_ln2 [delay_of below] 1000 1e-12] [expr {$error < -0.005 && $error > -0.007}]
} -result {0 1}

test rc_ln2-3.4 {an output threshold at 50.16 % stays just inside 0.5 %} -body {
    set error [ln2_error [delay_of inside] 1000 1e-12]
    list [meets_ln2 [delay_of inside] 1000 1e-12] [expr {$error > 0.004}]
} -result {1 1}

# Clean up
file delete -force $work
cleanupTests
