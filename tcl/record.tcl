# Committed Liberty record
package require sha256

namespace eval xd::record {
    variable heading "## Committed Liberty"
    variable columns {file sha256 {sign-off verdict}}

    # Take the last lines that a signoff run ends in
    variable verdicts {{SIGNOFF PASS} {SIGNOFF OPEN} {SIGNOFF FAIL} {SIGNOFF ERROR}}
}

# Hash a file's bytes
proc xd::record::sha256 {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path rb]
    try {
        set data [::read $channel]
    } finally {
        close $channel
    }
    return [sha2::sha256 -hex -- $data]
}

# Split a table row into its cells
proc xd::record::cells {line} {
    if {![regexp {^\s*\|(.*)\|\s*$} $line -> inner]} {
        return ""
    }
    return [lmap cell [split $inner |] {string trim $cell}]
}

# Check one row's fields
proc xd::record::check_row {file sha verdict where} {
    variable verdicts
    if {![regexp {^[^`|\s][^`|]*$} $file] || [string trim $file] ne $file} {
        error "$where: \"$file\" is not a file name"
    }
    if {![regexp {^[0-9a-f]{64}$} $sha]} {
        error "$where: the sha256 \"$sha\" of $file is not 64 lowercase hex digits"
    }
    if {$verdict ni $verdicts} {
        error "$where: the verdict \"$verdict\" of $file is not one of [join $verdicts {, }]"
    }
}

# Read the record section of a report
proc xd::record::read {file} {
    variable heading
    variable columns
    set lines [split [xd::read_text $file "record report"] \n]

    # Find the section
    set starts [lsearch -all -exact [lmap line $lines {string trimright $line}] $heading]
    if {![llength $starts]} {
        error "$file has no section \"$heading\""
    }
    if {[llength $starts] > 1} {
        error "$file has the section \"$heading\" [llength $starts] times"
    }
    set start [lindex $starts 0]
    set end [llength $lines]
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        if {[regexp {^#+\s} [lindex $lines $i]]} {
            set end $i
            break
        }
    }

    # Find the table header and its rule
    set header -1
    for {set i [expr {$start + 1}]} {$i < $end} {incr i} {
        if {[cells [lindex $lines $i]] eq $columns} {
            set header $i
            break
        }
    }
    if {$header < 0} {
        error "$file section \"$heading\" has no table headed | [join $columns { | }] |"
    }
    set rule [cells [lindex $lines $header+1]]
    if {[llength $rule] != 3 || [llength [lsearch -all -regexp -not $rule {^:?-+:?$}]]} {
        error "$file line [expr {$header + 2}]: the table header is not followed by its rule row"
    }

    # Read the rows up to the first line outside the table
    set record {}
    for {set i [expr {$header + 2}]} {$i < $end} {incr i} {
        set line [lindex $lines $i]
        if {![string match {|*} [string trimleft $line]]} {
            break
        }
        set where "$file line [expr {$i + 1}]"
        set fields [cells $line]
        if {[llength $fields] != 3 || ![regexp {^`([^`]*)`$} [lindex $fields 0] -> name]} {
            error "$where: cannot parse the row \"$line\" as | `FILE` | SHA256 | VERDICT |"
        }
        lassign [lrange $fields 1 2] sha verdict
        check_row $name $sha $verdict $where
        if {[dict exists $record $name]} {
            error "$where: $name is named twice"
        }
        dict set record $name [dict create sha256 $sha verdict $verdict]
    }
    if {![dict size $record]} {
        error "$file section \"$heading\" has a table with no row"
    }
    return $record
}

# Format the record section
# Each row is a list of file, sha256 and verdict, and the lines come back
# without line ends.
proc xd::record::section {rows} {
    variable heading
    variable columns
    set lines [list $heading "" "| [join $columns { | }] |" "|---|---|---|"]
    set seen {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a record row should be {file sha256 verdict}, not \"$row\""
        }
        lassign $row file sha verdict
        check_row $file $sha $verdict "record row of $file"
        if {[dict exists $seen $file]} {
            error "the record names $file twice"
        }
        dict set seen $file 1
        lappend lines "| `$file` | $sha | $verdict |"
    }
    if {![llength $rows]} {
        error "the record needs one row or more"
    }
    return $lines
}

# Compare committed files with the record
# FILES are named as the record names them, relative to ROOT. Each problem
# is a list of the file it concerns and a sentence.
proc xd::record::compare {record files {root ""}} {
    if {$root eq ""} {
        set root $xd::home
    }
    set problems {}
    foreach file $files {
        set path [file join $root $file]
        if {![file exists $path] && [dict exists $record $file]} {
            continue
        }
        if {[catch {sha256 $path} sha]} {
            lappend problems [list $file $sha]
            continue
        }
        if {![dict exists $record $file]} {
            lappend problems [list $file "$file has no row in the record"]
            continue
        }
        set recorded [dict get $record $file sha256]
        if {$sha ne $recorded} {
            lappend problems [list $file "$file has sha256 $sha, but the record gives $recorded"]
        }
    }
    dict for {file facts} $record {
        if {![file exists [file join $root $file]]} {
            lappend problems [list $file "the record names $file, which is missing"]
        }
    }
    return $problems
}
