# Print the pending list and refuse accuracy gates on it
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set file [lindex $argv 0]
if {[catch {xd::pending::read_rows $file} rows]} {
    puts stderr "pending: $rows"
    exit 1
}

# Print every open row
puts "pending: [llength $rows] open rows in $file"
foreach row $rows {
    puts [format "  %-34s %s" {*}$row]
}

# Fail on an accuracy gate
set gates [xd::pending::accuracy_rows $rows]
if {[llength $gates]} {
    foreach row $gates {
        puts stderr "pending: an accuracy gate may not stand on the list: [lindex $row 0]"
    }
    exit 1
}
puts "pending: no accuracy gate stands on the list"
