# Driven wire class tests
source [file join [file dirname [info script]] common.tcl]

testConstraint sta [llength [auto_execok sta]]
testConstraint ngspice [llength [auto_execok ngspice]]
set driven_work [exec mktemp -d -t xd_driven.XXXXXX]
set driven_saved_state $xd::state
set driven_saved_cache [expr {[info exists ::env(XD_CACHE)] ? $::env(XD_CACHE) : ""}]
set ::env(XD_CACHE) [file join $driven_work cache]

# Return the relative difference of two numbers
proc relative {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "not a number: \"$number\""
        }
    }
    if {!($reference > 0)} {
        error "the reference $reference is not positive"
    }
    return [expr {abs($value - $reference) / $reference}]
}

# Check that a figure lies within a bound of its reference
proc agrees {value reference bound} {
    expr {[relative $value $reference] <= $bound}
}

# Write a made-up child sta output
proc sta_lines {args} {
    set lines [dict create \
        units {{XD units} { time 1ns} { capacitance 1pF} { resistance 1kohm} { voltage 1v}
            { current 1mA} { power 1nW} { distance 1um}} \
        driver {{XD pin driver} { r 0.842407346:0.842407346 f 1.063383579:1.063383579}
            {driver/X ^ 0.559557498:0.559557498 v 0.194279253:0.194279253}} \
        node {{XD pin node n3} { r 0.887662709:0.887662709 f 1.106382251:1.106382251}
            {n3 ^ 0.563954234:0.563954234 v 0.207887694:0.207887694}} \
        done {{XD done}}]
    foreach {key value} $args {
        dict set lines $key $value
    }
    return [join [concat {*}[dict values $lines]] \n]
}

# Read made-up output as the child's, and return the figures or the error
proc figures_of {output {stopped ""}} {
    if {[catch {xd::driven::sta_figures $output $stopped driver/X {n3} 1e-9} result]} {
        return [list error $result]
    }
    set flat [list driver_arrival [dict get $result driver_arrival] driver_slew [dict get $result driver_slew] \
        node_arrival [dict get $result nodes n3 arrival] node_slew [dict get $result nodes n3 slew]]
    return [lmap {key value} $flat {list $key [format %.6f [expr {$value * 1e9}]]}]
}

# Child sta output

test driven-1.1 {a full output gives both pins' rising arrivals and slews in seconds} -body {
    figures_of [sta_lines]
} -result {{driver_arrival 0.842407} {driver_slew 0.559557} {node_arrival 0.887663} {node_slew 0.563954}}

test driven-1.2 {an unknown line fails, naming the line} -body {
    figures_of [sta_lines node {{XD pin node n3} { r 0.88:0.88 f 1.10:1.10} {n3 ^ 0.56:0.56 v 0.20:0.20} {Startpoint: in}}]
} -result {error {arnoldi: unclassified line from sta: "Startpoint: in"}}

test driven-1.3 {a warning line fails, even with every figure printed} -body {
    figures_of [sta_lines units {{XD units} {Warning 1140: ladder4.spef line 20, net n9 not found.} { time 1ns}}]
} -result {error {arnoldi: unclassified line from sta: "Warning 1140: ladder4.spef line 20, net n9 not found."}}

test driven-1.4 {a missing node fails, whether sta errs on it or prints nothing} -body {
    list [figures_of [sta_lines node {{XD pin node n3} {Error 130: pin n9 not found.}}]] \
        [figures_of [sta_lines node {}]]
} -result {{error {arnoldi: unclassified line from sta: "Error 130: pin n9 not found."; sta reported no rising arrival of n3; sta reported no rising slew of n3}} {error {arnoldi: sta reported no rising arrival of n3; sta reported no rising slew of n3}}}

test driven-1.5 {a stopped sta fails with its cause, and so does an output cut short} -body {
    list [figures_of [sta_lines done {}] "sta was killed by SIGSEGV"] [figures_of [sta_lines done {}]]
} -result {{error {arnoldi: sta was killed by SIGSEGV}} {error {arnoldi: sta did not reach the end of its script}}}

test driven-1.6 {another pin's slew line, an unread arrival and a time unit not the header's fail} -body {
    list [figures_of [sta_lines node {{XD pin node n3} { r 0.88:0.88 f 1.10:1.10} {n4 ^ 0.56:0.56 v 0.20:0.20}}]] \
        [figures_of [sta_lines driver {{XD pin driver} { r ---:--- f ---:---} {driver/X ^ 0.5:0.5 v 0.1:0.1}}]] \
        [figures_of [sta_lines units {{XD units} { time 1ps}}]]
} -result {{error {arnoldi: unclassified line from sta: "n4 ^ 0.56:0.56 v 0.20:0.20"; sta reported no rising slew of n3}} {error {arnoldi: unclassified line from sta: " r ---:--- f ---:---"; sta reported no rising arrival of driver/X}} {error {arnoldi: sta's time unit 1ps is not the Liberty header's 1e-09 s}}}

test driven-1.7 {several nodes are read in one output and keyed by pin, and a node left out fails} -body {
    set second {{XD pin node s2} { r 0.901:0.901 f 1.2:1.2} {s2 ^ 0.6:0.6 v 0.21:0.21}}
    set output [sta_lines done [concat $second {{XD done}}]]
    set figures [xd::driven::sta_figures $output "" driver/X {n3 s2} 1e-9]
    list [lmap pin {n3 s2} {format %.3f [expr {[dict get $figures nodes $pin arrival] * 1e9}]}] \
        [format %.3f [expr {[dict get $figures nodes s2 slew] * 1e9}]] \
        [catch {xd::driven::sta_figures [sta_lines] "" driver/X {n3 s2} 1e-9} message] $message
} -result {{0.888 0.901} 0.600 1 {arnoldi: sta reported no rising arrival of s2; sta reported no rising slew of s2}}

# Checks and sizing

test driven-2.1 {the input slew passes up to 1 us and fails just past it, at zero and garbled} -body {
    list [format %g [xd::driven::check_slew 1e-6]] [format %g [xd::driven::check_slew 1e-15]] \
        [catch {xd::driven::check_slew 1.000001e-6}] [catch {xd::driven::check_slew 0}] \
        [catch {xd::driven::check_slew -1e-12}] [catch {xd::driven::check_slew 1e-10x}] \
        [catch {xd::driven::check_slew {}}]
} -result {1e-06 1e-15 1 1 1 1 1}

test driven-2.2 {the window takes the largest first moment in either order, and the step follows the smaller of the ramp and a quarter of the driver transition} -body {
    set cases {
        {1e-9 1e-9 1e-9 {5e-11 1e-10}}
        {1e-9 1e-9 1e-9 {1e-10 5e-11}}
        {4e-11 1e-9 1e-9 {5e-11 1e-10}}
    }
    lmap case $cases {
        lmap value [xd::driven::window {*}$case] {format %.4g $value}
    }
} -result {{6e-09 2.236e-12} {6e-09 2.236e-12} {5.04e-09 8.944e-13}}

test driven-2.6 {a ramp just under a quarter of the driver transition sets the step, and one just over it leaves the step to the transition} -body {
    set edge 1e-10
    lmap ramp [list [expr {0.999 * $edge}] [expr {1.001 * $edge}]] {
        set step [lindex [xd::driven::window $ramp 1e-10 [expr {4 * $edge}] {5e-11}] 1]
        format %.6g [expr {$step ** 2 / (8 * $xd::wire::crossing_error)}]
    }
} -result {9.99e-11 1e-10}

test driven-2.3 {a window without a positive moment, ramp or driver transition fails} -body {
    list [catch {xd::driven::window 1e-9 0 1e-10 {0.0}}] [catch {xd::driven::window 0 0 1e-10 {5e-11}}] \
        [catch {xd::driven::window 1e-9 0 0.0 {5e-11}}]
} -result {1 1 1}

test driven-2.4 {a buffer triggers on the input's rise and an inverter on its fall, both timing the node's rise} -body {
    set header [dict create input_threshold_pct_rise 50 input_threshold_pct_fall 40 output_threshold_pct_rise 50 \
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80]
    set facts [dict create header $header vdd 1.0]
    set buffer [xd::driven::measure_lines $facts {input_edge rise} {n3}]
    set inverter [xd::driven::measure_lines $facts {input_edge fall} {n3}]
    list [lindex $buffer 1] [lindex $inverter 1] [lindex $inverter 7] [lindex $inverter 9]
} -result {{meas tran driver_delay trig v(in) val=0.5 rise=1 targ v(n0) val=0.5 rise=1} {meas tran driver_delay trig v(in) val=0.4 fall=1 targ v(n0) val=0.5 rise=1} {meas tran delay_n3 trig v(n0) val=0.5 rise=1 targ v(n3) val=0.5 rise=1} {meas tran transition_n3 trig v(n3) val=0.2 rise=1 targ v(n3) val=0.8 rise=1}}

test driven-2.5 {the figure check passes 15 % and fails just past it on either side} -body {
    list [agrees 1.1499 1.0 0.15] [agrees 0.8501 1.0 0.15] [agrees 1.1501 1.0 0.15] [agrees 0.8499 1.0 0.15] \
        [catch {agrees {} 1.0 0.15}] [catch {agrees 1.0 0 0.15}]
} -result {1 1 0 0 1 1}

# Drivers and nodes

test driven-3.1 {arnoldi on a net without a driver and with no driver cell named is an error} -body {
    xd::load_kit sky130
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -driver none -name bare -dir $driven_work]]
    list [catch {xd::driven::arnoldi $net n3 2e-10} message] $message
} -result {1 {-model arnoldi needs a driver cell: net bare was written with -driver none; name a driver cell of the loaded Liberty}}

test driven-3.2 {an unknown node and the root are errors} -body {
    xd::load_kit sky130
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir $driven_work]]
    list [catch {xd::driven::arnoldi $net n9 2e-10} one] $one [catch {xd::driven::arnoldi $net n0 2e-10} two] $two \
        [catch {xd::driven::simulate $net {n3 n9} 2e-10} three] $three
} -result {1 {net ladder4 has no node "n9"} 1 {node n0 is the driver's output pin of net ladder4; name a node of the wire} 1 {net ladder4 has no node "n9"}}

test driven-3.3 {a driver that is not a one-input one-output cell of the loaded Liberty is an error} -body {
    xd::load_kit sky130
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir $driven_work]]
    lmap cell {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1 nokit_buf_1 sg13g2_buf_8} {
        list [catch {xd::driven::arnoldi $net n3 2e-10 $cell} message] \
            [regexp {^driver \S+ (is not a cell of|of \S+ has [0-9]+ inputs and [0-9]+ outputs|of \S+ is sequential)} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test driven-3.4 {a net of one kit is not timed with another kit loaded} -body {
    xd::load_kit sky130
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir $driven_work]]
    xd::load_kit sg13g2
    list [catch {xd::driven::arnoldi $net n3 2e-10} message] $message
} -result {1 {net ladder4 was written for kit sky130, but kit sg13g2 is loaded}}

test driven-3.5 {the middle input slew is the middle index_1 entry of the driver's cell_rise table} -body {
    lmap kit {sky130 sg13g2} {
        xd::load_kit $kit
        format %.6g [xd::driven::middle_slew]
    }
} -result {2.23607e-10 3.294e-10}

test driven-3.6 {an inverting driver named in place of the net's own is written into the run folder and timed} -constraints sta -body {
    xd::load_kit sky130
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir $driven_work]]
    set result [xd::driven::arnoldi $net n3 2e-10 sky130_fd_sc_hd__inv_1]
    set verilog [xd::read_text [file join [xd::driven::folder] arnoldi ladder4.v] netlist]
    puts [format "driven: sky130 inv_1 arnoldi delay at n3 %.3f ps, driver pin arrival %.3f ps" \
        [expr {[dict get $result delay] * 1e12}] [expr {[dict get $result driver_arrival] * 1e12}]]
    list [dict get $result driver] [string match "*sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(n0));*" $verilog] \
        [expr {[dict get $result delay] > 0}] [dict get $result edge] [dict get $result calculator]
} -result {sky130_fd_sc_hd__inv_1 1 1 rise arnoldi}

# Arnoldi against ngspice

# Time the ladder's n3 both ways at the middle slew of the kit's buf_8
# Run each kit's ngspice deck once, with every node that a test reads.
set driven_figures [dict create]
foreach kit {sky130 sg13g2} {
    if {![testConstraint sta] || ![testConstraint ngspice]} {
        break
    }
    if {[catch {
        xd::load_kit $kit
        set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir [file join $driven_work $kit]]]
        set slew [xd::driven::middle_slew]
        puts [format "driven: %s arnoldi at n3, input slew %.4f ps" $kit [expr {$slew * 1e12}]]
        set arnoldi [xd::driven::arnoldi $net n3 $slew]
        puts [format "driven: %s ngspice at n3 and n4, input slew %.4f ps" $kit [expr {$slew * 1e12}]]
        set spice [xd::driven::simulate $net {n3 n4} $slew]
        dict set driven_figures $kit [dict create slew $slew arnoldi $arnoldi spice $spice]
        puts [format "driven: %s n3 wire delay arnoldi %.3f ps, ngspice %.3f ps, %+.2f %%; slew arnoldi %.3f ps, ngspice %.3f ps" \
            $kit [expr {[dict get $arnoldi delay] * 1e12}] [expr {[dict get $spice nodes n3 delay] * 1e12}] \
            [expr {100 * ([dict get $arnoldi delay] / [dict get $spice nodes n3 delay] - 1)}] \
            [expr {[dict get $arnoldi slew] * 1e12}] [expr {[dict get $spice nodes n3 slew] * 1e12}]]
        puts [format "driven: %s driver pin arnoldi arrival %.3f ps slew %.3f ps, ngspice delay %.3f ps slew %.3f ps" \
            $kit [expr {[dict get $arnoldi driver_arrival] * 1e12}] [expr {[dict get $arnoldi driver_slew] * 1e12}] \
            [expr {[dict get $spice driver_delay] * 1e12}] [expr {[dict get $spice driver_slew] * 1e12}]]

        # Drive the ladder from a slow ramp, where the wire delay nears m1
        # sky130's buf_8 keeps a slow output there; sg13g2's sharpens the
        # ramp to about 0.1 ns and its n4 delay stays about 8 % under m1.
        if {$kit eq "sky130"} {
            puts "driven: sky130 ngspice at n4, input slew 1500 ps"
            set slow [xd::driven::simulate $net {n4} 1.5e-9]
            dict set driven_figures $kit slow $slow
            set moments [xd::moments::compute $net]
            dict set driven_figures $kit m1 [lindex [dict get $moments m1] 4]
            dict set driven_figures $kit mu2 [lindex [dict get $moments mu2] 4]
            puts [format "driven: sky130 n4 wire delay at a 1500 ps input slew %.3f ps, m1 %.3f ps" \
                [expr {[dict get $slow nodes n4 delay] * 1e12}] [expr {[dict get $driven_figures $kit m1] * 1e12}]]
        }
    } message]} {
        puts "driven: $kit failed: $message"
        dict set driven_figures $kit error $message
    }
}

# Return one kit's figures, or fail with its error
proc figures {kit} {
    if {![dict exists $::driven_figures $kit]} {
        error "kit $kit was not run"
    }
    if {[dict exists $::driven_figures $kit error]} {
        error [dict get $::driven_figures $kit error]
    }
    return [dict get $::driven_figures $kit]
}

test driven-4.1 {sky130: arnoldi's wire delay at n3 of the buf_8 ladder lies within 15 % of ngspice} -constraints {sta ngspice} -body {
    set figures [figures sky130]
    agrees [dict get $figures arnoldi delay] [dict get $figures spice nodes n3 delay] 0.15
} -result 1

test driven-4.2 {sg13g2: arnoldi's wire delay at n3 of the buf_8 ladder lies within 15 % of ngspice} -constraints {sta ngspice} -body {
    set figures [figures sg13g2]
    agrees [dict get $figures arnoldi delay] [dict get $figures spice nodes n3 delay] 0.15
} -result 1

test driven-4.3 {sky130: the ngspice wire delay at n4 from a 1500 ps input slew lies within 3 % of m1 = 50 ps} -constraints {sta ngspice} -body {
    set figures [figures sky130]
    list [format %.4g [expr {[dict get $figures m1] * 1e12}]] \
        [agrees [dict get $figures slow nodes n4 delay] [dict get $figures m1] 0.03]
} -result {50 1}

test driven-4.4 {sky130: the ngspice slew at n4 from a 1500 ps input slew lies within 3 % of the driver pin's slew propagated by ln(4)^2 mu2} -constraints {sta ngspice} -body {
    set figures [figures sky130]
    set driver [dict get $figures slow driver_slew]
    set propagated [expr {sqrt($driver ** 2 + log(4) ** 2 * [dict get $figures mu2])}]
    puts [format "driven: sky130 n4 slew at a 1500 ps input slew %.3f ps, driver pin %.3f ps propagated %.3f ps" \
        [expr {[dict get $figures slow nodes n4 slew] * 1e12}] [expr {$driver * 1e12}] [expr {$propagated * 1e12}]]
    agrees [dict get $figures slow nodes n4 slew] $propagated 0.03
} -result 1

test driven-4.5 {each run reads the loaded Liberty and times the node's rise from the kit's buf_8} -constraints {sta ngspice} -body {
    lmap kit {sky130 sg13g2} {
        set figures [figures $kit]
        set buffer [dict get [xd::kit::descriptor $kit] driver]
        list [expr {[dict get $figures arnoldi driver] eq $buffer}] [expr {[dict get $figures spice driver] eq $buffer}] \
            [file tail [dict get $figures arnoldi liberty]] [dict get $figures arnoldi edge] [dict get $figures spice input_edge]
    }
} -result {{1 1 sky130_fd_sc_hd__ss_n40C_1v28.lib rise rise} {1 1 sg13g2_stdcell_slow_1p08V_125C.lib rise rise}}

test driven-4.6 {a window that ends before the node crosses fails naming the node and gives no figure} -constraints ngspice -body {
    xd::load_kit sg13g2
    set net [xd::spef::find_net [xd::net ladder -sections 4 -r 2k -c 40f -dir [file join $driven_work short]]]
    set saved [list $xd::driven::driver_margin $xd::driven::moment_span]
    set xd::driven::driver_margin 0.0
    set xd::driven::moment_span 0.0
    try {
        list [catch {xd::driven::simulate $net {n3} 1e-12} message] \
            [regexp {^ngspice measures of net ladder4 failed at the driver pin \(.*\), node n3 \(delay: measure failed .*\)} $message]
    } finally {
        lassign $saved xd::driven::driver_margin xd::driven::moment_span
    }
} -result {1 1}

test driven-4.7 {W2: a driven run of tree_sky130_3_5 at the 10 ps ramp steps by at least 0.5 ps, within 0.01 ps at every sink and 0.05 ps at the driver pin of a run ten times finer} -constraints ngspice -body {
    source [file join $::xd_repo tests cases wire_cases.tcl]
    lassign $step_case kit seed count node slew
    xd::load_kit $kit -corner lowest_vdd
    set net [xd::spef::find_net [xd::net tree -seed $seed -sinks $count -kit $kit -dir [file join $driven_work step]]]
    set sinks [lmap index [dict get $net sinks] {lindex [dict get $net nodes] $index}]
    set jobs {}
    set contexts {}
    foreach refine {1 10} {
        set built [xd::driven::job $net $sinks $slew "" step$refine $refine]
        lappend jobs [dict get $built job]
        lappend contexts [dict get $built context]
    }
    set runs [xd::deck::run $jobs -workers 2 -cache $::env(XD_CACHE) -folder [file join $driven_work step runs]]
    lassign [lmap context $contexts id {step1 step10} {xd::driven::figures $context [dict get $runs $id]}] rule fine
    set judged [xd::wire::step_judge \
        [dict create sinks [dict map {sink figure} [dict get $rule nodes] {dict get $figure delay}] driver [dict get $rule driver_delay]] \
        [dict create sinks [dict map {sink figure} [dict get $fine nodes] {dict get $figure delay}] driver [dict get $fine driver_delay]]]
    puts [format "driven: tree_sky130_3_5 at 10 ps: step %.4f ps, finer %.4f ps, sinks moved up to %.5f ps, driver pin %.5f ps" \
        [expr {[dict get $rule step] * 1e12}] [expr {[dict get $fine step] * 1e12}] [expr {[dict get $judged sink] * 1e12}] \
        [expr {[dict get $judged driver] * 1e12}]]
    list [expr {[dict get $rule step] >= 0.5e-12}] [dict get $judged passed] [llength $sinks] [dict size [dict get $rule nodes]] \
        [dict size [dict get $rule failed]] [dict size [dict get $fine failed]]
} -result {1 1 5 5 0 0}

test driven-4.8 {the runs of a split net join: nodes and failures merged, CPU summed, the driver pin's figures from the first, cached only when both were} -body {
    set first {driver_delay 1e-10 driver_slew 2e-11 nodes {s1 {delay 1e-12 slew 2e-11}} failed {} cpu 1.5 cached 1}
    set second {driver_delay 1.1e-10 driver_slew 2.1e-11 nodes {s2 {delay 2e-12 slew 3e-11}} failed {s3 {no crossing}} cpu 2.0 cached 0}
    set joined [xd::driven::join_figures [list $first $second]]
    list [dict get $joined driver_delay] [dict keys [dict get $joined nodes]] [dict get $joined failed] [dict get $joined cpu] \
        [dict get $joined cached] [dict get $joined runs] [dict get [xd::driven::join_figures [list $second $first]] driver_delay]
} -result {1e-10 {s1 s2} {s3 {no crossing}} 3.5 0 2 1.1e-10}

test driven-4.9 {a driven net past the memory limit is split into runs of its own ids, each measuring the driver pin} -constraints ngspice -body {
    xd::load_kit sg13g2
    set net [xd::spef::find_net [xd::net tree -seed 23 -sinks 5 -kit sg13g2 -dir [file join $driven_work split]]]
    set sinks [lmap index [dict get $net sinks] {lindex [dict get $net nodes] $index}]
    set whole [dict get [xd::driven::job $net $sinks 0.2e-9] context result]
    set points [expr {int(ceil([dict get $whole stop] / [dict get $whole step])) + 1}]
    set saved $xd::wire::memory_limit
    set xd::wire::memory_limit [expr {8.0 * $points * (3 + 2)}]
    try {
        set parts [xd::driven::jobs $net $sinks 0.2e-9]
        set split [xd::driven::simulate $net $sinks 0.2e-9]
    } finally {
        set xd::wire::memory_limit $saved
    }
    set unsplit [xd::driven::simulate $net $sinks 0.2e-9]
    set same [expr {[dict get $split driver_delay] == [dict get $unsplit driver_delay]}]
    foreach sink $sinks {
        if {abs([dict get $split nodes $sink delay] - [dict get $unsplit nodes $sink delay]) > 1e-16} {
            set same 0
        }
    }
    list [lmap part $parts {dict get $part job id}] [lmap part $parts {dict get $part context nodes}] [dict get $split runs] $same
} -result {{driven_tree_sg13g2_23_5_sg13g2_buf_8_part1 driven_tree_sg13g2_23_5_sg13g2_buf_8_part2 driven_tree_sg13g2_23_5_sg13g2_buf_8_part3} {s1 {s2 s3} {s4 s5}} 3 1}

# Clean up
file delete -force $driven_work [xd::driven::folder]
set xd::state $driven_saved_state
if {$driven_saved_cache eq ""} {
    unset ::env(XD_CACHE)
} else {
    set ::env(XD_CACHE) $driven_saved_cache
}
cleanupTests
