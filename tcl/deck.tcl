# Deck templates and runner
package require sha256

namespace eval xd::deck {
    variable versions [dict create]
    variable launches 0
    variable serial 0
    variable runs
    variable outputs
    array set runs {}
    array set outputs {}
    variable entry_header "# Deck result cached by xd::deck::run"

    # Fail values at or below -1e98, since decks preset each measure to -1e99
    variable sentinel -1e98

    # A transient's window holds at most this many of its steps. The wire
    # runs' step rule stops at 200,000 steps, so a deck past this limit
    # most likely carries a unit error and would run for hours.
    variable point_limit 1e6

    # A transient ends within this many seconds, 200 times the scout's
    # longest window of 5 us. Past it the decks' input pulses, whose period
    # is 2 s, would also set a breakpoint every second.
    variable window_limit 1e-3

    # Open ngspice sessions, keyed by run folder and worker number
    # Each holds one "ngspice -p" process that keeps its parsed circuit
    # across jobs and across calls of run.
    variable sessions
    array set sessions {}

    # Clock ticks per second of /proc/PID/stat, read once
    variable clock_ticks ""

    # Words that open a control block, which ngspice closes at "end"
    variable block_words {if while repeat dowhile foreach}
}

# Fill a template
proc xd::deck::fill {template map} {
    if {[catch {open $template} channel]} {
        error "cannot read template $template: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Check the title line
    if {[string trim [lindex [split $text \n] 0]] eq ""} {
        error "template $template has an empty first line; a SPICE deck starts with its title"
    }

    # Match fields and keys
    if {[catch {dict size $map}]} {
        error "fill map for $template is not a dict"
    }
    set used [fields $text]
    set unfilled {}
    foreach name $used {
        if {![dict exists $map $name]} {
            lappend unfilled $name
        }
    }
    set unused {}
    foreach name [dict keys $map] {
        if {$name ni $used} {
            lappend unused $name
        }
    }
    if {[llength $unfilled]} {
        error "template $template has unfilled fields: [join $unfilled {, }]"
    }
    if {[llength $unused]} {
        error "template $template does not use the keys: [join $unused {, }]"
    }

    # Substitute
    set pairs {}
    dict for {name value} $map {
        lappend pairs "{$name}" $value
    }
    return [string map $pairs $text]
}

# List the template fields
proc xd::deck::fields {text} {
    set names {}
    foreach field [regexp -all -inline {\{[a-z0-9_]+\}} $text] {
        lappend names [string range $field 1 end-1]
    }
    return [lsort -unique $names]
}

# Return the worker count
proc xd::deck::workers {{requested ""}} {
    set origin "-workers"
    if {$requested eq "" && [info exists ::env(XD_WORKERS)] && $::env(XD_WORKERS) ne ""} {
        set requested $::env(XD_WORKERS)
        set origin XD_WORKERS
    }
    if {$requested eq ""} {
        # Count the cores without OMP_NUM_THREADS, which nproc would obey and which ngspice runs set to 1
        if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} requested]} {
            error "cannot count the cores with nproc: $requested"
        }
        set origin nproc
    }
    if {![regexp {^[1-9][0-9]*$} $requested]} {
        error "worker count from $origin must be a positive integer, not \"$requested\""
    }
    return $requested
}

# Find ngspice on PATH
proc xd::deck::executable {} {
    set path ""
    if {[info exists ::env(PATH)]} {
        set path $::env(PATH)
    }
    foreach directory [split $path :] {
        if {$directory eq ""} {
            continue
        }
        set file [file join $directory ngspice]
        if {[file isfile $file] && [file executable $file]} {
            return $file
        }
    }
    error "ngspice is not on PATH"
}

# Read the version line once per executable
proc xd::deck::version {executable} {
    variable versions
    if {[dict exists $versions $executable]} {
        return [dict get $versions $executable]
    }
    if {[catch {exec $executable -v </dev/null 2>@1} output]} {
        error "ngspice cannot start ($executable -v): $output"
    }
    foreach line [split $output \n] {
        if {[string match *ngspice* $line]} {
            dict set versions $executable [string trim $line]
            return [string trim $line]
        }
    }
    error "$executable -v printed no line holding ngspice"
}

# Read an optional dict of a job
proc xd::deck::optional_dict {job key id} {
    set value {}
    if {[dict exists $job $key]} {
        set value [dict get $job $key]
    }
    if {[catch {dict size $value}]} {
        error "$key of deck job $id is not a dict"
    }
    return $value
}

# Check and complete the job list
proc xd::deck::normalize {jobs} {
    set known {id text files env label commands}
    set ids {}
    set result {}
    foreach job $jobs {
        if {[catch {dict size $job}]} {
            error "deck job is not a dict: [string range $job 0 80]"
        }
        foreach key [dict keys $job] {
            if {$key ni $known} {
                error "deck job has the unknown key $key; keys are [join $known {, }]"
            }
        }
        foreach key {id text} {
            if {![dict exists $job $key]} {
                error "deck job lacks the key $key"
            }
        }

        # Check the id
        set id [dict get $job id]
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $id]} {
            error "deck job id \"$id\" must be usable as a file name (letters, digits, _ . + -)"
        }
        if {$id in $ids} {
            error "deck job id $id appears twice"
        }
        lappend ids $id

        # Check the files
        set files [optional_dict $job files $id]
        foreach name [dict keys $files] {
            if {$name in {"" . .. deck.sp} || [file tail $name] ne $name} {
                error "deck job $id has the file name \"$name\"; use a plain name other than deck.sp"
            }
        }

        # Check the environment
        set environment [optional_dict $job env $id]
        foreach name [dict keys $environment] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "deck job $id sets the environment variable \"$name\""
            }
        }

        set label $id
        if {[dict exists $job label]} {
            set label [dict get $job label]
        }
        set entry [dict create id $id text [dict get $job text] files $files \
            env $environment label $label]

        # Keep the commands only when given, since they make a session job
        if {[dict exists $job commands]} {
            dict set entry commands [dict get $job commands]
        }
        lappend result $entry
    }
    return $result
}

# Return the settings a deck lacks
# The commands of a session job count as lines of its .control block.
proc xd::deck::missing_settings {text {commands ""}} {
    set control {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend control $line
        }
    }
    lappend control {*}[split $commands \n]
    set control [join $control \n]
    set missing {}
    foreach {name pattern} {
        num_threads=1 {(?n)^\s*set\s+num_threads\s*=\s*1\s*$}
        rndseed=1 {(?n)^\s*set\s+rndseed\s*=\s*1\s*$}
    } {
        if {![regexp $pattern $control]} {
            lappend missing "set $name"
        }
    }
    return $missing
}

# Return why a deck's transients are too long, or nothing
# Each tran line must give a positive step and stop, must end within the
# window limit, and its window over its finest step (the step or the
# largest step, whichever is smaller) must stay within the point limit.
proc xd::deck::window_problem {text} {
    variable point_limit
    variable window_limit
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.?tran\s+(.*)$} $line -> rest]} {
            continue
        }
        set words [lsearch -all -inline -not -nocase [regexp -inline -all {\S+} $rest] uic]
        if {[llength $words] < 2 || [llength $words] > 4} {
            return "cannot read the transient \"[string trim $line]\""
        }
        set values {}
        foreach word $words {
            set value [xd::spice_number $word 1]
            if {$value eq ""} {
                return "cannot read the transient \"[string trim $line]\""
            }
            lappend values $value
        }
        lassign $values step stop start largest
        if {$start eq ""} {
            set start 0.0
        }
        if {!($step > 0) || !($stop > $start) || ($largest ne "" && !($largest > 0))} {
            return "the transient \"[string trim $line]\" needs a positive step and a stop after its start"
        }
        if {$stop > $window_limit} {
            return [format "the transient \"%s\" ends at %.7g s, past the limit of %.7g s; check the units of its window" \
                [string trim $line] $stop $window_limit]
        }
        set finest [expr {$largest eq "" ? $step : min($step, $largest)}]
        set points [expr {($stop - $start) / $finest}]
        if {$points > $point_limit} {
            return [format "the transient \"%s\" spans %.7g steps, more than the limit of %.7g; check the units of its window and step" \
                [string trim $line] $points $point_limit]
        }
    }
    return ""
}

# Return the cache key of a job
proc xd::deck::key {job {version ""}} {
    if {$version eq ""} {
        set version [version [executable]]
    }
    set job [lindex [normalize [list $job]] 0]
    set text [dict get $job text]
    set data "xd deck key 1\n"
    append data "version [string length $version]\n$version\n"
    append data "deck [string length $text]\n$text\n"
    set files [dict get $job files]
    foreach name [lsort [dict keys $files]] {
        set content [dict get $files $name]
        append data "file [string length $name] $name [string length $content]\n$content\n"
    }

    # Key the environment too, since PDK selects the models that .spiceinit loads
    set environment [dict get $job env]
    foreach name [lsort [dict keys $environment]] {
        set value [dict get $environment $name]
        append data "env $name [string length $value]\n$value\n"
    }

    # Key the commands of a session job, and leave the key of a batch job as it was
    if {[dict exists $job commands]} {
        set commands [dict get $job commands]
        append data "commands [string length $commands]\n$commands\n"
    }
    return [sha2::sha256 -hex -- [encoding convertto utf-8 $data]]
}

# Return the cache entry path
proc xd::deck::cache_file {directory key} {
    return [file join $directory $key.result]
}

# Return why a value is not good, or nothing
proc xd::deck::bad_value {value} {
    variable sentinel
    if {[regexp -nocase {^[-+]?(inf|infinity|nan)} $value]} {
        return "value $value is not finite"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return "value \"$value\" is not a number"
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
        return "value $value is not finite"
    }
    if {$number <= $sentinel} {
        return "measure failed (value $value)"
    }
    return ""
}

# Parse ngspice output into points
proc xd::deck::parse {output} {
    set values [dict create]
    set reasons [dict create]
    set order {}
    set count 0
    foreach line [split $output \n] {
        set line [string trimright $line]
        set bare [string trimleft $line]

        # Stop at an ngspice error
        # A failed measure also prints an Error line, but it fails only its point.
        if {[string match Error* $bare] && ![string match {Error: measure*} $bare]} {
            return [failure "ngspice reported \"$bare\""]
        }

        if {![regexp {^XD(\s|$)} $line]} {
            continue
        }
        if {![regexp {^XD\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> point name value]} {
            return [failure "unparsed XD line \"$line\""]
        }
        incr count
        if {$point ni $order} {
            lappend order $point
        }

        # Sort the value
        if {[dict exists $values $point $name] || [dict exists $reasons $point $name]} {
            dict set reasons $point $name "$name printed twice"
            continue
        }
        set reason [bad_value $value]
        if {$reason ne ""} {
            dict set reasons $point $name "$name: $reason"
        } else {
            dict set values $point $name [expr {double($value)}]
        }
    }
    if {$count == 0} {
        return [failure "no XD line in the ngspice output"]
    }

    # Keep whole points only
    set points [dict create]
    set failed [dict create]
    foreach point $order {
        if {[dict exists $reasons $point]} {
            dict set failed $point [join [dict values [dict get $reasons $point]] "; "]
        } else {
            dict set points $point [dict get $values $point]
        }
    }
    return [dict create status ok error "" points $points failed $failed]
}

# Return a failed result
proc xd::deck::failure {message} {
    return [dict create status failed error $message points {} failed {}]
}

# Read a cache entry, or nothing on a miss
proc xd::deck::cache_read {directory key} {
    variable entry_header
    set file [cache_file $directory $key]
    if {![file isfile $file]} {
        return {}
    }
    if {[catch {
        set channel [open $file]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    }]} {
        return {}
    }

    # Check the layout
    set lines [split $text \n]
    if {[lindex $lines 0] ne $entry_header} {
        return {}
    }
    set body [join [lrange $lines 1 end] \n]
    if {![string is list $body] || [llength $body] != 16} {
        return {}
    }
    if {[dict keys $body] ne {status error points failed seconds cpu sum key}} {
        return {}
    }
    if {[dict get $body key] ne $key || [dict get $body status] ne "ok" || [dict get $body error] ne ""} {
        return {}
    }
    if {[dict get $body sum] ne [entry_sum $body]} {
        return {}
    }

    # Check the numbers
    set points [dict get $body points]
    if {![string is list $points] || [llength $points] % 2} {
        return {}
    }
    dict for {point values} $points {
        if {![string is list $values] || [llength $values] % 2 || [llength $values] == 0} {
            return {}
        }
        dict for {name value} $values {
            if {[bad_value $value] ne ""} {
                return {}
            }
        }
    }
    set failed [dict get $body failed]
    if {![string is list $failed] || [llength $failed] % 2} {
        return {}
    }
    foreach name {seconds cpu} {
        set value [dict get $body $name]
        if {![string is double -strict $value] || [bad_value $value] ne "" || $value < 0} {
            return {}
        }
    }
    return [dict create status ok error "" points $points failed $failed \
        seconds [dict get $body seconds] cpu [dict get $body cpu]]
}

# Give the checksum of a cache entry
# It covers the status and measurements as they are written, so an entry
# with one changed digit is a miss.
proc xd::deck::entry_sum {result} {
    set text ""
    foreach name {status error points failed seconds cpu} {
        append text [list $name [dict get $result $name]] \n
    }
    return [sha2::sha256 -hex -- [encoding convertto utf-8 $text]]
}

# Write a cache entry
proc xd::deck::cache_write {directory key result} {
    variable entry_header
    variable serial
    set text "$entry_header\n"
    foreach name {status error points failed seconds cpu} {
        append text [list $name [dict get $result $name]] \n
    }
    append text [list sum [entry_sum $result]] \n

    # Write the key last, so a truncated entry never matches
    append text [list key $key] \n

    # Rename a finished file into place, so a crash never leaves half an entry
    set file [cache_file $directory $key]
    set temporary $file.[pid].[incr serial].tmp
    try {
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $file
    } on error {message} {
        catch {close $channel}
        file delete -force $temporary
        error "cannot write cache entry $file: $message"
    }
}

# Write a text file
proc xd::deck::write_file {file text} {
    set channel [open $file w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Run deck jobs
proc xd::deck::run {jobs args} {
    variable runs
    variable outputs
    variable serial

    # Read the options
    set options [dict create -workers "" \
        -cache [file join $xd::home build cache] \
        -folder [file join $xd::home build runs]]
    if {[llength $args] % 2} {
        error "xd::deck::run options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option; use -workers, -cache or -folder"
        }
        dict set options $option $value
    }
    set jobs [normalize $jobs]
    set count [workers [dict get $options -workers]]
    set cache [file normalize [dict get $options -cache]]
    set folder [file normalize [dict get $options -folder]]
    file mkdir $cache [file join $folder logs]

    # Close the sessions of workers this run does not have, so that at most
    # one ngspice process per worker stays open
    variable sessions
    foreach name [array names sessions] {
        lassign $name other worker
        if {$other eq $folder && $worker > $count} {
            close_session $name
        }
    }

    # Find ngspice
    set problem ""
    set executable ""
    set version ""
    if {[catch {executable} executable]} {
        set problem $executable
    } elseif {[catch {version $executable} version]} {
        set problem $version
    }

    # Set up the run state
    set token [incr serial]
    set queue {}
    set table [dict create]
    set identities [dict create]
    foreach job $jobs {
        lappend queue [dict get $job id]
        dict set table [dict get $job id] $job

        # Name the circuit a session job needs, to match it with open sessions
        if {[dict exists $job commands]} {
            dict set identities [dict get $job id] [identity $executable $folder $job]
        }
    }
    set runs($token) [dict create jobs $table queue $queue total [llength $jobs] done 0 \
        results {} executable $executable version $version cache $cache folder $folder \
        active {} identities $identities]

    # Run the jobs
    try {
        if {$problem ne ""} {
            foreach id $queue {
                complete $token $id [dict merge [failure $problem] {cached 0 seconds 0 cpu 0}] "xd: $problem\n"
            }
        } else {
            set count [expr {min($count, [llength $jobs])}]
            for {set worker 1} {$worker <= $count} {incr worker} {
                dispatch $token $worker
            }
            while {[dict get $runs($token) done] < [dict get $runs($token) total]} {
                vwait xd::deck::runs($token)
            }
        }

        # Return results in job order
        set results [dict create]
        foreach id $queue {
            dict set results $id [dict get $runs($token) results $id]
        }
    } finally {
        # Close a session left in the middle of a job by an error, since its
        # next output would belong to this job
        dict for {worker active} [dict get $runs($token) active] {
            if {$active ne "" && [dict exists $active session]} {
                close_session [dict get $active session] 1
            }
        }
        unset runs($token)
        array unset outputs $token,*
    }
    return $results
}

# Start the next job on a worker
proc xd::deck::dispatch {token worker} {
    variable runs
    while {[llength [dict get $runs($token) queue]]} {
        set queue [dict get $runs($token) queue]
        set index [pick $token $worker]
        set id [lindex $queue $index]
        dict set runs($token) queue [lreplace $queue $index $index]
        set job [dict get $runs($token) jobs $id]
        set commands ""
        if {[dict exists $job commands]} {
            set commands [dict get $job commands]
        }

        # Refuse a deck without fixed threads and seed
        set missing [missing_settings [dict get $job text] $commands]
        if {[llength $missing]} {
            set message "deck lacks [join $missing { and }] in its .control block"
            if {[dict exists $job commands]} {
                set message "deck lacks [join $missing { and }] in its .control block and its commands"
            }
            complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
            continue
        }

        # Refuse a transient too long for its step, in the deck or the commands,
        # and commands that would leave a control block open
        set message [window_problem "[dict get $job text]\n$commands"]
        if {$message eq "" && [dict exists $job commands]} {
            set message [block_problem $commands]
        }
        if {$message ne ""} {
            complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
            continue
        }

        # Look up the cache
        set key [key $job [dict get $runs($token) version]]
        set entry [cache_read [dict get $runs($token) cache] $key]
        if {[dict size $entry]} {
            dict set entry cached 1
            set note "xd: cached result $key from [cache_file [dict get $runs($token) cache] $key]; ngspice was not run\n"
            complete $token $id $entry $note
            continue
        }

        if {[launch $token $worker $id $key]} {
            return
        }
    }
}

# Start ngspice for one job
proc xd::deck::launch {token worker id key} {
    variable runs
    variable outputs
    variable launches
    set job [dict get $runs($token) jobs $id]
    if {[dict exists $job commands]} {
        return [send $token $worker $id $key]
    }
    set directory [file join [dict get $runs($token) folder] worker$worker]

    # Close the worker's session, whose folder this job clears
    close_session [session_name $token $worker]

    try {
        prepare $directory $job

        # Let bash report the CPU time of ngspice after it ends
        set script {TIMEFORMAT="XDCPU %3U %3S"; time "$0" -b deck.sp </dev/null}
        set command [list bash -c $script [dict get $runs($token) executable] 2>@1]
        set channel [start $directory [dict get $job env] $command r]
    } on error {message} {
        set message "ngspice cannot start: $message"
        complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
        return 0
    }

    # Read the output as it comes
    incr launches
    set outputs($token,$worker) ""
    dict set runs($token) active $worker [dict create id $id key $key channel $channel \
        start [clock milliseconds]]
    fconfigure $channel -blocking 0 -translation auto -encoding utf-8
    fileevent $channel readable [list xd::deck::readable $token $worker]
    return 1
}

# Collect output lines
proc xd::deck::readable {token worker} {
    variable runs
    variable outputs
    set active [dict get $runs($token) active $worker]
    if {[dict exists $active session]} {
        session_readable $token $worker
        return
    }
    set channel [dict get $active channel]
    try {
        while {[gets $channel line] >= 0} {
            append outputs($token,$worker) $line \n
        }
        if {![eof $channel]} {
            return
        }
        finish $token $worker
    } on error {message} {
        catch {close $channel}
        dict set runs($token) active $worker ""
        complete $token [dict get $active id] \
            [dict merge [failure "deck runner error: $message"] {cached 0 seconds 0 cpu 0}] \
            "$outputs($token,$worker)\nxd: deck runner error: $message\n"
    }
    if {[dict get $runs($token) active $worker] eq ""} {
        dispatch $token $worker
    }
}

# Judge a finished ngspice run
proc xd::deck::finish {token worker} {
    variable runs
    variable outputs
    set active [dict get $runs($token) active $worker]
    set channel [dict get $active channel]
    set id [dict get $active id]
    set output $outputs($token,$worker)
    set outputs($token,$worker) ""

    # Collect the exit status
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set exit ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set exit "ngspice was killed by [lindex $code 2]"}
            default {set exit "ngspice failed: $message"}
        }
    }
    set seconds [expr {([clock milliseconds] - [dict get $active start]) / 1000.0}]
    set cpu 0.0
    if {[regexp {\nXDCPU ([0-9.]+) ([0-9.]+)} $output -> user system]} {
        set cpu [expr {$user + $system}]
    }

    # Judge the output
    set result [parse $output]
    if {$exit ne ""} {
        set message $exit
        if {[dict get $result status] ne "ok"} {
            append message "; [dict get $result error]"
        }
        set result [failure $message]
    }
    dict set result cached 0
    dict set result seconds $seconds
    dict set result cpu $cpu

    if {[dict get $result status] eq "ok"} {
        cache_write [dict get $runs($token) cache] [dict get $active key] $result
    } else {
        append output "xd: failed: [dict get $result error]\n"
    }
    dict set runs($token) active $worker ""
    complete $token $id $result $output
}

# Record a result, save its log and print progress
proc xd::deck::complete {token id result log} {
    variable runs
    set file [file join [dict get $runs($token) folder] logs $id.log]
    if {[catch {write_file $file "* ngspice log of deck $id, saved by xd::deck::run\n$log"} message]} {
        set result [dict merge $result [failure "cannot save the log: $message"]]
    }
    set result [dict create status [dict get $result status] error [dict get $result error] \
        points [dict get $result points] failed [dict get $result failed] \
        cached [dict get $result cached] seconds [dict get $result seconds] cpu [dict get $result cpu] log $file]

    set done [expr {[dict get $runs($token) done] + 1}]
    set total [dict get $runs($token) total]
    set label [dict get $runs($token) jobs $id label]
    set line [format "deck %d/%d %s %s %.2f s" $done $total $label [dict get $result status] \
        [dict get $result seconds]]
    if {[dict get $result cached]} {
        append line " cached"
    }
    puts $line
    flush stdout

    dict set runs($token) results $id $result
    dict set runs($token) done $done
}

# Persistent sessions
# A job with commands runs in "ngspice -p deck.sp", which parses the deck
# and runs its .control block once, then reads commands on its standard
# input. The session stays open after the job, and the next job on the same
# worker with the same circuit sends only its commands, so the device models
# load once per session instead of once per job. Each job's commands must
# set every source, load and option its points depend on, since alter and
# set persist from the earlier jobs of the session, which the cache key
# does not cover; and they should end with "destroy all", or the session
# keeps every transient's vectors.

# Clear a run folder and write a job's deck and files into it
proc xd::deck::prepare {directory job} {
    file delete -force $directory
    file mkdir $directory
    write_file [file join $directory deck.sp] [dict get $job text]
    dict for {name content} [dict get $job files] {
        write_file [file join $directory $name] $content
    }
}

# Start a command in a run folder with a job environment
# Force OMP_NUM_THREADS to 1 over any job value, so that each run uses one
# thread.
proc xd::deck::start {directory environment command access} {
    set environment [dict merge $environment {OMP_NUM_THREADS 1}]
    set saved [dict create]
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $directory
    try {
        return [open |$command $access]
    } finally {
        cd $here
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
}

# Name the session of a worker
proc xd::deck::session_name {token worker} {
    variable runs
    return [list [dict get $runs($token) folder] $worker]
}

# Give the circuit a session job needs: executable, folder, deck, files and environment
proc xd::deck::identity {executable folder job} {
    return [list $executable $folder [dict get $job text] \
        [lsort -stride 2 -index 0 [dict get $job files]] \
        [lsort -stride 2 -index 0 [dict get $job env]]]
}

# Choose the next queued job of a worker
# Prefer a job for the worker's open session, then one that no other
# worker's session holds, then the first, so that sessions survive rounds
# that queue several circuits.
proc xd::deck::pick {token worker} {
    variable runs
    variable sessions
    set name [session_name $token $worker]
    set folder [dict get $runs($token) folder]
    set own ""
    set others {}
    foreach other [array names sessions] {
        if {$other eq $name} {
            set own [dict get $sessions($other) identity]
        } elseif {[lindex $other 0] eq $folder} {
            lappend others [dict get $sessions($other) identity]
        }
    }
    set free -1
    set index 0
    foreach id [dict get $runs($token) queue] {
        set identity ""
        if {[dict exists $runs($token) identities $id]} {
            set identity [dict get $runs($token) identities $id]
        }
        if {$identity ne "" && $identity eq $own} {
            return $index
        }
        if {$free < 0 && ($identity eq "" || $identity ni $others)} {
            set free $index
        }
        incr index
    }
    return [expr {max($free, 0)}]
}

# Return why commands would hold back the end marker, or nothing
# ngspice reads the lines of an open control block until its end, so an
# unclosed block would swallow the marker and the job would wait forever.
proc xd::deck::block_problem {commands} {
    variable block_words
    set depth 0
    foreach line [split $commands \n] {
        if {![regexp {^\s*(\S+)} $line -> word]} {
            continue
        }
        if {$word in $block_words} {
            incr depth
        } elseif {$word eq "end" && $depth > 0} {
            incr depth -1
        }
    }
    if {$depth > 0} {
        return "the commands leave $depth control block(s) open ([join $block_words {, }] without end), which would hold back the end marker"
    }
    return ""
}

# Give the clock ticks per second of /proc/PID/stat
proc xd::deck::ticks_per_second {} {
    variable clock_ticks
    if {$clock_ticks eq ""} {
        if {[catch {exec getconf CLK_TCK} value] || ![regexp {^[1-9][0-9]*$} [string trim $value]]} {
            error "cannot read the clock tick rate with getconf CLK_TCK: $value"
        }
        set clock_ticks [string trim $value]
    }
    return $clock_ticks
}

# Read the name, state and CPU ticks (utime plus stime) of a process
proc xd::deck::process_stat {pid} {
    set file /proc/$pid/stat
    set channel [open $file]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # The name sits in parentheses and may hold spaces, so count fields after it
    set left [string first ( $text]
    set right [string last ) $text]
    if {$left < 0 || $right < $left} {
        error "cannot read $file: \"[string range $text 0 80]\""
    }
    set fields [split [string trim [string range $text $right+1 end]] " "]
    lassign $fields state
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is entier -strict $user] || ![string is entier -strict $system]} {
        error "cannot read utime and stime (fields 14 and 15) of $file"
    }
    return [list [string range $text $left+1 $right-1] $state [expr {$user + $system}]]
}

# Read the CPU ticks of a session's process, checking that it is ngspice
proc xd::deck::session_ticks {session} {
    lassign [process_stat [dict get $session pid]] name state ticks
    if {$name ne [dict get $session name]} {
        error "process [dict get $session pid] is \"$name\", not [dict get $session name]"
    }
    return $ticks
}

# Strip the prompts ngspice prints before reading each command
# After an error interrupts a command, ngspice stops echoing commands and
# prints output right after its prompt, so a line may start with prompts.
proc xd::deck::bare_line {line} {
    regsub {^(ngspice [0-9]+ -> )+} [string trimright $line] {} line
    return $line
}

# Return why a session's start-up output fails a job, or nothing
proc xd::deck::startup_problem {output} {
    foreach line [split $output \n] {
        set bare [string trim $line]
        if {[string match Error* $bare] && ![string match {Error: measure*} $bare]} {
            return "ngspice reported \"$bare\""
        }
        if {[string match {Simulation interrupted due to error*} $bare]} {
            return "ngspice reported \"$bare\" while it read the deck"
        }
        if {[regexp {^XD(\s|$)} $line]} {
            return "the .control block of a session deck printed \"$bare\"; send the points as commands, since only the first job of a session sees that block's output"
        }
    }
    return ""
}

# Send a session job's commands, starting or reusing the worker's session
proc xd::deck::send {token worker id key} {
    variable runs
    variable outputs
    variable sessions
    variable serial
    variable launches
    set job [dict get $runs($token) jobs $id]
    set identity [dict get $runs($token) identities $id]
    set name [session_name $token $worker]
    set executable [dict get $runs($token) executable]

    # Reuse the worker's session if it holds this circuit and still runs
    if {[info exists sessions($name)]} {
        set session $sessions($name)
        if {[dict get $session identity] ne $identity
            || [catch {process_stat [dict get $session pid]} stat] || [lindex $stat 1] in {Z X x}
            || [catch {session_ticks $session} before]} {
            close_session $name
        }
    }

    # Start a session, counting its start-up CPU time from zero so that its
    # first job carries the model load
    if {![info exists sessions($name)]} {
        set directory [file join [dict get $runs($token) folder] worker$worker]
        try {
            prepare $directory $job
            # ngspice -p flushes its output before it reads each command (a
            # test reads the marker while the input stays open), so no stdbuf
            # wraps it and the channel's pid is ngspice itself.
            set channel [start $directory [dict get $job env] [list $executable -p deck.sp 2>@1] r+]
        } on error {message} {
            set message "ngspice cannot start: $message"
            complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
            return 0
        }
        incr launches
        fconfigure $channel -blocking 0 -buffering full -translation {auto lf} -encoding utf-8
        set sessions($name) [dict create identity $identity channel $channel \
            pid [lindex [pid $channel] 0] name [string range [file tail $executable] 0 14] jobs 0]
        if {[catch {session_ticks $sessions($name)} message]} {
            close_session $name 1
            set message "cannot read the CPU time of ngspice from /proc: $message"
            complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
            return 0
        }
        set before 0
    }
    dict incr sessions($name) jobs
    set session $sessions($name)
    set channel [dict get $session channel]

    # Send the commands between two markers
    # The begin marker ends the start-up output, which the job judges apart.
    set number [incr serial]
    set begin "XDBEGIN $number"
    set marker "XDEND $number"
    set commands [dict get $job commands]
    if {$commands ne "" && [string index $commands end] ne "\n"} {
        append commands \n
    }
    set start [clock milliseconds]
    if {[catch {
        puts -nonewline $channel "echo $begin\n${commands}echo $marker\n"
        flush $channel
    } message]} {
        close_session $name 1
        set message "cannot send the commands to ngspice: $message"
        complete $token $id [dict merge [failure $message] {cached 0 seconds 0 cpu 0}] "xd: $message\n"
        return 0
    }

    set outputs($token,$worker) ""
    dict set runs($token) active $worker [dict create id $id key $key channel $channel start $start \
        session $name before $before begin $begin marker $marker split -1 \
        note "xd: ngspice session process [dict get $session pid], job [dict get $session jobs] of the session\n"]
    fileevent $channel readable [list xd::deck::readable $token $worker]
    return 1
}

# Collect a session job's output up to its end marker
proc xd::deck::session_readable {token worker} {
    variable runs
    variable outputs
    set active [dict get $runs($token) active $worker]
    set channel [dict get $active channel]
    try {
        # Stop at the marker, leaving the next prompt for the next job
        while {[gets $channel line] >= 0} {
            set line [bare_line $line]
            if {$line eq [dict get $active marker]} {
                finish_session $token $worker 0
                break
            }
            if {$line eq [dict get $active begin] && [dict get $active split] < 0} {
                dict set runs($token) active $worker split [string length $outputs($token,$worker)]
                set active [dict get $runs($token) active $worker]
                continue
            }
            append outputs($token,$worker) $line \n
        }
        if {[dict get $runs($token) active $worker] ne "" && [eof $channel]} {
            finish_session $token $worker 1
        }
    } on error {message} {
        close_session [dict get $active session] 1
        dict set runs($token) active $worker ""
        complete $token [dict get $active id] \
            [dict merge [failure "deck runner error: $message"] {cached 0 seconds 0 cpu 0}] \
            "$outputs($token,$worker)\nxd: deck runner error: $message\n"
    }
    if {[dict get $runs($token) active $worker] eq ""} {
        dispatch $token $worker
    }
}

# Judge a session job at its end marker, or when ngspice ended before it
proc xd::deck::finish_session {token worker ended} {
    variable runs
    variable outputs
    variable sessions
    set active [dict get $runs($token) active $worker]
    set channel [dict get $active channel]
    set id [dict get $active id]
    set name [dict get $active session]
    set session $sessions($name)
    fileevent $channel readable {}
    set output $outputs($token,$worker)
    set outputs($token,$worker) ""
    set seconds [expr {([clock milliseconds] - [dict get $active start]) / 1000.0}]

    # Split the start-up output from the commands' output
    set split [dict get $active split]
    if {$split < 0} {
        set startup $output
        set body ""
    } else {
        set startup [string range $output 0 $split-1]
        set body [string range $output $split end]
    }

    # Read the CPU time, even of a process that ended and is not yet reaped
    set cpu 0.0
    set problem ""
    if {[catch {
        set ticks [session_ticks $session]
        set cpu [expr {($ticks - [dict get $active before]) / double([ticks_per_second])}]
        if {!($cpu >= 0)} {
            error "CPU ticks went from [dict get $active before] to $ticks"
        }
    } message]} {
        set cpu 0.0
        set problem "cannot read the CPU time of ngspice from /proc: $message"
    }

    # Judge the output
    if {$ended} {
        set exit [close_session $name]
        if {$exit eq ""} {
            set exit "ngspice exited with status 0"
        }
        set message "ngspice ended before the end marker of the job: $exit"
        set parsed [parse $body]
        if {[dict get $parsed status] ne "ok"} {
            append message "; [dict get $parsed error]"
        }
        if {$problem ne ""} {
            append message "; $problem"
        }
        set result [failure $message]
    } elseif {$problem ne ""} {
        set result [failure $problem]
    } elseif {[set message [startup_problem $startup]] ne ""} {
        set result [failure $message]
    } elseif {[regexp -line {^\s*(Simulation interrupted due to error.*)$} $body -> line]} {
        # ngspice -b would skip the rest of the .control block here, while
        # a session reads on, so the job fails instead of losing points
        set result [failure "ngspice reported \"[string trim $line]\" in the commands"]
    } else {
        set result [parse $body]
    }
    dict set result cached 0
    dict set result seconds $seconds
    dict set result cpu $cpu

    # Keep the session after a good job and close it after a failed one
    set log "[dict get $active note]$startup$body"
    if {[dict get $result status] eq "ok"} {
        cache_write [dict get $runs($token) cache] [dict get $active key] $result
    } else {
        if {!$ended} {
            close_session $name [expr {$problem ne ""}]
        }
        append log "xd: failed: [dict get $result error]\n"
    }
    dict set runs($token) active $worker ""
    complete $token $id $result $log
}

# Close a session and reap its process, returning how it ended or nothing
# Closing ngspice's input ends it at its prompt; a process that has not
# ended after 5 s, or any when kill is set, is killed.
proc xd::deck::close_session {name {kill 0}} {
    variable sessions
    if {![info exists sessions($name)]} {
        return ""
    }
    set session $sessions($name)
    unset sessions($name)
    set channel [dict get $session channel]
    set pid [dict get $session pid]
    catch {fileevent $channel readable {}}
    if {$kill} {
        catch {exec kill -KILL $pid}
    }
    catch {close $channel write}

    # Drain the output until the process ends
    set killed $kill
    set limit [expr {[clock milliseconds] + 5000}]
    while {1} {
        if {[catch {read $channel} data] || [eof $channel]} {
            break
        }
        if {$data eq ""} {
            if {[clock milliseconds] > $limit} {
                if {$killed} {
                    break
                }
                catch {exec kill -KILL $pid}
                set killed 1
                set limit [expr {[clock milliseconds] + 5000}]
            }
            after 5
        }
    }

    # Reap it
    catch {fconfigure $channel -blocking 1}
    set exit ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set exit "ngspice was killed by [lindex $code 2]"}
            default {set exit "ngspice failed: $message"}
        }
    }
    return $exit
}

# Close every open session and reap its process
proc xd::deck::close_sessions {} {
    variable sessions
    foreach name [array names sessions] {
        close_session $name
    }
}
