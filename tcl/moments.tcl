# Moments of RC trees
namespace eval xd::moments {
    # Slew scale of the ratio model (the RAPID paper, section 3.2, equation 58)
    variable c2 0.7515
}

# Check the shape of a net
proc xd::moments::check {net} {
    set name [expr {[dict exists $net name] ? [dict get $net name] : "(unnamed)"}]
    set nodes [dict get $net nodes]
    set parents [dict get $net parent]
    set count [llength $nodes]
    foreach key {parent resistance capacitance load} {
        if {[llength [dict get $net $key]] != $count} {
            error "net $name lists [llength [dict get $net $key]] values of $key for $count nodes"
        }
    }
    if {$count < 2 || [lindex $parents 0] != -1} {
        error "net $name needs a root n0 and at least one more node"
    }
    for {set index 1} {$index < $count} {incr index} {
        set parent [lindex $parents $index]
        set node [lindex $nodes $index]
        if {![string is integer -strict $parent] || $parent < 0 || $parent >= $index} {
            error "net $name: node $node must come after its parent"
        }
        set resistance [lindex [dict get $net resistance] $index]
        if {![string is double -strict $resistance] || !($resistance > 0)} {
            error "net $name: the resistor into node $node is not positive ($resistance)"
        }
    }
    foreach key {capacitance load} {
        foreach value [dict get $net $key] node $nodes {
            if {![string is double -strict $value] || !($value >= 0)} {
                error "net $name: node $node has the $key $value"
            }
        }
    }
}

# Solve G v = q on a tree whose root is held at zero
# A post-order pass sums the charge of each subtree and a pre-order pass
# adds the voltage drops along each path. Nodes are stored parent first,
# so the post-order pass runs the list backwards.
proc xd::moments::solve {parents resistances charges} {
    set count [llength $parents]

    # Sum each subtree
    set sums $charges
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set parent [lindex $parents $index]
        lset sums $parent [expr {[lindex $sums $parent] + [lindex $sums $index]}]
    }

    # Sum along each path
    set voltages [lrepeat $count 0.0]
    for {set index 1} {$index < $count} {incr index} {
        lset voltages $index [expr {[lindex $voltages [lindex $parents $index]]
            + [lindex $resistances $index] * [lindex $sums $index]}]
    }
    return $voltages
}

# Compute the moments at every node
# Each order is one tree solve with the charges of the order before, one
# post-order pass of subtree sums and one pre-order pass of path sums (the
# RAPID paper, section 3.3, Algorithm 1).
proc xd::moments::compute {net} {
    check $net
    set parents [dict get $net parent]
    set resistances [dict get $net resistance]
    set count [llength $parents]
    set capacitances [lmap wire [dict get $net capacitance] load [dict get $net load] {
        expr {$wire + $load}
    }]

    set previous [lrepeat $count 1.0]
    set orders {}
    foreach order {1 2 3} {
        set charges [lmap capacitance $capacitances moment $previous {expr {$capacitance * $moment}}]
        set previous [solve $parents $resistances $charges]
        lappend orders $previous
    }

    # Form the central moments
    lassign $orders m1 m2 m3
    set mu2 {}
    set mu3 {}
    set kappa {}
    foreach first $m1 second $m2 third $m3 {
        set spread [expr {2 * $second - $first ** 2}]
        lappend mu2 $spread
        lappend mu3 [expr {6 * $third - 6 * $first * $second + 2 * $first ** 3}]
        lappend kappa [expr {$first > 0 ? $spread / $first ** 2 : ""}]
    }
    return [dict create nodes [dict get $net nodes] m1 $m1 m2 $m2 m3 $m3 mu2 $mu2 mu3 $mu3 kappa $kappa]
}

# Return the constants of the ratio model
proc xd::moments::anchors {{c2 ""}} {
    if {$c2 eq ""} {
        set c2 $xd::moments::c2
    }
    set pi [expr {acos(-1)}]

    # Lumped anchor: a single RC, kappa 1 and median RC ln 2 (section 3.2, equation 53)
    set kappa_lumped 1.0
    set ratio_lumped [expr {log(2)}]
    set lambda_lumped [expr {-log($ratio_lumped) / $kappa_lumped}]

    # Distributed anchor: the ladder as M grows, kappa 2/3 (section 3.2, equation 54)
    set kappa_distributed [expr {2.0 / 3}]
    set ratio_distributed [expr {8 / $pi ** 2 * log(8 / $pi)}]
    set lambda_distributed [expr {-log($ratio_distributed) / $kappa_distributed}]

    # Least-squares rate over both anchors (section 3.2, equation 57)
    set lambda [expr {-($kappa_lumped * log($ratio_lumped) + $kappa_distributed * log($ratio_distributed))
        / ($kappa_lumped ** 2 + $kappa_distributed ** 2)}]

    # Numerator coefficient from the slew scale (section 3.2, equation 58)
    set c1 [expr {$lambda * $c2}]
    return [dict create lambda_lumped $lambda_lumped lambda_distributed $lambda_distributed \
        lambda $lambda c1 $c1 c2 $c2]
}

# Return the dominant-mode rate of an M-section ladder
# The RAPID paper, section 3.2, equations 37 and 44: the rate of the
# ladder's slowest mode, which runs from the lumped anchor at M = 1 towards
# the distributed one.
proc xd::moments::dominant_rate {sections} {
    set pi [expr {acos(-1)}]
    set alpha [expr {$pi / (4.0 * $sections + 2)}]
    set ratio [expr {log(8 / $pi * $alpha * cos($alpha) ** 2 / sin($alpha))
        / (2.0 * $sections * ($sections + 1) * sin($alpha) ** 2)}]
    set kappa [expr {2.0 / 3 * (1 + 1.0 / ($sections * ($sections + 1)))}]
    return [expr {-log($ratio) / $kappa}]
}

# Print the moments of a net
proc xd::moments {args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"xd::moments ?NET?\""
    }
    set net [xd::spef::find_net [lindex $args 0]]
    set result [xd::moments::compute $net]
    puts [format "xd: moments of net %s in ps, ps^2 and ps^3" [dict get $net name]]
    puts [format "%-8s %12s %12s %12s %12s %12s %8s" node m1 m2 m3 mu2 mu3 kappa]
    set table [dict create]
    foreach node [dict get $result nodes] m1 [dict get $result m1] m2 [dict get $result m2] \
            m3 [dict get $result m3] mu2 [dict get $result mu2] mu3 [dict get $result mu3] \
            kappa [dict get $result kappa] {
        dict set table $node [dict create m1 $m1 m2 $m2 m3 $m3 mu2 $mu2 mu3 $mu3 kappa $kappa]
        if {$kappa eq ""} {
            continue
        }
        puts [format "%-8s %12.5g %12.5g %12.5g %12.5g %12.5g %8.4f" $node \
            [expr {$m1 * 1e12}] [expr {$m2 * 1e24}] [expr {$m3 * 1e36}] \
            [expr {$mu2 * 1e24}] [expr {$mu3 * 1e36}] $kappa]
    }
    return $table
}
