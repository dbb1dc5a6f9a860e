# Print the pending list and check what stands on it
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

set file [lindex $argv 0]
set build [file join $xd::home build]
if {[info exists ::env(XD_BUILD)]} {
    set build $::env(XD_BUILD)
}
if {[catch {xd::pending::read_rows $file} rows]} {
    puts stderr "pending: $rows"
    exit 1
}

# Print every open row
puts "pending: [llength $rows] open rows in $file"
foreach row $rows {
    puts [format "  %-34s %s" {*}$row]
}
set problems 0

# Fail on an accuracy gate
foreach row [xd::pending::accuracy_rows $rows] {
    puts stderr "pending: an accuracy gate may not stand on the list: [lindex $row 0]"
    incr problems
}

# Fail on a left-out cell that no row names
foreach name [lrange $argv 1 end] {
    if {![regexp {^([a-z0-9]+)_(.+)$} $name -> kit corner]} {
        puts stderr "pending: cannot read the corner name $name"
        incr problems
        continue
    }
    set summary_file [file join $build liberty xd_$name.summary]
    if {[catch {xd::pending::read_summary $summary_file} summary]} {
        puts stderr "pending: $summary"
        incr problems
        continue
    }
    foreach cell [xd::pending::unlisted_cells $rows $kit $corner $summary] {
        puts stderr "pending: $cell was left out at $kit $corner, and no row names it with its measured error"
        incr problems
    }
    foreach arc [xd::pending::unlisted_arcs $rows $kit $corner $summary] {
        puts stderr "pending: arc $arc was left out at $kit $corner, and no row xd:arc:$arc/$corner names it with its measured miss"
        incr problems
    }
    puts "pending: checked the characterisation summary of $kit $corner"
}

# Fail on a left-out corner or built cell that only a wildcard row holds
package require json
foreach kit [lsort -unique [lmap name [lrange $argv 1 end] {lindex [split $name _] 0}]] {
    set report [file join $build signoff $kit report.json]
    if {[catch {
        set data [json::json2dict [xd::read_text $report "sign-off report"]]
        set items [dict get $data checks liberty items]
        set cells [dict get [xd::kit::descriptor $kit] cells]
        set unnamed [xd::pending::unnamed_present_items $rows $kit $items $cells]
    } message]} {
        puts stderr "pending: cannot read the liberty items of $report: $message"
        incr problems
        continue
    }
    foreach item $unnamed {
        puts stderr "pending: $kit $item fails, and no row names it with its measured error"
        incr problems
    }
    puts "pending: checked the left-out corners and cells of the $kit sign-off"
}

if {$problems} {
    exit 1
}
puts "pending: no accuracy gate stands on the list, and every left-out corner, cell and arc is named"
