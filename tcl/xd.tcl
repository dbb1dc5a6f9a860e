# excess-delay package
package require Tcl 8.6

namespace eval xd {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable state [dict create]
}

# Load the parts
foreach part {kit liberty table deck characterize} {
    source [file join $xd::home tcl $part.tcl]
}
unset part

package provide xd 0.1
