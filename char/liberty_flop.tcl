# Liberty groups of a flip-flop

namespace eval liberty {}

# A one-dimensional table
proc liberty::row_table {indent name template index_1 values} {
    set pad [string repeat " " $indent]
    return [list "$pad$name ($template) \{" "$pad  index_1 ([index $index_1]);" \
        "$pad  values ([index $values]);" "$pad\}"]
}

proc liberty::flop_cell {cell description results} {
    set size [llength $config::transitions]x[llength $config::load_shares]
    set axis $config::constraint_transitions
    set constraint constraint_[llength $axis]x[llength $axis]
    set pulse pulse_[llength $axis]
    set passive passive_[llength $config::transitions]
    set ff [dict get $description ff]
    set clock [dict get $ff clocked_on]
    set clear [string trimleft [dict get $ff clear] !]
    set constraints [dict get $results constraints]

    set lines [list "  cell ($cell) \{" "    area : [number [dict get $description area]];"]
    lappend lines {*}[leakage_lines $description $results]
    lappend lines "    ff ([dict get $ff state],[dict get $ff inverse]) \{" \
        "      next_state : \"[dict get $ff next_state]\";" "      clocked_on : \"$clock\";" \
        "      clear : \"[dict get $ff clear]\";" "    \}"

    # outputs: clock, clear and preset arcs with their energy
    dict for {pin output} [dict get $description outputs] {
        set max [characterise::max_capacitance $output]
        set loads [lmap share $config::load_shares {expr {$share * $max}}]
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[dict get $output function]\";" "      max_capacitance : [number $max];"
        foreach arc [dict get $description arcs] {
            lassign $arc from to type
            if {$to ne $pin} {
                continue
            }
            set tables [dict get $results arcs $from $to]
            set sense [dict get {rising_edge non_unate clear positive_unate preset negative_unate} $type]
            lappend lines "      timing () \{" "        related_pin : \"$from\";" \
                "        timing_sense : $sense;" "        timing_type : $type;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $name]} {
                    lappend lines {*}[table 8 $name delay_$size $config::transitions $loads [dict get $tables $name]]
                }
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$from\";"
            foreach name {rise_power fall_power} {
                if {[dict exists $tables $name]} {
                    lappend lines {*}[table 8 $name energy_$size $config::transitions $loads [dict get $tables $name]]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # inputs: capacitance, constraints and pulse widths, and energy with no output moving
    foreach pin [dict get $description inputs] {
        lassign [dict get $results capacitance $pin] rise fall
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin eq $clock} {
            lappend lines "      clock : true;"
        }
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number $config::max_transition];"
        foreach entry [dict get $description constraints] {
            lassign $entry type constrained related
            if {$constrained ne $pin} {
                continue
            }
            lappend lines "      timing () \{" "        related_pin : \"$related\";" "        timing_type : $type;"
            dict for {edge rows} [dict get $constraints constraint $type] {
                lappend lines {*}[table 8 ${edge}_constraint $constraint $axis $axis $rows]
            }
            lappend lines "      \}"
        }
        set pulses [lsearch -all -inline -index 0 [dict get $description pulses] $pin]
        if {[llength $pulses]} {
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" "        timing_type : min_pulse_width;"
            foreach {level edge} {high rise low fall} {
                if {[lsearch -exact $pulses [list $pin $level]] >= 0} {
                    set values [concat {*}[dict get $constraints pulse $pin $level]]
                    lappend lines {*}[row_table 8 ${edge}_constraint $pulse $axis $values]
                }
            }
            lappend lines "      \}"
        }
        foreach group [dict get $results power $pin] {
            lassign $group state power
            set when [describe::flop_when $description $state]
            lappend lines "      internal_power () \{" "        when : \"[remove_pin $when $pin]\";"
            foreach name {rise_power fall_power} {
                lappend lines {*}[row_table 8 $name $passive $config::transitions [dict get $power $name]]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# The leakage states with their when conditions, and their mean
proc liberty::leakage_lines {description results} {
    set states [dict get $results leakage]
    set total 0.0
    dict for {state power} $states {
        set total [expr {$total + $power}]
    }
    set lines [list "    cell_leakage_power : [number [expr {$total / [dict size $states]}]];"]
    dict for {state power} $states {
        if {[dict get $description kind] eq "flop"} {
            set when [describe::flop_when $description $state]
        } else {
            set when [describe::when $description [describe::values $description $state]]
        }
        lappend lines "    leakage_power () \{" "      value : [number $power];"
        if {$when ne ""} {
            lappend lines "      when : \"$when\";"
        }
        lappend lines "    \}"
    }
    return $lines
}

# The state of an input's own bench: the other inputs at their values, its own value 0 and the
# stored value
proc liberty::input_state {description pin values stored} {
    set state ""
    foreach input [dict get $description inputs] {
        append state [expr {$input eq $pin ? 0 : [dict get $values $input]}]
    }
    return $state$stored
}

# A when condition without the terms of one pin
proc liberty::remove_pin {when pin} {
    return [join [lsearch -all -inline -not -regexp [split $when &] "^!?$pin\$"] &]
}
