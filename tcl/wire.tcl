# Wire delay models
namespace eval xd::wire {
    variable models {elmore gamma3 gamma3_ramp ratio arnoldi krylov}

    # Krylov orders, for -order and for convergence alike
    variable order_range {1 20}

    # A converged order rises by this step until the delay and the slew
    # move by less than this share of their bound between two orders
    variable order_step 2
    variable convergence_share 0.1

    # Bound of a wire figure, 5 % or 2 ps, whichever is larger
    variable bound_share 0.05
    variable bound_floor 2e-12

    # Grown bases kept between figures, by count
    variable kept_bases 16
    variable krylov_count 0
    variable krylov_tokens {}
    variable krylov_states

    # Input slews from a step up to 1 us
    variable slew_limit 1e-6

    # Crossings are resolved to 1e-4 ps
    variable resolution 1e-16

    # A new basis vector that keeps less than this share of its norm after
    # orthonormalisation spans nothing new
    variable invariant 1e-10

    # Largest relative residual of an eigenpair, and largest asymmetry of
    # the reduced conductance matrix
    variable residual_limit 1e-9

    # A wire run's largest step lets one crossing of an edge as fast as
    # the fastest in the circuit move by at most this much under linear
    # interpolation, is at most this share of that edge, and is no smaller
    # than its window over this count of points
    variable crossing_error 2.5e-15
    variable edge_share 0.25
    variable point_count 200000

    # The saved vectors of one run hold at most this many bytes
    variable memory_limit 300e6

    # A run at the step rule's step and one ten times finer agree within
    # this at every sink and at the driver pin
    variable proof_sink_limit 0.01e-12
    variable proof_driver_limit 0.05e-12

    # Iteration counts of the special functions
    variable series_limit 100000
    variable bisection_limit 200
}

# Read the thresholds of the loaded kit
# A net is linear, so its figures use the rising thresholds; a falling
# edge with the same thresholds gives the same figures.
proc xd::wire::levels {header} {
    set levels [dict create]
    foreach {key name} {input input_threshold_pct_rise output output_threshold_pct_rise
            lower slew_lower_threshold_pct_rise upper slew_upper_threshold_pct_rise} {
        if {![dict exists $header $name] || ![string is double -strict [dict get $header $name]]} {
            error "the kit header gives no $name"
        }
        set value [expr {[dict get $header $name] / 100.0}]
        if {!($value > 0 && $value < 1)} {
            error "the kit header's $name of [dict get $header $name] lies outside 0 to 100"
        }
        dict set levels $key $value
    }
    if {[dict get $levels lower] >= [dict get $levels upper]} {
        error "the kit header's lower slew threshold is not below its upper one"
    }
    set derate [expr {[dict exists $header slew_derate_from_library] ? [dict get $header slew_derate_from_library] : ""}]
    if {![string is double -strict $derate] || !($derate > 0)} {
        error "the kit header's slew_derate_from_library \"$derate\" is not positive"
    }
    dict set levels derate $derate
    return $levels
}

# Return the levels of the loaded kit
proc xd::wire::loaded_levels {} {
    if {![dict exists $xd::state header]} {
        error "no kit loaded; run xd::load_kit first"
    }
    return [levels [dict get $xd::state header]]
}

# Give the slew coefficient of the thresholds
# A step into one RC section crosses fraction f at -RC ln(1 - f), so its
# slew is RC ln((1 - lower) / (1 - upper)) over the derate, and its mu2 is
# (RC)^2. For 20 % and 80 % this is ln(4)^2.
proc xd::wire::slew_coefficient {levels} {
    set span [expr {log((1 - [dict get $levels lower]) / (1 - [dict get $levels upper]))}]
    return [expr {($span / [dict get $levels derate]) ** 2}]
}

# Give the full length of the input ramp
proc xd::wire::ramp_time {levels slew} {
    return [expr {$slew * [dict get $levels derate] / ([dict get $levels upper] - [dict get $levels lower])}]
}

# Propagate a slew through the net
# The ratio variant scales mu2 by the squared delay ratio (the RAPID
# paper, section 3.4, equation 60). The paper's 2 pi belongs to its own
# slew definition, so the coefficient of the kit's thresholds stays.
proc xd::wire::propagated_slew {levels slew mu2 {ratio 1.0}} {
    return [expr {sqrt($slew ** 2 + [slew_coefficient $levels] * $ratio ** 2 * $mu2)}]
}

# Compute ln Gamma by the Lanczos series
# tcllib's math::ln_Gamma holds only about ten digits, against about
# fifteen here.
proc xd::wire::ln_gamma {x} {
    if {!($x > 0)} {
        error "ln Gamma needs a positive argument, not $x"
    }
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    if {$x < 0.5} {
        set pi [expr {acos(-1)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [ln_gamma [expr {1.0 - $x}]]}]
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set index 1} {$index < 9} {incr index} {
        set sum [expr {$sum + [lindex $coefficients $index] / ($x + $index)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Compute the regularised lower incomplete Gamma function P(a, x)
# The series serves below a + 1 and the continued fraction (modified
# Lentz) above it.
proc xd::wire::gamma_p {a x} {
    variable series_limit
    if {!($a > 0)} {
        error "the Gamma shape $a is not positive"
    }
    if {$x <= 0} {
        return 0.0
    }
    set scale [expr {-$x + $a * log($x) - [ln_gamma $a]}]
    if {$x < $a + 1} {
        set term [expr {1.0 / $a}]
        set sum $term
        set shape $a
        for {set count 0} {$count < $series_limit} {incr count} {
            set shape [expr {$shape + 1}]
            set term [expr {$term * $x / $shape}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {min(1.0, $sum * exp($scale))}]
            }
        }
        error "the Gamma series did not converge in $series_limit terms at a = $a, x = $x"
    }
    set tiny 1e-300
    set b [expr {$x + 1 - $a}]
    set c [expr {1 / $tiny}]
    set d [expr {1 / $b}]
    set h $d
    for {set count 1} {$count <= $series_limit} {incr count} {
        set an [expr {-$count * ($count - $a)}]
        set b [expr {$b + 2}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1 / $d}]
        set step [expr {$d * $c}]
        set h [expr {$h * $step}]
        if {abs($step - 1) < 1e-16} {
            return [expr {max(0.0, 1 - exp($scale) * $h)}]
        }
    }
    error "the Gamma continued fraction did not converge in $series_limit terms at a = $a, x = $x"
}

# Invert P(a, x) = p by bisection
proc xd::wire::gamma_quantile {a p} {
    variable bisection_limit
    if {!($p > 0 && $p < 1)} {
        error "a Gamma quantile needs 0 < p < 1, not $p"
    }
    set low 0.0
    set high [expr {max(1.0, $a)}]
    set count 0
    while {[gamma_p $a $high] < $p} {
        set low $high
        set high [expr {2 * $high}]
        if {[incr count] > $bisection_limit} {
            error "no Gamma quantile bracket at a = $a, p = $p"
        }
    }
    for {set count 0} {$count < $bisection_limit} {incr count} {
        set middle [expr {($low + $high) / 2}]
        if {$middle <= $low || $middle >= $high || $high - $low <= 1e-15 * $high} {
            return $middle
        }
        if {[gamma_p $a $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Fit the shifted Gamma response to three moments
# Returns the reason in place of the fit where mu2 or mu3 is not positive.
proc xd::wire::gamma_fit {m1 mu2 mu3} {
    if {!($mu2 > 0)} {
        return [dict create fit 0 reason [format "mu2 %.4g ps^2 is not positive" [expr {$mu2 * 1e24}]]]
    }
    if {!($mu3 > 0)} {
        return [dict create fit 0 reason [format "mu3 %.4g ps^3 is not positive" [expr {$mu3 * 1e36}]]]
    }
    set shape [expr {4 * $mu2 ** 3 / $mu3 ** 2}]
    set scale [expr {$mu3 / (2 * $mu2)}]
    set shift [expr {$m1 - $shape * $scale}]
    return [dict create fit 1 shape $shape scale $scale shift $shift]
}

# Integrate the regularised Gamma function from 0 to x
proc xd::wire::gamma_integral {a x} {
    if {$x <= 0} {
        return 0.0
    }
    return [expr {$x * [gamma_p $a $x] - $a * [gamma_p [expr {$a + 1}] $x]}]
}

# Evaluate the shifted Gamma response to a ramp of length T
proc xd::wire::gamma_ramp_response {fit ramp t} {
    set shape [dict get $fit shape]
    set scale [dict get $fit scale]
    set shift [dict get $fit shift]
    if {$ramp <= 0} {
        return [gamma_p $shape [expr {($t - $shift) / $scale}]]
    }
    set now [gamma_integral $shape [expr {($t - $shift) / $scale}]]
    set before [gamma_integral $shape [expr {($t - $ramp - $shift) / $scale}]]
    return [expr {$scale * ($now - $before) / $ramp}]
}

# Find the first times a rising response reaches each level
# The window grows until the response reaches the highest level. A response
# that need not be monotone is sampled over that window once, so that the
# first crossing of each level is the one bisected.
proc xd::wire::crossings {response levels start span {monotone 0}} {
    variable resolution
    variable bisection_limit
    set first [{*}$response $start]
    if {$first >= [tcl::mathfunc::min {*}$levels]} {
        error "the response already stands at $first at the start of its window"
    }
    set highest [tcl::mathfunc::max {*}$levels]
    set end [expr {$start + $span}]
    set count 0
    while {[set last [{*}$response $end]] < $highest} {
        set end [expr {$start + 2 * ($end - $start)}]
        if {[incr count] > 60} {
            error "the response never reaches [format %.4g $highest]"
        }
    }

    # Sample the window up to the highest level
    set times [list $start]
    set values [list $first]
    set samples [expr {$monotone ? 1 : 256}]
    for {set index 1} {$index < $samples && [lindex $values end] < $highest} {incr index} {
        set time [expr {$start + ($end - $start) * $index / double($samples)}]
        lappend times $time
        lappend values [{*}$response $time]
    }
    lappend times $end
    lappend values $last

    # Bisect each level's first crossing
    set results {}
    foreach level $levels {
        set low $start
        foreach time $times value $values {
            if {$value >= $level} {
                set high $time
                break
            }
            set low $time
        }
        for {set count 0} {$count < $bisection_limit && $high - $low > $resolution} {incr count} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$response $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend results [expr {($low + $high) / 2}]
    }
    return $results
}

# Measure delay and slew of a response to the input ramp
proc xd::wire::measure {response levels ramp start span {monotone 0}} {
    set input [expr {$ramp * [dict get $levels input]}]
    lassign [crossings $response [list [dict get $levels output] [dict get $levels lower] \
        [dict get $levels upper]] $start $span $monotone] output lower upper
    return [dict create delay [expr {$output - $input}] \
        slew [expr {($upper - $lower) / [dict get $levels derate]}]]
}

# Take exp(x) - 1 without losing small x
proc xd::wire::expm1 {x} {
    if {abs($x) < 1e-5} {
        return [expr {$x + $x * $x / 2 + $x * $x * $x / 6}]
    }
    return [expr {exp($x) - 1}]
}

# Multiply a node vector by the conductance matrix
proc xd::wire::conductance_product {parents resistances voltages} {
    set count [llength $parents]
    set currents [lrepeat $count 0.0]
    for {set index 1} {$index < $count} {incr index} {
        set parent [lindex $parents $index]
        set current [expr {([lindex $voltages $index] - [lindex $voltages $parent]) / [lindex $resistances $index]}]
        lset currents $index [expr {[lindex $currents $index] + $current}]
        lset currents $parent [expr {[lindex $currents $parent] - $current}]
    }
    lset currents 0 0.0
    return $currents
}

# Take the capacitance inner product of two node vectors
proc xd::wire::inner {capacitances first second} {
    set sum 0.0
    foreach c $capacitances a $first b $second {
        set sum [expr {$sum + $c * $a * $b}]
    }
    return $sum
}

# Tell whether an orthonormalised vector spans anything new
proc xd::wire::spans_more {before after} {
    variable invariant
    return [expr {$after >= $invariant * $before}]
}

# Check one eigenpair of a matrix
proc xd::wire::pair_residual {name matrix rate vector largest} {
    variable residual_limit
    set image [math::linearalgebra::matmul $matrix $vector]
    set residual 0.0
    foreach a $image b $vector {
        set residual [expr {max($residual, abs($a - $rate * $b))}]
    }
    set residual [expr {$residual / $largest}]
    if {$residual > $residual_limit} {
        error [format "%s: an eigenpair of the reduced model with rate %.6g has the residual %.3g" $name $rate $residual]
    }
    return $residual
}

# Solve a symmetric positive definite eigenproblem
# tcllib's solver takes an unsymmetric matrix without a word, so symmetry
# is checked first, and every pair's residual and sign after.
proc xd::wire::modes {name matrix} {
    variable residual_limit
    package require math::linearalgebra
    set size [llength $matrix]
    set largest 0.0
    foreach line $matrix {
        foreach value $line {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    if {!($largest > 0)} {
        error "$name: the reduced conductance matrix is zero"
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            set upper [lindex $matrix $row $column]
            set lower [lindex $matrix $column $row]
            if {abs($upper - $lower) > $residual_limit * $largest} {
                error "$name: the reduced conductance matrix is not symmetric"
            }
            set mean [expr {($upper + $lower) / 2.0}]
            lset matrix $row $column $mean
            lset matrix $column $row $mean
        }
    }
    if {$size == 1} {
        lassign [list {{1.0}} [list [lindex $matrix 0 0]]] vectors values
    } else {
        lassign [math::linearalgebra::eigenvectorsSVD $matrix] vectors values
    }
    set rates {}
    set modes {}
    for {set mode 0} {$mode < $size} {incr mode} {
        set rate [lindex $values $mode]
        set vector [math::linearalgebra::getcol $vectors $mode]
        pair_residual $name $matrix $rate $vector $largest
        if {!($rate > 0)} {
            error [format "%s: the reduced model has the rate %.6g, which is not positive" $name $rate]
        }
        lappend rates $rate
        lappend modes $vector
    }
    return [dict create rates $rates vectors $modes]
}

# Start the Krylov basis of a net
# The deviation of every node from its final value is projected onto the
# Krylov space of m1, m2, ..., each vector one tree solve of the one
# before, orthonormalised twice in the capacitance inner product. Starting
# from m1 rather than from the final value keeps that inner product
# definite where a node has no capacitance, and the projection then keeps
# m1 to mq at every node. The basis is nested, so the reduced conductance
# matrix of order q is the leading block of any larger one.
proc xd::wire::krylov_basis {net} {
    xd::moments::check $net
    set name [dict get $net name]
    set nodes [dict get $net nodes]
    set parents [dict get $net parent]
    set resistances [dict get $net resistance]
    set count [llength $nodes]
    set capacitances [lmap wire [dict get $net capacitance] load [dict get $net load] {expr {$wire + $load}}]
    lset capacitances 0 0.0

    # Check every subtree holds capacitance
    set subtree $capacitances
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set parent [lindex $parents $index]
        lset subtree $parent [expr {[lindex $subtree $parent] + [lindex $subtree $index]}]
    }
    for {set index 1} {$index < $count} {incr index} {
        if {!([lindex $subtree $index] > 0)} {
            error "net $name: node [lindex $nodes $index] has no capacitance anywhere below it"
        }
    }

    # Take the first vector
    # The space can grow no larger than the count of charged nodes.
    set charged 0
    foreach c [lrange $capacitances 1 end] {
        if {$c > 0} {
            incr charged
        }
    }
    set first [xd::moments::solve $parents $resistances $capacitances]
    set norm [expr {sqrt([inner $capacitances $first $first])}]
    set vector [lmap value $first {expr {$value / $norm}}]
    set product [conductance_product $parents $resistances $vector]
    return [dict create name $name parents $parents resistances $resistances capacitances $capacitances \
        charged $charged norm $norm basis [list $vector] products [list $product] \
        reduced [list [list [inner_plain $vector $product]]] reached 1 complete [expr {$charged <= 1}]]
}

# Grow a Krylov basis to an order
# The basis stops early and is complete when a new vector keeps less than
# the invariant share of its norm, or when it holds every charged node.
proc xd::wire::krylov_grow {state order} {
    set capacitances [dict get $state capacitances]
    set parents [dict get $state parents]
    set resistances [dict get $state resistances]
    set basis [dict get $state basis]
    set products [dict get $state products]
    set reduced [dict get $state reduced]
    while {![dict get $state complete] && [llength $basis] < $order} {
        set charges [lmap c $capacitances value [lindex $basis end] {expr {$c * $value}}]
        set vector [xd::moments::solve $parents $resistances $charges]
        set before [expr {sqrt([inner $capacitances $vector $vector])}]
        foreach pass {1 2} {
            foreach column $basis {
                set weight [inner $capacitances $vector $column]
                set vector [lmap value $vector base $column {expr {$value - $weight * $base}}]
            }
        }
        set after [expr {sqrt([inner $capacitances $vector $vector])}]
        if {![spans_more $before $after]} {
            dict set state complete 1
            break
        }
        set vector [lmap value $vector {expr {$value / $after}}]
        set product [conductance_product $parents $resistances $vector]

        # Border the reduced matrix
        set column {}
        set index 0
        foreach base $basis base_product $products {
            lset reduced $index end+1 [inner_plain $base $product]
            lappend column [inner_plain $vector $base_product]
            incr index
        }
        lappend column [inner_plain $vector $product]
        lappend reduced $column
        lappend basis $vector
        lappend products $product
        if {[llength $basis] >= [dict get $state charged]} {
            dict set state complete 1
        }
    }
    dict set state basis $basis
    dict set state products $products
    dict set state reduced $reduced
    dict set state reached [llength $basis]
    return $state
}

# Take the plain inner product of two vectors
proc xd::wire::inner_plain {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Reduce a grown basis at an order
# Cr is the identity, so only the symmetric leading block of Gr goes to
# the eigensolver, which checks neither symmetry nor definiteness. Each
# mode's amplitude is its share of the projected m1 times its rate.
proc xd::wire::krylov_reduce {state order} {
    set size [expr {min($order, [dict get $state reached])}]
    set block [lmap line [lrange [dict get $state reduced] 0 $size-1] {lrange $line 0 $size-1}]
    set solved [modes "net [dict get $state name]" $block]
    set taus {}
    set amplitudes {}
    foreach rate [dict get $solved rates] vector [dict get $solved vectors] {
        lappend taus [expr {1.0 / $rate}]
        lappend amplitudes [expr {$rate * [lindex $vector 0] * [dict get $state norm]}]
    }
    return [dict create order $size taus $taus modes [dict get $solved vectors] amplitudes $amplitudes]
}

# Weight each mode at one node
# The step response is 1 - sum of w exp(-t / tau).
proc xd::wire::krylov_weights {state reduced index} {
    set row [lmap column [lrange [dict get $state basis] 0 [dict get $reduced order]-1] {lindex $column $index}]
    set weights {}
    foreach vector [dict get $reduced modes] amplitude [dict get $reduced amplitudes] {
        lappend weights [expr {[inner_plain $row $vector] * $amplitude}]
    }
    return $weights
}

# Build the reduced-order model of a net at a fixed order
proc xd::wire::krylov_model {net order} {
    set state [krylov_grow [krylov_basis $net] $order]
    set reduced [krylov_reduce $state $order]
    set weights [list {}]
    for {set index 1} {$index < [llength [dict get $net nodes]]} {incr index} {
        lappend weights [krylov_weights $state $reduced $index]
    }
    return [dict create order $order reached [dict get $reduced order] taus [dict get $reduced taus] weights $weights]
}

# Keep the grown basis of a prepared net
# The basis of a net is grown only as far as its nodes need, and kept
# between figures under the net's token; an evicted basis is built again.
proc xd::wire::krylov_state {context order} {
    variable krylov_states
    variable krylov_tokens
    variable kept_bases
    set token [dict get $context token]
    if {[info exists krylov_states($token)]} {
        set state $krylov_states($token)
    } else {
        set state [krylov_basis [dict get $context net]]
        lappend krylov_tokens $token
        if {[llength $krylov_tokens] > $kept_bases} {
            unset -nocomplain krylov_states([lindex $krylov_tokens 0])
            set krylov_tokens [lrange $krylov_tokens 1 end]
        }
    }
    if {[dict get $state reached] < $order && ![dict get $state complete]} {
        set state [krylov_grow $state $order]
    }
    set size [expr {min($order, [dict get $state reached])}]
    if {![dict exists $state reductions $size]} {
        dict set state reductions $size [krylov_reduce $state $size]
    }
    set krylov_states($token) $state
    return [dict create state $state reduced [dict get $state reductions $size] \
        exact [expr {[dict get $state complete] && $size == [dict get $state reached]}]]
}

# Give the bound of a wire figure in s
proc xd::wire::bound {value} {
    variable bound_share
    variable bound_floor
    return [expr {max($bound_share * abs($value), $bound_floor)}]
}

# Measure one node of a reduced model at a ramp
proc xd::wire::krylov_figure {state reduced index levels ramp} {
    set weights [krylov_weights $state $reduced $index]
    set taus [dict get $reduced taus]
    set span [expr {$ramp + 10 * [tcl::mathfunc::max {*}$taus]}]
    return [measure [list xd::wire::krylov_response $taus $weights $ramp] $levels $ramp 0.0 $span]
}

# Tell whether a figure has settled since the order before
# Both the delay and the slew must move by less than the convergence
# share of the bound of the later figure.
proc xd::wire::settled {previous figure} {
    variable convergence_share
    foreach key {delay slew} {
        set value [dict get $figure $key]
        if {!(abs($value - [dict get $previous $key]) < $convergence_share * [bound $value])} {
            return 0
        }
    }
    return 1
}

# Converge the krylov figure of one node
# The order rises two at a time until the delay and the slew move by less
# than the convergence share of their bound between two orders, the basis
# is complete, or the order limit is reached, where the figure is kept and
# marked as not converged.
proc xd::wire::krylov_converge {context index levels ramp} {
    variable order_step
    set limit [lindex $xd::wire::order_range 1]
    set previous {}
    for {set order $order_step} {1} {incr order $order_step} {
        set order [expr {min($order, $limit)}]
        set held [krylov_state $context $order]
        set reduced [dict get $held reduced]
        set figure [krylov_figure [dict get $held state] $reduced $index $levels $ramp]
        dict set figure reached [dict get $reduced order]
        if {[dict get $held exact]} {
            return [dict merge $figure {converged 1 moved {}}]
        }
        if {[llength $previous]} {
            dict set figure moved [list [expr {abs([dict get $figure delay] - [dict get $previous delay])}] \
                [expr {abs([dict get $figure slew] - [dict get $previous slew])}]]
            if {[settled $previous $figure]} {
                return [dict merge $figure {converged 1}]
            }
        }
        if {$order >= $limit} {
            return [dict merge $figure {converged 0}]
        }
        set previous $figure
    }
}

# Evaluate the reduced response at one node to a ramp of length T
proc xd::wire::krylov_response {taus weights ramp t} {
    if {$t <= 0} {
        return 0.0
    }
    if {$ramp <= 0} {
        set value 1.0
        foreach tau $taus weight $weights {
            set value [expr {$value - $weight * exp(-$t / $tau)}]
        }
        return $value
    }
    if {$t < $ramp} {
        set value $t
        foreach tau $taus weight $weights {
            set value [expr {$value + $weight * $tau * [expm1 [expr {-$t / $tau}]]}]
        }
        return [expr {$value / $ramp}]
    }
    set value 1.0
    foreach tau $taus weight $weights {
        set value [expr {$value + $weight * $tau * exp(-($t - $ramp) / $tau) * [expm1 [expr {-$ramp / $tau}]] / $ramp}]
    }
    return $value
}

# Prepare a net for one model
proc xd::wire::prepare {net model settings} {
    set context [dict create net $net model $model settings $settings \
        moments [xd::moments::compute $net]]
    if {$model eq "krylov"} {
        if {[dict get $settings order] eq "converged"} {
            variable krylov_count
            dict set context token [incr krylov_count]
        } else {
            dict set context krylov [krylov_model $net [dict get $settings order]]
        }
    }
    return $context
}

# Give one node's figure from a prepared net
# A withheld figure returns figure 0 with its reason; a marked one
# returns marked 1 with its reason.
proc xd::wire::figure {context index} {
    set net [dict get $context net]
    set model [dict get $context model]
    set settings [dict get $context settings]
    set levels [dict get $settings levels]
    set slew [dict get $settings slew]
    set moments [dict get $context moments]
    set m1 [lindex [dict get $moments m1] $index]
    set mu2 [lindex [dict get $moments mu2] $index]
    set mu3 [lindex [dict get $moments mu3] $index]
    set kappa [lindex [dict get $moments kappa] $index]
    set result [dict create figure 1 marked 0 reason "" delay "" slew ""]
    set ramp [ramp_time $levels $slew]

    switch -- $model {
        elmore {
            dict set result delay $m1
            dict set result slew [propagated_slew $levels $slew $mu2]
        }
        gamma3 - gamma3_ramp {
            set fit [gamma_fit $m1 $mu2 $mu3]
            if {![dict get $fit fit]} {
                return [dict replace $result figure 0 reason [dict get $fit reason]]
            }
            dict set result shift [dict get $fit shift]
            if {$model eq "gamma3"} {
                set quantile [gamma_quantile [dict get $fit shape] [dict get $levels output]]
                set delay [expr {[dict get $fit shift] + [dict get $fit scale] * $quantile}]
                dict set result slew [propagated_slew $levels $slew $mu2]
            } else {
                set start [expr {min(0.0, [dict get $fit shift])}]
                set span [expr {$ramp + [dict get $fit shift] - $start + 10 * $m1}]
                # A ramp through a distribution function rises monotonically
                set measured [measure [list xd::wire::gamma_ramp_response $fit $ramp] $levels $ramp $start $span 1]
                set delay [dict get $measured delay]
                dict set result slew [dict get $measured slew]
            }
            if {!($delay > 0)} {
                return [dict replace $result figure 0 slew "" \
                    reason [format "delay %.4g ps is not positive (t0 %.4g ps)" [expr {$delay * 1e12}] [expr {[dict get $fit shift] * 1e12}]]]
            }
            dict set result delay $delay
            if {[dict get $fit shift] < 0} {
                dict set result marked 1
                dict set result reason [format "t0 %.4g ps is negative" [expr {[dict get $fit shift] * 1e12}]]
            }
        }
        ratio {
            if {!($mu2 > 0) || !($m1 > 0)} {
                return [dict replace $result figure 0 reason [format "mu2 %.4g ps^2 is not positive" [expr {$mu2 * 1e24}]]]
            }
            set eta [expr {$slew / sqrt($mu2)}]
            set ratio [expr {exp(-[dict get $settings c1] * $kappa / ($eta + [dict get $settings c2]))}]
            dict set result ratio $ratio
            dict set result delay [expr {$m1 * $ratio}]
            dict set result slew [propagated_slew $levels $slew $mu2 $ratio]
        }
        krylov {
            if {[dict get $settings order] eq "converged"} {
                set measured [krylov_converge $context $index $levels $ramp]
                dict set result converged [dict get $measured converged]
                if {![dict get $measured converged]} {
                    dict set result marked 1
                    dict set result reason [format "not converged by order %d (delay moved %.4g ps, slew %.4g ps from order %d)" \
                        [dict get $measured reached] {*}[lmap value [dict get $measured moved] {expr {$value * 1e12}}] \
                        [expr {[dict get $measured reached] - $xd::wire::order_step}]]
                }
            } else {
                set reduced [dict get $context krylov]
                set weights [lindex [dict get $reduced weights] $index]
                set taus [dict get $reduced taus]
                set span [expr {$ramp + 10 * [tcl::mathfunc::max {*}$taus]}]
                set measured [measure [list xd::wire::krylov_response $taus $weights $ramp] $levels $ramp 0.0 $span]
                dict set measured reached [dict get $reduced reached]
            }
            dict set result delay [dict get $measured delay]
            dict set result slew [dict get $measured slew]
            dict set result reached [dict get $measured reached]
        }
        default {
            error "model $model has no figure here"
        }
    }
    return $result
}

# Give the largest step of a wire run
# A wire delay is the difference of two crossings of smooth waveforms, so
# the step follows the fastest edge in the circuit, never a sink's m1. A
# waveform whose edge lasts T bends by about 1/T of its slope, so linear
# interpolation over a step h moves a crossing by about h^2 / (8 T); the
# step is the h that keeps this within the crossing error.
proc xd::wire::run_step {window edge} {
    variable crossing_error
    variable edge_share
    variable point_count
    if {!($window > 0) || !($edge > 0)} {
        error "cannot step a run of window $window s by an edge of $edge s"
    }
    set step [expr {min(sqrt(8 * $crossing_error * $edge), $edge_share * $edge)}]
    return [expr {max($step, $window / $point_count)}]
}

# Split measured nodes over runs
# Each run's points times its saved vectors times 8 bytes stays within
# the memory limit; fixed counts the vectors saved besides the nodes, the
# time among them. The groups are as even as the count allows.
proc xd::wire::node_groups {nodes window step fixed} {
    variable memory_limit
    set points [expr {int(ceil($window / $step)) + 1}]
    set most [expr {int(floor($memory_limit / (8.0 * $points))) - $fixed}]
    if {$most < 1} {
        error [format "a run of %d points cannot save one node within %.0f MB" $points [expr {$memory_limit / 1e6}]]
    }
    set total [llength $nodes]
    set runs [expr {($total + $most - 1) / $most}]
    set groups {}
    for {set run 0} {$run < $runs} {incr run} {
        set first [expr {$run * $total / $runs}]
        set next [expr {($run + 1) * $total / $runs}]
        lappend groups [lrange $nodes $first $next-1]
    }
    return $groups
}

# Judge a run against one ten times finer
# rule and fine give each sink's delay under sinks, and the driver pin's
# delay under driver where the run has one. Return the largest sink move,
# the driver pin's move or a dash, and whether both are within the step
# proof's limits. A sink or driver pin missing from either run is an error.
proc xd::wire::step_judge {rule fine} {
    variable proof_sink_limit
    variable proof_driver_limit
    set worst 0.0
    set sinks [dict get $rule sinks]
    if {![dict size $sinks] || [lsort [dict keys $sinks]] ne [lsort [dict keys [dict get $fine sinks]]]} {
        error "the two runs measured different sinks: [dict keys $sinks] and [dict keys [dict get $fine sinks]]"
    }
    dict for {sink delay} $sinks {
        set worst [expr {max($worst, abs($delay - [dict get $fine sinks $sink]))}]
    }
    set passed [expr {$worst <= $proof_sink_limit}]
    set driver -
    if {[dict exists $rule driver] || [dict exists $fine driver]} {
        set driver [expr {abs([dict get $rule driver] - [dict get $fine driver])}]
        set passed [expr {$passed && $driver <= $proof_driver_limit}]
    }
    return [dict create sink $worst driver $driver passed $passed]
}

# Build the ngspice run of a ramp-driven net
# The run stops at the end of the ramp plus ten times the net's largest m1,
# because at a slow ramp the far end's upper slew crossing trails the
# input's middle crossing by most of the ramp. The ramp is the only edge,
# so it sets the step; refine divides it for a second simulation. Each
# node is its own point, so a failed measure loses that node alone.
proc xd::wire::reference_job {net nodes slew levels id {refine 1}} {
    if {!($slew > 0)} {
        error "a reference run needs a ramp, not a slew of $slew"
    }
    set moments [xd::moments::compute $net]
    set indices {}
    foreach node $nodes {
        set index [lsearch -exact [dict get $net nodes] $node]
        if {$index < 1} {
            error "net [dict get $net name] has no non-root node \"$node\""
        }
        lappend indices $index
    }
    set m1 [dict get $moments m1]
    set largest [tcl::mathfunc::max {*}[lrange $m1 1 end]]
    if {!($largest > 0)} {
        error "net [dict get $net name] has no node with delay"
    }
    set ramp [ramp_time $levels $slew]
    set stop [expr {$ramp + 10 * $largest}]
    set step [expr {[run_step $stop $ramp] / $refine}]

    # Measure each node
    set input [format %.6g [dict get $levels input]]
    set output [format %.6g [dict get $levels output]]
    set lower [format %.6g [dict get $levels lower]]
    set upper [format %.6g [dict get $levels upper]]
    set measures {}
    foreach node $nodes {
        lappend measures \
            "let delay_$node = -1e99" \
            "meas tran delay_$node trig v(n0) val=$input rise=1 targ v($node) val=$output rise=1" \
            "let span_$node = -1e99" \
            "meas tran span_$node trig v($node) val=$lower rise=1 targ v($node) val=$upper rise=1" \
            "echo \"XD $node delay \$&delay_$node\"" \
            "echo \"XD $node span \$&span_$node\""
    }
    set map [list net [dict get $net name] network [xd::spef::spice_network $net] vdd 1 \
        probes [join [lmap node [concat n0 $nodes] {format v(%s) $node}]] \
        ramp [format %.10g $ramp] step [format %.6g $step] stop [format %.6g $stop] \
        measures [join $measures \n]]
    set text [xd::deck::fill [file join $xd::home decks rc_net.sp] $map]
    return [dict create id $id text $text label "wire reference $id"]
}

# Build the ngspice runs of a ramp-driven net, its nodes split by memory
# Return each run's job and nodes. One run keeps the id; split runs add
# _part1, _part2 and so on.
proc xd::wire::reference_jobs {net nodes slew levels id} {
    set whole [reference_job $net $nodes $slew $levels $id]
    regexp {\ntran (\S+) (\S+) } [dict get $whole text] -> step stop
    set groups [node_groups $nodes $stop $step 2]
    if {[llength $groups] == 1} {
        return [list [dict create job $whole nodes $nodes]]
    }
    set jobs {}
    set part 0
    foreach group $groups {
        lappend jobs [dict create job [reference_job $net $group $slew $levels ${id}_part[incr part]] nodes $group]
    }
    return $jobs
}

# Read the figures of a reference run node by node
# A node whose measure failed or is missing is listed under failed with its
# cause and has no figure. A failed run is an error.
proc xd::wire::reference_points {result nodes levels id} {
    if {[dict get $result status] ne "ok"} {
        error "the reference run $id failed: [dict get $result error]"
    }
    set figures [dict create]
    set failed [dict create]
    foreach node $nodes {
        if {[dict exists $result failed $node]} {
            dict set failed $node [dict get $result failed $node]
            continue
        }
        set missing {}
        foreach name {delay span} {
            if {![dict exists $result points $node $name]} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            dict set failed $node "measured no [join $missing { and no }]"
            continue
        }
        dict set figures $node [dict create \
            delay [dict get $result points $node delay] \
            slew [expr {[dict get $result points $node span] / [dict get $levels derate]}]]
    }
    return [dict create figures $figures failed $failed]
}

# Read the figures of a reference run, every node measured
proc xd::wire::reference_figures {result nodes levels id} {
    set points [reference_points $result $nodes $levels $id]
    dict for {node cause} [dict get $points failed] {
        error "the reference run $id failed at $node: $cause"
    }
    return [dict get $points figures]
}

# Read a time with a SPICE suffix, where zero means a step
proc xd::wire::time_value {text option} {
    variable slew_limit
    if {[regexp -nocase {^[-+]?0*\.?0*(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpf])?$} $text] && [string match *0* $text]} {
        return 0.0
    }
    set value [xd::spef::value $text $option]
    if {$value > $slew_limit} {
        error "$option must lie from 0 to [format %g $slew_limit] s, not $text"
    }
    return $value
}

# Give one node's delay by one wire model
proc xd::wire_delay {args} {
    set usage "xd::wire_delay NODE -model elmore|gamma3|gamma3_ramp|ratio|arnoldi|krylov ?-net NET? ?-slew T? ?-c2 C2? ?-order Q? ?-driver CELL?"
    if {![llength $args] || [string match -* [lindex $args 0]]} {
        error "wrong # args: should be \"$usage\""
    }
    set args [lassign $args node]

    # Read the options
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value: should be \"$usage\""
    }
    set options [dict create]
    foreach {option value} $args {
        if {$option ni {-model -net -slew -c2 -order -driver}} {
            error "unknown option $option: should be \"$usage\""
        }
        dict set options $option $value
    }
    if {![dict exists $options -model]} {
        error "give -model: should be \"$usage\""
    }
    set model [dict get $options -model]
    if {$model ni $xd::wire::models} {
        error "unknown model \"$model\": should be one of [join $xd::wire::models {, }]"
    }
    foreach {option owner} {-c2 ratio -order krylov -driver arnoldi} {
        if {[dict exists $options $option] && $model ne $owner} {
            error "$option applies to -model $owner only"
        }
    }

    # Find the net and node
    set net [xd::spef::find_net [expr {[dict exists $options -net] ? [dict get $options -net] : ""}]]
    set name [dict get $net name]
    set index [lsearch -exact [dict get $net nodes] $node]
    if {$index < 0} {
        error "net $name has no node \"$node\""
    }
    if {$index == 0} {
        error "$node is the root of net $name, where every wire delay is zero"
    }

    # Check the values
    set levels [xd::wire::loaded_levels]
    if {[dict exists $options -slew]} {
        set slew [xd::wire::time_value [dict get $options -slew] -slew]
    } else {
        set slew [xd::driven::middle_slew]
    }
    set settings [dict create levels $levels slew $slew]
    set label $model
    if {$model eq "ratio"} {
        set anchors [xd::moments::anchors]
        if {[dict exists $options -c2]} {
            set c2 [xd::spef::bounded [dict get $options -c2] -c2 {1e-3 1e3} ""]
            set anchors [xd::moments::anchors $c2]
            set label "ratio, c2 refitted"
        }
        dict set settings c1 [dict get $anchors c1]
        dict set settings c2 [dict get $anchors c2]
    }
    if {$model eq "krylov"} {
        if {[dict exists $options -order]} {
            dict set settings order [xd::spef::count [dict get $options -order] -order {*}$xd::wire::order_range]
            set label "krylov, order [dict get $settings order]"
        } else {
            dict set settings order converged
            set label "krylov, converged"
        }
    }

    # Compute the figure
    if {$model eq "arnoldi"} {
        set driver [expr {[dict exists $options -driver] ? [dict get $options -driver] : ""}]
        set result [xd::driven::arnoldi $net $node $slew $driver]
        set result [dict merge [dict create figure 1 marked 0 reason ""] $result]
        dict set settings driver [dict get $result driver]
    } else {
        set result [xd::wire::figure [xd::wire::prepare $net $model $settings] $index]
    }
    dict unset settings levels
    dict set settings input_slew [dict get $settings slew]
    dict unset settings slew

    # Print the figure
    set line [format "xd: net %s node %s %s at input slew %.4g ps:" $name $node $label [expr {$slew * 1e12}]]
    if {[dict get $result figure]} {
        append line [format " delay %.4f ps, slew %.4f ps" [expr {[dict get $result delay] * 1e12}] [expr {[dict get $result slew] * 1e12}]]
        if {[dict get $result marked]} {
            append line " (marked: [dict get $result reason])"
        }
    } else {
        append line " no figure ([dict get $result reason])"
    }
    switch -- $model {
        ratio {append line [format " with c1 %.5g, c2 %.5g" [dict get $settings c1] [dict get $settings c2]]}
        krylov {
            if {[dict get $settings order] eq "converged"} {
                append line " at order [dict get $result reached], [expr {[dict get $result converged] ? "converged" : "not converged"}]"
            } else {
                append line " at order [dict get $result reached] of [dict get $settings order]"
            }
        }
        arnoldi {append line " driven by [dict get $settings driver]"}
    }
    puts $line
    return [dict merge $result [dict create net $name node $node model $model label $label] $settings]
}
