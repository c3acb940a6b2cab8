# Cell descriptions (cells/NAME.char): pins, functions, arcs and leakage states

namespace eval describe {}

# A description as a dict: kind (logic, tap or fill), inputs, outputs (name -> function and
# drive), arcs (input, output, sense) and leakage (states, one bit per input in order).
# An output's drive is its weakest path to a rail against hv_inv_1's, in W/L.
proc describe::read {cell path} {
    if {![file readable $path]} {
        error "$cell: no description at $path"
    }
    variable now [dict create kind logic inputs {} outputs {} arcs {} leakage {} has_leakage 0 \
        constraints {} pulses {} capacitance {} energy {}]
    set sandbox [interp create -safe]
    foreach command {input output arc leakage nologic ff constraint pulse capacitance energy} {
        $sandbox alias $command describe::command_$command
    }
    set handle [open $path]
    set script [::read $handle]
    close $handle
    set failed [catch {$sandbox eval $script} message]
    interp delete $sandbox
    if {$failed} {
        error "$cell: $path: $message"
    }
    if {[catch {check $now} message]} {
        error "$cell: $path: $message"
    }
    return $now
}

proc describe::command_input {args} {
    variable now
    foreach pin $args {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $pin]} {
            error "input '$pin' is not a pin name"
        }
        if {$pin in [dict get $now inputs]} {
            error "input $pin is named twice"
        }
        dict lappend now inputs $pin
    }
}

proc describe::command_output {pin function {drive ""}} {
    variable now
    if {![regexp {^[A-Z][A-Z0-9_]*$} $pin]} {
        error "output '$pin' is not a pin name"
    }
    if {$drive ne "" && (![string is double -strict $drive] || $drive <= 0)} {
        error "output $pin: drive '$drive' is not a number above zero"
    }
    dict set now outputs $pin [dict create function $function drive $drive]
}

# A combinational arc has a sense; a flop's arc has the timing type rising_edge, clear or preset
proc describe::command_arc {from to sense} {
    variable now
    if {$sense ni {positive_unate negative_unate non_unate rising_edge clear preset}} {
        error "arc $from $to: '$sense' is none of positive_unate, negative_unate, non_unate, rising_edge, clear and preset"
    }
    dict lappend now arcs [list $from $to $sense]
}

# The state variables of a flop and its next_state, clocked_on and clear
proc describe::command_ff {state inverse attributes} {
    variable now
    if {[dict get $now kind] eq "flop"} {
        error "ff is given twice"
    }
    if {[llength $attributes] % 2} {
        error "ff $state $inverse: the attributes are not name and value pairs"
    }
    foreach {name value} $attributes {
        if {$name ni {next_state clocked_on clear}} {
            error "ff $state $inverse: '$name' is none of next_state, clocked_on and clear"
        }
    }
    dict set now kind flop
    dict set now ff [dict create state $state inverse $inverse {*}$attributes]
}

# A setup, hold, recovery or removal check of a pin against the clock's rising edge
proc describe::command_constraint {type pin related} {
    variable now
    if {$type ni {setup_rising hold_rising recovery_rising removal_rising}} {
        error "constraint $type: none of setup_rising, hold_rising, recovery_rising and removal_rising"
    }
    dict lappend now constraints [list $type $pin $related]
}

# A least pulse width, high or low, on a pin
proc describe::command_pulse {pin level} {
    variable now
    if {$level ni {high low}} {
        error "pulse $pin $level: the level is neither high nor low"
    }
    dict lappend now pulses [list $pin $level]
}

# The other inputs' values while a pin's capacitance is measured
proc describe::command_capacitance {pin values} {
    variable now
    if {[llength $values] % 2} {
        error "capacitance $pin: the values are not pin and value pairs"
    }
    dict set now capacitance $pin $values
}

# A further state in which a flop input's internal power is measured: the other inputs and the
# stored value
proc describe::command_energy {pin values stored} {
    variable now
    if {[llength $values] % 2} {
        error "energy $pin: the values are not pin and value pairs"
    }
    dict lappend now energy [list $pin $values $stored]
}

proc describe::command_leakage {args} {
    variable now
    dict set now leakage $args
    dict set now has_leakage 1
}

proc describe::command_nologic {kind} {
    variable now
    if {$kind ni {tap fill}} {
        error "nologic '$kind' is neither tap nor fill"
    }
    dict set now kind $kind
}

# Pins, functions, arcs and states must agree with one another
proc describe::check {cell} {
    set inputs [dict get $cell inputs]
    if {[dict get $cell kind] in {tap fill}} {
        if {[llength $inputs] || [dict size [dict get $cell outputs]] || [llength [dict get $cell arcs]]} {
            error "a cell with no logic has no pins or arcs"
        }
        return
    }
    if {[dict size [dict get $cell outputs]] == 0} {
        error "no output"
    }
    if {[dict get $cell kind] eq "flop"} {
        check_flop $cell
        return
    }
    if {[llength [dict get $cell constraints]] || [llength [dict get $cell pulses]] || [llength [dict get $cell energy]]} {
        error "constraints, pulse widths and energy states belong to a flop, and there is no ff"
    }
    dict for {pin output} [dict get $cell outputs] {
        if {$pin in $inputs} {
            error "$pin is both an input and an output"
        }
        # a malformed function fails here
        evaluate [dict get $output function] [dict create {*}[concat {*}[lmap name $inputs {list $name 0}]]]
        if {[llength $inputs] > 0 && [dict get $output drive] eq ""} {
            error "output $pin has no drive"
        }
    }
    foreach arc [dict get $cell arcs] {
        lassign $arc from to sense
        if {$from ni $inputs} {
            error "arc $from $to: $from is no input"
        }
        if {![dict exists $cell outputs $to]} {
            error "arc $from $to: $to is no output"
        }
        if {$sense ni {positive_unate negative_unate non_unate}} {
            error "arc $from $to: $sense belongs to a flop, and there is no ff"
        }
        side_states $cell $from $to $sense
    }
    foreach pin $inputs {
        if {[llength [lsearch -all -index 0 [dict get $cell arcs] $pin]] == 0} {
            error "input $pin has no arc"
        }
    }
    if {![dict get $cell has_leakage]} {
        error "no leakage states"
    }
    set width [llength $inputs]
    set seen {}
    foreach state [dict get $cell leakage] {
        if {![regexp "^\[01\]{$width}\$" $state]} {
            error "leakage state '$state' is not $width bits, one per input"
        }
        if {$state in $seen} {
            error "leakage state $state is named twice"
        }
        lappend seen $state
    }
    if {[llength $seen] != (1 << $width)} {
        error "[llength $seen] leakage states, where the [llength $inputs] inputs have [expr {1 << $width}]"
    }
}

# A flop: its ff attributes on inputs, outputs on its state, arcs from its clock and clear,
# constraints on inputs against the clock, and one leakage state per legal input and stored value
proc describe::check_flop {cell} {
    set inputs [dict get $cell inputs]
    set ff [dict get $cell ff]
    set variables [list [dict get $ff state] [dict get $ff inverse]]
    foreach name {next_state clocked_on clear} {
        if {![dict exists $ff $name]} {
            error "the ff has no $name"
        }
        set text [dict get $ff $name]
        if {![regexp {^(!?)([A-Z][A-Z0-9_]*)$} $text -> not pin] || $pin ni $inputs} {
            error "the ff's $name '$text' is not an input or its inverse"
        }
        dict set pins $name $pin
    }
    set clock [dict get $pins clocked_on]
    set clear [dict get $pins clear]
    if {[string index [dict get $ff clocked_on] 0] eq "!"} {
        error "the ff is clocked on a falling edge, and only rising edges are characterised"
    }

    dict for {pin output} [dict get $cell outputs] {
        if {$pin in $inputs} {
            error "$pin is both an input and an output"
        }
        if {[dict get $output function] ni $variables} {
            error "output $pin: the function '[dict get $output function]' is neither of $variables"
        }
        if {[dict get $output drive] eq ""} {
            error "output $pin has no drive"
        }
    }

    foreach arc [dict get $cell arcs] {
        lassign $arc from to type
        if {![dict exists $cell outputs $to]} {
            error "arc $from $to: $to is no output"
        }
        switch -- $type {
            rising_edge { set wanted $clock }
            clear - preset { set wanted $clear }
            default { error "arc $from $to: $type is a combinational sense, and this cell is a flop" }
        }
        if {$from ne $wanted} {
            error "arc $from $to: a $type arc starts at $wanted"
        }
        set falls [expr {[dict get $cell outputs $to function] eq [dict get $ff state]}]
        if {$type ne "rising_edge" && ($type eq "clear") != $falls} {
            error "arc $from $to: the clear drives [dict get $ff state] low, so $to takes [expr {$falls ? {clear} : {preset}}]"
        }
    }
    foreach pin [dict keys [dict get $cell outputs]] {
        foreach type {rising_edge clear preset} {
            set count [llength [lsearch -all -index 2 [lsearch -all -inline -index 1 [dict get $cell arcs] $pin] $type]]
            if {$count > 1} {
                error "output $pin has $count $type arcs"
            }
        }
        if {[lsearch -index 2 [lsearch -all -inline -index 1 [dict get $cell arcs] $pin] rising_edge] < 0} {
            error "output $pin has no rising_edge arc from $clock"
        }
    }

    foreach constraint [dict get $cell constraints] {
        lassign $constraint type pin related
        if {$pin ni $inputs} {
            error "constraint $type on $pin: $pin is no input"
        }
        if {$related ne $clock} {
            error "constraint $type on $pin: it is taken against $related, and the clock is $clock"
        }
        set wanted [expr {$type in {setup_rising hold_rising} ? [dict get $pins next_state] : $clear}]
        if {$pin ne $wanted} {
            error "constraint $type on $pin: a $type constraint is on $wanted"
        }
    }
    foreach type {setup_rising hold_rising recovery_rising removal_rising} {
        if {[lsearch -index 0 [dict get $cell constraints] $type] < 0} {
            error "no $type constraint"
        }
    }
    foreach wanted [list [list $clock high] [list $clock low] [list $clear low]] {
        if {[lsearch -exact [dict get $cell pulses] $wanted] < 0} {
            error "no pulse width for $wanted"
        }
    }
    foreach pulse [dict get $cell pulses] {
        if {[lindex $pulse 0] ni $inputs} {
            error "pulse [join $pulse]: [lindex $pulse 0] is no input"
        }
    }

    foreach pin $inputs {
        if {![dict exists $cell capacitance $pin]} {
            error "input $pin has no capacitance state"
        }
        set values [dict get $cell capacitance $pin]
        foreach {other value} $values {
            if {$other ni $inputs || $other eq $pin || $value ni {0 1}} {
                error "capacitance $pin: '$other $value' is no other input at 0 or 1"
            }
        }
        if {[lsort [concat $pin [dict keys $values]]] ne [lsort $inputs]} {
            error "capacitance $pin: the state does not give every other input"
        }
    }

    # a stored 1 is clocked in from the data input at 1, with the clear released
    set data [dict get $pins next_state]
    foreach entry [dict get $cell energy] {
        lassign $entry pin values stored
        if {$pin ni $inputs} {
            error "energy $pin: $pin is no input"
        }
        foreach {other value} $values {
            if {$other ni $inputs || $other eq $pin || $value ni {0 1}} {
                error "energy $pin: '$other $value' is no other input at 0 or 1"
            }
        }
        if {[lsort [concat $pin [dict keys $values]]] ne [lsort $inputs]} {
            error "energy $pin: the state does not give every other input"
        }
        if {$stored ni {0 1}} {
            error "energy $pin: the stored value '$stored' is neither 0 nor 1"
        }
        if {$stored && ($pin in [list $data $clear] || [dict get $values $data] != 1 || [dict get $values $clear] != 1)} {
            error "energy $pin: a stored 1 needs $data at 1 and $clear released while $pin is pulsed"
        }
    }

    # one bit per input and one for the stored value; while clear is asserted the value is 0
    if {![dict get $cell has_leakage]} {
        error "no leakage states"
    }
    set width [expr {[llength $inputs] + 1}]
    set seen {}
    foreach state [dict get $cell leakage] {
        if {![regexp "^\[01\]{$width}\$" $state]} {
            error "leakage state '$state' is not $width bits, one per input and one for [dict get $ff state]"
        }
        if {$state in $seen} {
            error "leakage state $state is named twice"
        }
        if {[flop_cleared $cell $state] && [string index $state end]} {
            error "leakage state $state stores 1 while the clear is asserted"
        }
        lappend seen $state
    }
    set legal [llength [flop_states $cell]]
    if {[llength $seen] != $legal} {
        error "[llength $seen] leakage states, where the flop has $legal legal states"
    }
}

# Whether the clear is asserted in a flop's state
proc describe::flop_cleared {cell state} {
    set clear [dict get $cell ff clear]
    set pin [string trimleft $clear !]
    set value [string index $state [lsearch [dict get $cell inputs] $pin]]
    return [expr {$value == ([string index $clear 0] eq "!" ? 0 : 1)}]
}

# Every legal state of a flop: each input value, and a stored value of 0 while clear is asserted
proc describe::flop_states {cell} {
    set width [llength [dict get $cell inputs]]
    set states {}
    for {set code 0} {$code < (1 << $width)} {incr code} {
        set bits ""
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            append bits [expr {($code >> $index) & 1}]
        }
        foreach stored {0 1} {
            if {$stored && [flop_cleared $cell ${bits}1]} {
                continue
            }
            lappend states $bits$stored
        }
    }
    return $states
}

# A flop state's when condition: the inputs, then the output that carries the stored value
proc describe::flop_when {cell state} {
    set terms {}
    foreach pin [dict get $cell inputs] bit [split [string range $state 0 end-1] ""] {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    set output [flop_output $cell]
    lappend terms [expr {[string index $state end] ? $output : "!$output"}]
    return [join $terms &]
}

# The output whose function is the stored value
proc describe::flop_output {cell} {
    dict for {pin output} [dict get $cell outputs] {
        if {[dict get $output function] eq [dict get $cell ff state]} {
            return $pin
        }
    }
    error "no output carries [dict get $cell ff state]"
}

# Value (0 or 1) of a Liberty function for pin values given as a dict
proc describe::evaluate {function values} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "function '$function' holds a character other than pins, ! & | ^ and brackets"
    }
    set words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function]
    set expression ""
    foreach word $words {
        switch -regexp -- $word {
            {^[A-Za-z_]} {
                if {![dict exists $values $word]} {
                    error "function '$function' names $word, which is no input"
                }
                append expression [dict get $values $word]
            }
            {^[01]$} { append expression $word }
            {^!$} { append expression "!" }
            {^&$} { append expression " && " }
            {^\|$} { append expression " || " }
            {^\^$} { append expression " ^ " }
            {^[()]$} { append expression $word }
            default { error "function '$function': cannot read '$word'" }
        }
    }
    if {[catch {expr $expression} value]} {
        error "function '$function' cannot be evaluated"
    }
    return [expr {$value ? 1 : 0}]
}

# Input values of a state, one bit per input in order
proc describe::values {cell state} {
    set values [dict create]
    foreach pin [dict get $cell inputs] bit [split $state ""] {
        dict set values $pin $bit
    }
    return $values
}

# Every state of the other inputs in which the output follows the arc's input with its sense,
# or with either sense for a non_unate arc, which must show both. Each is a dict of pin values
# without the arc's input.
proc describe::side_states {cell from to sense} {
    set others [lsearch -all -inline -not -exact [dict get $cell inputs] $from]
    set function [dict get $cell outputs $to function]
    set states {}
    set senses {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set values [dict create]
        set index [llength $others]
        foreach pin $others {
            incr index -1
            dict set values $pin [expr {($code >> $index) & 1}]
        }
        set low [evaluate $function [dict replace $values $from 0]]
        set high [evaluate $function [dict replace $values $from 1]]
        if {$low == $high} {
            continue
        }
        if {$sense ne "non_unate" && ($sense eq "positive_unate") != ($high == 1)} {
            error "arc $from $to is $sense, but $to = $function moves against $from"
        }
        lappend states $values
        lappend senses $high
    }
    if {[llength $states] == 0} {
        error "arc $from $to: $to = $function never follows $from"
    }
    if {$sense eq "non_unate" && [llength [lsort -unique $senses]] < 2} {
        set one [expr {[lindex $senses 0] ? "positive_unate" : "negative_unate"}]
        error "arc $from $to is non_unate, but $to = $function follows $from as $one in every state"
    }
    return $states
}

# The sense in which the output follows the arc's input in one side state
proc describe::state_sense {cell from to values} {
    set function [dict get $cell outputs $to function]
    set high [evaluate $function [dict replace $values $from 1]]
    return [expr {$high ? "positive_unate" : "negative_unate"}]
}

# A Liberty when condition for pin values, inputs in the description's order
proc describe::when {cell values} {
    set terms {}
    foreach pin [dict get $cell inputs] {
        if {[dict exists $values $pin]} {
            lappend terms [expr {[dict get $values $pin] ? $pin : "!$pin"}]
        }
    }
    return [join $terms &]
}
