# Shared test set-up
package require tcltest 2
namespace import ::tcltest::*

set ::xd_repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::xd_repo tcl]
package require xd
