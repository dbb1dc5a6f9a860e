# Deck template and runner tests
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::xd_repo tests cases decks]
set work [exec mktemp -d -t xd_deck.XXXXXX]
set cache [file join $work cache]
set folder [file join $work runs]

# Read a test deck
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run jobs in the test folders
proc run_jobs {jobs {workers 1}} {
    return [xd::deck::run $jobs -workers $workers -cache $::cache -folder $::folder]
}

# Return the RC step job for one resistance
proc rc_job {id resistance} {
    set text [xd::deck::fill [file join $::cases rc_step.sp] [list r $resistance c 1e-12 point p1]]
    return [dict create id $id text $text label "rc $resistance ohm"]
}

# Return the included-subcircuit job
proc include_job {id {section ""}} {
    if {$section eq ""} {
        set section [case_text section.sp]
    }
    return [dict create id $id text [case_text rc_include.sp] files [list section.sp $section]]
}

# Read a text file
proc file_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text file
proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Check a delay against R C ln 2
proc near_ln2 {delay resistance capacitance} {
    expr {abs($delay / ($resistance * $capacitance * log(2)) - 1) < 1e-4}
}

# Fill templates
test deck-1.1 {fill substitutes every field and keeps the title} -body {
    set text [xd::deck::fill [file join $cases rc_step.sp] {r 1000 c 1e-12 point p1}]
    list [lindex [split $text \n] 0] [regexp {\{[a-z0-9_]+\}} $text] \
        [regexp {rnet in out 1000\n} $text] [regexp {cnet out 0 1e-12\n} $text] \
        [regexp {echo XD p1 delay} $text]
} -result {{RC step for the runner tests} 0 1 1 1}

test deck-1.2 {fill fails on an unfilled field} -body {
    xd::deck::fill [file join $cases rc_step.sp] {r 1000 point p1}
} -returnCodes error -match glob -result {*unfilled fields: c}

test deck-1.3 {fill fails on a key the template does not use} -body {
    xd::deck::fill [file join $cases rc_step.sp] {r 1000 c 1e-12 point p1 vdd 1.8}
} -returnCodes error -match glob -result {*does not use the keys: vdd}

test deck-1.4 {fill fails on a key written with braces} -body {
    xd::deck::fill [file join $cases rc_step.sp] {r 1000 {{c}} 1e-12 point p1}
} -returnCodes error -match glob -result {*unfilled fields: c}

test deck-1.5 {fill fails on an empty first line} -body {
    xd::deck::fill [file join $cases untitled.sp] {r 1000}
} -returnCodes error -match glob -result {*empty first line*}

test deck-1.6 {fill accepts a title line that starts with a star} -body {
    lrange [split [xd::deck::fill [file join $cases star_title.sp] {r 10}] \n] 0 1
} -result {{* A title line may start with a star} {r1 a 0 10}}

test deck-1.7 {fill fails on a missing template} -body {
    xd::deck::fill [file join $cases no_such_template.sp] {}
} -returnCodes error -match glob -result {cannot read template*}

test deck-1.8 {fields lists each name once, ignoring upper case and spaces} -body {
    xd::deck::fields "t\nr1 {a} {b_2} {a} {B} {c d} {}\n"
} -result {a b_2}

# Count workers
test deck-2.1 {XD_WORKERS sets the default worker count} -setup {
    set saved [array get ::env XD_WORKERS]
    set ::env(XD_WORKERS) 3
} -body {
    list [xd::deck::workers] [xd::deck::workers 2]
} -cleanup {
    unset ::env(XD_WORKERS)
    array set ::env $saved
} -result {3 2}

test deck-2.2 {a worker count that is not a positive integer fails} -setup {
    set saved [array get ::env XD_WORKERS]
    set ::env(XD_WORKERS) two
} -body {
    list [catch {xd::deck::workers} message] $message [catch {xd::deck::workers 0}]
} -cleanup {
    unset ::env(XD_WORKERS)
    array set ::env $saved
} -match glob -result {1 {*XD_WORKERS*"two"} 1}

test deck-2.3 {without XD_WORKERS the worker count is the core count} -setup {
    set saved [array get ::env XD_WORKERS]
    unset -nocomplain ::env(XD_WORKERS)
} -body {
    expr {[xd::deck::workers] == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -cleanup {
    array set ::env $saved
} -result 1

test deck-2.4 {OMP_NUM_THREADS of the caller does not cut the worker count} -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(XD_WORKERS)
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[xd::deck::workers] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result 1

# Parse output
test deck-3.1 {parse keeps good points and ignores measure errors} -body {
    xd::deck::parse "Circuit: rc\nXD p1 delay 6.93147E-10\nXD p1 slew 1.5e-9\nError: measure  never  trig(TRIG) : out of interval\nXD p2 delay -1E+99\n"
} -result {status ok error {} points {p1 {delay 6.93147e-10 slew 1.5e-9}} failed {p2 {delay: measure failed (value -1E+99)}}}

test deck-3.2 {parse fails the whole run on another Error line} -body {
    xd::deck::parse "XD p1 delay 1e-9\nError: unknown subckt: x1 a b c\n"
} -result {status failed error {ngspice reported "Error: unknown subckt: x1 a b c"} points {} failed {}}

test deck-3.3 {parse fails the whole run on a garbled XD line} -body {
    list [dict get [xd::deck::parse "XD p1 delay 1e-9\nXD p2 delay\n"] status] \
        [dict get [xd::deck::parse "XD p1 delay 1e-9 extra\n"] status]
} -result {failed failed}

test deck-3.4 {parse fails the whole run without an XD line} -body {
    xd::deck::parse "Circuit: rc\nNo. of Data Rows : 10\n"
} -result {status failed error {no XD line in the ngspice output} points {} failed {}}

test deck-3.5 {parse fails a point on each non-finite or garbled value} -body {
    set result [xd::deck::parse "XD a v INF\nXD b v -inf\nXD c v nan\nXD d v 1e999\nXD e v 0x10\nXD f v 1.0.0\nXD g v 2.5e-12\n"]
    list [dict keys [dict get $result failed]] [dict get $result points]
} -result {{a b c d e f} {g {v 2.5e-12}}}

test deck-3.6 {the sentinel limit fails at -1e98 and passes just above it} -body {
    set result [xd::deck::parse "XD at v -1e98\nXD below v -1.0001e98\nXD above v -0.9999e98\n"]
    list [dict keys [dict get $result failed]] [dict keys [dict get $result points]]
} -result {{at below} above}

test deck-3.7 {a value printed twice fails its point} -body {
    dict get [xd::deck::parse "XD p1 delay 1e-9\nXD p1 delay 2e-9\n"] failed
} -result {p1 {delay printed twice}}

# Key the cache
test deck-4.1 {the key changes with the version line, an environment value and a file name} -body {
    set job [include_job k]
    set base [xd::deck::key $job "ngspice-45"]
    list [expr {$base eq [xd::deck::key $job "ngspice-45"]}] \
        [expr {$base eq [xd::deck::key $job "ngspice-44"]}] \
        [expr {$base eq [xd::deck::key [dict merge $job {env {PDK x}}] "ngspice-45"]}] \
        [expr {$base eq [xd::deck::key [dict merge $job [list files [list other.sp [case_text section.sp]]]] "ngspice-45"]}] \
        [expr {$base eq [xd::deck::key [dict merge $job {id other label other}] "ngspice-45"]}]
} -result {1 0 0 0 1}

# Check jobs
test deck-5.1 {a job id used twice is an error} -body {
    run_jobs [list [rc_job same 1000] [rc_job same 2000]]
} -returnCodes error -match glob -result {*same appears twice}

test deck-5.2 {an unknown job key is an error} -body {
    run_jobs [list [dict merge [rc_job typo 1000] {file {a b}}]]
} -returnCodes error -match glob -result {*unknown key file*}

test deck-5.3 {a deck without a fixed seed fails before ngspice runs} -body {
    set before $xd::deck::launches
    set result [dict get [run_jobs [list [dict create id no_seed text [case_text no_seed.sp]]]] no_seed]
    list [dict get $result status] [dict get $result error] [dict get $result points] \
        [expr {$xd::deck::launches - $before}]
} -result {failed {deck lacks set rndseed=1 in its .control block} {} 0}

test deck-5.4 {a transient of exactly a million steps passes and one just past fails, the largest step counts when it is finer, and a window past 1 ms fails} -body {
    lmap line {
        {tran 1p 1u} {tran 1p 1.000001u} {tran 1n 1u 0 1p} {tran 1n 1.000001u 0 1p}
        {.TRAN 1ps 1us} {tran 1p 1.4u 0.5u 1p} {tran 1p 5n 0 1p uic} {tran 1e-12 2e-6}
        {tran 1n 1m} {tran 1u 1.000001m} {tran 2.6052e+06 2.815870e+08 0 2.6052e+06}
    } {
        set problem [xd::deck::window_problem "title\n.control\n$line\n.endc\n"]
        puts "deck: $line: [expr {$problem eq "" ? "passes" : $problem}]"
        expr {$problem eq "" ? "passes" : "fails"}
    }
} -result {passes fails passes fails passes passes passes fails passes fails fails}

test deck-5.5 {a transient that cannot be read, or with no positive step or window, fails} -body {
    lmap line {{tran 1p} {tran abc 5n} {tran 0 5n} {tran 1p 5n 6n} {tran 1p 5n 0 0} {tran 1p 5n 0 1p 2p}} {
        set problem [xd::deck::window_problem "title\n$line\n"]
        puts "deck: $line: $problem"
        expr {[string match "cannot read*" $problem] ? "unread" : [string match "*needs a positive step*" $problem] ? "not positive" : "passes"}
    }
} -result {unread unread {not positive} {not positive} {not positive} unread}

test deck-5.6 {SPICE numbers in a deck take a scale suffix, ignore unit letters after it and read a leading zero as decimal, and garbled ones give nothing} -body {
    lmap text {1p 1ps 2MEG 3meg 1m 1ms 5 5s 1e-9 .5n 010n 08 abc 1e {}} {
        set value [xd::spice_number $text 1]
        if {$value eq ""} {
            set value none
        } else {
            format %.6g $value
        }
    }
} -result {1e-12 1e-12 2e+06 3e+06 0.001 0.001 5 5 1e-09 5e-10 1e-08 8 none none none}

test deck-5.8 {a transient whose window is written with leading zeros reads them as decimal} -body {
    list [xd::deck::window_problem "title\ntran 02p 01100n\n"] \
        [string match "*spans 1100000 steps*" [xd::deck::window_problem "title\ntran 1p 01100n\n"]]
} -result {{} 1}

test deck-5.7 {a deck whose window holds five million steps fails at once, runs no ngspice and stores nothing} -body {
    set job [rc_job rc_long 1000]
    dict set job text [string map {{tran 1p 5n 0 1p} {tran 1f 5n 0 1f}} [dict get $job text]]
    set before $xd::deck::launches
    set result [dict get [run_jobs [list $job]] rc_long]
    list [dict get $result status] [string match "*spans 5000000 steps, more than the limit of 1000000*" [dict get $result error]] \
        [dict get $result points] [expr {$xd::deck::launches - $before}] \
        [file exists [xd::deck::cache_file $cache [xd::deck::key $job]]]
} -result {failed 1 {} 0 0}

# Run decks and reuse results
test deck-6.1 {a small RC deck returns its point} -body {
    set before $xd::deck::launches
    set result [dict get [run_jobs [list [rc_job rc_first 1000]]] rc_first]
    list [dict get $result status] [dict get $result error] [dict keys [dict get $result points]] \
        [near_ln2 [dict get $result points p1 delay] 1000 1e-12] [dict get $result failed] \
        [dict get $result cached] [expr {$xd::deck::launches - $before}] \
        [expr {[dict get $result seconds] > 0}] \
        [string match "*XD p1 delay*" [file_text [dict get $result log]]]
} -result {ok {} p1 1 {} 0 1 1 1}

test deck-6.2 {the second run of the same deck is a cache hit} -body {
    set first [dict get [run_jobs [list [rc_job rc_again 1050]]] rc_again]
    set before $xd::deck::launches
    set second [dict get [run_jobs [list [rc_job rc_again 1050]]] rc_again]
    list [dict get $first cached] [dict get $second cached] \
        [expr {[dict get $first points] eq [dict get $second points]}] \
        [expr {$xd::deck::launches - $before}] \
        [string match "*ngspice was not run*" [file_text [dict get $second log]]] \
        [string match "*XD p1*" [file_text [dict get $second log]]]
} -result {0 1 1 0 1 0}

test deck-6.3 {one changed character in the deck is a miss} -body {
    set job [rc_job rc_edit 1000]
    run_jobs [list $job]
    set text [dict get $job text]
    set at [string first "tran 1p 5n" $text]
    dict set job text [string replace $text $at+8 $at+8 6]
    set before $xd::deck::launches
    set result [dict get [run_jobs [list $job]] rc_edit]
    list [dict get $result status] [dict get $result cached] [expr {$xd::deck::launches - $before}] \
        [near_ln2 [dict get $result points p1 delay] 1000 1e-12]
} -result {ok 0 1 1}

test deck-6.4 {an included file is written beside the deck, and one changed character in it is a miss} -body {
    set first [dict get [run_jobs [list [include_job inc]]] inc]
    set hit [dict get [run_jobs [list [include_job inc]]] inc]
    set section [string map {{csection b 0 1p} {csection b 0 2p}} [case_text section.sp]]
    set before $xd::deck::launches
    set changed [dict get [run_jobs [list [include_job inc $section]]] inc]
    list [dict get $first status] [near_ln2 [dict get $first points include delay] 1000 1e-12] \
        [dict get $hit cached] [dict get $changed cached] [expr {$xd::deck::launches - $before}] \
        [near_ln2 [dict get $changed points include delay] 1000 2e-12]
} -result {ok 1 1 0 1 1}

test deck-6.5 {a garbage cache entry is a miss that runs again and repairs the entry} -body {
    set job [rc_job rc_garbage 1100]
    run_jobs [list $job]
    set entry [xd::deck::cache_file $cache [xd::deck::key $job]]
    write_text $entry "garbage [string repeat \{ 3] \x00 not an entry\n"
    set before $xd::deck::launches
    set again [dict get [run_jobs [list $job]] rc_garbage]
    set after [dict get [run_jobs [list $job]] rc_garbage]
    list [dict get $again cached] [dict get $again status] [expr {$xd::deck::launches - $before}] \
        [dict size [xd::deck::cache_read $cache [xd::deck::key $job]]] [dict get $after cached] \
        [expr {[dict get $after points] eq [dict get $again points]}]
} -result {0 ok 1 6 1 1}

test deck-6.6 {a truncated cache entry is a miss that runs again and repairs the entry} -body {
    set job [rc_job rc_truncated 1200]
    run_jobs [list $job]
    set entry [xd::deck::cache_file $cache [xd::deck::key $job]]
    set whole [file_text $entry]
    set misses {}
    foreach cut [list 10 [expr {[string length $whole] / 2}]] {
        write_text $entry [string range $whole 0 end-$cut]
        set before $xd::deck::launches
        set result [dict get [run_jobs [list $job]] rc_truncated]
        lappend misses [dict get $result cached] [expr {$xd::deck::launches - $before}]
    }
    set repaired [xd::deck::cache_read $cache [xd::deck::key $job]]
    list $misses [expr {[dict get $repaired points] eq [dict get $result points]}]
} -result {{0 1 0 1} 1}

test deck-6.7 {a cache entry that lacks a key is a miss} -body {
    set job [rc_job rc_keyless 1300]
    run_jobs [list $job]
    set entry [xd::deck::cache_file $cache [xd::deck::key $job]]
    write_text $entry [join [lsearch -all -inline -not -glob [split [file_text $entry] \n] seconds*] \n]
    set result [dict get [run_jobs [list $job]] rc_keyless]
    list [dict get $result cached] [dict get $result status]
} -result {0 ok}

test deck-6.12 {a cache entry with one changed digit of a delay or of its CPU time is a miss that runs again and repairs the entry} -body {
    set job [rc_job rc_digit 1400]
    set first [dict get [run_jobs [list $job]] rc_digit]
    set entry [xd::deck::cache_file $cache [xd::deck::key $job]]
    set whole [file_text $entry]
    set delay [dict get $first points p1 delay]
    set checks {}
    foreach {name from} [list points $delay cpu [dict get $first cpu]] {

        # Change the first digit of the value
        set at [string first "$name " $whole]
        set at [string first $from $whole $at]
        set digit [string index $from 0]
        set changed [string replace $whole $at $at [expr {$digit == 9 ? 8 : $digit + 1}]]
        write_text $entry $changed
        set before $xd::deck::launches
        set result [dict get [run_jobs [list $job]] rc_digit]
        lappend checks [expr {$changed ne $whole}] [dict get $result cached] [expr {$xd::deck::launches - $before}] \
            [expr {[dict get $result points p1 delay] == $delay}] [expr {[file_text $entry] ne $changed}]
    }
    set hit [dict get [run_jobs [list $job]] rc_digit]
    list $checks [dict get $hit cached]
} -result {{1 0 1 1 1 1 0 1 1 1} 1}

test deck-6.13 {an entry written without a checksum or with a garbled one is a miss} -body {
    set job [rc_job rc_sum 1500]
    run_jobs [list $job]
    set entry [xd::deck::cache_file $cache [xd::deck::key $job]]
    set whole [file_text $entry]
    set lines [split $whole \n]
    set without [join [lsearch -all -inline -not -glob $lines {sum *}] \n]
    set garbled [string map {{sum } {sum 0}} $whole]
    set misses {}
    foreach text [list $without $garbled] {
        write_text $entry $text
        lappend misses [dict size [xd::deck::cache_read $cache [xd::deck::key $job]]]
    }
    list [llength [lsearch -all -glob $lines {sum *}]] $misses
} -result {1 {0 0}}

test deck-6.8 {an unknown subcircuit fails the run with no points and no cache entry} -body {
    set job [dict create id unknown text [case_text unknown_cell.sp]]
    set result [dict get [run_jobs [list $job]] unknown]
    list [dict get $result status] [dict get $result points] [dict get $result failed] \
        [string match "*unknown subckt*" [dict get $result error]] \
        [file exists [xd::deck::cache_file $cache [xd::deck::key $job]]]
} -result {failed {} {} 1 0}

test deck-6.9 {a failed measure fails its point while another point passes} -body {
    set result [dict get [run_jobs [list [dict create id two text [case_text two_points.sp]]]] two]
    list [dict get $result status] [dict keys [dict get $result points]] \
        [near_ln2 [dict get $result points reached delay] 1000 1e-12] \
        [dict keys [dict get $result failed]] [dict exists $result points unreached]
} -result {ok reached 1 unreached 0}

test deck-6.10 {a non-finite value fails its point} -body {
    set result [dict get [run_jobs [list [dict create id inf text [case_text non_finite.sp]]]] inf]
    list [dict get $result status] [dict keys [dict get $result points]] [dict get $result failed]
} -result {ok finite {infinite {huge: value INF is not finite}}}

test deck-6.11 {two workers run four decks and every result comes back} -body {
    set jobs {}
    foreach resistance {1500 2500 3500 4500} {
        lappend jobs [rc_job pair$resistance $resistance]
    }
    set before $xd::deck::launches
    set results [run_jobs $jobs 2]
    set checks {}
    foreach resistance {1500 2500 3500 4500} {
        set result [dict get $results pair$resistance]
        lappend checks [dict get $result status] [dict get $result cached] \
            [near_ln2 [dict get $result points p1 delay] $resistance 1e-12]
    }
    list [dict keys $results] $checks [expr {$xd::deck::launches - $before}] \
        [file exists [file join $folder worker1 deck.sp]] [file exists [file join $folder worker2 deck.sp]]
} -result {{pair1500 pair2500 pair3500 pair4500} {ok 0 1 ok 0 1 ok 0 1 ok 0 1} 4 1 1}

# Handle ngspice processes
test deck-7.1 {without ngspice on PATH every job fails and says so} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $work empty]
    file mkdir $::env(PATH)
} -body {
    set result [dict get [run_jobs [list [rc_job nopath 1000]]] nopath]
    list [dict get $result status] [dict get $result error] [dict get $result points]
} -cleanup {
    set ::env(PATH) $saved
} -result {failed {ngspice is not on PATH} {}}

test deck-7.2 {an ngspice that cannot start fails every job} -setup {
    set saved $::env(PATH)
    set bin [file join $work broken]
    file mkdir $bin
    write_text [file join $bin ngspice] "#!/nonexistent/interpreter\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin
} -body {
    set result [dict get [run_jobs [list [rc_job broken 1000]]] broken]
    list [dict get $result status] [string match "ngspice cannot start*" [dict get $result error]]
} -cleanup {
    set ::env(PATH) $saved
} -result {failed 1}

test deck-7.3 {the job environment reaches ngspice with one thread, and a non-zero exit fails the run} -setup {
    set saved $::env(PATH)
    set bin [file join $work stand_in]
    file mkdir $bin
    write_text [file join $bin ngspice] [join {
        {#!/bin/sh}
        {if [ "$1" = "-v" ]; then echo "** ngspice stand-in for the runner tests"; exit 0; fi}
        {[ -f deck.sp ] && echo "XD folder deck 1"}
        {echo "XD env probe ${XD_PROBE:-0}"}
        {echo "XD env threads ${OMP_NUM_THREADS:-0}"}
        {exit ${XD_EXIT:-0}}
    } \n]\n
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$saved
} -body {
    set text [dict get [rc_job x 1000] text]
    set results [run_jobs [list \
        [dict create id probe text $text env {XD_PROBE 7 OMP_NUM_THREADS 4}] \
        [dict create id exit text $text env {XD_EXIT 3}]]]
    list [dict get $results probe points] [dict get $results exit status] \
        [dict get $results exit error] [dict get $results exit points] \
        [info exists ::env(XD_PROBE)]
} -cleanup {
    set ::env(PATH) $saved
} -result {{folder {deck 1.0} env {probe 7.0 threads 1.0}} failed {ngspice exited with status 3} {} 0}

# Time ngspice runs
test deck-9.1 {a real run reports the CPU time of ngspice, and a hit keeps it} -body {
    # Take a step fine enough that ngspice runs for about a second
    set job [rc_job rc_cpu 1700]
    dict set job text [string map {"tran 1p 5n 0 1p" "tran 0.05p 5n 0 0.05p"} [dict get $job text]]
    set first [dict get [run_jobs [list $job]] rc_cpu]
    set second [dict get [run_jobs [list $job]] rc_cpu]
    list [expr {[dict get $first cpu] > 0}] [dict get $second cached] \
        [expr {[dict get $second cpu] == [dict get $first cpu]}] [dict size [dict get $first points]]
} -result {1 1 1 1}

# Run session jobs
# Each session job sends its points as commands to one "ngspice -p" process
# per worker, which keeps the parsed RC deck of rc_session.sp.

# Return the session deck text
proc session_text {{capacitance 1e-12}} {
    return [xd::deck::fill [file join $::cases rc_session.sp] [list r 1000 c $capacitance]]
}

# Return the commands of one RC point
proc session_commands {point resistance {step 1p}} {
    return [join [list \
        "alter rnet $resistance" \
        "tran $step 5n 0 $step" \
        "let delay = -1e99" \
        "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1" \
        "echo XD $point delay \$&delay" \
        "destroy all"] \n]
}

# Return a session job of one RC point
proc session_job {id resistance {capacitance 1e-12}} {
    return [dict create id $id text [session_text $capacitance] \
        commands [session_commands p1 $resistance] label "session rc $resistance ohm"]
}

# Return the open session of a worker, or nothing
proc open_session {{worker 1}} {
    set name [list [file normalize $::folder] $worker]
    if {![info exists xd::deck::sessions($name)]} {
        return {}
    }
    return $xd::deck::sessions($name)
}

# Stop the test run if a session test hangs
proc watch {name} {
    return [after 60000 [list apply {{name} {
        puts "$name hung; stopping"
        exit 1
    }} $name]]
}

test deck-10.1 {two session jobs with one deck start one process and give R C ln 2, and a job with another deck starts a second} -setup {
    xd::deck::close_sessions
} -body {
    set before $xd::deck::launches
    set results [run_jobs [list [session_job s_first 2100] [session_job s_second 4100]]]
    set one [expr {$xd::deck::launches - $before}]
    set pid [dict get [open_session] pid]
    set other [dict get [run_jobs [list [session_job s_other 2100 2e-12]]] s_other]
    list [dict get $results s_first status] [dict get $results s_second status] \
        [near_ln2 [dict get $results s_first points p1 delay] 2100 1e-12] \
        [near_ln2 [dict get $results s_second points p1 delay] 4100 1e-12] \
        [dict get $results s_first cached] [dict get $results s_second cached] $one \
        [dict get $other status] [near_ln2 [dict get $other points p1 delay] 2100 2e-12] \
        [expr {$xd::deck::launches - $before}] [expr {[dict get [open_session] pid] != $pid}] \
        [file exists /proc/$pid]
} -result {ok ok 1 1 0 0 1 ok 1 2 1 0}

test deck-10.2 {a session survives between two runs} -setup {
    xd::deck::close_sessions
} -body {
    set before $xd::deck::launches
    set first [dict get [run_jobs [list [session_job s_run1 2200]]] s_run1]
    set pid [dict get [open_session] pid]
    set second [dict get [run_jobs [list [session_job s_run2 4200]]] s_run2]
    list [dict get $first status] [dict get $second status] [dict get $second cached] \
        [near_ln2 [dict get $second points p1 delay] 4200 1e-12] \
        [expr {$xd::deck::launches - $before}] [expr {[dict get [open_session] pid] == $pid}] \
        [dict get [open_session] jobs] [string match "*job 2 of the session*" [file_text [dict get $second log]]]
} -result {ok ok 0 1 1 1 2 1}

test deck-10.3 {the key of a session job covers its commands, and a job without commands keeps the key of before} -body {
    set job [session_job s_key 2300]
    set base [xd::deck::key $job ngspice-45]
    set digit [dict merge $job [list commands [session_commands p1 2301]]]
    set batch [dict create id fixed text "Fixed key\n.control\nset num_threads=1\nset rndseed=1\n.endc\n.end\n" \
        files [list inc.sp "r1 a 0 1k\n"] env {PDK sky130A}]
    list [expr {$base eq [xd::deck::key $job ngspice-45]}] \
        [expr {$base eq [xd::deck::key $digit ngspice-45]}] \
        [expr {$base eq [xd::deck::key [dict merge $job {id other label other}] ngspice-45]}] \
        [expr {[xd::deck::key [dict remove $job commands] ngspice-45] eq [xd::deck::key [dict merge $job {commands {}}] ngspice-45]}] \
        [xd::deck::key $batch ngspice-45]
} -result {1 0 1 0 32614fa0ab9d1eaf96151b58801879771463c69c327f3d5b808f07dd736f04f3}

test deck-10.4 {a session job with a transient past the window in its commands, a deck without fixed threads or an open control block is refused before any process starts} -setup {
    xd::deck::close_sessions
} -body {
    set long [session_job s_long 2400]
    dict set long commands [string map {{tran 1p 5n 0 1p} {tran 1p 2m 0 1p}} [dict get $long commands]]
    set threads [session_job s_threads 2400]
    dict set threads text [string map [list "set num_threads=1\n" ""] [dict get $threads text]]
    set block [session_job s_block 2400]
    dict set block commands "repeat 2\n[dict get $block commands]"
    set before $xd::deck::launches
    set results [run_jobs [list $long $threads $block]]
    list [string match "*ends at 0.002 s, past the limit*" [dict get $results s_long error]] \
        [dict get $results s_threads error] \
        [string match "*leave 1 control block(s) open*" [dict get $results s_block error]] \
        [lsort -unique [lmap id {s_long s_threads s_block} {dict get $results $id status}]] \
        [expr {$xd::deck::launches - $before}] [open_session] \
        [file exists [xd::deck::cache_file $cache [xd::deck::key $long]]]
} -result {1 {deck lacks set num_threads=1 in its .control block and its commands} 1 failed 0 {} 0}

test deck-10.5 {a session job whose commands raise an ngspice error fails, and the next job starts a new process and passes} -setup {
    xd::deck::close_sessions
} -body {
    set bad [session_job s_error 2500]
    dict set bad commands "alter nosuch 5\n[dict get $bad commands]"
    set before $xd::deck::launches
    set failed [dict get [run_jobs [list $bad]] s_error]
    set closed [open_session]
    set next [dict get [run_jobs [list [session_job s_after 2500]]] s_after]
    list [dict get $failed status] [dict get $failed error] $closed \
        [file exists [xd::deck::cache_file $cache [xd::deck::key $bad]]] \
        [dict get $next status] [near_ln2 [dict get $next points p1 delay] 2500 1e-12] \
        [expr {$xd::deck::launches - $before}]
} -result {failed {ngspice reported "Error: no such device or model name nosuch"} {} 0 ok 1 2}

test deck-10.6 {a session job's CPU time is a finite non-negative number read from /proc, a long job's is positive, and a hit keeps it} -setup {
    xd::deck::close_sessions
} -body {
    set quick [dict get [run_jobs [list [session_job s_quick 2600]]] s_quick]
    set job [dict create id s_slow text [session_text] commands [session_commands p1 2600 0.05p]]
    set slow [dict get [run_jobs [list $job]] s_slow]
    set hit [dict get [run_jobs [list $job]] s_slow]
    lassign [xd::deck::process_stat [pid]] name state ticks
    list [dict get $quick status] [string is double -strict [dict get $quick cpu]] \
        [expr {[dict get $quick cpu] >= 0 && [dict get $quick cpu] < 60}] \
        [dict get $slow status] [expr {[dict get $slow cpu] > 0}] \
        [expr {[dict get $slow cpu] < [dict get $slow seconds] + 0.5}] \
        [dict get $hit cached] [expr {[dict get $hit cpu] == [dict get $slow cpu]}] \
        [string is entier -strict $ticks] [catch {xd::deck::process_stat 999999999}]
} -result {ok 1 1 ok 1 1 1 1 1 1}

test deck-10.7 {a process that ends in the middle of a job fails it with a message and does not hang, and the next job starts afresh} -setup {
    xd::deck::close_sessions
    set watchdog [watch deck-10.7]
} -body {
    set job [session_job s_quit 2700]
    dict set job commands "[dict get $job commands]\nquit"
    set before $xd::deck::launches
    set ended [dict get [run_jobs [list $job]] s_quit]
    set next [dict get [run_jobs [list [session_job s_quit_after 2700]]] s_quit_after]
    list [dict get $ended status] [dict get $ended error] [dict get $ended points] \
        [string match "*ngspice ended before the end marker*" [file_text [dict get $ended log]]] \
        [dict get $next status] [expr {$xd::deck::launches - $before}]
} -cleanup {
    after cancel $watchdog
} -result {failed {ngspice ended before the end marker of the job: ngspice exited with status 0} {} 1 ok 2}

test deck-10.8 {a cache hit neither starts nor touches a session} -setup {
    xd::deck::close_sessions
} -body {
    run_jobs [list [session_job s_hit 2800]]
    set session [open_session]
    set before $xd::deck::launches
    set hit [dict get [run_jobs [list [session_job s_hit 2800]]] s_hit]
    list [dict get $hit cached] [expr {$xd::deck::launches - $before}] [expr {[open_session] eq $session}] \
        [string match "*ngspice was not run*" [file_text [dict get $hit log]]]
} -result {1 0 1 1}

test deck-10.9 {a worker takes the queued jobs of its open session first} -setup {
    xd::deck::close_sessions
} -body {
    set before $xd::deck::launches
    set results [run_jobs [list [session_job s_a1 2900] [session_job s_b1 1500 3e-12] [session_job s_a2 3900]]]
    list [dict keys $results] [lmap id {s_a1 s_b1 s_a2} {dict get $results $id status}] \
        [near_ln2 [dict get $results s_b1 points p1 delay] 1500 3e-12] \
        [near_ln2 [dict get $results s_a2 points p1 delay] 3900 1e-12] \
        [expr {$xd::deck::launches - $before}]
} -result {{s_a1 s_b1 s_a2} {ok ok ok} 1 1 2}

test deck-10.10 {two workers keep one session each across runs, and a later run with one worker and a batch job closes both} -setup {
    xd::deck::close_sessions
} -body {
    set before $xd::deck::launches
    set first [run_jobs [list [session_job s_w1 3100] [session_job s_w2 3200] [session_job s_w3 3300] [session_job s_w4 3400]] 2]
    set started [expr {$xd::deck::launches - $before}]
    set pids [list [dict get [open_session 1] pid] [dict get [open_session 2] pid]]
    set second [run_jobs [list [session_job s_w5 3500] [session_job s_w6 3600]] 2]
    set kept [expr {$xd::deck::launches - $before}]
    set same [expr {[list [dict get [open_session 1] pid] [dict get [open_session 2] pid]] eq $pids}]
    set batch [dict get [run_jobs [list [rc_job s_batch 3700]] 1] s_batch]
    list [lsort -unique [lmap {id result} [concat $first $second] {dict get $result status}]] \
        $started $kept $same [dict get $batch status] [open_session 1] [open_session 2] \
        [file exists /proc/[lindex $pids 0]] [file exists /proc/[lindex $pids 1]]
} -result {ok 2 2 1 ok {} {} 0 0}

test deck-10.11 {a session deck whose .control block prints points fails, since later jobs would not see them} -setup {
    xd::deck::close_sessions
} -body {
    set job [dict create id s_control text [dict get [rc_job x 3800] text] commands [session_commands p2 3800]]
    set result [dict get [run_jobs [list $job]] s_control]
    list [dict get $result status] [string match "*.control block of a session deck printed \"XD p1 delay*" [dict get $result error]] \
        [open_session]
} -result {failed 1 {}}

test deck-10.12 {close_sessions ends every session process} -body {
    run_jobs [list [session_job s_close1 900 4e-12] [session_job s_close2 900 5e-12]] 2
    set pids [list [dict get [open_session 1] pid] [dict get [open_session 2] pid]]
    set alive [lmap pid $pids {file exists /proc/$pid}]
    xd::deck::close_sessions
    list $alive [lmap pid $pids {file exists /proc/$pid}] [array size xd::deck::sessions]
} -result {{1 1} {0 0} 0}

# Clean up
xd::deck::close_sessions
file delete -force $work
cleanupTests
