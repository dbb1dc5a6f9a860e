# Table lookup tests
source [file join [file dirname [info script]] common.tcl]

# Make a 3x3 table
# Give the corners 1, 5, 6 and 20 different values and put the centre 7 off
# the plane of its neighbours, so that a lookup in the wrong cell shows.
#
#              x2   10   20   40
#   x1 = 1          1    2    5
#   x1 = 2          3    7    8
#   x1 = 4          6    9   20
set tbl_t33 {
    index_1 {1 2 4}
    index_2 {10 20 40}
    values {{1 2 5} {3 7 8} {6 9 20}}
}

# Compare numbers to 1e-9
proc tbl_near {a b} {
    expr {abs($a - $b) < 1e-9}
}

test table-1.1 {on grid points the lookup gives the table values} -body {
    list [xd::table::lookup $tbl_t33 1 10] [xd::table::lookup $tbl_t33 2 20] \
        [xd::table::lookup $tbl_t33 4 40] [xd::table::lookup $tbl_t33 1 40] \
        [xd::table::lookup $tbl_t33 4 10]
} -result {1.0 7.0 20.0 5.0 6.0}

test table-1.2 {inside the last interval of both axes} -body {
    # t1 = 0.75 for x1 = 3.5 in [2, 4] and t2 = 0.25 for x2 = 25 in [20, 40]
    # v = 0.25*0.75*7 + 0.75*0.75*9 + 0.25*0.25*8 + 0.75*0.25*20
    #   = 1.3125 + 5.0625 + 0.5 + 3.75 = 10.625
    tbl_near [xd::table::lookup $tbl_t33 3.5 25] 10.625
} -result 1

test table-1.3 {inside the first interval of both axes} -body {
    # t1 = 0.5 for x1 = 1.5 in [1, 2] and t2 = 0.2 for x2 = 12 in [10, 20]
    # v = 0.5*0.8*1 + 0.5*0.8*3 + 0.5*0.2*2 + 0.5*0.2*7
    #   = 0.4 + 1.2 + 0.2 + 0.7 = 2.5
    tbl_near [xd::table::lookup $tbl_t33 1.5 12] 2.5
} -result 1

test table-1.4 {the midpoint of a 2x2 table is the mean of its corners} -body {
    set t22 {index_1 {0 2} index_2 {0 4} values {{1 3} {5 11}}}
    # (1 + 3 + 5 + 11) / 4 = 5
    tbl_near [xd::table::lookup $t22 1 2] 5
} -result 1

test table-2.1 {off the grid in both axes at once, high side} -body {
    # t1 = (6-2)/2 = 2 from [2, 4] and t2 = (50-20)/20 = 1.5 from [20, 40]
    # v = (1-2)(1-1.5)*7 + 2(1-1.5)*9 + (1-2)(1.5)*8 + 2(1.5)*20
    #   = 3.5 - 9 - 12 + 60 = 42.5
    tbl_near [xd::table::lookup $tbl_t33 6 50] 42.5
} -result 1

test table-2.2 {off the grid in both axes at once, low side} -body {
    # t1 = -0.5 for x1 = 0.5 from [1, 2] and t2 = -0.5 for x2 = 5 from [10, 20]
    # v = 1.5*1.5*1 + (-0.5)(1.5)*3 + 1.5(-0.5)*2 + (-0.5)(-0.5)*7
    #   = 2.25 - 2.25 - 1.5 + 1.75 = 0.25
    tbl_near [xd::table::lookup $tbl_t33 0.5 5] 0.25
} -result 1

test table-2.3 {extrapolation beyond each end is linear from the last interval} -body {
    set results {}
    # Extrapolate column x2 = 20, which is 2, 7, 9 at x1 = 1, 2, 4
    # Below it the slope is (7-2)/1 = 5, so x1 = 0 gives 2 - 5 = -3
    lappend results [tbl_near [xd::table::lookup $tbl_t33 0 20] -3]
    # Above it the slope is (9-7)/2 = 1, so x1 = 5 gives 10 and x1 = 6 gives 11
    lappend results [tbl_near [xd::table::lookup $tbl_t33 5 20] 10]
    lappend results [tbl_near [xd::table::lookup $tbl_t33 6 20] 11]

    # Extrapolate row x1 = 2, which is 3, 7, 8 at x2 = 10, 20, 40
    # Below it the slope is 0.4, so x2 = 0 gives 3 - 4 = -1
    lappend results [tbl_near [xd::table::lookup $tbl_t33 2 0] -1]
    # Above it the slope is 0.05, so x2 = 60 gives 8 + 1 = 9
    lappend results [tbl_near [xd::table::lookup $tbl_t33 2 60] 9]
} -result {1 1 1 1 1}

test table-2.4 {extrapolation continues the last interval's line} -body {
    # Along x1 at x2 = 20 the line through (2, 7) and (4, 9) has slope 1
    set a [xd::table::lookup $tbl_t33 4 20]
    set b [xd::table::lookup $tbl_t33 7 20]
    set c [xd::table::lookup $tbl_t33 10 20]
    list [tbl_near [expr {$b - $a}] 3] [tbl_near [expr {$c - $b}] 3]
} -result {1 1}

test table-3.1 {each extrapolated lookup counts once, inside ones do not} -body {
    xd::table::reset_count
    set counts [xd::table::extrapolated_count]
    xd::table::lookup $tbl_t33 1 10
    xd::table::lookup $tbl_t33 3 30
    xd::table::lookup $tbl_t33 4 40
    lappend counts [xd::table::extrapolated_count]
    xd::table::lookup $tbl_t33 6 50
    lappend counts [xd::table::extrapolated_count]
    xd::table::lookup $tbl_t33 0 20
    lappend counts [xd::table::extrapolated_count]
    xd::table::lookup $tbl_t33 2 60
    lappend counts [xd::table::extrapolated_count]
    xd::table::lookup $tbl_t33 2 20
    lappend counts [xd::table::extrapolated_count]
    xd::table::reset_count
    lappend counts [xd::table::extrapolated_count]
} -result {0 0 1 2 3 3 0}

test table-4.1 {a 1-D table} -body {
    xd::table::reset_count
    set t1 {index_1 {1 2 4} values {{10 20 60}}}
    # Inside, 3 is halfway along [2, 4] and gives 40
    # Above, the slope 20 of [2, 4] gives 80 at 5
    # Below, the slope 10 of [1, 2] gives 0 at 0
    list [tbl_near [xd::table::lookup $t1 3] 40] [tbl_near [xd::table::lookup $t1 5] 80] \
        [tbl_near [xd::table::lookup $t1 0] 0] [xd::table::extrapolated_count]
} -result {1 1 1 2}

test table-5.1 {an index with one point fails} -body {
    xd::table::lookup {index_1 {1} index_2 {1 2} values {{1 2}}} 1 1
} -returnCodes error -result {index_1 has 1 point(s); a lookup needs at least two}

test table-5.2 {a non-increasing index fails} -body {
    xd::table::lookup {index_1 {1 3 2} index_2 {1 2} values {{1 2} {3 4} {5 6}}} 1 1
} -returnCodes error -result {index_1 is not increasing: 3 then 2}

test table-5.3 {a repeated index point fails} -body {
    xd::table::lookup {index_1 {1 2} index_2 {1 1} values {{1 2} {3 4}}} 1 1
} -returnCodes error -result {index_2 is not increasing: 1 then 1}

test table-5.4 {a value that is not a number fails} -body {
    xd::table::lookup {index_1 {1 2} index_2 {1 2} values {{1 2} {3 x}}} 1 1
} -returnCodes error -result {table value "x" is not a number}

test table-5.5 {an index point that is not a number fails} -body {
    xd::table::lookup {index_1 {1 2,} index_2 {1 2} values {{1 2} {3 4}}} 1 1
} -returnCodes error -result {index_1 value "2," is not a number}

test table-5.6 {a row of the wrong length fails} -body {
    xd::table::lookup {index_1 {1 2} index_2 {1 2 3} values {{1 2 3} {3 4}}} 1 1
} -returnCodes error -result {table row "3 4" has 2 values, expected 3}

test table-5.7 {the wrong number of rows fails} -body {
    xd::table::lookup {index_1 {1 2 3} index_2 {1 2} values {{1 2} {3 4}}} 1 1
} -returnCodes error -result {table has 2 rows of values for 3 index_1 points}

test table-5.8 {a lookup point that is not a number fails} -body {
    xd::table::lookup $tbl_t33 1 abc
} -returnCodes error -result {lookup point "abc" is not a number}

test table-5.9 {a 2-D table needs two points, a 1-D table one} -body {
    list [catch {xd::table::lookup $tbl_t33 1} a] $a \
        [catch {xd::table::lookup {index_1 {1 2} values {{1 2}}} 1 1} b] $b
} -result {1 {2-D table needs two lookup points} 1 {1-D table given two lookup points}}

test table-5.10 {a table without values or index fails} -body {
    list [catch {xd::table::lookup {index_1 {1 2} index_2 {1 2}} 1 1} a] $a \
        [catch {xd::table::lookup {values {{1 2}}} 1} b] $b
} -result {1 {table has no values} 1 {table has no index_1}}

test table-5.11 {failed lookups are not counted} -body {
    xd::table::reset_count
    catch {xd::table::lookup {index_1 {1 2} index_2 {1 1} values {{1 2} {3 4}}} 9 9}
    xd::table::extrapolated_count
} -result 0

cleanupTests
