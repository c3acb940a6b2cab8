# Writes a Verilog model with a specify block for each named cell of a Liberty file
# Usage: tclsh views/verilog.tcl LIBERTY OUT_DIR CELL...

source [file join [file dirname [file dirname [file normalize [info script]]]] char config.tcl]

namespace eval verilog {
    # the point each specify delay is read at: input transition in ns, load in pF
    variable transition $config::reference_transition
    variable load $config::reference_load
}

# Liberty reader

# Splits Liberty text into tokens of kind word, string or punct, each with its offset
proc verilog::tokens {text source} {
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

proc verilog::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Parses Liberty text into a list of statements, each one of
#   simple NAME VALUE, complex NAME ARGS, group NAME ARGS STATEMENTS
proc verilog::parse {text source} {
    variable parse
    set parse [dict create text $text source $source tokens [tokens $text $source] next 0]
    set statements [parse_statements ""]
    unset parse
    return $statements
}

proc verilog::parse_statements {opener} {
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

proc verilog::parse_statement {} {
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

proc verilog::peek {} {
    variable parse
    set next [dict get $parse next]
    set tokens [dict get $parse tokens]
    if {$next >= [llength $tokens]} {
        return [list "" "" [string length [dict get $parse text]]]
    }
    return [lrange $tokens $next [expr {$next + 2}]]
}

proc verilog::take {} {
    variable parse
    set token [peek]
    dict incr parse next 3
    return $token
}

proc verilog::expect {wanted name offset} {
    lassign [take] kind token
    if {!($kind eq "punct" && $token eq $wanted)} {
        parse_error $offset "the statement '$name' does not end in '$wanted'"
    }
}

proc verilog::parse_error {offset message} {
    variable parse
    error "[dict get $parse source]: line [line_of [dict get $parse text] $offset]: $message"
}

# Statement look-ups

proc verilog::groups {statements name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# value of a simple attribute, or the default if it is absent
proc verilog::attribute {statements name {default ""}} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}

proc verilog::complex {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

# Library

proc verilog::read_liberty {path} {
    if {![file readable $path]} {
        error "$path: no Liberty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [library [parse $text $path] $path]
}

# The one library of a parsed file: its cells and table templates
proc verilog::library {statements source} {
    set libraries [groups $statements library]
    if {[llength $libraries] != 1 || [llength $statements] != 1} {
        error "$source: holds no single library group"
    }
    lassign [lindex $libraries 0] kind name arguments body

    # we write ns and read tables at a point in ns and pF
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
    return [dict create name [lindex $arguments 0] source $source templates $templates cells $cells]
}

# Tables

# A delay table as index_1 (input transition), index_2 (load) and rows of values
proc verilog::table {library group where} {
    lassign $group kind name arguments body
    set where "$where, $name"
    set template [lindex $arguments 0]
    if {![dict exists $library templates $template]} {
        error "$where: no lu_table_template '$template' in the library"
    }
    set template_body [dict get $library templates $template]
    foreach variable {variable_1 variable_2} wanted {input_net_transition total_output_net_capacitance} {
        set found [attribute $template_body $variable]
        if {$found ne $wanted} {
            error "$where: $variable of $template is '$found', not $wanted"
        }
    }

    set table [dict create]
    foreach index {index_1 index_2} {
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
        dict set table $index $points
    }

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
    dict set table values $rows
    return $table
}

proc verilog::numbers {text where} {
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
proc verilog::interpolate {table transition load} {
    lassign [bracket [dict get $table index_1] $transition "input transition" ns index_1] i t
    lassign [bracket [dict get $table index_2] $load load pF index_2] j u
    set values [dict get $table values]
    set i2 [expr {min($i + 1, [llength $values] - 1)}]
    set j2 [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    return [expr {(1 - $t) * (1 - $u) * [lindex $values $i $j]
        + (1 - $t) * $u * [lindex $values $i $j2]
        + $t * (1 - $u) * [lindex $values $i2 $j]
        + $t * $u * [lindex $values $i2 $j2]}]
}

# Lower neighbour of x in the points, and x's share of the way to the next
proc verilog::bracket {points x what unit index} {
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

# Functions

# Liberty function text as a Verilog expression over the given inputs
proc verilog::function_text {text inputs} {
    variable function
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $text] {
        if {![regexp {^(?:[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])$} $token]} {
            error "function \"$text\": cannot read '$token'"
        }
        lappend tokens $token
    }
    set function [dict create text $text tokens $tokens next 0]
    set tree [function_or]
    if {[function_peek] ne ""} {
        error "function \"$text\": cannot read '[function_peek]'"
    }
    foreach name [function_names $tree] {
        if {$name ni $inputs} {
            error "function \"$text\": $name is no input of the cell"
        }
    }
    unset function
    return [emit $tree]
}

proc verilog::function_peek {} {
    variable function
    return [lindex [dict get $function tokens] [dict get $function next]]
}

proc verilog::function_take {} {
    variable function
    set token [function_peek]
    dict incr function next
    return $token
}

# Liberty binds ! and ' first, then ^, then & and *, then | and +
proc verilog::function_or {} {
    set terms [list [function_and]]
    while {[function_peek] in {| +}} {
        function_take
        lappend terms [function_and]
    }
    return [operation or $terms]
}

# A space between two operands is an AND as well
proc verilog::function_and {} {
    set terms [list [function_xor]]
    while 1 {
        set next [function_peek]
        if {$next in {& *}} {
            function_take
        } elseif {$next in {"" | + ^ )}} {
            break
        }
        lappend terms [function_xor]
    }
    return [operation and $terms]
}

proc verilog::function_xor {} {
    set terms [list [function_unary]]
    while {[function_peek] eq "^"} {
        function_take
        lappend terms [function_unary]
    }
    return [operation xor $terms]
}

proc verilog::function_unary {} {
    variable function
    set token [function_take]
    if {$token eq "!"} {
        return [list not [function_unary]]
    }
    if {$token eq "("} {
        set tree [function_or]
        if {[function_take] ne ")"} {
            error "function \"[dict get $function text]\": a '(' is not closed"
        }
    } elseif {$token in {0 1}} {
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list name $token]
    } else {
        set where [expr {$token eq "" ? "the end" : "'$token'"}]
        error "function \"[dict get $function text]\": an operand is missing before $where"
    }
    while {[function_peek] eq "'"} {
        function_take
        set tree [list not $tree]
    }
    return $tree
}

proc verilog::operation {kind terms} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list $kind {*}$terms]
}

proc verilog::function_names {tree} {
    switch -- [lindex $tree 0] {
        name {return [list [lindex $tree 1]]}
        constant {return {}}
        default {
            return [concat {*}[lmap term [lrange $tree 1 end] {function_names $term}]]
        }
    }
}

# Verilog binds & before ^, Liberty ^ before &, so every mixed term gets brackets
proc verilog::emit {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        name {return [lindex $tree 1]}
        constant {return "1'b[lindex $tree 1]"}
        not {
            set term [lindex $tree 1]
            if {[lindex $term 0] in {name constant not}} {
                return "~[emit $term]"
            }
            return "~([emit $term])"
        }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set parts {}
    foreach term [lrange $tree 1 end] {
        if {[lindex $term 0] in {and or xor} && [lindex $term 0] ne $kind} {
            lappend parts "([emit $term])"
        } else {
            lappend parts [emit $term]
        }
    }
    return [join $parts " $operator "]
}

# Cells

# Ports, assignments and specify paths of one cell
proc verilog::cell_view {library cell} {
    variable transition
    variable load
    set source [dict get $library source]
    if {![dict exists $library cells $cell]} {
        error "$source: no cell $cell"
    }
    set body [dict get $library cells $cell]
    foreach kind {ff latch ff_bank latch_bank statetable bus bundle} {
        if {[llength [groups $body $kind]]} {
            error "$source: $cell has a $kind group; only combinational cells with plain pins are written"
        }
    }

    # pins, outputs first
    set outputs {}
    set inputs {}
    set pins {}
    foreach pin [groups $body pin] {
        set pin_body [lindex $pin 3]
        set direction [attribute $pin_body direction]
        if {$direction ni {input output}} {
            error "$source: $cell, pin [lindex $pin 2]: direction '$direction' is neither input nor output"
        }
        foreach name [lindex $pin 2] {
            if {$direction eq "output"} {
                lappend outputs $name
            } else {
                lappend inputs $name
            }
            dict set pins $name $pin_body
        }
    }

    set assignments {}
    set paths [dict create]
    foreach output $outputs {
        set pin_body [dict get $pins $output]
        set text [attribute $pin_body function]
        if {$text eq ""} {
            error "$source: $cell, pin $output: no function"
        }
        if {[catch {function_text $text $inputs} expression]} {
            error "$source: $cell, pin $output: $expression"
        }
        lappend assignments $output $expression

        foreach timing [groups $pin_body timing] {
            set timing_body [lindex $timing 3]
            set related [attribute $timing_body related_pin]
            if {$related eq ""} {
                error "$source: $cell, pin $output: a timing group with no related_pin"
            }
            set where "$source: $cell, $related to $output"
            set type [attribute $timing_body timing_type combinational]
            if {$type ne "combinational"} {
                error "$where: timing_type $type is not written"
            }
            set sense [attribute $timing_body timing_sense]
            if {$sense ni {"" positive_unate negative_unate non_unate}} {
                error "$where: cannot read timing_sense '$sense'"
            }
            set delays {}
            foreach name {cell_rise cell_fall} {
                set tables [groups $timing_body $name]
                if {[llength $tables] == 0} {
                    error "$where: no $name table"
                }
                if {[llength $tables] > 1} {
                    error "$where: [llength $tables] $name tables"
                }
                set table [table $library [lindex $tables 0] $where]
                if {[catch {interpolate $table $transition $load} value]} {
                    error "$where, $name: $value"
                }
                lappend delays $value
            }

            # Arcs under different when conditions share one path, so we keep the
            # slowest rise and the slowest fall of them.
            foreach input $related {
                if {$input ni $inputs} {
                    error "$where: $input is no input of the cell"
                }
                set key [list $input $output]
                if {[dict exists $paths $key]} {
                    set delays [lmap old [dict get $paths $key] new $delays {expr {max($old, $new)}}]
                }
                dict set paths $key $delays
            }
        }
    }
    set paths [lmap {key delays} $paths {
        concat $key [lmap delay $delays {format %.4f $delay}]
    }]
    return [dict create outputs $outputs inputs $inputs assignments $assignments paths $paths]
}

proc verilog::module_text {library cell} {
    set view [cell_view $library $cell]
    set ports [concat [dict get $view outputs] [dict get $view inputs]]
    set lines {}
    lappend lines "// $cell: written by views/verilog.tcl from [file tail [dict get $library source]]"
    lappend lines "`timescale 1ns/1ps"
    lappend lines "`celldefine"
    lappend lines "module $cell ([join $ports {, }]);"
    foreach output [dict get $view outputs] {
        lappend lines "    output $output;"
    }
    foreach input [dict get $view inputs] {
        lappend lines "    input $input;"
    }

    if {[dict size [dict get $view assignments]]} {
        lappend lines ""
        dict for {output expression} [dict get $view assignments] {
            lappend lines "    assign $output = $expression;"
        }
    }

    if {[llength [dict get $view paths]]} {
        lappend lines "" "    specify"
        foreach path [dict get $view paths] {
            lassign $path input output rise fall
            lappend lines "        ($input => $output) = ($rise, $fall);"
        }
        lappend lines "    endspecify"
    }

    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# Every cell's text first, so that a refused cell leaves no file behind
proc verilog::write {liberty out_dir cells} {
    set library [read_liberty $liberty]
    set texts [dict create]
    foreach cell $cells {
        dict set texts $cell [module_text $library $cell]
    }
    file mkdir $out_dir
    dict for {cell text} $texts {
        set handle [open [file join $out_dir $cell.v] w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "verilog: usage: tclsh views/verilog.tcl LIBERTY OUT_DIR CELL..."
        exit 2
    }
    if {[catch {verilog::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
