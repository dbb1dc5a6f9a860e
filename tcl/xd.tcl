# excess-delay package
package require Tcl 8.6

namespace eval xd {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable state [dict create]

    # SPICE scale suffixes
    variable spice_suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read a whole file, or fail naming what it is
proc xd::read_text {file what} {
    if {![file readable $file]} {
        error "cannot read the $what $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Read a SPICE number, or nothing
# With units, letters after the scale suffix are units, which SPICE
# ignores. The mantissa is scanned, since expr reads a leading zero as
# octal.
proc xd::spice_number {text {units 0}} {
    variable spice_suffixes
    set tail [expr {$units ? {(?:[a-df-z][a-z]*)?} : {(?:meg|[tgkmunpf])?}}]
    set pattern [string map [list TAIL $tail] {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(TAIL)$}]
    if {![regexp -nocase -- $pattern $text -> number letters] || [scan $number %f mantissa] != 1} {
        return ""
    }
    set letters [string tolower $letters]
    foreach {suffix scale} $spice_suffixes {
        if {[string match $suffix* $letters]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return $mantissa
}

# Run a child sta on a script
# The script goes in on standard input, because sta takes a script name
# apart at its spaces. Return the output and why sta stopped, if it did.
proc xd::run_sta {script} {
    if {![llength [auto_execok sta]]} {
        error "sta is not on PATH"
    }
    set stopped ""
    if {[catch {exec sta -no_splash -exit <$script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set stopped "sta stopped with status [lindex $code 2]"}
            CHILDKILLED {set stopped "sta was killed by [lindex $code 2]"}
            default {set stopped "sta stopped: $output"}
        }
    }
    return [list $output $stopped]
}

# Name the problem of a child sta that stopped or did not finish
proc xd::sta_end_problems {stopped done} {
    if {$stopped ne ""} {
        return [list $stopped]
    }
    if {!$done} {
        return [list "sta did not reach the end of its script"]
    }
    return {}
}

# Load the parts
foreach part {kit liberty table deck logic sequential constraint characterize pending map fit spef moments driven wire study sample record choice path} {
    source [file join $xd::home tcl $part.tcl]
}
unset part

package provide xd 0.1

# Find the Liberty file of a kit's corner
# Return the file, the corner's name and the file's header.
proc xd::corner_file {descriptor corner} {
    set kit [dict get $descriptor name]

    # List the Liberty files
    # Skip the _ccsnoise files, which repeat a corner with noise data added.
    set prefix [dict get $descriptor liberty_prefix]
    set files {}
    foreach file [lsort [glob -nocomplain -- [dict get $descriptor liberty_glob]]] {
        if {[string first _ccsnoise [file tail $file]] < 0} {
            lappend files $file
        }
    }
    if {![llength $files]} {
        error "kit $kit: no Liberty files match [dict get $descriptor liberty_glob]"
    }

    # Choose the corner
    if {$corner eq "lowest_vdd"} {
        set choice [xd::lib::lowest_vdd $files $prefix]
        set file [dict get $choice file]
        set corner [dict get $choice corner]
        set header [dict get $choice header]
    } else {
        set corners {}
        set file ""
        foreach candidate $files {
            set name [xd::lib::corner_name $candidate $prefix]
            lappend corners $name
            if {$name eq $corner} {
                set file $candidate
            }
        }
        if {$file eq ""} {
            error "kit $kit has no Liberty corner \"$corner\"; use lowest_vdd or one of: [join $corners {, }]"
        }
        set header [xd::lib::read_header $file]
    }
    return [list $file $corner $header]
}

# Load a kit's Liberty corner
proc xd::load_kit {kit args} {
    set descriptor [xd::kit::descriptor $kit]
    return [xd::load_descriptor $descriptor {*}$args]
}

# Load from a kit descriptor
proc xd::load_descriptor {descriptor args} {
    variable state
    set kit [dict get $descriptor name]

    # Read the options
    set corner lowest_vdd
    if {[llength $args] % 2} {
        error "wrong # args: should be \"xd::load_kit KIT ?-corner lowest_vdd|CORNER?\""
    }
    foreach {option value} $args {
        switch -exact -- $option {
            -corner {set corner $value}
            default {error "unknown option $option: should be -corner"}
        }
    }

    # Find the corner's file
    lassign [xd::corner_file $descriptor $corner] file corner header

    # Check the header and the device models
    set facts [xd::lib::header_facts $header $file]
    set model [xd::kit::model_header $descriptor $corner]

    # Read the library when inside sta
    if {[llength [info commands ::read_liberty]]} {
        ::read_liberty $file
    }

    # Set the state
    # Set xd::state only after every check and the read have passed, so
    # that a failed load leaves the previous state.
    dict set state kit $kit
    dict set state corner $corner
    dict set state liberty $file
    dict set state header $facts
    dict set state model_header $model
    set conditions [dict get $facts operating_conditions]
    puts "xd: $kit $corner [dict get $conditions voltage] V [dict get $conditions temperature] C from $file"
    foreach name [dict get $facts defaults] {
        puts "xd: $name is absent from the header and taken as the Liberty default [dict get $facts $name]"
    }
    return $corner
}

# Register the usage of each command with sta's help
proc xd::register_help {} {
    if {![llength [info commands ::sta::define_cmd_args]]} {
        return
    }
    set arglists {
        xd::load_kit {kit [-corner lowest_vdd|corner]}
        xd::characterize {[-cells cells] [-tables all|cell_tables] [-sample description] [-out filename]}
        xd::cell_fit {cell -home_slew slew_index [-loads {load_index load_index}] [-slope_row slew_index] [-playback] -arc {pin output rise|fall [sense]}}
        xd::net {{ladder -sections sections -r resistance -c capacitance}|{tree -seed seed -sinks sinks [-receivers ports|cells]} [-name name] [-kit kit] [-driver cell|none] [-dir directory]}
        xd::moments {[net]}
        xd::wire_delay {node -model elmore|gamma3|gamma3_ramp|ratio|arnoldi|krylov [-net net] [-slew slew] [-c2 c2] [-order order] [-driver cell]}
        xd::report {[results_files]}
        xd::correlate {-from from_pin -to|-rise_to|-fall_to to_pin [-corner corner] [-liberty project|shipped] [-calculator calculator]}
    }

    # Store each usage
    # define_cmd_args stores the usage and then exports the name from
    # namespace sta, which Tcl refuses for a qualified name. Only that
    # refusal is caught, since the usage is already stored when it comes.
    dict for {command arglist} $arglists {
        try {
            ::sta::define_cmd_args $command $arglist
        } on error {message options} {
            if {$message ne "invalid export pattern \"$command\": pattern can't specify a namespace"} {
                return -options $options $message
            }
        }
    }
}

xd::register_help
