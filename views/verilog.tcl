# Writes a Verilog model with a specify block for each named cell of a Liberty file
# Usage: tclsh views/verilog.tcl LIBERTY OUT_DIR CELL...

source [file join [file dirname [file dirname [file normalize [info script]]]] char config.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval verilog {
    namespace path ::liberty_reader

    # the point each specify delay is read at: input transition in ns, load in pF
    variable transition $config::reference_transition
    variable load $config::reference_load
}

# Delays

# One delay table of a timing group, read at the reference point
proc verilog::delay {library body name where} {
    variable transition
    variable load
    set tables [groups $body $name]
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
    return $value
}

# Functions

# Liberty function text as a Verilog expression over the given inputs
proc verilog::function_text {text inputs} {
    return [emit [function_tree $text $inputs]]
}

proc verilog::function_tree {text inputs} {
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
    return $tree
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

# Constraint tables

# One constraint table of a timing group, read at the reference transition on every axis
proc verilog::constraint {library body name where} {
    variable transition
    set tables [groups $body $name]
    if {[llength $tables] == 0} {
        error "$where: no $name table"
    }
    if {[llength $tables] > 1} {
        error "$where: [llength $tables] $name tables"
    }
    set table [constraint_table $library [lindex $tables 0] $where]
    if {[catch {constraint_value $table $transition} value]} {
        error "$where, $name: $value"
    }
    return $value
}

# Flip-flops

# An event of the ff group (clocked_on, clear or preset) as an edge and one input
proc verilog::flop_event {body name inputs where} {
    set text [attribute $body $name]
    if {[catch {function_tree $text $inputs} tree]} {
        error "$where: $name: $tree"
    }
    if {[lindex $tree 0] eq "name"} {
        return [list posedge [lindex $tree 1]]
    }
    if {[lindex $tree 0] eq "not" && [lindex $tree 1 0] eq "name"} {
        return [list negedge [lindex $tree 1 1]]
    }
    error "$where: $name \"$text\" is not one input or its inverse"
}

# clear or preset, whichever the pin drives, or nothing
proc verilog::control_of {controls pin} {
    dict for {control event} $controls {
        if {[lindex $event 1] eq $pin} {
            return $control
        }
    }
    return ""
}

proc verilog::flop_control {controls pin where} {
    set control [control_of $controls $pin]
    if {$control eq ""} {
        error "$where: $pin is neither the clear nor the preset of the ff group"
    }
    return $control
}

# State, assignments, specify paths and timing checks of a cell with one ff group
proc verilog::flop_view {library cell flops outputs inputs pins} {
    set source [dict get $library source]
    lassign [lindex $flops 0] kind name variables ff
    set where "$source: $cell, ff ([join $variables ,])"
    if {[llength $variables] != 2} {
        error "$where: two state variables are written, and it names [llength $variables]"
    }
    lassign $variables state inverse
    foreach attribute {clocked_on next_state} {
        if {[attribute $ff $attribute] eq ""} {
            error "$where: no $attribute"
        }
    }
    set clock [flop_event $ff clocked_on $inputs $where]
    if {[catch {function_text [attribute $ff next_state] $inputs} next]} {
        error "$where: next_state: $next"
    }
    set controls [dict create]
    foreach control {clear preset} {
        if {[attribute $ff $control] ne ""} {
            dict set controls $control [flop_event $ff $control $inputs $where]
        }
    }
    if {[dict size $controls] == 2} {
        error "$where: clear and preset together are not written"
    }

    # state with its asynchronous control
    set storage [list "    reg $state;" "    reg notifier;" "    wire $inverse;" ""]
    set events [list [join $clock]]
    dict for {control event} $controls {
        lappend events [join $event]
    }
    lappend storage "    always @([join $events { or }])"
    if {[dict size $controls]} {
        dict for {control event} $controls {
            set level [expr {$control eq "clear" ? "1'b0" : "1'b1"}]
            set condition [function_text [attribute $ff $control] $inputs]
            lappend storage "        if ($condition)" "            $state <= $level;" "        else"
        }
        lappend storage "            $state <= $next;"

        # A clear or preset asserted from time zero gives the edge-triggered block no event, so its
        # level is watched as well
        dict for {control event} $controls {
            set level [expr {$control eq "clear" ? "1'b0" : "1'b1"}]
            set condition [function_text [attribute $ff $control] $inputs]
            lappend storage "" "    always begin" "        wait ($condition);" "        $state <= $level;" \
                "        @([lindex $event 1] or $state);" "    end"
        }
    } else {
        lappend storage "        $state <= $next;"
    }
    lappend storage "" "    always @(notifier)" "        $state <= 1'bx;"

    # outputs, each the state or its inverse
    set assignments [list $inverse "~$state"]
    set inverted [dict create]
    foreach output $outputs {
        set text [attribute [dict get $pins $output] function]
        if {$text eq ""} {
            error "$source: $cell, pin $output: no function"
        }
        if {[catch {function_tree $text [concat $inputs $variables]} tree]} {
            error "$source: $cell, pin $output: $tree"
        }
        set flip 0
        while {[lindex $tree 0] eq "not"} {
            set flip [expr {!$flip}]
            set tree [lindex $tree 1]
        }
        if {[lindex $tree 0] ne "name" || [lindex $tree 1] ni $variables} {
            error "$source: $cell, pin $output: function \"$text\" is not $state or $inverse"
        }
        dict set inverted $output [expr {$flip != ([lindex $tree 1] eq $inverse)}]
        lappend assignments $output [function_text $text [concat $inputs $variables]]
    }

    set flop [dict create clock $clock controls $controls next $next inverted $inverted]
    set specify [concat [flop_paths $library $cell $flop $outputs $inputs $pins] \
        [flop_checks $library $cell $flop $inputs $pins]]
    return [dict create outputs $outputs inputs $inputs assignments $assignments paths {} \
        storage $storage specify $specify]
}

# Body, related pin and timing type of each timing group of a pin
proc verilog::pin_timings {source cell pin body} {
    set timings {}
    foreach timing [groups $body timing] {
        set timing_body [lindex $timing 3]
        set related [attribute $timing_body related_pin]
        if {$related eq ""} {
            error "$source: $cell, pin $pin: a timing group with no related_pin"
        }
        lappend timings $timing_body $related [attribute $timing_body timing_type combinational]
    }
    return $timings
}

# Paths from the clock and from the clear or preset to each output
proc verilog::flop_paths {library cell flop outputs inputs pins} {
    set source [dict get $library source]
    foreach key {clock controls next inverted} {
        set $key [dict get $flop $key]
    }
    set paths {}
    set seen [dict create]
    foreach output $outputs {
        foreach {timing_body related type} [pin_timings $source $cell $output [dict get $pins $output]] {
            set where "$source: $cell, $related to $output"
            if {$related ni $inputs} {
                error "$where: $related is no input of the cell"
            }
            set sense [attribute $timing_body timing_sense]
            if {$sense ni {"" positive_unate negative_unate non_unate}} {
                error "$where: cannot read timing_sense '$sense'"
            }
            if {[dict exists $seen $related $output $type]} {
                error "$where: a second $type arc"
            }
            dict set seen $related $output $type 1

            switch -- $type {
                rising_edge - falling_edge {
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    if {[list $edge $related] ne $clock} {
                        error "$where: a $type arc, but the ff group is clocked on [join $clock]"
                    }
                    lassign [lmap name {cell_rise cell_fall} {delay $library $timing_body $name $where}] rise fall
                    set sign [expr {[dict get $inverted $output] ? "-" : "+"}]
                    lappend paths [format "(%s %s => (%s %s: %s)) = (%.4f, %.4f);" \
                        $edge $related $output $sign $next $rise $fall]
                }
                clear - preset {
                    set control [flop_control $controls $related $where]
                    set edge [lindex [dict get $controls $control] 0]
                    set high [expr {($control eq "preset") != [dict get $inverted $output]}]
                    set wanted [expr {$high ? "preset" : "clear"}]
                    if {$type ne $wanted} {
                        error "$where: a $type arc, but the $control drives $output [expr {$high ? "high" : "low"}]"
                    }
                    set value [delay $library $timing_body [expr {$high ? "cell_rise" : "cell_fall"}] $where]

                    # + where the output moves the way the control input did
                    set sign [expr {$high == ($edge eq "posedge") ? "+" : "-"}]
                    lappend paths [format "(%s %s => (%s %s: %s)) = %.4f;" \
                        $edge $related $output $sign $related $value]
                }
                default {
                    error "$where: timing_type $type is not written"
                }
            }
        }
    }

    return $paths
}

# Timing checks, each limit read at the reference transition
proc verilog::flop_checks {library cell flop inputs pins} {
    set source [dict get $library source]
    set clock [dict get $flop clock]
    set controls [dict get $flop controls]
    set records {}
    foreach input $inputs {
        foreach {timing_body related type} [pin_timings $source $cell $input [dict get $pins $input]] {
            set where "$source: $cell, pin $input, $type from $related"
            if {$related ni $inputs} {
                error "$where: $related is no input of the cell"
            }
            if {[lsearch -exact -index 0 $records [list $type $related $input]] >= 0} {
                error "$where: a second such group"
            }

            if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind direction]} {
                set edge [expr {$direction eq "rising" ? "posedge" : "negedge"}]
                if {[list $edge $related] ne $clock} {
                    error "$where: the ff group is clocked on [join $clock]"
                }
                if {$kind in {setup hold}} {
                    set names {rise_constraint fall_constraint}
                } else {
                    # only the edge that releases the clear or preset is constrained
                    set control [flop_control $controls $input $where]
                    set asserted [lindex [dict get $controls $control] 0]
                    set names [expr {$asserted eq "negedge" ? "rise_constraint" : "fall_constraint"}]
                    set other [expr {$asserted eq "negedge" ? "fall_constraint" : "rise_constraint"}]
                    if {[llength [groups $timing_body $names]] && [llength [groups $timing_body $other]]} {
                        error "$where: a $other, on the edge that asserts the $control"
                    }
                }
            } elseif {$type eq "min_pulse_width"} {
                if {$related ne $input} {
                    error "$where: a pulse width against another pin"
                }

                # the clock needs both pulses, a clear or preset its asserted one
                set required {}
                set control [control_of $controls $input]
                if {$input eq [lindex $clock 1]} {
                    set required {rise_constraint fall_constraint}
                } elseif {$control ne ""} {
                    set asserted [lindex [dict get $controls $control] 0]
                    set required [expr {$asserted eq "negedge" ? "fall_constraint" : "rise_constraint"}]
                }
                set names {}
                foreach name {rise_constraint fall_constraint} {
                    if {$name in $required || [llength [groups $timing_body $name]]} {
                        lappend names $name
                    }
                }
                if {![llength $names]} {
                    error "$where: no rise_constraint or fall_constraint table"
                }
            } else {
                error "$where: timing_type $type is not written"
            }

            set limits [dict create]
            foreach name $names {
                dict set limits $name [format %.4f [constraint $library $timing_body $name $where]]
            }
            lappend records [list [list $type $related $input] $limits]
        }
    }

    # setup with hold and recovery with removal, then pulse widths
    set edges {rise_constraint posedge fall_constraint negedge}
    set pairs {setup hold hold setup recovery removal removal recovery}
    set setups {}
    set recoveries {}
    set widths {}
    foreach record $records {
        lassign $record key limits
        lassign $key type related input
        if {$type eq "min_pulse_width"} {
            dict for {name value} $limits {
                lappend widths "\$width([dict get $edges $name] $input, $value, 0, notifier);"
            }
            continue
        }
        regexp {^([a-z]+)_(rising|falling)$} $type -> kind direction
        set partner "[dict get $pairs $kind]_$direction"
        set found [lsearch -exact -index 0 $records [list $partner $related $input]]
        if {$found < 0} {
            error "$source: $cell, pin $input, $type from $related: no $partner from $related"
        }
        if {$kind in {hold removal}} {
            continue
        }
        set other [lindex $records $found 1]
        set clock_edge [lindex $clock 0]
        dict for {name value} $limits {
            set edge [dict get $edges $name]
            if {$kind eq "setup"} {
                lappend setups "\$setuphold($clock_edge $related, $edge $input, $value, [dict get $other $name], notifier);"
            } else {
                lappend recoveries "\$recrem($edge $input, $clock_edge $related, $value, [dict get $other $name], notifier);"
            }
        }
    }

    return [concat $setups $recoveries $widths]
}

# Cells

# Ports, assignments and specify paths of one cell
proc verilog::cell_view {library cell} {
    set source [dict get $library source]
    if {![dict exists $library cells $cell]} {
        error "$source: no cell $cell"
    }
    set body [dict get $library cells $cell]
    foreach kind {latch ff_bank latch_bank statetable bus bundle} {
        if {[llength [groups $body $kind]]} {
            error "$source: $cell has a $kind group; only combinational cells and flip-flops with plain pins are written"
        }
    }
    set flops [groups $body ff]
    if {[llength $flops] > 1} {
        error "$source: $cell has [llength $flops] ff groups; a flip-flop is written with one"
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

    if {[llength $flops]} {
        return [flop_view $library $cell $flops $outputs $inputs $pins]
    }

    set assignments {}
    set paths [dict create]
    set order [dict create]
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
            set delays [lmap name {cell_rise cell_fall} {delay $library $timing_body $name $where}]

            # Arcs under different when conditions share one path, so we keep the slowest
            # rise and the slowest fall of them, unless a group without when (a mux's
            # non_unate default) states the path itself.
            set kind [expr {[attribute $timing_body when] eq "" ? "default" : "conditional"}]
            foreach input $related {
                if {$input ni $inputs} {
                    error "$where: $input is no input of the cell"
                }
                set key [list $input $output]
                if {[dict exists $paths $kind $key]} {
                    set delays [lmap old [dict get $paths $kind $key] new $delays {expr {max($old, $new)}}]
                }
                dict set paths $kind $key $delays
                dict set order $key ""
            }
        }
    }
    set paths [lmap key [dict keys $order] {
        set kind [expr {[dict exists $paths default $key] ? "default" : "conditional"}]
        concat $key [lmap delay [dict get $paths $kind $key] {format %.4f $delay}]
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

    if {[dict exists $view storage]} {
        lappend lines "" {*}[dict get $view storage]
    }

    if {[dict size [dict get $view assignments]]} {
        lappend lines ""
        dict for {output expression} [dict get $view assignments] {
            lappend lines "    assign $output = $expression;"
        }
    }

    set specify {}
    foreach path [dict get $view paths] {
        lassign $path input output rise fall
        lappend specify "($input => $output) = ($rise, $fall);"
    }
    if {[dict exists $view specify]} {
        lappend specify {*}[dict get $view specify]
    }
    if {[llength $specify]} {
        lappend lines "" "    specify"
        foreach line $specify {
            lappend lines "        $line"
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
