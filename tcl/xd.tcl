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

# Load the parts
foreach part {kit liberty table deck logic sequential constraint characterize pending map fit spef moments driven wire study sample record choice} {
    source [file join $xd::home tcl $part.tcl]
}
unset part

package provide xd 0.1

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
