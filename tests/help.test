# help tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run one child sta that lists the help of every xd command
# The child runs once and its output is kept for every test below. A
# missing sta fails each test with a message instead of skipping it.
proc help_output {} {
    if {[info exists ::help_text]} {
        return $::help_text
    }
    if {![llength [auto_execok sta]]} {
        error "sta is not on PATH; the help tests need OpenSTA 3.1.0"
    }
    puts "help: running sta -no_splash -exit with help xd::*"
    set script [join [list [list lappend auto_path [file join $::xd_repo tcl]] {package require xd} {help xd::*}] \n]
    set ::help_text [exec sta -no_splash -exit << $script 2>@1]
    return $::help_text
}

# Split the help text into one entry per command
# An entry starts at a line without indent, and sta indents the lines
# that continue it.
proc help_entries {text} {
    set entries [dict create]
    set command ""
    foreach line [split $text \n] {
        if {[regexp {^(xd::[a-z_]+)(.*)$} $line -> command rest]} {
            dict set entries $command [string trim $rest]
        } elseif {$command ne "" && [regexp {^\s+\S} $line]} {
            dict append entries $command " [string trim $line]"
        }
    }
    return $entries
}

# List the options named in an entry
proc help_options {entry} {
    set options [regexp -all -inline {(?:^|[\s\[\{|])-[a-z][a-z0-9_]*} $entry]
    return [lsort -unique [lmap option $options {string trimleft $option " \[\{|"}]]
}

# Give each command's options and the words its entry must hold
set help_expected {
    xd::load_kit {{-corner} {kit {-corner lowest_vdd|corner}}}
    xd::characterize {{-cells -out -sample -tables} {{-tables all|}}}
    xd::cell_fit {{-arc -home_slew -loads -playback -slope_row} {cell {-arc  {pin output rise|fall [sense]}}}}
    xd::net {{-c -dir -driver -kit -name -r -receivers -sections -seed -sinks} {{ladder -sections} {tree -seed} {-receivers ports|cells} {-driver cell|none}}}
    xd::moments {{} {{[net]}}}
    xd::wire_delay {{-c2 -driver -model -net -order -slew} {node {-model elmore|}}}
    xd::report {{} {{[results_files]}}}
    xd::correlate {{-calculator -corner -fall_to -from -liberty -rise_to -to} {{-from from_pin} {-to|-rise_to|-fall_to to_pin} {-liberty project|shipped} {[-corner corner]} {[-calculator calculator]}}}
}

# Child sta

test help-1.1 {help xd::* lists the eight commands} -body {
    lsort [dict keys [help_entries [help_output]]]
} -result [lsort [dict keys $help_expected]]

test help-1.2 {each entry names exactly the options of its command} -body {
    set misses {}
    set entries [help_entries [help_output]]
    dict for {command expected} $help_expected {
        if {![dict exists $entries $command]} {
            lappend misses "$command not listed"
            continue
        }
        set found [help_options [dict get $entries $command]]
        if {$found ne [lindex $expected 0]} {
            lappend misses "$command shows options {$found}, not {[lindex $expected 0]}"
        }
        foreach words [lindex $expected 1] {
            if {[string first $words [dict get $entries $command]] < 0} {
                lappend misses "$command lacks \"$words\""
            }
        }
    }
    set misses
} -result {}

test help-1.3 {the child prints no error, no warning and no line outside an entry} -body {
    set strays {}
    foreach line [split [help_output] \n] {
        if {[regexp -nocase {error|warning} $line]
                || !([regexp {^xd::[a-z_]+ } $line] || [regexp {^\s+\S} $line])} {
            lappend strays $line
        }
    }
    set strays
} -result {}

test help-1.4 {the models of xd::wire_delay are the models of the wire part} -body {
    regexp -- {-model (\S+)} [dict get [help_entries [help_output]] xd::wire_delay] -> models
    split $models |
} -result $xd::wire::models

# Registration in this interpreter

test help-2.1 {outside sta nothing is registered} -body {
    list [llength [info commands ::sta::define_cmd_args]] [array exists ::sta::cmd_args]
} -result {0 0}

# Stand in for sta's define_cmd_args
# The first stand-in stores the usage and exports the name as OpenSTA
# 3.1.0 does, and the second fails in another way.
proc help_stub {kind} {
    namespace eval ::sta {}
    if {$kind eq "export"} {
        proc ::sta::define_cmd_args {cmd arglist} {
            variable cmd_args
            set cmd_args($cmd) $arglist
            namespace export $cmd
        }
    } else {
        proc ::sta::define_cmd_args {cmd arglist} {
            error "define_cmd_args broke on $cmd"
        }
    }
}

test help-2.2 {the export refusal is caught and every usage is stored} -setup {help_stub export} -body {
    xd::register_help
    list [lsort [array names ::sta::cmd_args]] [set ::sta::cmd_args(xd::moments)]
} -cleanup {
    namespace delete ::sta
} -result [list [lsort [dict keys $help_expected]] {[net]}]

test help-2.3 {any other error from define_cmd_args stops the registration} -setup {help_stub other} -body {
    list [catch xd::register_help message] $message
} -cleanup {
    namespace delete ::sta
} -result {1 {define_cmd_args broke on xd::load_kit}}

cleanupTests
