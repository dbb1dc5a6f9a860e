# Committed net cases
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Each case is written by one xd::net command, which its SPEF names in its
# first line. The tests write each again and compare the files byte for byte.
set xd_net_cases {
    {xd::net tree -seed 7 -sinks 5 -kit sky130}
    {xd::net tree -seed 7 -sinks 5 -kit sg13g2}
    {xd::net tree -seed 1 -sinks 6 -kit sky130 -receivers cells}
    {xd::net tree -seed 1 -sinks 6 -kit sg13g2 -receivers cells}
}

# Write the cases when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $xd::home tests cases nets]
    foreach command $xd_net_cases {
        set name [{*}$command -dir $folder]
        file delete [file join $folder $name.v]
    }
}
