# Liberty reader and writer
namespace eval xd::lib {
    # Match one token of any kind
    # The last alternative takes any other character, such as the start of
    # an unterminated string or comment, so that the tokenizer can report it.
    variable token_re [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {//[^\n]*}
        {"(?:[^"\\\n]|\\.)*"}
        {\\[ \t\r]*\n}
        {[{}();:,]}
        {(?:[^\s{}();:,"/\\]|/(?![*/])|\\(?![ \t\r]*\n))+}
        {\S}
    } |]

    # Match an unquoted number
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Always quote these simple attributes
    variable string_attrs {
        function three_state when sdf_cond state_function next_state
        clocked_on clear preset enable data_in internal_node
        related_pin related_power_pin related_ground_pin related_bias_pin
        related_output_pin voltage_name pg_type
    }

    # Always quote these complex attributes
    variable string_complex_re {^(?:index_[0-9]+|values)$}

    # Set the header chunk size
    variable chunk_size 65536
}

# Name an error position
proc xd::lib::where {file line} {
    if {$file eq ""} {
        set file <text>
    }
    return "$file:$line"
}

# Raise a parse error
proc xd::lib::fail {file line message} {
    return -code error -errorcode {XD LIBERTY} "[where $file $line]: $message"
}

# Unquote a string token
proc xd::lib::unquote {text} {
    set inner [string range $text 1 end-1]
    if {[string first \\ $inner] < 0} {
        return $inner
    }
    regsub -all {\\[ \t\r]*\n} $inner {} inner
    return [string map [list \\\" \" \\\\ \\] $inner]
}

# Split text into tokens
# Flag each token that starts a line, since a line end can close a
# Liberty statement.
proc xd::lib::tokenize {text file {first_line 1}} {
    variable token_re
    set spans [regexp -all -inline -indices -- $token_re $text]
    set newlines [regexp -all -inline -indices -- \n $text]
    set count [llength $newlines]
    set k 0
    set line $first_line
    set fresh 1
    set kinds {}
    set texts {}
    set lines {}
    set flags {}
    foreach span $spans {
        lassign $span start end
        while {$k < $count && [lindex $newlines $k 0] < $start} {
            incr k
            incr line
            set fresh 1
        }
        set inside 0
        while {$k < $count && [lindex $newlines $k 0] <= $end} {
            incr k
            incr inside
        }
        set token [string range $text $start $end]
        set c [string index $token 0]
        if {$c eq "/" && [string index $token 1] in {* /}} {
            if {[string index $token 1] eq "*" && ([string length $token] < 4 || [string range $token end-1 end] ne "*/")} {
                fail $file $line "unterminated comment"
            }
            # Skip a comment
            # A comment that spans lines also counts as a line end.
            if {$inside} {
                set fresh 1
            }
            incr line $inside
            continue
        }
        if {$c eq "/" && [string length $token] == 1} {
            fail $file $line "unterminated comment"
        }
        if {$c eq "\\" && [regexp {^\\[ \t\r]*\n$} $token]} {
            incr line $inside
            continue
        }
        if {$c eq "\""} {
            if {[string length $token] < 2} {
                fail $file $line "unterminated string"
            }
            lappend kinds s
            lappend texts [unquote $token]
        } elseif {$c in {\{ \} ( ) ; : ,}} {
            lappend kinds p
            lappend texts $c
        } else {
            lappend kinds w
            lappend texts $token
        }
        lappend lines $line
        lappend flags $fresh
        set fresh 0
        incr line $inside
    }
    return [list $kinds $texts $lines $flags]
}

# Make a node
proc xd::lib::node {type {args_ {}} {attrs {}} {complex {}} {groups {}} {line 0}} {
    set pairs {}
    foreach pair $complex {
        if {[llength $pair] != 2} {
            error "complex attribute \"$pair\" should be {name arglist}"
        }
        lappend pairs [list [lindex $pair 0] [list {*}[lindex $pair 1]]]
    }
    return [dict create type $type name [lindex $args_ 0] args [list {*}$args_] \
        attrs [dict create {*}$attrs] complex $pairs groups [list {*}$groups] line $line]
}

# Parse Liberty text
proc xd::lib::parse {text {file ""} {first_line 1}} {
    lassign [parse_text $text $file $first_line 0] nodes
    return $nodes
}

# Close the innermost open group
proc xd::lib::close_group {stack_name top_name} {
    upvar 1 $stack_name stack $top_name top
    set done [lindex $stack end]
    set stack [lrange $stack 0 end-1]
    if {[llength $stack]} {
        set parent [lindex $stack end]
        dict lappend parent groups $done
        lset stack end $parent
    } else {
        lappend top $done
    }
}

# Parse tokens into nodes
# With partial set, close the groups still open at the end and return
# their depth instead of failing, since read_header stops inside a group.
proc xd::lib::parse_text {text file first_line partial} {
    lassign [tokenize $text $file $first_line] kinds texts lines flags
    set n [llength $kinds]

    # Track the open groups
    set stack {}
    set top {}
    set i 0
    set after_group 0
    while {$i < $n} {
        set kind [lindex $kinds $i]
        set tok [lindex $texts $i]
        set line [lindex $lines $i]
        if {$kind eq "p"} {
            # Close a group
            if {$tok eq "\}"} {
                if {![llength $stack]} {
                    fail $file $line "unbalanced braces: a closing brace with no open group"
                }
                close_group stack top
                incr i
                set after_group 1
                continue
            }
            if {$tok eq ";" && $after_group} {
                # Skip a ; after a closing brace
                incr i
                set after_group 0
                continue
            }
            fail $file $line "cannot parse \"$tok\" where a statement should start"
        }
        set after_group 0
        if {$kind ne "w"} {
            fail $file $line "cannot parse \"$tok\" where a statement should start"
        }
        set keyword $tok
        incr i
        set next [expr {$i < $n ? [lindex $texts $i] : ""}]
        set next_kind [expr {$i < $n ? [lindex $kinds $i] : ""}]
        if {$next_kind eq "p" && $next eq ":"} {
            # Read a simple attribute
            incr i
            if {$i >= $n || [lindex $kinds $i] eq "p"} {
                fail $file $line "attribute $keyword has no value"
            }
            if {[lindex $flags $i]} {
                fail $file $line "attribute $keyword has no value on its line"
            }
            set value [lindex $texts $i]
            incr i
            set i [statement_end $kinds $texts $lines $flags $i $file $line "attribute $keyword"]
            if {![llength $stack]} {
                fail $file $line "attribute $keyword outside any group"
            }
            # Keep the last value of a repeated attribute
            set frame [lindex $stack end]
            dict set frame attrs $keyword $value
            lset stack end $frame
            continue
        }
        if {!($next_kind eq "p" && $next eq "(")} {
            if {$i < $n} {
                fail $file [lindex $lines $i] "cannot parse \"$next\" after $keyword"
            }
            fail $file $line "cannot parse $keyword at the end of the text"
        }

        # Read the arguments
        incr i
        set arglist {}
        set want_value 1
        while 1 {
            if {$i >= $n} {
                fail $file $line "$keyword ( is not closed"
            }
            set k [lindex $kinds $i]
            set t [lindex $texts $i]
            if {$k eq "p"} {
                if {$t eq ")"} {
                    if {$want_value && [llength $arglist]} {
                        fail $file [lindex $lines $i] "missing value after , in $keyword"
                    }
                    incr i
                    break
                }
                if {$t eq "," && !$want_value} {
                    set want_value 1
                    incr i
                    continue
                }
                if {$t eq ":" && !$want_value && [regexp {\[[0-9]+$} [lindex $arglist end]]
                        && [lindex $kinds $i+1] eq "w" && [regexp {^[0-9]+\]$} [lindex $texts $i+1]]} {
                    # Join a bus bit range
                    # A bus pin such as A_ADDR[7:0] names its bits with a
                    # colon, which otherwise ends an attribute name.
                    lset arglist end "[lindex $arglist end]:[lindex $texts $i+1]"
                    incr i 2
                    continue
                }
                fail $file [lindex $lines $i] "cannot parse \"$t\" in the arguments of $keyword"
            }
            lappend arglist $t
            set want_value 0
            incr i
        }
        if {$i < $n && [lindex $kinds $i] eq "p" && [lindex $texts $i] eq "\{"} {
            # Open a group
            incr i
            lappend stack [node $keyword $arglist {} {} {} $line]
            continue
        }

        # Add a complex attribute
        set i [statement_end $kinds $texts $lines $flags $i $file $line "attribute $keyword"]
        if {![llength $stack]} {
            fail $file $line "attribute $keyword outside any group"
        }
        set frame [lindex $stack end]
        dict lappend frame complex [list $keyword $arglist]
        lset stack end $frame
    }
    if {[llength $stack]} {
        if {!$partial} {
            set open [lindex $stack end]
            fail $file [dict get $open line] "unbalanced braces: [dict get $open type] group opened here is not closed"
        }
        set depth [llength $stack]

        # Close the open groups
        while {[llength $stack]} {
            close_group stack top
        }
        return [list $top $depth]
    }
    return [list $top 0]
}

# Find the next statement
proc xd::lib::statement_end {kinds texts lines flags i file line what} {
    if {$i >= [llength $kinds]} {
        return $i
    }
    if {[lindex $kinds $i] eq "p" && [lindex $texts $i] eq ";"} {
        return [expr {$i + 1}]
    }
    if {[lindex $flags $i]} {
        return $i
    }
    fail $file [lindex $lines $i] "cannot parse \"[lindex $texts $i]\" after $what"
}

# Open a Liberty file
proc xd::lib::open_file {file} {
    set channel [open $file r]
    fconfigure $channel -encoding iso8859-1 -translation auto
    return $channel
}

# Find the first cell line
# Return a cut of -1 until a line opens a cell group, with the position to
# look again from once more text has been read.
proc xd::lib::find_cell {text position eof} {
    set re {/\*|//|"|\n[ \t]*cell[ \t]*\(}
    while {[regexp -indices -start $position -- $re $text match]} {
        set start [lindex $match 0]
        switch -- [string index $text $start] {
            "/" {
                if {[string index $text $start+1] eq "*"} {
                    set end [string first */ $text [expr {$start + 2}]]
                    if {$end < 0} {
                        # Wait for the comment to end, or leave it to the
                        # parser at the end of the file
                        return [list -1 $start]
                    }
                    set position [expr {$end + 2}]
                } else {
                    set end [string first \n $text $start]
                    if {$end < 0} {
                        return [list -1 $start]
                    }
                    set position $end
                }
            }
            "\"" {
                if {[regexp -indices -start $start -- {\A"(?:[^"\\\n]|\\.)*"} $text string]} {
                    set position [expr {[lindex $string 1] + 1}]
                } elseif {!$eof && [string first \n $text $start] < 0} {
                    # Wait for the string to end in the next chunk
                    return [list -1 $start]
                } else {
                    # Leave an unterminated string to the parser
                    set position [expr {$start + 1}]
                }
            }
            default {
                return [list [expr {$start + 1}] $start]
            }
        }
    }

    # Look again from the last line, which the chunk may have cut
    set last [string last \n $text]
    if {$last > $position} {
        set position $last
    }
    return [list -1 $position]
}

# Read a library header
# Read in chunks and stop at the first cell group, since the cells make up
# nearly all of a kit's Liberty file.
proc xd::lib::read_header {file} {
    variable chunk_size
    set channel [open_file $file]
    set text ""
    set position 0
    set cut -1
    set eof 0

    # Read up to the first cell
    try {
        while {$cut < 0 && !$eof} {
            append text [read $channel $chunk_size]
            set eof [eof $channel]
            lassign [find_cell $text $position $eof] cut position
        }
    } finally {
        close $channel
    }

    # Parse the header
    if {$cut >= 0} {
        set head [string range $text 0 $cut-1]
        lassign [parse_text $head $file 1 1] nodes depth
        set line [expr {1 + [regexp -all -- \n $head]}]
        if {$depth == 0} {
            fail $file $line "cell group outside the library group"
        }
        if {$depth > 1} {
            set open [lindex $nodes end]
            for {set d 1} {$d < $depth} {incr d} {
                set open [lindex [dict get $open groups] end]
            }
            fail $file [dict get $open line] "unbalanced braces: [dict get $open type] group opened here is not closed before the cell group at line $line"
        }
    } else {
        set nodes [parse $text $file]
    }

    # Find the library group
    set library {}
    foreach node $nodes {
        if {[dict get $node type] eq "library"} {
            if {$library ne ""} {
                fail $file [dict get $node line] "a second library group"
            }
            set library $node
        }
    }
    if {$library eq ""} {
        fail $file 1 "no library group"
    }
    return $library
}

# Parse the named cells
proc xd::lib::read_cells {file cells} {
    set channel [open_file $file]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # Find each cell
    set found {}
    foreach cell $cells {
        if {[dict exists $found $cell]} {
            continue
        }
        set quoted [regsub -all {[][\\.*+?(){}^$|]} $cell {\\&}]
        set re "(?:^|\[\\s;\{\}\])(cell\[ \t\]*\\(\[ \t\]*(?:\"$quoted\"|$quoted)\[ \t\]*\\)\\s*\\\{)"
        if {![regexp -indices -- $re $text -> match]} {
            error "cell $cell not found in $file"
        }
        dict set found $cell [lindex $match 0]
    }

    # Parse the cells in file order
    set order [lsort -integer -stride 2 -index 1 $found]
    set position 0
    set line 1
    set result {}
    foreach {cell start} $order {
        incr line [regexp -all -- \n [string range $text $position $start-1]]
        set position $start
        set end [match_brace $text [string first \{ $text $start] $file $line]
        set nodes [parse [string range $text $start $end] $file $line]
        dict set result $cell [lindex $nodes 0]
    }

    # Return the cells in the order asked
    set ordered {}
    foreach cell $cells {
        dict set ordered $cell [dict get $result $cell]
    }
    return $ordered
}

# Find the closing brace
proc xd::lib::match_brace {text open file line} {
    set depth 0
    set position $open
    set re {[{}]|"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"|/\*}
    while {[regexp -indices -start $position -- $re $text match]} {
        lassign $match start end
        set token [string range $text $start $end]
        switch -- $token {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $end
                }
            }
            "\"" {fail $file $line "unterminated string in the group opened here"}
            "/*" {fail $file $line "unterminated comment in the group opened here"}
        }
        set position [expr {$end + 1}]
    }
    fail $file $line "unbalanced braces: group opened here is not closed"
}

# List child groups by type
# NAME defaults to a NUL character, which no Liberty name holds, so that a
# caller can still ask for the groups with an empty name.
proc xd::lib::children {node type {name \0}} {
    set result {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "\0" && [dict get $child name] ne $name} {
            continue
        }
        lappend result $child
    }
    return $result
}

# Get a simple attribute
proc xd::lib::attr {node name args} {
    if {[dict exists $node attrs $name]} {
        return [dict get $node attrs $name]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    if {[llength $args] > 1} {
        error "wrong # args: should be \"xd::lib::attr node name ?default?\""
    }
    error "[dict get $node type] [dict get $node name] (line [dict get $node line]) has no attribute $name"
}

# List complex attribute arguments
proc xd::lib::complex_args {node name} {
    set result {}
    foreach pair [dict get $node complex] {
        if {[lindex $pair 0] eq $name} {
            lappend result [lindex $pair 1]
        }
    }
    return $result
}

# Split a table string into numbers
proc xd::lib::numbers {text where} {
    set result {}
    foreach item [split [string map {, " "} $text]] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "$where: \"$item\" is not a number"
        }
        lappend result $item
    }
    return $result
}

# Read a table group
# Take an index that the group leaves out from its template, as Liberty
# allows.
proc xd::lib::table {node {templates {}}} {
    set where "[dict get $node type] [dict get $node name] (line [dict get $node line])"
    set template {}
    set template_name [dict get $node name]
    if {$template_name ne "" && [dict exists $templates $template_name]} {
        set template [dict get $templates $template_name]
    }
    set result {}
    foreach axis {1 2 3} {
        set own [complex_args $node index_$axis]
        if {[llength $own] > 1} {
            error "$where: index_$axis given [llength $own] times"
        }
        if {[llength $own]} {
            set text [join [lindex $own 0] ,]
        } elseif {$template ne "" && [llength [complex_args $template index_$axis]]} {
            set text [join [lindex [complex_args $template index_$axis] 0] ,]
        } elseif {$template ne "" && [dict exists $template attrs variable_$axis]} {
            error "$where: no index_$axis in the table or its template $template_name"
        } elseif {$template eq "" && $template_name ni {"" scalar} && $axis == 1} {
            error "$where: no index_1 and no template $template_name"
        } else {
            continue
        }
        dict set result index_$axis [numbers $text "$where index_$axis"]
        if {$template ne "" && [dict exists $template attrs variable_$axis]} {
            dict set result variable_$axis [dict get $template attrs variable_$axis]
        }
    }
    if {[dict exists $result index_3]} {
        error "$where: 3-D tables are not supported"
    }
    set values [complex_args $node values]
    if {[llength $values] != 1} {
        error "$where: expected one values attribute, found [llength $values]"
    }
    set rows {}
    foreach text [lindex $values 0] {
        lappend rows [numbers $text "$where values"]
    }
    if {[dict exists $result index_2]} {
        set want_rows [llength [dict get $result index_1]]
        set want_columns [llength [dict get $result index_2]]
    } elseif {[dict exists $result index_1]} {
        set want_rows 1
        set want_columns [llength [dict get $result index_1]]
    } else {
        set want_rows 1
        set want_columns 1
    }
    if {[llength $rows] != $want_rows} {
        error "$where: values has [llength $rows] rows, expected $want_rows"
    }
    set r 0
    foreach row $rows {
        incr r
        if {[llength $row] != $want_columns} {
            error "$where: values row $r has [llength $row] numbers, expected $want_columns"
        }
    }
    dict set result values $rows
    return $result
}

# Collect the table templates
proc xd::lib::templates {library} {
    set result {}
    foreach group [dict get $library groups] {
        if {[string match *_template [dict get $group type]]} {
            dict set result [dict get $group name] $group
        }
    }
    return $result
}

# Shorten a header number
proc xd::lib::num {value what file} {
    if {![string is double -strict $value]} {
        error "$what \"$value\" in $file is not a number"
    }
    set value [expr {double($value)}]
    if {$value == floor($value) && abs($value) < 1e15} {
        return [expr {entier($value)}]
    }
    return $value
}

# Read the operating conditions
proc xd::lib::operating_conditions {library file} {
    set all [children $library operating_conditions]
    if {![llength $all]} {
        error "no operating_conditions in $file"
    }
    set default [attr $library default_operating_conditions ""]
    if {$default ne ""} {
        set chosen [children $library operating_conditions $default]
        if {![llength $chosen]} {
            error "default_operating_conditions $default names no operating_conditions group in $file"
        }
        set oc [lindex $chosen end]
    } elseif {[llength $all] == 1} {
        set oc [lindex $all 0]
    } else {
        error "[llength $all] operating_conditions and no default_operating_conditions in $file"
    }
    set result [dict create name [dict get $oc name]]
    foreach key {voltage temperature process} {
        if {![dict exists $oc attrs $key]} {
            error "operating_conditions [dict get $oc name] has no $key in $file"
        }
        dict set result $key [num [dict get $oc attrs $key] "operating_conditions $key" $file]
    }
    return $result
}

# Collect the header facts
proc xd::lib::header_facts {library file} {
    set facts [dict create library [dict get $library name]]
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        dict set facts $key [attr $library $key ""]
    }
    if {[dict get $facts time_unit] eq ""} {
        error "time_unit missing in $file"
    }
    set cap [complex_args $library capacitive_load_unit]
    if {![llength $cap]} {
        error "capacitive_load_unit missing in $file"
    }
    set cap [lindex $cap end]
    if {[llength $cap] != 2} {
        error "capacitive_load_unit in $file should have two arguments, has \"$cap\""
    }
    dict set facts capacitive_load_unit [list [num [lindex $cap 0] capacitive_load_unit $file] [lindex $cap 1]]
    foreach kind {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            set key ${kind}_$edge
            if {![dict exists $library attrs $key]} {
                error "$key missing in $file"
            }
            dict set facts $key [num [dict get $library attrs $key] $key $file]
        }
    }

    # Take the format's default derate when the header has none
    if {[dict exists $library attrs slew_derate_from_library]} {
        dict set facts slew_derate_from_library [num [dict get $library attrs slew_derate_from_library] slew_derate_from_library $file]
        dict set facts defaults {}
    } else {
        dict set facts slew_derate_from_library 1
        dict set facts defaults slew_derate_from_library
    }
    foreach key {nom_process nom_voltage nom_temperature} {
        set value [attr $library $key ""]
        if {$value ne ""} {
            set value [num $value $key $file]
        }
        dict set facts $key $value
    }
    dict set facts operating_conditions [operating_conditions $library $file]
    set map {}
    foreach arglist [complex_args $library voltage_map] {
        if {[llength $arglist] != 2} {
            error "voltage_map in $file should have two arguments, has \"$arglist\""
        }
        dict set map [lindex $arglist 0] [num [lindex $arglist 1] "voltage_map [lindex $arglist 0]" $file]
    }
    dict set facts voltage_map $map
    return $facts
}

# Name the corner of a file
proc xd::lib::corner_name {file prefix} {
    set tail [file tail $file]
    if {![string match $prefix* $tail] || [file extension $tail] ne ".lib"} {
        error "$file is not named ${prefix}CORNER.lib"
    }
    return [string range [file rootname $tail] [string length $prefix] end]
}

# Pick the lowest-voltage file
# Fail on a tie rather than let the order of the names decide.
proc xd::lib::lowest_vdd {files prefix} {
    if {![llength $files]} {
        error "no Liberty files to choose from"
    }
    set best {}
    set tied {}
    foreach file $files {
        set corner [corner_name $file $prefix]
        set header [read_header $file]
        set voltage [dict get [operating_conditions $header $file] voltage]
        if {$best eq "" || $voltage < [dict get $best voltage]} {
            set best [dict create file $file corner $corner voltage $voltage header $header]
            set tied {}
        } elseif {$voltage == [dict get $best voltage]} {
            lappend tied $file
        }
    }
    if {[llength $tied]} {
        error "[join [list [dict get $best file] {*}$tied] { and }] tie at the lowest voltage [dict get $best voltage] V; name a corner"
    }
    return $best
}

# Quote a value unless it is a number
proc xd::lib::value_text {value {force_string 0}} {
    variable number_re
    if {!$force_string && [regexp $number_re $value]} {
        return $value
    }
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $value]\""
}

# Check that a keyword reads back as one word
proc xd::lib::check_keyword {word} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.\[\]]*$} $word]} {
        error "\"$word\" cannot be written as a Liberty keyword"
    }
    return $word
}

# Format a node as Liberty text
# This proc hides the Tcl format command, so code in this namespace must
# call that one as ::format.
proc xd::lib::format {node {comment_lines {}}} {
    set out ""
    if {[llength $comment_lines]} {
        append out "/*\n"
        foreach line $comment_lines {
            append out [string trimright " * [string map {*/ {* /}} $line]"] \n
        }
        append out " */\n"
    }
    append out [format_group $node 0]
    return $out
}

# Format a group
proc xd::lib::format_group {node depth} {
    variable string_attrs
    set pad [string repeat "  " $depth]
    set inner "$pad  "
    set arglist {}
    foreach arg [dict get $node args] {
        lappend arglist [value_text $arg]
    }
    set out "$pad[check_keyword [dict get $node type]] ([join $arglist {, }]) \{\n"
    # Write define and technology first, since they govern what follows
    set early {}
    set late {}
    foreach pair [dict get $node complex] {
        if {[lindex $pair 0] in {technology define define_group}} {
            lappend early $pair
        } else {
            lappend late $pair
        }
    }
    foreach pair $early {
        append out [format_complex $pair $inner]
    }
    dict for {name value} [dict get $node attrs] {
        append out "$inner[check_keyword $name] : [value_text $value [expr {$name in $string_attrs}]] ;\n"
    }
    foreach pair $late {
        append out [format_complex $pair $inner]
    }
    foreach child [dict get $node groups] {
        append out [format_group $child [expr {$depth + 1}]]
    }
    append out "$pad\}\n"
    return $out
}

# Format a complex attribute
proc xd::lib::format_complex {pair pad} {
    variable string_complex_re
    lassign $pair name arglist
    set force [regexp $string_complex_re $name]
    set texts {}
    foreach arg $arglist {
        lappend texts [value_text $arg $force]
    }

    # Put each values row on its own line
    if {$name eq "values" && [llength $texts] > 1} {
        set lead "$pad[check_keyword $name] ("
        set indent [string repeat " " [string length $lead]]
        return "$lead[join $texts ", \\\n$indent"]) ;\n"
    }
    return "$pad[check_keyword $name] ([join $texts {, }]) ;\n"
}

# Write a Liberty file
# Write a temporary file and rename it into place, so that a failed write
# never leaves half a library.
proc xd::lib::write {file node {comment_lines {}}} {
    set text [format $node $comment_lines]
    set temporary "$file.tmp[pid]"
    set channel [open $temporary w]
    try {
        fconfigure $channel -encoding iso8859-1 -translation lf
        puts -nonewline $channel $text
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
    file rename -force -- $temporary $file
    return $file
}

# Build a table group
proc xd::lib::table_node {type template table} {
    set complex {}
    foreach axis {1 2} {
        if {[dict exists $table index_$axis]} {
            lappend complex [list index_$axis [list [join [dict get $table index_$axis] {, }]]]
        }
    }
    set rows {}
    foreach row [dict get $table values] {
        lappend rows [join $row {, }]
    }
    lappend complex [list values $rows]
    return [node $type [list $template] {} $complex {}]
}

# Add a child group
proc xd::lib::add_group {node group} {
    dict lappend node groups $group
    return $node
}

# Set a simple attribute
proc xd::lib::set_attr {node name value} {
    dict set node attrs $name $value
    return $node
}

# Add a complex attribute
proc xd::lib::add_complex {node name arglist} {
    dict lappend node complex [list $name $arglist]
    return $node
}

# Clear the line numbers
proc xd::lib::strip_lines {node} {
    dict set node line 0
    set groups {}
    foreach child [dict get $node groups] {
        lappend groups [strip_lines $child]
    }
    dict set node groups $groups
    return $node
}
