# Moment engine tests
source [file join [file dirname [info script]] common.tcl]

set moments_work [file join [temporaryDirectory] moments-[pid]]

# Return the relative difference of two numbers
proc relative {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "not a number: \"$number\""
        }
    }
    if {$reference == 0} {
        return [expr {abs($value)}]
    }
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Check that two numbers agree within a relative bound
proc agrees {value reference bound} {
    expr {[relative $value $reference] <= $bound}
}

# Compute the moments again from the path-resistance matrix
# m(k) = R C m(k-1) with R(i,j) the resistance that the paths of i and j
# share, which uses no subtree sum.
proc dense_moments {net} {
    set parents [dict get $net parent]
    set count [llength $parents]
    set paths {}
    for {set index 0} {$index < $count} {incr index} {
        set path {}
        for {set node $index} {$node > 0} {set node [lindex $parents $node]} {
            lappend path $node
        }
        lappend paths $path
    }
    set capacitances [lmap wire [dict get $net capacitance] load [dict get $net load] {expr {$wire + $load}}]
    set previous [lrepeat $count 1.0]
    set result {}
    foreach order {1 2 3} {
        set moments {}
        for {set i 0} {$i < $count} {incr i} {
            set sum 0.0
            for {set j 0} {$j < $count} {incr j} {
                set shared 0.0
                foreach node [lindex $paths $i] {
                    if {$node in [lindex $paths $j]} {
                        set shared [expr {$shared + [lindex [dict get $net resistance] $node]}]
                    }
                }
                set sum [expr {$sum + $shared * [lindex $capacitances $j] * [lindex $previous $j]}]
            }
            lappend moments $sum
        }
        lappend result $moments
        set previous $moments
    }
    return $result
}

# Build a small net from listed values
proc hand_net {parents resistances capacitances} {
    set nodes {}
    for {set index 0} {$index < [llength $parents]} {incr index} {
        lappend nodes n$index
    }
    return [dict create name hand nodes $nodes parent $parents resistance $resistances \
        capacitance $capacitances load [lrepeat [llength $parents] 0.0]]
}

# Agreement check

test moments-1.1 {the agreement check passes just inside a bound and fails just past it, in both directions} -body {
    list [agrees 1.0099 1.0 0.01] [agrees 0.9901 1.0 0.01] [agrees 1.0101 1.0 0.01] [agrees 0.9899 1.0 0.01]
} -result {1 1 0 0}

test moments-1.2 {the agreement check fails on a missing or garbled number} -body {
    list [catch {agrees "" 1.0 0.01}] [catch {agrees 1.0 1.0x 0.01}]
} -result {1 1}

# Closed forms of the uniform ladder

test moments-2.1 {ladder moments match the closed forms for 1 to 8 sections} -body {
    set resistance 2000.0
    set capacitance 40e-15
    set misses {}
    for {set sections 1} {$sections <= 8} {incr sections} {
        set result [xd::moments::compute [xd::spef::ladder $sections $resistance $capacitance]]
        set rc [expr {$resistance * $capacitance}]
        set m [expr {double($sections)}]

        # Far end (the RAPID paper, section 3.2, equations 28 and 29)
        set closed [dict create \
            m1 [expr {$rc / 2 * ($m + 1) / $m}] \
            mu2 [expr {$rc ** 2 / 6 * ($m + 1) * ($m ** 2 + $m + 1) / $m ** 3}] \
            kappa [expr {2.0 / 3 * (1 + 1 / ($m * ($m + 1)))}]]
        dict for {name value} $closed {
            if {![agrees [lindex [dict get $result $name] end] $value 1e-9]} {
                lappend misses "$name at n$sections of $sections sections"
            }
        }

        # Every node (equation 30)
        set r [expr {$resistance / $m}]
        set c [expr {$capacitance / $m}]
        for {set j 1} {$j <= $sections} {incr j} {
            if {![agrees [lindex [dict get $result m1] $j] [expr {$r * $c / 2 * $j * (2 * $m - $j + 1)}] 1e-9]} {
                lappend misses "m1 at n$j of $sections sections"
            }
        }
    }
    set misses
} -result {}

test moments-2.2 {a single section gives m1 = RC, mu2 = (RC)^2 and mu3 = 2 (RC)^3} -body {
    set result [xd::moments::compute [xd::spef::ladder 1 1000.0 1e-12]]
    list [agrees [lindex [dict get $result m1] 1] 1e-9 1e-12] \
        [agrees [lindex [dict get $result mu2] 1] 1e-18 1e-12] \
        [agrees [lindex [dict get $result mu3] 1] 2e-27 1e-12] \
        [agrees [lindex [dict get $result kappa] 1] 1.0 1e-12]
} -result {1 1 1 1}

test moments-2.3 {a two-node chain matches a hand calculation} -body {
    # 1 kohm to 1 fF, then 2 kohm to 3 fF: m1 = 1k 4f, then + 2k 3f
    set net [hand_net {-1 0 1} {0.0 1000.0 2000.0} {0.0 1e-15 3e-15}]
    set result [xd::moments::compute $net]
    set m1 [dict get $result m1]
    set m2 [dict get $result m2]
    # m2 at n1 = 1k (1f 4p + 3f 10p), at n2 = that + 2k 3f 10p
    list [agrees [lindex $m1 1] 4e-12 1e-12] [agrees [lindex $m1 2] 10e-12 1e-12] \
        [agrees [lindex $m2 1] [expr {1000 * (1e-15 * 4e-12 + 3e-15 * 10e-12)}] 1e-12] \
        [agrees [lindex $m2 2] [expr {1000 * (1e-15 * 4e-12 + 3e-15 * 10e-12) + 2000 * 3e-15 * 10e-12}] 1e-12]
} -result {1 1 1 1}

test moments-2.4 {a generated shielded tree matches the path-resistance matrix to third order} -body {
    xd::net tree -seed 1 -sinks 6 -kit sg13g2 -dir $moments_work
    set net [xd::spef::find_net tree_sg13g2_1_6]
    set result [xd::moments::compute $net]
    set misses {}
    foreach name {m1 m2 m3} reference [dense_moments $net] {
        foreach value [lrange [dict get $result $name] 1 end] expected [lrange $reference 1 end] \
                node [lrange [dict get $net nodes] 1 end] {
            if {![agrees $value $expected 1e-9]} {
                lappend misses "$name at $node"
            }
        }
    }
    list [dict get $net shielded] [llength [dict get $net nodes]] $misses
} -result {1 25 {}}

test moments-2.5 {central moments follow from the raw ones at every node} -body {
    set result [xd::moments::compute [xd::spef::find_net tree_sg13g2_1_6]]
    set misses {}
    foreach m1 [dict get $result m1] m2 [dict get $result m2] m3 [dict get $result m3] \
            mu2 [dict get $result mu2] mu3 [dict get $result mu3] node [dict get $result nodes] {
        if {$node eq "n0"} {
            continue
        }
        # E[t^2] = 2 m2 and E[t^3] = 6 m3
        if {![agrees $mu2 [expr {2 * $m2 - $m1 ** 2}] 1e-12]
            || ![agrees $mu3 [expr {6 * $m3 - 3 * $m1 * 2 * $m2 + 2 * $m1 ** 3}] 1e-12]
            || $mu2 <= 0} {
            lappend misses $node
        }
    }
    set misses
} -result {}

# Errors

test moments-3.1 {a resistor that is not positive fails naming the node} -body {
    xd::moments::compute [hand_net {-1 0 1} {0.0 1000.0 0.0} {0.0 1e-15 1e-15}]
} -returnCodes error -result {net hand: the resistor into node n2 is not positive (0.0)}

test moments-3.2 {a node before its parent fails} -body {
    xd::moments::compute [hand_net {-1 2 0} {0.0 1000.0 1000.0} {0.0 1e-15 1e-15}]
} -returnCodes error -result {net hand: node n1 must come after its parent}

test moments-3.3 {a garbled or negative capacitance fails} -body {
    list [catch {xd::moments::compute [hand_net {-1 0} {0.0 10.0} {0.0 1ff}]} one] $one \
        [catch {xd::moments::compute [hand_net {-1 0} {0.0 10.0} {0.0 -1e-15}]} two] $two
} -result {1 {net hand: node n1 has the capacitance 1ff} 1 {net hand: node n1 has the capacitance -1e-15}}

test moments-3.4 {lists of unequal length and a net without a second node fail} -body {
    set net [hand_net {-1 0} {0.0 10.0} {0.0 1e-15}]
    dict set net load {0.0}
    list [catch {xd::moments::compute $net} one] $one \
        [catch {xd::moments::compute [hand_net {-1} {0.0} {0.0}]} two] $two
} -result {1 {net hand lists 1 values of load for 2 nodes} 1 {net hand needs a root n0 and at least one more node}}

test moments-3.5 {the command fails on an unknown net} -body {
    xd::moments no_such_net
} -returnCodes error -result {unknown net no_such_net; run xd::net first}

test moments-3.6 {the command prints every node in ps units and returns the same figures} -body {
    # Two sections of 500 ohm and 1 pF: m1 is 1000 ps and 1500 ps, and m2 at
    # n1 is 500 (1p 1000p + 1p 1500p) = 1.25e6 ps^2
    xd::net ladder -sections 2 -r 1k -c 2p -driver none -dir $moments_work -name pair
    set table [xd::moments pair]
    set result [xd::moments::compute [xd::spef::find_net pair]]
    list {*}[dict keys $table] [expr {[dict get $table n2 m1] == [lindex [dict get $result m1] 2]}] \
        [expr {[dict get $table n2 m2] == [lindex [dict get $result m2] 2]}] \
        [expr {[dict get $table n2 m3] == [lindex [dict get $result m3] 2]}] \
        [expr {[dict get $table n1 mu3] == [lindex [dict get $result mu3] 1]}] \
        [expr {[dict get $table n1 kappa] == [lindex [dict get $result kappa] 1]}]
} -match regexp -output {xd: moments of net pair in ps, ps\^2 and ps\^3\nnode +m1 +m2 +m3 +mu2 +mu3 +kappa\nn1 +1000 +1\.25e\+06 +1\.625e\+09 +1\.5e\+06 +4\.25e\+09 +1\.5000\nn2 +1500 +2e\+06 +2\.625e\+09 +1\.75e\+06 +4\.5e\+09 +0\.7778\n$} \
    -result {n0 n1 n2 1 1 1 1 1}

test moments-3.7 {a negative or garbled parent index fails at the first node and at a later one} -body {
    set results {}
    foreach parents {{-1 -1 0} {-1 0 -1} {-1 0 -2} {-1 0 x}} {
        lappend results [catch {xd::moments::compute [hand_net $parents {0.0 1000.0 1000.0} {0.0 1e-15 1e-15}]} message] $message
    }
    set results
} -result {1 {net hand: node n1 must come after its parent} 1 {net hand: node n2 must come after its parent} 1 {net hand: node n2 must come after its parent} 1 {net hand: node n2 must come after its parent}}

# Constants of the ratio model

test moments-4.1 {the anchors and rate round to the digits that the RAPID paper prints} -body {
    set anchors [xd::moments::anchors]
    list [format %.4f [dict get $anchors lambda_lumped]] [format %.4f [dict get $anchors lambda_distributed]] \
        [format %.4f [dict get $anchors lambda]] [dict get $anchors c2]
} -result {0.3665 0.4163 0.3818 0.7515}

test moments-4.2 {c1 lies within 1e-4 of the 0.2870 that the RAPID paper prints} -body {
    # The paper's product of its rounded rate and c2 prints 0.2870, while
    # 0.38183 times 0.7515 is 0.28695, so only three digits are shared.
    set c1 [dict get [xd::moments::anchors] c1]
    list [format %.3f $c1] [expr {abs($c1 - 0.2870) < 1e-4}]
} -result {0.287 1}

test moments-4.3 {the anchors agree with their closed forms and with five digits} -body {
    set anchors [xd::moments::anchors]
    set pi [expr {acos(-1)}]
    list [agrees [dict get $anchors lambda_lumped] [expr {-log(log(2))}] 1e-15] \
        [agrees [dict get $anchors lambda_distributed] [expr {-1.5 * log(8 / $pi ** 2 * log(8 / $pi))}] 1e-15] \
        [format %.5f [dict get $anchors lambda_lumped]] [format %.5f [dict get $anchors lambda_distributed]] \
        [format %.5f [dict get $anchors lambda]] [format %.5f [dict get $anchors c1]]
} -result {1 1 0.36651 0.41630 0.38183 0.28695}

test moments-4.4 {c1 follows from c2 as the least-squares rate times c2} -body {
    set anchors [xd::moments::anchors]
    set other [xd::moments::anchors 0.5]
    list [agrees [dict get $anchors c1] [expr {[dict get $anchors lambda] * 0.7515}] 1e-15] \
        [agrees [dict get $other c1] [expr {[dict get $anchors lambda] * 0.5}] 1e-15] \
        [agrees [expr {[dict get $anchors c1] / [dict get $anchors c2]}] [dict get $anchors lambda] 1e-15]
} -result {1 1 1}

test moments-4.5 {the ladder's dominant-mode rate starts at the lumped anchor and rises towards the distributed one} -body {
    set anchors [xd::moments::anchors]
    set rates [lmap sections {1 2 3 4 5 6 7 8} {xd::moments::dominant_rate $sections}]
    set rising 1
    foreach earlier [lrange $rates 0 end-1] later [lrange $rates 1 end] {
        if {$later <= $earlier} {
            set rising 0
        }
    }
    set two [lindex $rates 1]
    list [agrees [lindex $rates 0] [dict get $anchors lambda_lumped] 1e-12] \
        [expr {$two > 0.38276 && $two < 0.38277}] $rising \
        [agrees [xd::moments::dominant_rate 1000000] [dict get $anchors lambda_distributed] 1e-6] \
        [expr {[lindex $rates end] < [dict get $anchors lambda_distributed]}]
} -result {1 1 1 1 1}

# Second simulation in ngspice

# Return the moment measures of one node
# For a step, m1 is the integral of (1 - v), m2 of t (1 - v) and m3 of
# t^2/2 (1 - v), which match the recursion's m1, m2 and m3.
proc moment_measures {node stop} {
    set lines {}
    lappend lines "let gap_$node = v(n0) - v($node)" \
        "let gap2_$node = time * gap_$node" \
        "let gap3_$node = time * time / 2 * gap_$node"
    foreach order {1 2 3} vector [list gap_$node gap2_$node gap3_$node] {
        lappend lines "let m${order}_$node = -1e99" \
            "meas tran m${order}_$node integ $vector from=0 to=$stop" \
            "echo XD tree m${order}_$node \$&m${order}_$node"
    }
    return $lines
}

test moments-5.1 {an ngspice step response of the shielded tree gives m1, m2 and m3 at every sink within 1 %} -body {
    set net [xd::spef::find_net tree_sg13g2_1_6]
    set result [xd::moments::compute $net]
    set m1 [dict get $result m1]
    set smallest [tcl::mathfunc::min {*}[lrange $m1 1 end]]
    set largest [tcl::mathfunc::max {*}[lrange $m1 1 end]]
    set stop [format %.6g [expr {40 * $largest}]]
    set sinks [lmap index [dict get $net sinks] {lindex [dict get $net nodes] $index}]
    set measures {}
    foreach sink $sinks {
        lappend measures {*}[moment_measures $sink $stop]
    }
    set map [list net [dict get $net name] network [xd::spef::spice_network $net] vdd 1 \
        probes [join [lmap node [concat n0 $sinks] {format v(%s) $node}]] \
        ramp [format %.6g [expr {$smallest / 1e4}]] step [format %.6g [expr {$smallest / 50}]] \
        stop $stop measures [join $measures \n]]
    set job [dict create id tree text [xd::deck::fill [file join $::xd_repo decks rc_net.sp] $map]]
    set run [dict get [xd::deck::run [list $job] -workers 1 -cache [file join $moments_work cache] \
        -folder [file join $moments_work runs]] tree]
    if {[dict get $run status] ne "ok" || ![dict exists $run points tree]} {
        error "the ngspice run failed: [dict get $run error] [dict get $run failed]"
    }
    set figures [dict get $run points tree]
    set misses {}
    foreach sink $sinks {
        set index [lsearch -exact [dict get $net nodes] $sink]
        foreach order {1 2 3} {
            set recursion [lindex [dict get $result m$order] $index]
            set simulated [dict get $figures m${order}_$sink]
            puts [format "moments: %s m%d recursion %.6g, ngspice %.6g, %+.4f %%" $sink $order \
                $recursion $simulated [expr {100 * ($simulated / $recursion - 1)}]]
            if {![agrees $simulated $recursion 0.01]} {
                lappend misses "m$order at $sink"
            }
        }
    }
    list [llength $sinks] $misses
} -result {6 {}}

# Clean up
file delete -force $moments_work
cleanupTests
