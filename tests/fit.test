# Linear cell fit tests
source [file join [file dirname [info script]] common.tcl]

set fit_lib [file join $::xd_repo tests cases liberty fit fit.lib]
set fit_work [exec mktemp -d -t xd_fit.XXXXXX]
testConstraint kits [expr {[file isdirectory /opt/pdk/ihp-sg13g2] || [info exists ::env(PDK_ROOT)]}]

# Load the test library as if it were a kit corner
proc fit_load {} {
    set header [xd::lib::header_facts [xd::lib::read_header $::fit_lib] $::fit_lib]
    set xd::state [dict create kit sky130 corner fit_test liberty $::fit_lib header $header model_header "* none"]
}

# Compare numbers within a relative tolerance
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# Hand calculation
# The 3 x 3 table of fit_cell A to Y, slews 0.1, 0.2, 0.4 ns, loads 0.01,
# 0.02, 0.04 pF, and four unequal corners 1.00, 1.60, 1.30, 2.08 ns:
#   row 0: 1.00 1.20 1.60
#   row 1: 1.10 1.32 1.74
#   row 2: 1.30 1.56 2.08
# Home row 0, loads 0 and 2, slope row 1:
#   D0 = 1.00 ns at C0 = 0.01 pF and S0 = 0.1 ns
#   k = (1.60 - 1.00) / (0.04 - 0.01) = 20 ns/pF = 20 ps/fF
#   s = (1.10 - 1.00) / (0.2 - 0.1) = 1.0
# Unseen row 2 (0.4 ns) at the load midpoint C = sqrt(0.01 * 0.02) = 0.0141421 pF:
#   lookup = 1.30 + (1.56 - 1.30) * (0.0141421 - 0.01) / 0.01 = 1.4076955 ns
#   linear = 1.00 + 20 * 0.0041421 = 1.0828427 ns, error -324.853 ps, -23.077 %
#   slope  = linear + 1.0 * (0.4 - 0.1) = 1.3828427 ns, error -24.853 ps, -1.7655 %
test fit-1.1 {D0, k and s of the hand calculation} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set fit [dict get $result fit]
    list [near [dict get $fit delay] 1.00e-9] [near [dict get $fit k] 2e4] [near [dict get $fit s] 1.0] \
        [near [dict get $fit slew] 0.1e-9] [near [dict get $fit load] 0.01e-12] [dict get $fit loads] [dict get $fit slope_row]
} -result {1 1 1 1 1 {0 2} 1}

test fit-1.2 {both variants' error at the off-grid point of the unseen row} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set fit [dict get $result fit]
    set table [dict get $result table]
    set load [expr {sqrt(0.01e-12 * 0.02e-12)}]
    set reference [xd::table::lookup $table 0.4e-9 $load]
    lassign [xd::fit::error_of [xd::fit::predict $fit linear 0.4e-9 $load] $reference] linear_ps linear_pct
    lassign [xd::fit::error_of [xd::fit::predict $fit slope 0.4e-9 $load] $reference] slope_ps slope_pct
    list [near $reference 1.4076955262e-9 1e-9] [near $linear_ps -324.8528137 1e-8] [near $linear_pct -23.0769230769 1e-9] \
        [near $slope_ps -24.8528137 1e-8] [near $slope_pct -1.7654963932 1e-9]
} -result {1 1 1 1 1}

test fit-1.3 {the summary covers only the rows a variant never saw} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set rows [dict get $result against_table rows]
    list [lmap entry $rows {dict get $entry seen linear}] [lmap entry $rows {dict get $entry seen slope}] \
        [dict get $result against_table summary linear count] [dict get $result against_table summary slope count]
} -result {{1 0 0} {1 1 0} 10 5}

test fit-1.4 {the worst of the unseen rows is the hand-calculated point's row} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set row2 [lindex [dict get $result against_table rows] 2]
    # Row 2 is 1.3 times row 0, so the linear fit (row 0) misses it by -0.3 / 1.3 = -23.08 %
    # everywhere, and by most in ps at 0.04 pF: 1.60 against 2.08, -480 ps.
    list [near [dict get $row2 linear worst_ps] -480.0 1e-9] [near [dict get $result against_table summary linear worst_pct] -23.0769230769 1e-9]
} -result {1 1}

test fit-1.5 {a template that lists the load first gives the same fit} -setup fit_load -body {
    set rise [dict get [xd::fit::prepare fit_cell {A Y rise} 0] fit]
    set fall [dict get [xd::fit::prepare fit_cell {A Y fall} 0] fit]
    list [near [dict get $fall delay] 1.00e-9] [near [dict get $fall k] 2e4] [near [dict get $fall s] 1.0] \
        [near [dict get $fall k] [dict get $rise k]]
} -result {1 1 1 1}

test fit-1.6 {the turned table looks up off the grid in both axes and in the last interval} -setup fit_load -body {
    set table [dict get [xd::fit::prepare fit_cell {A Y fall} 0] table]
    # Middle of the last cell: the mean of 1.32, 1.74, 1.56 and 2.08
    set middle [xd::table::lookup $table 0.3e-9 0.03e-12]
    # A quarter into the last slew interval and three quarters into the first load interval
    # rows 1 and 2 at 0.0175 pF: 1.10 + 0.22 * 0.75 = 1.265, 1.30 + 0.26 * 0.75 = 1.495
    set point [xd::table::lookup $table 0.25e-9 0.0175e-12]
    list [near $middle 1.675e-9] [near $point [expr {(0.75 * 1.265 + 0.25 * 1.495) * 1e-9}]]
} -result {1 1}

test fit-1.7 {the home row and loads can be chosen} -setup fit_load -body {
    set fit [dict get [xd::fit::prepare fit_cell {A Y rise} 2 -loads {1 2} -slope_row 0] fit]
    # D0 = 1.56 at 0.02, k = (2.08 - 1.56) / 0.02 = 26, s = (1.20 - 1.56) / (0.1 - 0.4) = 1.2
    list [near [dict get $fit delay] 1.56e-9] [near [dict get $fit k] 2.6e4] [near [dict get $fit s] 1.2]
} -result {1 1 1}

test fit-1.8 {the last index works, and the default slope row then is the row before} -setup fit_load -body {
    set fit [dict get [xd::fit::prepare fit_cell {A Y rise} 2] fit]
    list [dict get $fit home] [dict get $fit slope_row] [dict get $fit loads]
} -result {2 1 {0 2}}

test fit-1.9 {a table in ns and pF and its turned twin in ps and fF come back in the same seconds and farads} -body {
    set plain {variable_1 input_net_transition variable_2 total_output_net_capacitance
        index_1 {0.1 0.4} index_2 {0.01 0.04} values {{1.00 1.60} {1.30 2.08}}}
    set turned {variable_1 total_output_net_capacitance variable_2 input_net_transition
        index_1 {10 40} index_2 {100 400} values {{1000 1300} {1600 2080}}}
    set expected {index_1 {0.1e-9 0.4e-9} index_2 {0.01e-12 0.04e-12} values {{1.00e-9 1.60e-9} {1.30e-9 2.08e-9}}}
    set results {}
    foreach table [list [xd::fit::orient $plain plain 1e-9 1e-12] [xd::fit::orient $turned turned 1e-12 1e-15]] {
        set misses {}
        foreach key {index_1 index_2 values} {
            foreach value [concat {*}[dict get $table $key]] reference [concat {*}[dict get $expected $key]] {
                if {![near $value $reference]} {
                    lappend misses "$key $value"
                }
            }
        }
        lappend results $misses
    }
    set results
} -result {{} {}}

# Pickers
test fit-2.1 {the worst keeps the sign of the largest magnitude, in both orders} -body {
    list [xd::fit::worst {-5 3}] [xd::fit::worst {3 -5}] [xd::fit::worst {2 7 -1}] [xd::fit::worst {7 2 -1}]
} -result {-5 -5 7 7}

test fit-2.2 {the first of equal magnitudes wins} -body {
    list [xd::fit::worst {4 -4}] [xd::fit::worst {-4 4}]
} -result {4 -4}

test fit-2.3 {the median of odd and even counts, in both orders} -body {
    list [xd::fit::median {3 1 2}] [xd::fit::median {1 2 3}] [xd::fit::median {4 1 3 2}] [xd::fit::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test fit-2.4 {an empty list fails} -body {
    list [catch {xd::fit::worst {}}] [catch {xd::fit::median {}}]
} -result {1 1}

test fit-2.5 {a garbled value fails} -body {
    list [catch {xd::fit::worst {1 x}} message] $message [catch {xd::fit::median {1 nan}}]
} -result {1 {cannot read the error "x"} 1}

test fit-2.6 {a zero reference fails} -body {
    xd::fit::error_of 1e-9 0
} -returnCodes error -result {the reference delay is zero, so its error has no percentage}

test fit-2.7 {the summary's median is of the magnitudes} -body {
    set summary [xd::fit::summarize {{-3 -30} {1 10} {2 20}}]
    list [dict get $summary worst_ps] [dict get $summary worst_pct] [dict get $summary median_ps] [dict get $summary median_pct]
} -result {-3 -30 2 20}

# Errors
test fit-3.1 {no kit loaded} -setup {set xd::state {}} -body {
    xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0
} -returnCodes error -result {no kit is loaded; run xd::load_kit first} -output {}

test fit-3.2 {an unknown cell} -setup fit_load -body {
    xd::cell_fit no_such_cell -arc {A Y rise} -home_slew 0
} -returnCodes error -match glob -result {unknown cell no_such_cell: *fit.lib holds no such cell} -output {}

test fit-3.3 {an output that the cell lacks} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Z rise} -home_slew 0
} -returnCodes error -result {fit_cell has no pin Z} -output {}

test fit-3.4 {a pin with no arc to the output} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {B Y rise} -home_slew 0
} -returnCodes error -result {fit_cell has no combinational arc from B to Y} -output {}

test fit-3.5 {an edge word other than rise or fall} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Y rising} -home_slew 0
} -returnCodes error -result {-arc edge "rising" should be rise or fall} -output {}

test fit-3.6 {the home row past the last index} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Y rise} -home_slew 3
} -returnCodes error -result {-home_slew 3 is past the last index position, 2} -output {}

test fit-3.7 {the slope row past the last index} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0 -slope_row 3
} -returnCodes error -result {-slope_row 3 is past the last index position, 2} -output {}

test fit-3.8 {a load past the last index} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0 -loads {0 3}
} -returnCodes error -result {-loads 3 is past the last index position, 2} -output {}

test fit-3.9 {the same load twice} -setup fit_load -body {
    xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0 -loads {1 1}
} -returnCodes error -result {-loads gives the same index position twice (1); a load slope needs two} -output {}

test fit-3.10 {a table with a single load point} -setup fit_load -body {
    xd::cell_fit one_load_cell -arc {A Y rise} -home_slew 0
} -returnCodes error -result {one_load_cell A to Y cell_rise: a single load point, and a load slope needs two} -output {}

test fit-3.11 {a table whose axes are not a slew and a load} -setup fit_load -body {
    xd::cell_fit one_load_cell -arc {A Y fall} -home_slew 0
} -returnCodes error -result {one_load_cell A to Y cell_fall: its template's variables are input_net_transition and related_pin_transition, not input_net_transition and total_output_net_capacitance} -output {}

test fit-3.12 {two senses need the sense word, which then picks one} -setup fit_load -body {
    set failed [catch {xd::fit::prepare fit_cell {S Y rise} 0} message]
    set positive [dict get [xd::fit::prepare fit_cell {S Y rise positive_unate} 0] fit delay]
    set negative [dict get [xd::fit::prepare fit_cell {S Y rise negative_unate} 0] fit delay]
    list $failed $message [near $positive 1e-9] [near $negative 2e-9]
} -result {1 {fit_cell has 2 timing groups from S to Y (positive_unate, negative_unate); give the sense as the fourth word of -arc} 1 1}

test fit-3.13 {a pin with only conditional groups} -setup fit_load -body {
    xd::fit::prepare conditional_cell {A Y rise} 0
} -returnCodes error -result {conditional_cell has only conditional timing groups from A to Y}

test fit-3.14 {a negative or garbled index fails} -setup fit_load -body {
    list [catch {xd::fit::prepare fit_cell {A Y rise} -1} one] $one [catch {xd::fit::prepare fit_cell {A Y rise} x}]
} -result {1 {-home_slew "-1" should be an index position from 0 to 2} 1}

test fit-3.15 {the slope row equal to the home row fails} -setup fit_load -body {
    xd::fit::prepare fit_cell {A Y rise} 1 -slope_row 1
} -returnCodes error -result {-slope_row 1 is the home row; the slope term needs another row}

test fit-3.16 {a garbled -arc fails} -setup fit_load -body {
    list [catch {xd::cell_fit fit_cell -arc {A Y} -home_slew 0} one] $one [catch {xd::cell_fit fit_cell -arc {A Y rise odd} -home_slew 0}]
} -result {1 {-arc should be {PIN OUTPUT rise|fall ?SENSE?}, not "A Y"} 1}

test fit-3.17 {a missing option or an unknown one fails} -setup fit_load -body {
    list [catch {xd::cell_fit fit_cell -arc {A Y rise}}] [catch {xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0 -odd 1}] \
        [catch {xd::cell_fit fit_cell -arc}]
} -result {1 1 1}

test fit-3.18 {three load points, one load point or a garbled list fails} -setup fit_load -body {
    set results {}
    foreach loads {{0 1 2} 1 {"0"1}} {
        lappend results [catch {xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0 -loads $loads} message] $message
    }
    set results
} -result {1 {-loads should be two index positions {I J}, not "0 1 2"} 1 {-loads should be two index positions {I J}, not "1"} 1 {-loads should be two index positions {I J}, not ""0"1"}} -output {}

# Printing
test fit-4.1 {the command prints its fit and table and returns the figures} -setup fit_load -body {
    set result [xd::cell_fit fit_cell -arc {A Y rise} -home_slew 0]
    list [dict exists $result fit] [dict exists $result against_table] [dict exists $result facts]
} -result {1 1 0} -match glob -output {*D0 = 1000.000 ps, k = 20.0000 ps/fF, s = 1.0000*linear over the rows it never saw (10 points): worst -23.1 %*}

# Shipped arcs
test fit-5.1 {every unconditional delay arc is listed} -body {
    xd::fit::shipped_arcs $fit_lib fit_cell
} -result {{A Y rise negative_unate} {A Y fall negative_unate} {S Y rise positive_unate} {S Y rise negative_unate}}

test fit-5.2 {load midpoints lie between the grid loads} -body {
    xd::fit::probe_loads {1 4 16}
} -result {1 2.0 4 8.0 16}

test fit-5.3 {the largest and smallest of two tables, off the grid and in the last interval} -body {
    # Corners 1, 3, 4, 10 and 2, 3, 4, 6
    set one {index_1 {1 2 4} index_2 {10 20 40} values {{1 2 3} {2 4 6} {4 7 10}}}
    set two {index_1 {1 4} index_2 {10 40} values {{2 3} {4 6}}}
    # one at (3, 30), the middle of its last cell: (4 + 6 + 7 + 10) / 4 = 6.75
    # two at (3, 30), two thirds along both axes: (2 + 2 * 4 + 2 * 3 + 4 * 6) / 9 = 4.4444
    list [xd::fit::largest [list $one $two] 3 30] [format %.4f [xd::fit::smallest [list $one $two] 3 30]] \
        [format %.4f [xd::fit::largest [list $two $one] 3 30]] [format %.4f [xd::fit::smallest [list $two $one] 3 30]]
} -result {6.75 4.4444 6.7500 4.4444}

test fit-5.3a {no table to look up fails for the largest and the smallest} -body {
    list [catch {xd::fit::largest {} 1 1} one] $one [catch {xd::fit::smallest {} 1 1} two] $two
} -result {1 {no table to look up} 1 {no table to look up}}

test fit-5.4 {a point that rounding moved takes the index position} -body {
    list [xd::fit::snapped {0.0707107 0.2} 0.070710678] [xd::fit::snapped {0.0707107 0.2} 0.0708]
} -result {0.0707107 0.0708}

# Playback figures
test fit-6.1 {a point whose run fails is listed and never filled} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set table [dict get $result table]
    set points [xd::fit::playback_points $table]
    set run [dict create delays {} causes {}]
    set number 0
    foreach point $points {
        if {$number == 3} {
            dict set run causes $number "A-Y-neg-rise/s0@0.4@0.028: delay: measure failed"
        } else {
            dict set run delays $number [xd::table::lookup $table {*}[lrange $point 0 1]]
        }
        incr number
    }
    set own [dict create delay [list $table] transition [list $table]]
    set own_fit [xd::fit::own_line [list $table] [dict get $result fit] $table]
    set figures [xd::fit::playback_figures [dict get $result fit] $own_fit $table $own $points $run]
    set failed [dict get $figures failed]
    list [llength $points] [llength $failed] [dict get [lindex $failed 0] row] [dict get [lindex $failed 0] cause] \
        [lmap entry [dict get $figures rows] {dict get $entry points}] \
        [dict get [lindex [dict get $figures rows] 2] linear shipped_table worst_pct]
} -result {6 1 1 {A-Y-neg-rise/s0@0.4@0.028: delay: measure failed} {2 1 2} 0.0}

test fit-6.2 {the fit of the own points matches the shipped fit on equal tables} -setup fit_load -body {
    set result [xd::fit::prepare fit_cell {A Y rise} 0]
    set table [dict get $result table]
    set own_fit [xd::fit::own_line [list $table] [dict get $result fit] $table]
    list [near [dict get $own_fit delay] 1e-9] [near [dict get $own_fit k] 2e4] [near [dict get $own_fit s] 1.0]
} -result {1 1 1}

test fit-6.3 {each point takes its slowest run, in both orders} -body {
    set runs {a@p0 0 b@p0 0 a@p1 1 b@p1 1}
    set points {a@p0 {delay 1e-10} b@p0 {delay 2e-10} a@p1 {delay 3e-10} b@p1 {delay 2.5e-10}}
    dict get [xd::fit::slowest_runs $runs $points {} {}] delays
} -result {0 2e-10 1 3e-10}

test fit-6.4 {a failed run or a broken deck leaves its point without a delay} -body {
    set runs {a@p0 0 b@p0 0 a@p1 1 b@p1 1}
    set failed [xd::fit::slowest_runs $runs {a@p0 {delay 1e-10} a@p1 {delay 3e-10} b@p1 {delay 2e-10}} {b@p0 {delay: measure failed}} {}]
    set broken [xd::fit::slowest_runs $runs {a@p1 {delay 3e-10} b@p1 {delay 2e-10}} {} {deck-0 {ngspice stopped}}]
    list [dict get $failed delays] [dict get $failed causes] [dict get $broken delays] [dict get $broken causes]
} -result {{1 3e-10} {0 {b@p0: delay: measure failed}} {1 3e-10} {0 {a@p0: deck failed: ngspice stopped}}}

# Swept states
test fit-7.1 {a missing summary fails} -body {
    xd::fit::swept_states [file join $fit_work none.summary] cell A Y rise negative_unate
} -returnCodes error -match glob -result {no characterisation summary *none.summary; characterise the corner first (make)}

test fit-7.2 {the swept states of an arc are read from the summary} -body {
    set file [file join $fit_work good.summary]
    set channel [open $file w]
    puts $channel [list cell_a [dict create status ok left_out_arcs {} swept [list \
        {related A output Y sense negative_unate output_edge rise states {{B 0}}} \
        {related A output Y sense negative_unate output_edge rise states {{B 1}}} \
        {related A output Y sense negative_unate output_edge fall states {{B 1}}}]]]
    puts $channel [list cell_b [dict create status failed reason "2 points failed"]]
    close $channel
    list [xd::fit::swept_states $file cell_a A Y rise negative_unate] \
        [catch {xd::fit::swept_states $file cell_b A Y rise negative_unate} message] $message \
        [catch {xd::fit::swept_states $file cell_a A Y rise positive_unate}] \
        [catch {xd::fit::swept_states $file cell_c A Y rise negative_unate}]
} -result {{negative_unate {{B 0} {B 1}}} 1 {cell_b was left out of the project's Liberty at this corner: 2 points failed} 1 1}

test fit-7.3 {a garbled summary fails} -body {
    set file [file join $fit_work garbled.summary]
    set channel [open $file w]
    puts $channel "cell_a \{status"
    close $channel
    xd::fit::swept_states $file cell_a A Y rise negative_unate
} -returnCodes error -match glob -result {*cannot read the line*}

# Second simulation
# One playback run at a grid point of the committed sg13g2 Liberty, whose
# sg13g2_nor3_2 A to Y arc has the single sensitising state B=0 C=0.
test fit-8.1 {a playback delay at a grid point equals the written table within 0.5 %} -constraints kits -body {
    xd::load_kit sg13g2 -corner slow_1p08V_125C
    set facts [xd::char::corner_facts]
    set own_file [file join $::xd_repo liberty xd_sg13g2_slow_1p08V_125C.lib]
    set own [xd::fit::own_arc $own_file sg13g2_nor3_2 A Y fall negative_unate]
    set table [lindex [dict get $own delay] 0]
    set slew [lindex [dict get $table index_1] 3]
    set load [lindex [dict get $table index_2] 3]
    set written [lindex [dict get $table values] 3 3]
    set rise [lindex [dict get [lindex [dict get [xd::fit::own_arc $own_file sg13g2_nor3_2 A Y rise negative_unate] delay] 0] values] 3 3]
    set ::env(XD_RUN_FOLDER) [file join $fit_work runs]
    set plan [xd::fit::playback_plan $facts sg13g2_nor3_2 A Y fall negative_unate $own \
        {negative_unate {{B 0 C 0}}} [list [list $slew $load]]]
    set run [lindex [xd::fit::playback_run [list $plan]] 0]
    unset ::env(XD_RUN_FOLDER)
    set delay [dict get $run delays 0]
    puts [format "playback %.3f ps, written %.3f ps, written rise %.3f ps" [expr {1e12 * $delay}] [expr {1e12 * $written}] [expr {1e12 * $rise}]]
    list [expr {abs($delay / $written - 1) <= 0.005}] [expr {abs($rise / $written - 1) > 0.005}]
} -result {1 1} -match glob -output {*playback *}

file delete -force $fit_work
cleanupTests
