# Cell descriptions (cells/NAME.char): pins, functions, arcs and leakage states

namespace eval describe {}

# A description as a dict: kind (logic, tap or fill), inputs, outputs (name -> function and
# drive), arcs (input, output, sense) and leakage (states, one bit per input in order).
# An output's drive is its weakest path to a rail against hv_inv_1's, in W/L.
proc describe::read {cell path} {
    if {![file readable $path]} {
        error "$cell: no description at $path"
    }
    variable now [dict create kind logic inputs {} outputs {} arcs {} leakage {} has_leakage 0]
    set sandbox [interp create -safe]
    foreach command {input output arc leakage nologic} {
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

proc describe::command_arc {from to sense} {
    variable now
    if {$sense ni {positive_unate negative_unate}} {
        error "arc $from $to: sense '$sense' is neither positive_unate nor negative_unate"
    }
    dict lappend now arcs [list $from $to $sense]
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
    if {[dict get $cell kind] ne "logic"} {
        if {[llength $inputs] || [dict size [dict get $cell outputs]] || [llength [dict get $cell arcs]]} {
            error "a cell with no logic has no pins or arcs"
        }
        return
    }
    if {[dict size [dict get $cell outputs]] == 0} {
        error "no output"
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

# Every state of the other inputs in which the output follows the arc's input with its sense.
# Each is a dict of pin values without the arc's input.
proc describe::side_states {cell from to sense} {
    set others [lsearch -all -inline -not -exact [dict get $cell inputs] $from]
    set function [dict get $cell outputs $to function]
    set states {}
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
        if {($sense eq "positive_unate") != ($high == 1)} {
            error "arc $from $to is $sense, but $to = $function moves against $from"
        }
        lappend states $values
    }
    if {[llength $states] == 0} {
        error "arc $from $to: $to = $function never follows $from"
    }
    return $states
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
