# Wire model tests
source [file join [file dirname [info script]] common.tcl]
package require math::linearalgebra
package require math::statistics

set wire_work [exec mktemp -d -t xd_wire.XXXXXX]
set wire_saved_state $xd::state
set levels_2080 [dict create input 0.5 output 0.5 lower 0.2 upper 0.8 derate 1.0]

# Build a net from node lines of name, parent, ohms and farads
proc case_net {name lines} {
    set net [xd::spef::new_net tree]
    xd::spef::add_node net n0 -1 0.0 0.0
    foreach {node parent resistance capacitance} $lines {
        set index [lsearch -exact [dict get $net nodes] $parent]
        xd::spef::add_node net $node $index $resistance $capacitance
    }
    dict set net name $name
    return $net
}

# Build the 4-section ladder, with an optional load at its far end
proc ladder_net {{load 0.0}} {
    set net [xd::spef::ladder 4 2000 40e-15]
    dict set net name ladder4
    set loads [dict get $net load]
    lset loads 4 $load
    dict set net load $loads
    return $net
}

# Give the conductance and capacitance matrices of the non-root nodes
proc dense {net} {
    set parents [dict get $net parent]
    set count [expr {[llength $parents] - 1}]
    set row [lrepeat $count 0.0]
    set conductance [lrepeat $count $row]
    set capacitance [lrepeat $count $row]
    for {set node 1} {$node <= $count} {incr node} {
        set g [expr {1.0 / [lindex [dict get $net resistance] $node]}]
        set i [expr {$node - 1}]
        set j [expr {[lindex $parents $node] - 1}]
        lset conductance $i $i [expr {[lindex $conductance $i $i] + $g}]
        if {$j >= 0} {
            lset conductance $j $j [expr {[lindex $conductance $j $j] + $g}]
            lset conductance $i $j [expr {[lindex $conductance $i $j] - $g}]
            lset conductance $j $i [expr {[lindex $conductance $j $i] - $g}]
        }
        lset capacitance $i $i [expr {[lindex [dict get $net capacitance] $node] + [lindex [dict get $net load] $node]}]
    }
    return [list $conductance $capacitance]
}

# Give m1 to mK of every non-root node by dense solves of G m = C m'
proc dense_moments {net count} {
    lassign [dense $net] conductance capacitance
    set vector [lrepeat [llength $conductance] 1.0]
    set moments {}
    for {set order 1} {$order <= $count} {incr order} {
        set vector [math::linearalgebra::solveGauss $conductance [math::linearalgebra::matmul $capacitance $vector]]
        lappend moments $vector
    }
    return $moments
}

# Give m1, mu2 and mu3 of one node from the dense moments
proc dense_central {net node} {
    set index [expr {[lsearch -exact [dict get $net nodes] $node] - 1}]
    lassign [lmap vector [dense_moments $net 3] {lindex $vector $index}] m1 m2 m3
    return [list $m1 [expr {2 * $m2 - $m1 ** 2}] [expr {6 * $m3 - 6 * $m1 * $m2 + 2 * $m1 ** 3}]]
}

# Invert tcllib's Gamma distribution function by bisection
proc hand_quantile {shape p} {
    set low 0.0
    set high [expr {10.0 * $shape + 10}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[math::statistics::cdf-gamma $shape 1.0 $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Convolve the fitted step response with a ramp by Simpson's rule
proc hand_ramp_response {shape scale shift ramp time} {
    set intervals 400
    set width [expr {$ramp / $intervals}]
    set sum 0.0
    for {set index 0} {$index <= $intervals} {incr index} {
        set x [expr {($time - $ramp + $index * $width - $shift) / $scale}]
        set value [expr {$x > 0 ? [math::statistics::cdf-gamma $shape 1.0 $x] : 0.0}]
        set weight [expr {$index == 0 || $index == $intervals ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$sum * $width / 3 / $ramp}]
}

# Bisect the hand convolution for a level
proc hand_crossing {shape scale shift ramp level low high} {
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[hand_ramp_response $shape $scale $shift $ramp $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Give one node's figure of a net and model
proc figure_at {net node model slew args} {
    set settings [dict merge [dict create levels $::levels_2080 slew $slew order 6 \
        c1 0.28695 c2 0.7515] $args]
    set index [lsearch -exact [dict get $net nodes] $node]
    return [xd::wire::figure [xd::wire::prepare $net $model $settings] $index]
}

proc close_to {value reference tolerance} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "not a number: \"$number\""
        }
    }
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Thresholds and slew coefficient
test wire-1.1 {the slew coefficient is ln(4)^2 for 20 % and 80 % and follows other thresholds and the derate} -body {
    set other [dict replace $levels_2080 lower 0.1 upper 0.9 derate 0.5]
    list [format %.6f [xd::wire::slew_coefficient $levels_2080]] [format %.6f [expr {log(4) ** 2}]] \
        [format %.6f [xd::wire::slew_coefficient $other]] [format %.6f [expr {(log(9) / 0.5) ** 2}]]
} -result {1.921812 1.921812 19.311183 19.311183}

test wire-1.2 {a 60 ps slew by 20 % and 80 % is a 100 ps ramp, and a derate of 0.5 halves it} -body {
    list [format %.6g [expr {[xd::wire::ramp_time $levels_2080 60e-12] * 1e12}]] \
        [format %.6g [expr {[xd::wire::ramp_time [dict replace $levels_2080 derate 0.5] 60e-12] * 1e12}]]
} -result {100 50}

test wire-1.3 {the header thresholds are read, and a missing, garbled or out-of-range one fails} -body {
    set header [dict create input_threshold_pct_rise 50 output_threshold_pct_rise 50 \
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 1.0]
    set results [list [xd::wire::levels $header]]
    foreach change {
        {input_threshold_pct_rise ""} {output_threshold_pct_rise 5O} {slew_upper_threshold_pct_rise 100}
        {slew_lower_threshold_pct_rise 0} {slew_lower_threshold_pct_rise 80} {slew_derate_from_library 0}
    } {
        lappend results [catch {xd::wire::levels [dict replace $header {*}$change]}]
    }
    lappend results [catch {xd::wire::levels [dict remove $header slew_derate_from_library]}]
    lappend results [format %.4f [dict get [xd::wire::levels [dict replace $header slew_lower_threshold_pct_rise 79.99]] lower]]
} -result {{input 0.5 output 0.5 lower 0.2 upper 0.8 derate 1.0} 1 1 1 1 1 1 1 0.7999}

test wire-1.4 {slew propagation matches its hand calculation, and the ratio variant scales mu2 by the squared ratio} -body {
    set mu2 [expr {(30e-12) ** 2}]
    set hand [expr {sqrt((100e-12) ** 2 + log(4) ** 2 * $mu2)}]
    set scaled [expr {sqrt((100e-12) ** 2 + log(4) ** 2 * 0.5 ** 2 * $mu2)}]
    list [close_to [xd::wire::propagated_slew $levels_2080 100e-12 $mu2] $hand 1e-12] \
        [close_to [xd::wire::propagated_slew $levels_2080 100e-12 $mu2 0.5] $scaled 1e-12] \
        [format %.4f [expr {$hand * 1e12}]]
} -result {1 1 108.3034}

# Special functions
test wire-2.1 {the incomplete Gamma function agrees with tcllib's Gamma distribution in the series and fraction ranges} -body {
    set misses {}
    foreach {shape x} {4.0 3.6 0.5 0.2 0.5 3.0 2.7 1.0 50.0 45.0 50.0 60.0 1e3 980.0} {
        set ours [xd::wire::gamma_p $shape $x]
        set theirs [math::statistics::cdf-gamma $shape 1.0 $x]
        puts [format "wire: P(%g, %g) = %.12f, tcllib %.12f" $shape $x $ours $theirs]
        if {abs($ours - $theirs) > 1e-8} {
            lappend misses "$shape $x"
        }
    }
    set misses
} -result {}

test wire-2.2 {the Gamma quantile inverts P to 1e-12, and p outside 0 to 1 fails} -body {
    set results {}
    foreach shape {0.7 4.0 37.5} {
        set x [xd::wire::gamma_quantile $shape 0.5]
        lappend results [expr {abs([xd::wire::gamma_p $shape $x] - 0.5) < 1e-12}]
    }
    lappend results [catch {xd::wire::gamma_quantile 4.0 0}] [catch {xd::wire::gamma_quantile 4.0 1}] \
        [catch {xd::wire::gamma_p 0 1.0}]
} -result {1 1 1 1 1 1}

test wire-2.3 {ln Gamma matches factorials and the half-integer value} -body {
    list [format %.12f [xd::wire::ln_gamma 5]] [format %.12f [expr {log(24)}]] \
        [format %.12f [xd::wire::ln_gamma 0.5]] [format %.12f [expr {0.5 * log(acos(-1))}]]
} -result {3.178053830348 3.178053830348 0.572364942925 0.572364942925}

# Rise to 0.7, fall back to 0.2 and rise again, all in picoseconds
proc dipping_response {t} {
    set t [expr {$t * 1e12}]
    if {$t < 2} {
        return 0.0
    } elseif {$t < 4} {
        return [expr {0.35 * ($t - 2)}]
    } elseif {$t < 6} {
        return [expr {0.7 - 0.25 * ($t - 4)}]
    }
    return [expr {min(1.0, 0.2 + 0.8 * ($t - 6) / 14)}]
}

test wire-2.5 {sampling finds the first crossing of a response that dips, where bisection alone finds a later one} -body {
    set sampled [xd::wire::crossings dipping_response {0.5 0.8} 0.0 4e-11]
    set bisected [xd::wire::crossings dipping_response {0.5} 0.0 4e-11 1]
    set ramp [xd::wire::crossings {apply {{t} {expr {min(1.0, $t / 1e-10)}}}} {0.2 0.5 0.8} 0.0 1e-11 1]
    lmap times [list $sampled $bisected $ramp] {lmap time $times {format %.3f [expr {$time * 1e12}]}}
} -result {{3.429 16.500} 11.250 {20.000 50.000 80.000}}

test wire-2.6 {a response that never reaches a level or starts past one fails} -body {
    list [catch {xd::wire::crossings {apply {{t} {expr {0.4}}}} {0.5} 0.0 1e-11} one] $one \
        [catch {xd::wire::crossings {apply {{t} {expr {0.6}}}} {0.5 0.7} 0.0 1e-11} two] $two
} -result {1 {the response never reaches 0.5} 1 {the response already stands at 0.6 at the start of its window}}

test wire-2.7 {ln Gamma below 0.5 matches known values at 0.1, 0.25 and 0.4999 to 1e-12, and just past 0.5 too} -body {
    # Take the values 1e-4 either side of 0.5 from the Taylor series about
    # 0.5 to the third order, whose next term, pi^4 h^4 / 24, is 4e-16. The
    # derivatives there are psi(1/2) = -gamma - 2 ln 2, psi'(1/2) = pi^2 / 2
    # and psi''(1/2) = -14 zeta(3).
    set pi [expr {acos(-1)}]
    set derivatives [list [expr {-0.5772156649015329 - 2 * log(2)}] [expr {$pi ** 2 / 2}] [expr {-14 * 1.2020569031595942}]]
    set known [dict create 0.1 2.252712651734206 0.25 1.288022524698077 0.5 0.5723649429247001]
    lassign $derivatives first second third
    foreach h {-1e-4 1e-4} {
        dict set known [expr {0.5 + $h}] [expr {0.5 * log($pi) + $first * $h + $second * $h ** 2 / 2 + $third * $h ** 3 / 6}]
    }
    set misses {}
    dict for {x reference} $known {
        set value [xd::wire::ln_gamma $x]
        puts [format "wire: ln Gamma(%s) = %.16g, known %.16g" $x $value $reference]
        if {![close_to $value $reference 1e-12]} {
            lappend misses $x
        }
    }
    list [dict keys $known] $misses
} -result {{0.1 0.25 0.5 0.4999 0.5001} {}}

# Elmore and gamma3
test wire-3.1 {elmore gives m1 at every ladder node: 20, 35, 45 and 50 ps} -body {
    set net [ladder_net]
    lmap node {n1 n2 n3 n4} {format %.6f [expr {[dict get [figure_at $net $node elmore 1e-10] delay] * 1e12}]}
} -result {20.000000 35.000000 45.000000 50.000000}

test wire-3.2 {R5: gamma3 at n4 equals a hand inversion of the fitted Gamma and does not move with the input slew} -body {
    set net [ladder_net]
    lassign [dense_central $net n4] m1 mu2 mu3
    set shape [expr {4 * $mu2 ** 3 / $mu3 ** 2}]
    set scale [expr {$mu3 / (2 * $mu2)}]
    set hand [expr {$m1 - $shape * $scale + $scale * [hand_quantile $shape 0.5]}]
    set delays [lmap slew {1e-12 1e-10 1.5e-9} {dict get [figure_at $net n4 gamma3 $slew] delay}]
    puts [format "wire: gamma3 at n4: k %.5f, theta %.5f ps, t0 %.5f ps, hand %.5f ps, model %s ps" \
        $shape [expr {$scale * 1e12}] [expr {($m1 - $shape * $scale) * 1e12}] [expr {$hand * 1e12}] \
        [lmap delay $delays {format %.5f [expr {$delay * 1e12}]}]]
    list [lmap delay $delays {close_to $delay $hand 1e-9}] [format %.1f [expr {$hand * 1e12}]]
} -result {{1 1 1} 37.4}

test wire-3.3 {R7: the shielded tree has no gamma3 figure at s, where t0 is -9.55 ps, and one withheld node in all} -body {
    set net [case_net r7 {s n0 200 20e-15 f s 5000 200e-15}]
    set at_s [figure_at $net s gamma3 1e-10]
    set at_f [figure_at $net f gamma3 1e-10]
    lassign [dense_central $net s] m1 mu2 mu3
    set shift [expr {$m1 - 4 * $mu2 ** 3 / $mu3 ** 2 * $mu3 / (2 * $mu2)}]
    list [dict get $at_s figure] [dict get $at_s delay] [format %.2f [expr {$shift * 1e12}]] \
        [dict get $at_f figure] [expr {[dict get $at_s figure] + [dict get $at_f figure]}] \
        [dict get $at_s reason]
} -result {0 {} -9.55 1 1 {delay -9.552 ps is not positive (t0 -9.552 ps)}}

test wire-3.4 {R7: the negative-t0 ladder nodes n1 and n2 get marked figures, n3 and n4 unmarked ones} -body {
    set net [ladder_net]
    lmap node {n1 n2 n3 n4} {
        set result [figure_at $net $node gamma3 1e-10]
        list [dict get $result figure] [dict get $result marked]
    }
} -result {{1 1} {1 1} {1 0} {1 0}}

test wire-3.5 {gamma3 is withheld where mu2 or mu3 is not positive} -body {
    list [dict get [xd::wire::gamma_fit 1e-11 0.0 1e-33] fit] [dict get [xd::wire::gamma_fit 1e-11 -1e-24 1e-33] fit] \
        [dict get [xd::wire::gamma_fit 1e-11 1e-24 0.0] fit] [dict get [xd::wire::gamma_fit 1e-11 1e-24 1e-37] fit]
} -result {0 0 0 1}

test wire-3.6 {gamma3_ramp crosses 20, 50 and 80 % where a numerical convolution of the fitted response does} -body {
    set net [ladder_net]
    lassign [dense_central $net n4] m1 mu2 mu3
    set shape [expr {4 * $mu2 ** 3 / $mu3 ** 2}]
    set scale [expr {$mu3 / (2 * $mu2)}]
    set shift [expr {$m1 - $shape * $scale}]
    set slew 60e-12
    set ramp 100e-12
    set result [figure_at $net n4 gamma3_ramp $slew]
    set middle [expr {[dict get $result delay] + $ramp / 2}]
    set span [dict get $result slew]
    set values {}
    foreach level {0.2 0.5 0.8} {
        set time [hand_crossing $shape $scale $shift $ramp $level [expr {$middle - 2 * $span}] [expr {$middle + 2 * $span}]]
        lappend values [format %.3f [expr {$time * 1e12}]]
    }
    puts [format "wire: gamma3_ramp at n4 with a 100 ps ramp: delay %.4f ps, slew %.4f ps; hand crossings %s ps" \
        [expr {[dict get $result delay] * 1e12}] [expr {[dict get $result slew] * 1e12}] $values]
    lassign $values lower output upper
    list [format %.2f [expr {$output - 50}]] [format %.2f [expr {$upper - $lower}]] \
        [format %.2f [expr {[dict get $result delay] * 1e12}]] [format %.2f [expr {$span * 1e12}]]
} -result {44.75 78.40 44.75 78.40}

test wire-3.7 {gamma3 at a node whose fitted shape is 0.27 equals a hand inversion of the fitted Gamma} -body {
    # Node s hangs on R with C, and f hangs on s with 4R and C, where RC is
    # 100 ps. At s, m1 is 2 RC, mu2 is 12 (RC)^2 and mu3 is 160 (RC)^3, so
    # the shape is 4 12^3 / 160^2 = 0.27, the scale 20/3 RC and t0 0.2 RC.
    set net [case_net low_shape {s n0 1000 100e-15 f s 4000 100e-15}]
    set rc 100e-12
    set shape 0.27
    set scale [expr {20.0 / 3 * $rc}]
    set hand [expr {0.2 * $rc + $scale * [hand_quantile $shape 0.5]}]
    lassign [dense_central $net s] m1 mu2 mu3
    set fit [xd::wire::gamma_fit $m1 $mu2 $mu3]
    set result [figure_at $net s gamma3 1e-10]
    puts [format "wire: gamma3 at s: k %.6f, theta %.4f ps, t0 %.4f ps, hand %.5f ps, model %.5f ps" \
        [dict get $fit shape] [expr {[dict get $fit scale] * 1e12}] [expr {[dict get $fit shift] * 1e12}] \
        [expr {$hand * 1e12}] [expr {[dict get $result delay] * 1e12}]]
    list [close_to [dict get $fit shape] $shape 1e-12] [close_to [dict get $fit scale] $scale 1e-12] \
        [close_to [dict get $fit shift] 20e-12 1e-9] [dict get $result figure] [dict get $result marked] \
        [close_to [dict get $result delay] $hand 1e-9] [format %.2f [expr {$hand * 1e12}]]
} -result {1 1 1 1 0 1 56.52}

# Ratio
test wire-4.1 {the ratio delay at n2 with a 10 ps slew equals its hand calculation with c1 0.28695 and c2 0.7515} -body {
    set net [ladder_net]
    lassign [dense_central $net n2] m1 mu2
    set kappa [expr {$mu2 / $m1 ** 2}]
    set eta [expr {10e-12 / sqrt($mu2)}]
    set ratio [expr {exp(-0.28695 * $kappa / ($eta + 0.7515))}]
    set hand [expr {$m1 * $ratio}]
    set anchors [xd::moments::anchors]
    set settings [dict create levels $levels_2080 slew 10e-12 c1 [dict get $anchors c1] c2 [dict get $anchors c2]]
    set result [xd::wire::figure [xd::wire::prepare $net ratio $settings] 2]
    puts [format "wire: ratio at n2: kappa %.6f, eta %.6f, hand %.6f ps, model %.6f ps" \
        $kappa $eta [expr {$hand * 1e12}] [expr {[dict get $result delay] * 1e12}]]
    list [close_to [dict get $result delay] $hand 1e-4] \
        [close_to [dict get $result slew] [expr {sqrt((10e-12) ** 2 + log(4) ** 2 * $ratio ** 2 * $mu2)}] 1e-4]
} -result {1 1}

test wire-4.2 {without a slew the ratio at n4 falls to m1 exp(-lambda* kappa), 38.27 ps} -body {
    format %.2f [expr {[dict get [figure_at [ladder_net] n4 ratio 0.0] delay] * 1e12}]
} -result 38.27

test wire-4.3 {a refitted c2 takes c1 as lambda* times c2} -body {
    set anchors [xd::moments::anchors 0.9]
    list [expr {abs([dict get $anchors c1] / 0.9 - [dict get $anchors lambda]) < 1e-12}] \
        [format %.4f [dict get $anchors c1]]
} -result {1 0.3436}

# Krylov
test wire-5.1 {K2: the loaded ladder at q = 2 has the time constants of a 2 by 2 hand calculation, 7.04 and 118.69 ps} -body {
    set net [ladder_net 40e-15]
    lassign [dense $net] conductance capacitance
    lassign [dense_moments $net 2] first second
    set basis [list $first $second]
    foreach name {g c} matrix [list $conductance $capacitance] {
        foreach i {0 1} {
            foreach j {0 1} {
                set ${name}$i$j [math::linearalgebra::dotproduct [lindex $basis $i] \
                    [math::linearalgebra::matmul $matrix [lindex $basis $j]]]
            }
        }
    }
    # Solve det(C - tau G) = 0 for the two time constants
    set a [expr {$g00 * $g11 - $g01 * $g10}]
    set b [expr {-($c00 * $g11 + $c11 * $g00 - $c01 * $g10 - $c10 * $g01)}]
    set c [expr {$c00 * $c11 - $c01 * $c10}]
    set root [expr {sqrt($b ** 2 - 4 * $a * $c)}]
    set hand [lsort -real [list [expr {(-$b - $root) / (2 * $a)}] [expr {(-$b + $root) / (2 * $a)}]]]
    set model [lsort -real [dict get [xd::wire::krylov_model $net 2] taus]]
    puts "wire: K2 time constants hand [lmap tau $hand {format %.4f [expr {$tau * 1e12}]}] ps, model [lmap tau $model {format %.4f [expr {$tau * 1e12}]}] ps"
    list [close_to [lindex $model 0] [lindex $hand 0] 1e-9] [close_to [lindex $model 1] [lindex $hand 1] 1e-9] \
        [lmap tau $model {format %.2f [expr {$tau * 1e12}]}]
} -result {1 1 {7.04 118.69}}

test wire-5.2 {the reduced model keeps m1 to mq of every node to 1e-9 at q = 2, 4 and 6} -body {
    set net [case_net branched {
        a n0 150 4e-15  b a 300 6e-15  c b 250 3e-15  d c 400 9e-15
        e b 500 2e-15  f e 120 12e-15 g a 800 5e-15  h g 60 7e-15  i h 900 1e-15  j i 200 8e-15
    }]
    set worst 0.0
    foreach order {2 4 6} {
        set model [xd::wire::krylov_model $net $order]
        set reference [dense_moments $net $order]
        for {set index 1} {$index < [llength [dict get $net nodes]]} {incr index} {
            set weights [lindex [dict get $model weights] $index]
            for {set k 1} {$k <= $order} {incr k} {
                set value 0.0
                foreach tau [dict get $model taus] weight $weights {
                    set value [expr {$value + $weight * $tau ** $k}]
                }
                set expected [lindex $reference [expr {$k - 1}] [expr {$index - 1}]]
                set worst [expr {max($worst, abs($value / $expected - 1))}]
            }
        }
        lappend reached [dict get $model reached]
    }
    puts [format "wire: worst moment error of the reduced models %.3g" $worst]
    list $reached [expr {$worst < 1e-9}]
} -result {{2 4 6} 1}

test wire-5.3 {K1: a star of equal branches and a chain with an uncharged middle node stop at order 1} -body {
    set star [case_net star {a n0 1000 10e-15 b n0 1000 10e-15}]
    set chain [case_net chain {a n0 1000 0.0 b a 1000 10e-15}]
    list [dict get [xd::wire::krylov_model $star 6] reached] [dict get [xd::wire::krylov_model $chain 6] reached]
} -result {1 1}

test wire-5.4 {a subtree without capacitance and a resistor that is not positive are errors naming net and node} -body {
    set dry [case_net dry {a n0 1000 10e-15 b a 1000 0.0}]
    set short [case_net short {a n0 1000 10e-15 b a 0.0 10e-15}]
    list [catch {xd::wire::krylov_model $dry 4} one] $one [catch {xd::wire::krylov_model $short 4} two] $two
} -result {1 {net dry: node b has no capacitance anywhere below it} 1 {net short: the resistor into node b is not positive (0.0)}}

test wire-5.5 {the reduced eigensolver refuses an unsymmetric or indefinite matrix} -body {
    list [catch {xd::wire::modes case {{2.0 1.0} {0.5 3.0}}} one] [string match "*not symmetric*" $one] \
        [catch {xd::wire::modes case {{1.0 2.0} {2.0 1.0}}} two] [string match "*rate -1*" $two] \
        [lmap rate [dict get [xd::wire::modes case {{2.0 1.0} {1.0 2.0}}] rates] {format %.6f $rate}]
} -result {1 1 1 1 {3.000000 1.000000}}

test wire-5.6 {an eigenpair is refused just past a residual of 1e-9 and kept just inside it} -body {
    set matrix {{2.0 0.0} {0.0 1.0}}
    list [catch {xd::wire::pair_residual case $matrix 2.0 {1.0 1.01e-9} 1.0}] \
        [catch {xd::wire::pair_residual case $matrix 2.0 {1.0 0.99e-9} 1.0}]
} -result {1 0}

test wire-5.7 {a new basis vector is dropped just below 1e-10 of its norm and kept just above it} -body {
    list [xd::wire::spans_more 1.0 1.01e-10] [xd::wire::spans_more 1.0 0.99e-10] [xd::wire::spans_more 1e-30 1.01e-40]
} -result {1 0 1}

test wire-5.8 {a figure settles when its delay and slew both move by less than a tenth of the bound, 5 % or 2 ps, each just inside and past, in either order, and a garbled or missing figure fails} -body {
    # At 100 ps the bound is 5 ps and the limit 0.5 ps; at 10 ps the floor of 2 ps gives 0.2 ps
    set results {}
    foreach {delay slew move} {
        100e-12 100e-12 0.4999e-12
        100e-12 100e-12 0.5001e-12
        10e-12 10e-12 0.1999e-12
        10e-12 10e-12 0.2001e-12
    } {
        set figure [dict create delay $delay slew $slew]
        lappend results [xd::wire::settled [dict create delay [expr {$delay + $move}] slew $slew] $figure] \
            [xd::wire::settled [dict create delay $delay slew [expr {$slew - $move}]] $figure]
    }
    set figure {delay 100e-12 slew 100e-12}
    lappend results [xd::wire::settled {delay 100.1e-12 slew 100.6e-12} $figure] \
        [xd::wire::settled {delay 100.6e-12 slew 100.1e-12} $figure] \
        [catch {xd::wire::settled {delay NaN slew 100e-12} $figure}] [catch {xd::wire::settled {delay 100e-12} $figure}]
} -result {1 1 0 0 1 1 0 0 0 0 1 1}

test wire-5.9 {the converged figure stops at a complete basis as exact: the order-1 star, and a four-node ladder at order 4} -body {
    set star [case_net star {a n0 1000 10e-15 b n0 1000 10e-15}]
    set results {}
    foreach {net node} [list $star a [ladder_net 5e-15] n4] {
        set figure [figure_at $net $node krylov 20e-12 order converged]
        set exact [figure_at $net $node krylov 20e-12 order 20]
        lappend results [dict get $figure reached] [dict get $figure converged] \
            [close_to [dict get $figure delay] [dict get $exact delay] 1e-12]
    }
    set results
} -result {1 1 1 4 1 1}

test wire-5.10 {the reduced response to a step is 1 - w exp(-t / tau) for one pole and for two, and zero up to t = 0} -body {
    set results {}
    foreach t {-1e-12 0.0} {
        lappend results [xd::wire::krylov_response {100e-12} {1.0} 0.0 $t]
    }
    foreach t {10e-12 69.31471805599453e-12 300e-12} {
        lappend results [close_to [xd::wire::krylov_response {100e-12} {1.0} 0.0 $t] [expr {1 - exp(-$t / 100e-12)}] 1e-12]
    }
    # 1 - 1.2 exp(-1/2) + 0.2 exp(-5) = 0.2735108 at 50 ps
    set two [xd::wire::krylov_response {100e-12 10e-12} {1.2 -0.2} 0.0 50e-12]
    lappend results [close_to $two [expr {1 - 1.2 * exp(-0.5) + 0.2 * exp(-5)}] 1e-12] [format %.7f $two] \
        [format %.12f [xd::wire::krylov_response {100e-12} {1.0} 0.0 69.31471805599453e-12]]
} -result {0.0 0.0 1 1 1 1 0.2735108 0.500000000000}

test wire-2.4 {the Gamma series and fraction fail past their term count rather than give a value} -body {
    set saved $xd::wire::series_limit
    set xd::wire::series_limit 3
    try {
        list [catch {xd::wire::gamma_p 50.0 45.0} one] [string match "*did not converge in 3 terms*" $one] \
            [catch {xd::wire::gamma_p 50.0 60.0} two] [string match "*did not converge in 3 terms*" $two]
    } finally {
        set xd::wire::series_limit $saved
    }
} -result {1 1 1 1}

test wire-6.7 {a reference run stops after the net's largest m1 and steps by the ramp alone, whatever nodes it measures, in either order} -body {
    set net [case_net branched {
        a n0 150 4e-15  b a 300 6e-15  c b 250 3e-15  d c 400 9e-15
        e b 500 2e-15  f e 120 12e-15 g a 800 5e-15  h g 60 7e-15  i h 900 1e-15
    }]
    set m1 [dict get [xd::moments::compute $net] m1]
    set largest [tcl::mathfunc::max {*}$m1]
    set results [list [expr {[lsearch -exact $m1 $largest] < [llength $m1] - 1}]]
    foreach nodes {{a f} {f a} {i}} {
        set text [dict get [xd::wire::reference_job $net $nodes 60e-12 $levels_2080 order] text]
        regexp {tran (\S+) (\S+) 0} $text -> step stop
        lappend results [close_to $stop [expr {100e-12 + 10 * $largest}] 1e-5] \
            [close_to $step [expr {sqrt(8 * $xd::wire::crossing_error * 100e-12)}] 1e-5]
    }
    set results
} -result {1 1 1 1 1 1 1}

test wire-6.9 {the step keeps a crossing within the crossing error, is at most a quarter of the edge below 0.32 ps, and is no smaller than the window over 200,000 points, each just inside and past} -body {
    set crossover [expr {128 * $xd::wire::crossing_error}]
    set results [list [format %.4g $crossover]]
    foreach edge [list [expr {0.99 * $crossover}] [expr {1.01 * $crossover}]] {
        set step [xd::wire::run_step 1e-9 $edge]
        lappend results [close_to $step [expr {0.25 * $edge}] 1e-9] \
            [close_to $step [expr {sqrt(8 * $xd::wire::crossing_error * $edge)}] 1e-9]
    }
    set rule [xd::wire::run_step 1e-9 1e-10]
    foreach scale {0.999 1.001} {
        set window [expr {$scale * $rule * $xd::wire::point_count}]
        lappend results [close_to [xd::wire::run_step $window 1e-10] $rule 1e-12]
    }
    lappend results [catch {xd::wire::run_step 0 1e-10}] [catch {xd::wire::run_step 1e-9 0}] [catch {xd::wire::run_step 1e-9 -1e-10}]
} -result {3.2e-13 1 0 0 1 1 0 1 1 1}

test wire-6.10 {the nodes of a run are split so that points times vectors times 8 bytes stays within 300 MB, a net just past it in two} -body {
    # 100001 points leave room for floor(3e8 / 800008) = 374 vectors, the time and n0 among them
    set nodes {}
    for {set index 1} {$index <= 373} {incr index} {
        lappend nodes s$index
    }
    set inside [xd::wire::node_groups [lrange $nodes 0 end-1] 1e-7 1e-12 2]
    set past [xd::wire::node_groups $nodes 1e-7 1e-12 2]
    list [llength $inside] [llength $past] [lmap group $past {llength $group}] [expr {[concat {*}$past] eq $nodes}] \
        [catch {xd::wire::node_groups {s1} 1e-7 1e-12 374} message] $message \
        [llength [xd::wire::node_groups {s1} 1e-7 1e-12 373]] \
        [catch {xd::wire::node_groups {s1} 1e-7 0 2}] [catch {xd::wire::node_groups {s1} 1e-7x 1e-12 2}]
} -result {1 2 {186 187} 1 1 {a run of 100001 points cannot save one node within 300 MB} 1 1 1}

test wire-6.12 {the step proof passes a sink move of 0.0099 ps and a driver move of 0.0499 ps, fails 0.0101 and 0.0501 ps in either order of the runs, and fails missing sinks or a missing driver pin} -body {
    proc proof {sinks driver} {
        set run [dict create sinks $sinks]
        if {$driver ne ""} {
            dict set run driver $driver
        }
        return $run
    }
    set base [proof {s1 10e-12 s2 20e-12} 100e-12]
    set results {}
    foreach {s1 driver} {10.0099e-12 100.0499e-12  10.0101e-12 100e-12  10e-12 100.0501e-12} {
        set moved [proof [list s1 $s1 s2 20e-12] $driver]
        lappend results [dict get [xd::wire::step_judge $base $moved] passed] [dict get [xd::wire::step_judge $moved $base] passed]
    }
    set ramp [xd::wire::step_judge [proof {s1 10e-12 s2 20e-12} ""] [proof {s1 10.0101e-12 s2 20e-12} ""]]
    lappend results [dict get $ramp passed] [dict get $ramp driver] [format %.4g [expr {[dict get $ramp sink] * 1e12}]] \
        [catch {xd::wire::step_judge $base [proof {s1 10e-12} 100e-12]}] \
        [catch {xd::wire::step_judge $base [proof {s1 10e-12 s2 20e-12} ""]}] \
        [catch {xd::wire::step_judge [proof {} ""] [proof {} ""]}] \
        [catch {xd::wire::step_judge $base [proof {s1 abc s2 20e-12} 100e-12]}]
} -result {1 1 0 0 0 0 0 - 0.0101 1 1 1 1}

test wire-6.8 {a reference run that failed, lost a measure or is missing a node gives no figure} -body {
    set broken [dict create status error error "ngspice reported \"Error: no such vector\"" points {} failed {}]
    set partial [dict create status ok error "" points {n1 {delay 1e-11}} failed {}]
    set results {}
    foreach result [list $broken $partial] {
        lappend results [catch {xd::wire::reference_figures $result n1 $levels_2080 case} message] $message
    }
    lappend results [catch {xd::wire::reference_job [ladder_net] {n9} 60e-12 $levels_2080 case}] \
        [catch {xd::wire::reference_job [ladder_net] {n0} 60e-12 $levels_2080 case}] \
        [catch {xd::wire::reference_job [ladder_net] {n1} 0.0 $levels_2080 case}]
} -result {1 {the reference run case failed: ngspice reported "Error: no such vector"} 1 {the reference run case failed at n1: measured no span} 1 1 1}

# ngspice reference runs
set ngspice_ok [expr {![catch {xd::deck::executable}]}]
testConstraint ngspice $ngspice_ok
set reference_results {}
if {$ngspice_ok} {
    set ladder [ladder_net]
    set section [case_net section {n1 n0 1000 100e-15}]
    set star [case_net star {a n0 1000 10e-15 b n0 1000 10e-15}]
    set chain [case_net chain {a n0 1000 0.0 b a 1000 10e-15}]
    set branched [case_net branched {
        a n0 150 4e-15  b a 300 6e-15  c b 250 3e-15  d c 400 9e-15
        e b 500 2e-15  f e 120 12e-15 g a 800 5e-15  h g 60 7e-15  i h 900 1e-15
    }]
    set reference_cases [list \
        slow $ladder {n1 n2 n3 n4} 1.5e-9 \
        slower $ladder {n1 n2 n3 n4} 5e-9 \
        section $section n1 1e-14 \
        star $star {a b} 20e-12 \
        chain $chain {a b} 20e-12 \
        branched $branched {a b c d e f g h i} 30e-12]
    set jobs {}
    foreach {id net nodes slew} $reference_cases {
        lappend jobs [xd::wire::reference_job $net $nodes $slew $levels_2080 $id]
    }
    set reference_results [xd::deck::run $jobs -workers 2 -cache [file join $wire_work cache] \
        -folder [file join $wire_work runs]]
}

# Give the reference figures of one case
proc reference {id} {
    foreach {case net nodes slew} $::reference_cases {
        if {$case eq $id} {
            return [xd::wire::reference_figures [dict get $::reference_results $id] $nodes $::levels_2080 $id]
        }
    }
    error "no reference case $id"
}

test wire-6.1 {ratio at n4 with a 1.5 ns slew lies within 1 % of ngspice's 50.00 ps} -constraints ngspice -body {
    set simulated [dict get [reference slow] n4 delay]
    set model [dict get [figure_at $ladder n4 ratio 1.5e-9] delay]
    puts [format "wire: n4 at 1.5 ns: ngspice %.4f ps, ratio %.4f ps" [expr {$simulated * 1e12}] [expr {$model * 1e12}]]
    list [format %.2f [expr {$simulated * 1e12}]] [close_to $model $simulated 0.01]
} -result {50.00 1}

test wire-6.2 {K4: the slow-input ladder runs at 1.5 ns and 5 ns keep their slew at every node} -constraints ngspice -body {
    set slews {}
    foreach id {slow slower} {
        foreach node {n1 n4} {
            lappend slews [format %.1f [expr {[dict get [reference $id] $node slew] * 1e12}]]
        }
    }
    set slews
} -result {1500.0 1500.0 5000.0 5000.0}

test wire-6.3 {K4: a run that stops before the far end's upper crossing at 5 ns loses its slew and fails} -constraints ngspice -body {
    set job [xd::wire::reference_job $ladder n4 5e-9 $levels_2080 short]
    regsub {tran (\S+) (\S+) 0} [dict get $job text] {tran \1 6.70e-09 0} text
    set results [xd::deck::run [list [dict replace $job text $text]] -workers 1 \
        -cache [file join $wire_work cache] -folder [file join $wire_work runs]]
    list [regexp {tran \S+ 8.833\d*e-09 0} [dict get $job text]] \
        [catch {xd::wire::reference_figures [dict get $results short] n4 $levels_2080 short} message] \
        $message
} -result {1 1 {the reference run short failed at n4: span: measure failed (value -1E+99)}}

test wire-6.4 {elmore slew propagation into one RC section matches ngspice's RC ln 4 within 0.5 %} -constraints ngspice -body {
    set simulated [dict get [reference section] n1 slew]
    set model [dict get [figure_at $section n1 elmore 1e-14] slew]
    puts [format "wire: one section slew: ngspice %.4f ps, model %.4f ps, RC ln 4 %.4f ps" \
        [expr {$simulated * 1e12}] [expr {$model * 1e12}] [expr {100 * log(4)}]]
    close_to $model $simulated 0.005
} -result 1

test wire-6.5 {K1: the order-1 star and chain give ngspice's delay and slew at every node within 0.1 %} -constraints ngspice -body {
    set misses {}
    foreach id {star chain} {
        set net [set $id]
        dict for {node simulated} [reference $id] {
            set model [figure_at $net $node krylov 20e-12]
            puts [format "wire: %s %s: ngspice %.4f and %.4f ps, krylov %.4f and %.4f ps at order %d" $id $node \
                [expr {[dict get $simulated delay] * 1e12}] [expr {[dict get $simulated slew] * 1e12}] \
                [expr {[dict get $model delay] * 1e12}] [expr {[dict get $model slew] * 1e12}] [dict get $model reached]]
            foreach key {delay slew} {
                if {![close_to [dict get $model $key] [dict get $simulated $key] 0.001]} {
                    lappend misses "$id $node $key"
                }
            }
        }
    }
    set misses
} -result {}

test wire-6.6 {krylov at full order reproduces ngspice on a branched tree within 0.1 %} -constraints ngspice -body {
    set misses {}
    set reached {}
    dict for {node simulated} [reference branched] {
        set model [figure_at $branched $node krylov 30e-12 order 9]
        lappend reached [dict get $model reached]
        foreach key {delay slew} {
            if {![close_to [dict get $model $key] [dict get $simulated $key] 0.001]} {
                lappend misses [format "%s %s %.4f against %.4f ps" $node $key \
                    [expr {[dict get $model $key] * 1e12}] [expr {[dict get $simulated $key] * 1e12}]]
            }
        }
    }
    list [lsort -unique $reached] $misses
} -result {9 {}}

test wire-6.11 {a net whose run would pass the memory limit is split over three runs whose figures equal the whole run's} -constraints ngspice -body {
    set net $branched
    dict set net sinks {1 2 3 4 5 6 7 8 9}
    set nodes [xd::study::sinks $net]
    set text [dict get [xd::wire::reference_job $net $nodes 30e-12 $levels_2080 whole] text]
    regexp {tran (\S+) (\S+) 0} $text -> step stop
    set points [expr {int(ceil($stop / $step)) + 1}]
    set saved $xd::wire::memory_limit
    set xd::wire::memory_limit [expr {8.0 * $points * (3 + 2)}]
    try {
        set parts [xd::wire::reference_jobs $net $nodes 30e-12 $levels_2080 branched]
        set split [xd::study::ramp_references [list [dict create net $net class tree role training]] 30e-12 $levels_2080 \
            [file join $wire_work split]]
    } finally {
        set xd::wire::memory_limit $saved
    }
    set whole [reference branched]
    set misses {}
    dict for {node figures} $whole {
        foreach key {delay slew} {
            if {![close_to [dict get $split points branched 30e-12 figures $node $key] [dict get $figures $key] 1e-9]} {
                lappend misses "$node $key"
            }
        }
    }
    list [lmap part $parts {dict get $part job id}] [lmap part $parts {dict get $part nodes}] [dict get $split runs] $misses
} -result {{branched_part1 branched_part2 branched_part3} {{a b c} {d e f} {g h i}} 3 {}}

# Command
source [file join $::xd_repo tests cases wire_cases.tcl]
set wire_kit_ok [expr {![catch {xd::load_kit sg13g2 -corner lowest_vdd} message]}]
testConstraint kit $wire_kit_ok
if {$wire_kit_ok} {
    xd::net ladder -sections 4 -r 2k -c 40f -dir [file join $wire_work nets]
}

test wire-7.1 {each model prints one line and returns the figure with its settings} -constraints kit -body {
    set results {}
    foreach model {elmore gamma3 gamma3_ramp ratio krylov} {
        set result [xd::wire_delay n4 -model $model -slew 1.5n]
        lappend results [format "%s %.2f %.4g" $model [expr {[dict get $result delay] * 1e12}] [dict get $result input_slew]]
    }
    lappend results [dict get [xd::wire_delay n4 -model krylov -order 2 -slew 1p] reached]
    lappend results [format %.5f [dict get [xd::wire_delay n3 -model ratio -c2 0.9 -slew 1p] c1]]
    set results
} -output {*xd: net ladder4 node n4 elmore at input slew 1500 ps: delay 50.0000 ps, slew 1501.1206 ps
xd: net ladder4 node n4 gamma3 at input slew 1500 ps: delay 37.4207 ps, slew 1501.1206 ps
*} -match glob -result {{elmore 50.00 1.5e-09} {gamma3 37.42 1.5e-09} {gamma3_ramp 50.00 1.5e-09} {ratio 49.73 1.5e-09} {krylov 50.00 1.5e-09} 2 0.34365}

test wire-7.2 {an unknown node, model or option, a missing value and a bad number are errors that print nothing} -constraints kit -body {
    set results {}
    foreach call {
        {n9 -model elmore}
        {n0 -model elmore}
        {n3 -model spline}
        {n3}
        {n3 -model elmore -slope 1p}
        {n3 -model elmore -slew}
        {n3 -model elmore -slew 1x}
        {n3 -model elmore -slew -1p}
        {n3 -model elmore -slew 1.01u}
        {n3 -model krylov -order 0}
        {n3 -model krylov -order 21}
        {n3 -model krylov -order 2.5}
        {n3 -model krylov -order converged}
        {n3 -model ratio -c2 0}
        {n3 -model ratio -c2 0.0009}
        {n3 -model ratio -c2 1001}
        {n3 -model ratio -c2 abc}
        {n3 -model elmore -c2 0.9}
        {n3 -model elmore -order 4}
        {n3 -model elmore -driver sg13g2_buf_8}
        {n3 -model elmore -net nonet}
    } {
        lappend results [catch {xd::wire_delay {*}$call}]
    }
    lsort -unique $results
} -output {} -result 1

test wire-7.3 {a slew of zero is a step, and a slew, order and c2 just inside their ranges are taken} -constraints kit -body {
    list [dict get [xd::wire_delay n4 -model gamma3_ramp -slew 0] input_slew] \
        [dict get [xd::wire_delay n4 -model elmore -slew 0.99u] input_slew] \
        [dict get [xd::wire_delay n4 -model krylov -order 1 -slew 1p] reached] \
        [dict get [xd::wire_delay n4 -model krylov -order 20 -slew 1p] reached] \
        [dict get [xd::wire_delay n4 -model ratio -c2 0.001 -slew 1p] c2] \
        [dict get [xd::wire_delay n4 -model ratio -c2 1000 -slew 1p] c2]
} -match glob -result {0.0 9.9e-7* 1 4 0.001 1000.0}

test wire-7.4 {a c2 out of range names its bounds without a unit} -constraints kit -body {
    list [catch {xd::wire_delay n3 -model ratio -c2 1001} message] $message
} -result {1 {-c2 must lie from 0.001 to 1000, not 1001}}

test wire-7.5 {krylov without -order converges, reports the order it reached and needs no committed file} -constraints kit -body {
    set saved $xd::home
    set xd::home $wire_work
    try {
        set converged [xd::wire_delay n4 -model krylov -slew 1p]
        set fixed [xd::wire_delay n4 -model krylov -order 3 -slew 1p]
    } finally {
        set xd::home $saved
    }
    list [dict get $converged order] [dict get $converged reached] [dict get $converged converged] [dict get $converged label] \
        [dict get $fixed order] [dict get $fixed label] [dict exists $fixed converged]
} -output {*at order 4, converged
*at order 3 of 3
} -match glob -result {converged 4 1 {krylov, converged} 3 {krylov, order 3} 0}

test wire-7.6 {a 60-sink tree converges at every sink, at an order above 4 for some} -constraints kit -body {
    lassign $sixty_sink_case kit seed sinks node slew
    set name [xd::net tree -seed $seed -sinks $sinks -kit $kit -dir [file join $wire_work nets]]
    set net [xd::spef::find_net $name]
    set context [xd::wire::prepare $net krylov [dict create levels [xd::wire::loaded_levels] slew $slew order converged]]
    set orders {}
    set unconverged 0
    foreach index [dict get $net sinks] {
        set figure [xd::wire::figure $context $index]
        lappend orders [dict get $figure reached]
        incr unconverged [expr {![dict get $figure converged]}]
    }
    puts "wire: $name at [format %.4g [expr {$slew * 1e12}]] ps: orders [lsort -integer -unique $orders]"
    list [expr {[tcl::mathfunc::max {*}$orders] > 4}] $unconverged
} -result {1 0}

test wire-7.7 {a sink still moving at order 20 keeps its figure, marked as not converged} -constraints kit -body {
    lassign $order_limit_case kit seed sinks node slew
    set name [xd::net tree -seed $seed -sinks $sinks -kit $kit -dir [file join $wire_work nets]]
    set result [xd::wire_delay $node -model krylov -net $name -slew $slew]
    list [dict get $result reached] [dict get $result converged] [dict get $result marked] [dict get $result figure] \
        [string match "not converged by order 20 (delay moved * ps, slew * ps from order 18)" [dict get $result reason]]
} -match glob -output {*s22 krylov, converged at input slew 1 ps: delay * (marked: not converged by order 20 *) at order 20, not converged
} -result {20 0 1 1 1}

test wire-7.8 {W1: tree_sg13g2_306_120 s4 at the fastest ramp meets the bound once converged, where order 8 misses it} -constraints {kit ngspice} -body {
    lassign $converged_case kit seed sinks node slew
    set name [xd::net tree -seed $seed -sinks $sinks -kit $kit -dir [file join $wire_work nets]]
    set net [xd::spef::find_net $name]
    set levels [xd::wire::loaded_levels]
    set job [xd::wire::reference_job $net $node $slew $levels w1]
    set run [dict get [xd::deck::run [list $job] -workers 1 -cache [file join $wire_work cache] \
        -folder [file join $wire_work runs]] w1]
    set simulated [dict get [xd::wire::reference_figures $run $node $levels w1] $node delay]
    set results {}
    foreach order {8 converged} {
        set figure [xd::wire::figure [xd::wire::prepare $net krylov [dict create levels $levels slew $slew order $order]] \
            [lsearch -exact [dict get $net nodes] $node]]
        set share [expr {abs([dict get $figure delay] - $simulated) / [xd::wire::bound $simulated]}]
        puts [format "wire: %s %s at %.4g ps: ngspice %.4f ps, krylov %s %.4f ps at order %d, %.2f times the bound" $name $node \
            [expr {$slew * 1e12}] [expr {$simulated * 1e12}] $order [expr {[dict get $figure delay] * 1e12}] [dict get $figure reached] $share]
        lappend results [expr {$share > 1}] [dict get $figure reached]
    }
    lappend results [expr {[lindex $results 3] > 10}]
    lreplace $results 3 3
} -result {1 8 0 1}

test wire-7.9 {krylov with a step into one RC section crosses at RC ln 2 and slews RC ln 4 at the kit's levels, converged and at order 1} -constraints kit -body {
    xd::net ladder -sections 1 -r 1k -c 100f -driver none -dir [file join $wire_work nets] -name one_section
    set levels [xd::wire::loaded_levels]
    set rc 100e-12
    set delay [expr {$rc * log(1 / (1 - [dict get $levels output]))}]
    set slew [expr {$rc * log((1 - [dict get $levels lower]) / (1 - [dict get $levels upper])) / [dict get $levels derate]}]
    set results [list [dict get $levels output] [dict get $levels lower] [dict get $levels upper]]
    foreach order {{} {-order 1}} {
        set result [xd::wire_delay n1 -model krylov -net one_section -slew 0 {*}$order]
        lappend results [dict get $result reached] \
            [expr {abs([dict get $result delay] - $delay) <= $xd::wire::resolution}] \
            [expr {abs([dict get $result slew] - $slew) <= $xd::wire::resolution}]
    }
    lappend results [format %.4f [expr {$delay * 1e12}]] [format %.4f [expr {$slew * 1e12}]]
} -output {*one_section node n1 krylov, converged at input slew 0 ps: delay 69.3147 ps, slew 138.6294 ps at order 1, converged
*one_section node n1 krylov, order 1 at input slew 0 ps: delay 69.3147 ps, slew 138.6294 ps at order 1 of 1
} -match glob -result {0.5 0.2 0.8 1 1 1 1 1 1 69.3147 138.6294}

# Clean up
set xd::state $wire_saved_state
file delete -force $wire_work
cleanupTests
