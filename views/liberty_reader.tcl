# Liberty reader: statements, the library's cells and templates, and its tables

namespace eval liberty_reader {}

# Splits Liberty text into tokens of kind word, string or punct, each with its offset
proc liberty_reader::tokens {text source} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|\\[ \t]*\r?\n|\s+|[{}():;,]|(?:[^\s{}():;,"\\/]|/(?!\*))+|.}
    set tokens {}
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        set token [string range $text $first $last]
        switch -regexp -- $token {
            {^\s} - {^/\*} - {^\\.} {
                continue
            }
            {^".} {
                lappend tokens string [string range $token 1 end-1] $first
            }
            {^"} {
                error "$source: line [line_of $text $first]: a string is not closed"
            }
            {^\\} {
                error "$source: line [line_of $text $first]: a backslash that continues no line"
            }
            {^[{}():;,]$} {
                lappend tokens punct $token $first
            }
            default {
                if {$token eq "/" && [string index $text $last+1] eq "*"} {
                    error "$source: line [line_of $text $first]: a comment is not closed"
                }
                lappend tokens word $token $first
            }
        }
    }
    return $tokens
}

proc liberty_reader::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Parses Liberty text into a list of statements, each one of
#   simple NAME VALUE, complex NAME ARGS, group NAME ARGS STATEMENTS
proc liberty_reader::parse {text source} {
    variable parse
    set parse [dict create text $text source $source tokens [tokens $text $source] next 0]
    set statements [parse_statements ""]
    unset parse
    return $statements
}

proc liberty_reader::parse_statements {opener} {
    variable parse
    set statements {}
    while 1 {
        lassign [peek] kind token offset
        if {$kind eq ""} {
            if {$opener ne ""} {
                lassign $opener name start
                set line [line_of [dict get $parse text] $start]
                error "[dict get $parse source]: the group $name opened on line $line is never closed"
            }
            return $statements
        }
        if {$kind eq "punct" && $token eq "\}"} {
            if {$opener eq ""} {
                parse_error $offset "'\}' closes no group"
            }
            take
            return $statements
        }
        lappend statements [parse_statement]
    }
}

proc liberty_reader::parse_statement {} {
    lassign [take] kind name offset
    if {$kind ne "word"} {
        parse_error $offset "cannot read the statement at '$name'"
    }
    lassign [take] kind token
    if {$kind eq "punct" && $token eq ":"} {
        lassign [take] kind value
        if {$kind ni {word string}} {
            parse_error $offset "cannot read the statement '$name'"
        }
        expect ";" $name $offset
        return [list simple $name $value]
    }
    if {!($kind eq "punct" && $token eq "(")} {
        parse_error $offset "cannot read the statement '$name'"
    }

    # arguments, separated by commas
    set arguments {}
    set wanted value
    while 1 {
        lassign [take] kind token
        if {$kind eq "punct" && $token eq ")" && $wanted ne "value after comma"} {
            break
        }
        if {$wanted ne "comma" && $kind in {word string}} {
            lappend arguments $token
            set wanted comma
        } elseif {$wanted eq "comma" && $kind eq "punct" && $token eq ","} {
            set wanted "value after comma"
        } else {
            parse_error $offset "cannot read the arguments of '$name'"
        }
    }

    lassign [take] kind token
    if {$kind eq "punct" && $token eq ";"} {
        return [list complex $name $arguments]
    }
    if {$kind eq "punct" && $token eq "\{"} {
        set label "$name ([join $arguments {, }])"
        return [list group $name $arguments [parse_statements [list $label $offset]]]
    }
    parse_error $offset "cannot read the statement '$name'"
}

proc liberty_reader::peek {} {
    variable parse
    set next [dict get $parse next]
    set tokens [dict get $parse tokens]
    if {$next >= [llength $tokens]} {
        return [list "" "" [string length [dict get $parse text]]]
    }
    return [lrange $tokens $next [expr {$next + 2}]]
}

proc liberty_reader::take {} {
    variable parse
    set token [peek]
    dict incr parse next 3
    return $token
}

proc liberty_reader::expect {wanted name offset} {
    lassign [take] kind token
    if {!($kind eq "punct" && $token eq $wanted)} {
        parse_error $offset "the statement '$name' does not end in '$wanted'"
    }
}

proc liberty_reader::parse_error {offset message} {
    variable parse
    error "[dict get $parse source]: line [line_of [dict get $parse text] $offset]: $message"
}

# Statement look-ups

proc liberty_reader::groups {statements name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# value of a simple attribute, or the default if it is absent
proc liberty_reader::attribute {statements name {default ""}} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}

proc liberty_reader::complex {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

# Library

proc liberty_reader::read_liberty {path} {
    if {![file readable $path]} {
        error "$path: no Liberty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [library [parse $text $path] $path]
}

# The one library of a parsed file: its own statements, its cells and its table templates
proc liberty_reader::library {statements source} {
    set libraries [groups $statements library]
    if {[llength $libraries] != 1 || [llength $statements] != 1} {
        error "$source: holds no single library group"
    }
    lassign [lindex $libraries 0] kind name arguments body

    # tables are read at points in ns and pF
    set time_unit [attribute $body time_unit]
    if {$time_unit ne "1ns"} {
        error "$source: time_unit is '$time_unit', not 1ns"
    }
    set load_unit [join [complex $body capacitive_load_unit] ,]
    if {[string tolower $load_unit] ne "1,pf"} {
        error "$source: capacitive_load_unit is ($load_unit), not (1,pf)"
    }

    set templates [dict create]
    foreach template [groups $body lu_table_template] {
        dict set templates [lindex $template 2 0] [lindex $template 3]
    }
    set cells [dict create]
    foreach cell [groups $body cell] {
        dict set cells [lindex $cell 2 0] [lindex $cell 3]
    }
    return [dict create name [lindex $arguments 0] source $source header $body templates $templates cells $cells]
}

# Tables

# A delay table as index_1 (input transition), index_2 (load) and rows of values
proc liberty_reader::table {library group where} {
    lassign $group kind name arguments body
    set where "$where, $name"
    set template [lindex $arguments 0]
    set template_body [template $library $template $where]
    foreach variable {variable_1 variable_2} wanted {input_net_transition total_output_net_capacitance} {
        set found [attribute $template_body $variable]
        if {$found ne $wanted} {
            error "$where: $variable of $template is '$found', not $wanted"
        }
    }

    set table [dict create]
    foreach index {index_1 index_2} {
        dict set table $index [table_index $body $template_body $index $where]
    }
    dict set table values [table_rows $body $table $where]
    return $table
}

proc liberty_reader::template {library template where} {
    if {![dict exists $library templates $template]} {
        error "$where: no lu_table_template '$template' in the library"
    }
    return [dict get $library templates $template]
}

# Points of one index, from the table or else from its template
proc liberty_reader::table_index {body template_body index where} {
    set text [complex $body $index]
    if {$text eq ""} {
        set text [complex $template_body $index]
    }
    if {[llength $text] != 1} {
        error "$where: cannot read $index"
    }
    set points [numbers [lindex $text 0] "$where, $index"]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {$high <= $low} {
            error "$where: $index does not rise"
        }
    }
    return $points
}

# Rows of values, one per point of index_1 and one value per point of index_2
proc liberty_reader::table_rows {body table where} {
    set rows [lmap row [complex $body values] {numbers $row "$where, values"}]
    set wanted [llength [dict get $table index_1]]
    if {[llength $rows] != $wanted} {
        error "$where: [llength $rows] rows of values for $wanted points of index_1"
    }
    set wanted [llength [dict get $table index_2]]
    foreach row $rows {
        if {[llength $row] != $wanted} {
            error "$where: a row of [llength $row] values for $wanted points of index_2"
        }
    }
    return $rows
}

proc liberty_reader::numbers {text where} {
    set numbers {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![string is double -strict $field]} {
            error "$where: cannot read '$field' as a number"
        }
        lappend numbers $field
    }
    return $numbers
}

# Bilinear interpolation in a table; the table's own value on a grid point.
# We refuse to extrapolate: a point past the grid means the grid is wrong.
proc liberty_reader::interpolate {table transition load} {
    lassign [bracket [dict get $table index_1] $transition "input transition" ns index_1] i t
    lassign [bracket [dict get $table index_2] $load load pF index_2] j u
    return [bilinear [dict get $table values] $i $t $j $u]
}

# The values' mix at row i plus a share t of the way to the next, and column j plus u
proc liberty_reader::bilinear {values i t j u} {
    set i2 [expr {min($i + 1, [llength $values] - 1)}]
    set j2 [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    return [expr {(1 - $t) * (1 - $u) * [lindex $values $i $j]
        + (1 - $t) * $u * [lindex $values $i $j2]
        + $t * (1 - $u) * [lindex $values $i2 $j]
        + $t * $u * [lindex $values $i2 $j2]}]
}

# Lower neighbour of x in the points, and x's share of the way to the next
proc liberty_reader::bracket {points x what unit index} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$x < $first || $x > $last} {
        error "$what $x $unit is outside $index, $first to $last"
    }
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        set low [lindex $points $i]
        set high [lindex $points $i+1]
        if {$x <= $high} {
            return [list $i [expr {($x - $low) / double($high - $low)}]]
        }
    }
    return {0 0.0}
}

# A constraint or pulse-width table over one or two transitions, as variables,
# index_1, index_2 when there are two, and rows of values
proc liberty_reader::constraint_table {library group where} {
    lassign $group kind name arguments body
    set where "$where, $name"
    set template [lindex $arguments 0]
    set template_body [template $library $template $where]
    set accepted {related_pin_transition constrained_pin_transition}
    set variables {}
    foreach variable {variable_1 variable_2} {
        set found [attribute $template_body $variable]
        if {$found eq "" && $variable eq "variable_2"} {
            break
        }
        if {$found ni $accepted || $found in $variables} {
            error "$where: $variable of $template is '$found', not [join $accepted { or }]"
        }
        lappend variables $found
    }

    set table [dict create variables $variables]
    foreach index [lrange {index_1 index_2} 0 [llength $variables]-1] {
        dict set table $index [table_index $body $template_body $index $where]
    }
    if {[llength $variables] == 2} {
        dict set table values [table_rows $body $table $where]
        return $table
    }
    set rows [lmap row [complex $body values] {numbers $row "$where, values"}]
    set wanted [llength [dict get $table index_1]]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != $wanted} {
        error "$where: the values are not one row of $wanted, one per point of index_1"
    }
    dict set table values $rows
    return $table
}

# Linear along one transition or bilinear along two, and never extrapolated
proc liberty_reader::constraint_value {table transition} {
    set variables [dict get $table variables]
    lassign [bracket [dict get $table index_1] $transition [lindex $variables 0] ns index_1] i t
    set row [lindex [dict get $table values] 0]
    if {[llength $variables] == 1} {
        set i2 [expr {min($i + 1, [llength $row] - 1)}]
        return [expr {(1 - $t) * [lindex $row $i] + $t * [lindex $row $i2]}]
    }
    lassign [bracket [dict get $table index_2] $transition [lindex $variables 1] ns index_2] j u
    return [bilinear [dict get $table values] $i $t $j $u]
}
