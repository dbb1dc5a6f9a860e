# Kit descriptors
namespace eval xd::kit {}

# Return the names of the kits on this machine
proc xd::kit::names {} {
    set names {}
    foreach file [lsort [glob -nocomplain -directory [file join $xd::home kits] *.tcl]] {
        lappend names [file rootname [file tail $file]]
    }
    return $names
}

# Return a kit descriptor with its paths expanded
proc xd::kit::descriptor {name} {
    if {$name ni [names]} {
        error "unknown kit $name; kits on this machine: [join [names] {, }]"
    }
    set file [file join $xd::home kits $name.tcl]
    set script [xd::read_text $file "kit descriptor"]
    set kit [namespace eval ::xd::kit::sandbox $script]
    foreach key {liberty_glob lef netlist model_header model_tree spiceinit} {
        dict set kit $key [expand [dict get $kit $key]]
    }
    return $kit
}

# Expand $PDK_ROOT in a path
proc xd::kit::expand {text} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    return [string map [list {$PDK_ROOT} $root] $text]
}

# Return the device-model lines for one corner
proc xd::kit::model_header {kit corner} {
    set corners [dict get $kit corners]
    if {![dict exists $corners $corner]} {
        error "kit [dict get $kit name] has no device-model corner for $corner"
    }
    set section [dict get $corners $corner section]
    return [string map [list {{section}} $section] [dict get $kit model_header]]
}

# List every device-model file with its size and time
proc xd::kit::model_fingerprint {kit} {
    variable fingerprints
    set root [dict get $kit model_tree]
    if {[info exists fingerprints($root)]} {
        return $fingerprints($root)
    }
    if {![file isdirectory $root]} {
        error "kit [dict get $kit name] has no device-model folder $root"
    }
    set lines {}
    set folders [list $root]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                file stat $path facts
                lappend lines [list [string range $path [string length $root] end] $facts(size) $facts(mtime)]
            }
        }
    }
    set fingerprints($root) [join [lsort $lines] \n]
    return $fingerprints($root)
}
