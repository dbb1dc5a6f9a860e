# Tests of cell logic and side states
source [file join [file dirname [info script]] common.tcl]

test logic-1.1 {a Liberty function of either kit compiles and evaluates} -body {
    set sky [xd::logic::compile "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"]
    set ihp [xd::logic::compile "!((A1*A2)+(B1*B2)+C1)"]
    list [xd::logic::evaluate $sky {A1 1 A2 0 B1 0 C1 0 D1 0}] [xd::logic::evaluate $sky {A1 1 A2 1 B1 0 C1 0 D1 0}] \
        [xd::logic::evaluate $ihp {A1 1 A2 1 B1 0 B2 0 C1 0}] [xd::logic::evaluate $ihp {A1 0 A2 1 B1 0 B2 1 C1 0}]
} -result {1 0 0 1}

test logic-1.2 {inversion binds first, then XOR, then AND, then OR} -body {
    set compiled [xd::logic::compile "A | B & C ^ D'"]
    lmap vector {{A 0 B 1 C 1 D 1} {A 0 B 1 C 0 D 1} {A 0 B 1 C 0 D 0} {A 1 B 0 C 0 D 0}} {
        xd::logic::evaluate $compiled $vector
    }
} -result {1 0 1 1}

test logic-1.3 {a blank between operands is an AND} -body {
    set compiled [xd::logic::compile "A B"]
    list [xd::logic::evaluate $compiled {A 1 B 1}] [xd::logic::evaluate $compiled {A 1 B 0}]
} -result {1 0}

test logic-1.4 {a garbled function fails} -body {
    xd::logic::compile "(A & B"
} -returnCodes error -result {the function "(A & B" has an unclosed parenthesis}

test logic-1.5 {a stray character fails} -body {
    xd::logic::compile "A % B"
} -returnCodes error -result {cannot read "%" at position 2 of the function "A % B"}

test logic-1.6 {an empty function fails} -body {
    xd::logic::compile "  "
} -returnCodes error -result {the function "  " is empty}

test logic-1.7 {a dangling operator fails} -body {
    xd::logic::compile "A &"
} -returnCodes error -result {the function "A &" ends too early}

test logic-2.1 {a NAND2 input is sensitised only with the other input high} -body {
    xd::logic::sensitising_states "!(A*B)" {A B}
} -result {A {negative_unate {{B 1}}} B {negative_unate {{A 1}}}}

test logic-2.2 {a mux select is non-unate, with one state per sense} -body {
    dict get [xd::logic::sensitising_states "(!A0&!S) | (!A1&S)" {A0 A1 S}] S
} -result {negative_unate {{A0 0 A1 1}} positive_unate {{A0 1 A1 0}}}

test logic-2.3 {the full-adder sum gives two states of each sense per input} -body {
    set states [xd::logic::sensitising_states "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}]
    list [dict get $states A positive_unate] [dict get $states A negative_unate]
} -result {{{B 0 CIN 0} {B 1 CIN 1}} {{B 0 CIN 1} {B 1 CIN 0}}}

test logic-2.4 {the D1 arc of a2111oi has three side states} -body {
    llength [dict get [xd::logic::sensitising_states "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)" {A1 A2 B1 C1 D1}] D1 negative_unate]
} -result 3

test logic-2.5 {a mux4 data input has eight side states and a select sixteen} -body {
    set states [xd::logic::sensitising_states "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))" {A0 A1 A2 A3 S0 S1}]
    list [llength [dict get $states A2 positive_unate]] \
        [llength [dict get $states S0 positive_unate]] [llength [dict get $states S0 negative_unate]]
} -result {8 8 8}

test logic-2.6 {a function naming a pin that is not an input fails} -body {
    xd::logic::sensitising_states "!(A*C)" {A B}
} -returnCodes error -result {the function "!(A*C)" names C, which is not an input}

test logic-3.1 {the slowest state is picked in either order} -body {
    set fast {0 1.0e-10 5e-11}
    set slow {1 2.0e-10 4e-11}
    list [lindex [xd::logic::slowest [list $fast $slow]] 0] [lindex [xd::logic::slowest [list $slow $fast]] 0]
} -result {1 1}

test logic-3.2 {negative delays pick the one nearer zero} -body {
    lindex [xd::logic::slowest {{0 -3e-11 1e-10} {1 -1e-11 1e-10}}] 0
} -result 1

test logic-3.3 {equal delays keep the first} -body {
    list [lindex [xd::logic::slowest {{4 1e-10 1} {2 1e-10 2}}] 0] [lindex [xd::logic::slowest {{2 1e-10 2} {4 1e-10 1}}] 0]
} -result {4 2}

test logic-3.4 {no state to pick from fails} -body {
    xd::logic::slowest {}
} -returnCodes error -result {no state to pick the slowest from}

test logic-3.5 {a garbled state result fails} -body {
    xd::logic::slowest {{0 fast 1}}
} -returnCodes error -result {cannot read the state result "0 fast 1"}

test logic-4.1 {a state that is slowest at only one screen point is swept too} -body {
    set screen [dict create \
        p1 {{0 5 1} {1 3 1} {2 1 1}} \
        p2 {{0 5 1} {1 3 1} {2 1 1}} \
        p3 {{0 5 1} {1 3 1} {2 1 1}} \
        p4 {{0 5 1} {1 3 1} {2 1 1}} \
        p5 {{0 5 1} {1 3 1} {2 6 1}}]
    xd::logic::screen_choice $screen
} -result {{0 2} {0 4 2 1}}

test logic-4.2 {a state never slowest is not swept} -body {
    lindex [xd::logic::screen_choice [dict create p1 {{0 1 1} {1 2 1}} p2 {{0 1 1} {1 2 1}}]] 0
} -result 1

test logic-4.2a {a state that wins one point by 0.4 % is a tie, and by 0.6 % it is swept} -body {
    set result {}
    foreach other {100.4e-12 100.6e-12} {
        set screen [dict create \
            p1 {{0 100e-12 1} {1 90e-12 1}} \
            p2 {{0 100e-12 1} {1 90e-12 1}} \
            p3 [list {0 100e-12 1} [list 1 $other 1]]]
        lappend result [lindex [xd::logic::screen_choice $screen] 0]
    }
    set result
} -result {0 {0 1}}

test logic-4.2b {near zero, a win by 0.19 ps is a tie and one by 0.21 ps is not} -body {
    set result {}
    foreach other {1.19e-12 1.21e-12} {
        set screen [dict create p1 {{0 1e-12 1} {1 0 1}} p2 {{0 1e-12 1} {1 0 1}} p3 [list {0 1e-12 1} [list 1 $other 1]]]
        lappend result [lindex [xd::logic::screen_choice $screen] 0]
    }
    set result
} -result {0 {0 1}}

test logic-4.2c {the state slowest at the most points leads, in either order of the states} -body {
    set first [dict create p1 {{0 2 1} {1 1 1}} p2 {{0 1 1} {1 1.001 1}} p3 {{0 1 1} {1 1.001 1}}]
    set second [dict create p1 {{1 1 1} {0 2 1}} p2 {{1 1.001 1} {0 1 1}} p3 {{1 1.001 1} {0 1 1}}]
    list [xd::logic::screen_choice $first] [xd::logic::screen_choice $second]
} -result {{{0 1} {0 1 1 2}} {{0 1} {0 1 1 2}}}

test logic-4.3 {an empty screen fails} -body {
    xd::logic::screen_choice {}
} -returnCodes error -result {the screen holds no point}

test logic-5.1 {side states are named pin by pin} -body {
    list [xd::logic::state_name {A 1 B 0}] [xd::logic::state_name {}]
} -result {{A=1 B=0} {no side input}}

cleanupTests
