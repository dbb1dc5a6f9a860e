# Committed Liberty record tests
source [file join [file dirname [info script]] common.tcl]

set record_cases [file join $::xd_repo tests cases record]
set record_first 6795c6eafe5522a8b674a185a92161fb3209b1b935dc0ff2cc6bf97abb6c82e3
set record_second 6937a851325757a6bafeaee47301abbcde301e6dcb7145e0a90417d8a3902b57

# Return the error of a script with the case folder left out
proc record_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::record_cases/ {}] $message]
    }
    return "no error"
}

# Read a case record
proc record_case {name} {
    return [xd::record::read [file join $::record_cases $name.md]]
}

# Copy the case files to a folder
proc record_copy {dir} {
    file mkdir [file join $dir liberty]
    foreach name {first second} {
        file copy -force [file join $::record_cases liberty $name.lib] [file join $dir liberty $name.lib]
    }
}

# Run the check script and return its status and lines
proc record_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::xd_repo scripts check_record.tcl] {*}$args 2>@1} output]
    set lines [split [string map [list $::xd_repo/ {}] $output] \n]
    return [list $status [lsearch -all -inline -exact -not $lines "child process exited abnormally"]]
}

# Read a record

test record-1.1 {a record reads its own section only, as file to sha256 and verdict} -body {
    record_case good
} -result [list liberty/first.lib [list sha256 $record_first verdict {SIGNOFF PASS}] \
    liberty/second.lib [list sha256 $record_second verdict {SIGNOFF OPEN}]]

test record-1.2 {a record that matches the files gives no problem} -body {
    xd::record::compare [record_case good] {liberty/first.lib liberty/second.lib} $record_cases
} -result {}

test record-1.3 {a report without the section, or a section without the table or its rule, fails} -body {
    lmap name {no_section no_table no_rule} {record_failure [list record_case $name]}
} -result {{no_section.md has no section "## Committed Liberty"} {no_table.md section "## Committed Liberty" has no table headed | file | sha256 | sign-off verdict |} {no_rule.md line 4: the table header is not followed by its rule row}}

test record-1.4 {a row short of a cell, or with an unquoted file, cannot be parsed} -body {
    lmap name {garbled_row unquoted_file} {record_failure [list record_case $name]}
} -match glob -result {{garbled_row.md line 6: cannot parse the row "| `liberty/second.lib` | 6937a8*57 |" as | `FILE` | SHA256 | VERDICT |} {unquoted_file.md line 5: cannot parse the row "| liberty/first.lib | 6795c6*e3 | SIGNOFF PASS |" as | `FILE` | SHA256 | VERDICT |}}

test record-1.5 {a sha256 of 63 or 65 digits, or in capitals, fails} -body {
    lmap name {short_sha long_sha upper_sha} {record_failure [list record_case $name]}
} -match glob -result {{short_sha.md line 5: the sha256 "795c6e*e3" of liberty/first.lib is not 64 lowercase hex digits} {long_sha.md line 5: the sha256 "6795c6*e30" of liberty/first.lib is not 64 lowercase hex digits} {upper_sha.md line 5: the sha256 "6795C6*E3" of liberty/first.lib is not 64 lowercase hex digits}}

test record-1.6 {a file named twice, a verdict that sign-off does not give and a table with no row fail} -body {
    lmap name {file_twice bad_verdict empty_table} {record_failure [list record_case $name]}
} -result {{file_twice.md line 6: liberty/first.lib is named twice} {bad_verdict.md line 5: the verdict "PASS" of liberty/first.lib is not one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF FAIL, SIGNOFF ERROR} {empty_table.md section "## Committed Liberty" has a table with no row}}

test record-1.7 {a missing report fails} -body {
    record_failure {record_case no_such_report}
} -result {cannot read the record report no_such_report.md}

# Compare files with a record

test record-2.1 {a committed file changed by one digit fails, naming both sha256 values} -setup {
    set dir [makeDirectory record_changed]
    record_copy $dir
} -body {
    set file [file join $dir liberty first.lib]
    set text [xd::read_text $file first]
    set channel [open $file w]
    puts -nonewline $channel [string map {1.25 1.26} $text]
    close $channel
    set changed [exec sha256sum $file]
    list [expr {[lindex $changed 0] ne $record_first}] \
        [xd::record::compare [record_case good] {liberty/first.lib liberty/second.lib} $dir] [lindex $changed 0]
} -cleanup {
    removeDirectory record_changed
} -match glob -result [list 1 [list [list liberty/first.lib "liberty/first.lib has sha256 * but the record gives $record_first"]] *]

test record-2.2 {the changed file's sha256 is the one named} -setup {
    set dir [makeDirectory record_named]
    record_copy $dir
} -body {
    set file [file join $dir liberty second.lib]
    set text [xd::read_text $file second]
    set channel [open $file w]
    puts -nonewline $channel [string map {2.5 2.6} $text]
    close $channel
    set problems [xd::record::compare [record_case good] {liberty/first.lib liberty/second.lib} $dir]
    expr {$problems eq [list [list liberty/second.lib "liberty/second.lib has sha256 [xd::record::sha256 $file], but the record gives $record_second"]]}
} -cleanup {
    removeDirectory record_named
} -result 1

test record-2.3 {a row whose file is missing fails, once} -body {
    xd::record::compare [record_case missing_file] {liberty/first.lib liberty/second.lib liberty/third.lib} $record_cases
} -result {{liberty/third.lib {the record names liberty/third.lib, which is missing}}}

test record-2.4 {a row whose file is missing fails even when the file is not asked for} -body {
    xd::record::compare [record_case missing_file] {liberty/first.lib} $record_cases
} -result {{liberty/third.lib {the record names liberty/third.lib, which is missing}}}

test record-2.5 {a committed file with no row fails} -body {
    xd::record::compare [record_case good] {liberty/first.lib liberty/second.lib liberty/unrecorded.lib} $record_cases
} -result {{liberty/unrecorded.lib {liberty/unrecorded.lib has no row in the record}}}

test record-2.6 {a named file that does not exist and has no row fails} -body {
    set problems [xd::record::compare [record_case good] {liberty/first.lib liberty/second.lib liberty/none.lib} $record_cases]
    string map [list $record_cases/ {}] $problems
} -result {{liberty/none.lib {cannot read liberty/none.lib}}}

# Hash a file

test record-3.1 {the sha256 is that of sha256sum, over the bytes of a file with a line feed, a carriage return and high bytes} -setup {
    set dir [makeDirectory record_bytes]
} -body {
    set file [file join $dir bytes.bin]
    set channel [open $file wb]
    puts -nonewline $channel "line one\r\nline two\n\xff\xfe\x00end"
    close $channel
    list [xd::record::sha256 $file] [expr {[xd::record::sha256 $file] eq [lindex [exec sha256sum $file] 0]}] \
        [expr {[xd::record::sha256 [file join $record_cases liberty first.lib]] eq [lindex [exec sha256sum [file join $record_cases liberty first.lib]] 0]}]
} -cleanup {
    removeDirectory record_bytes
} -match glob -result {[0-9a-f]* 1 1}

test record-3.2 {the sha256 of each committed Liberty is that of sha256sum} -body {
    lmap file [lsort [glob -directory [file join $::xd_repo liberty] *.lib]] {
        expr {[xd::record::sha256 $file] eq [lindex [exec sha256sum $file] 0]}
    }
} -result {1 1}

test record-3.3 {a missing file cannot be hashed} -body {
    record_failure {xd::record::sha256 [file join $record_cases liberty none.lib]}
} -result {cannot read liberty/none.lib}

# Format the record

test record-4.1 {the formatted section reads back as the rows it was given} -setup {
    set dir [makeDirectory record_section]
} -body {
    set rows [list [list liberty/first.lib $record_first {SIGNOFF PASS}] [list liberty/second.lib $record_second {SIGNOFF OPEN}]]
    set lines [xd::record::section $rows]
    set file [makeFile [join [list "# Characterisation results" "" {*}$lines "" "## Next" ""] \n] [file join $dir record.md]]
    list [lrange $lines 0 3] [expr {[xd::record::read $file] eq [record_case good]}]
} -cleanup {
    removeDirectory record_section
} -result {{{## Committed Liberty} {} {| file | sha256 | sign-off verdict |} |---|---|---|} 1}

test record-4.2 {the formatter refuses a bad sha256, a file twice, a short row and no row} -body {
    list [record_failure {xd::record::section [list [list liberty/first.lib [string range $record_first 1 end] {SIGNOFF PASS}]]}] \
        [record_failure {xd::record::section [list [list liberty/first.lib $record_first {SIGNOFF PASS}] [list liberty/first.lib $record_first {SIGNOFF PASS}]]}] \
        [record_failure {xd::record::section [list [list liberty/first.lib $record_first]]}] \
        [record_failure {xd::record::section {}}]
} -match glob -result {{record row of liberty/first.lib: the sha256 "795c6e*" of liberty/first.lib is not 64 lowercase hex digits} {the record names liberty/first.lib twice} {a record row should be {file sha256 verdict}, not "liberty/first.lib 6795c6*"} {the record needs one row or more}}

# Run the check script

test record-5.1 {the script passes files that match, and fails one changed or without a row} -setup {
    set dir [makeDirectory record_script]
    set rows [list [list tests/cases/record/liberty/first.lib $record_first {SIGNOFF PASS}] \
        [list tests/cases/record/liberty/second.lib $record_second {SIGNOFF OPEN}]]
    set good [makeFile [join [xd::record::section $rows] \n] [file join $dir good.md]]
    lset rows 1 1 [string map {6 7} $record_second]
    set changed [makeFile [join [xd::record::section $rows] \n] [file join $dir changed.md]]
} -body {
    set files [lmap name {first second} {file join $record_cases liberty $name.lib}]
    list [record_script -record $good {*}$files] \
        [record_script -record $changed {*}$files] \
        [record_script -record $good {*}$files [file join $record_cases liberty unrecorded.lib]]
} -cleanup {
    removeDirectory record_script
} -match glob -result [list \
    [list 0 [list \
        "record: tests/cases/record/liberty/first.lib sha256 $record_first matches the record of SIGNOFF PASS in *good.md" \
        "record: tests/cases/record/liberty/second.lib sha256 $record_second matches the record of SIGNOFF OPEN in *good.md"]] \
    [list 1 [list \
        "record: tests/cases/record/liberty/first.lib sha256 $record_first matches the record of SIGNOFF PASS in *changed.md" \
        "record: tests/cases/record/liberty/second.lib has sha256 $record_second, but the record gives [string map {6 7} $record_second]" \
        "record: 1 problem"]] \
    [list 1 [list * * \
        "record: tests/cases/record/liberty/unrecorded.lib has no row in the record" \
        "record: 1 problem"]]]

test record-5.2 {the script fails on a report without the record} -body {
    record_script -record [file join $record_cases no_section.md]
} -match glob -result {1 {{record: *no_section.md has no section "## Committed Liberty"}}}

cleanupTests
