# Liberty writer for one corner

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc liberty::table {indent name template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([index $index_1]);"
    lappend lines "$pad  index_2 ([index $index_2]);"
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rows] - 1}]
    foreach row $rows number [benches::range [llength $rows]] {
        set text "$pad    [index $row]"
        lappend lines [expr {$number < $last ? "$text, \\" : "$text \\"}]
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

proc liberty::header {name corner} {
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set lines [list \
        "/* $name: written by char/characterise.tcl from ngspice runs on the netlists of signoff extract */" \
        "library ($name) \{" \
        "  comment : \"cell_leakage_power is the mean of the cell's leakage_power states\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number $config::max_transition];" \
        "  default_leakage_power_density : 0;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;"]
    set delay [number [expr {$config::delay_level * 100}]]
    set low [number [expr {$config::slew_low * 100}]]
    set high [number [expr {$config::slew_high * 100}]]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : $delay;" "  output_threshold_pct_$edge : $delay;"
        lappend lines "  slew_lower_threshold_pct_$edge : $low;" "  slew_upper_threshold_pct_$edge : $high;"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" \
        "    voltage : $vdd;" "  \}" "  default_operating_conditions : $name;"
    set size [llength $config::transitions]x[llength $config::load_shares]
    foreach {template kind variable} [list delay_$size lu_table_template input_net_transition \
            energy_$size power_lut_template input_transition_time] {
        lappend lines "  $kind ($template) \{" "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([index $config::transitions]);" \
            "    index_2 ([index [lmap share $config::load_shares {expr {$share * $config::unit_capacitance}}]]);" \
            "  \}"
    }

    # flip-flop constraints and pulse widths, and the energy of an input that moves no output
    set axis $config::constraint_transitions
    lappend lines "  lu_table_template (constraint_[llength $axis]x[llength $axis]) \{" \
        "    variable_1 : related_pin_transition;" "    variable_2 : constrained_pin_transition;" \
        "    index_1 ([index $axis]);" "    index_2 ([index $axis]);" "  \}"
    lappend lines "  lu_table_template (pulse_[llength $axis]) \{" "    variable_1 : related_pin_transition;" \
        "    index_1 ([index $axis]);" "  \}"
    lappend lines "  power_lut_template (passive_[llength $config::transitions]) \{" \
        "    variable_1 : input_transition_time;" "    index_1 ([index $config::transitions]);" "  \}"
    return $lines
}

proc liberty::cell {cell description results} {
    set lines [list "  cell ($cell) \{" "    area : [number [dict get $description area]];"]
    set size [llength $config::transitions]x[llength $config::load_shares]
    switch [dict get $description kind] {
        tap {
            lappend lines "    dont_touch : true;" "    dont_use : true;" "    cell_leakage_power : 0;" "  \}"
            return $lines
        }
        fill {
            lappend lines "    dont_touch : true;" "    dont_use : true;" "    is_filler_cell : true;" \
                "    cell_leakage_power : 0;" "  \}"
            return $lines
        }
        flop {
            return [flop_cell $cell $description $results]
        }
    }
    lappend lines {*}[leakage_lines $description $results]

    # outputs with their arcs and energy
    dict for {pin output} [dict get $description outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[dict get $output function]\";"
        if {[dict get $output drive] eq ""} {
            lappend lines "    \}"
            continue
        }
        set max [characterise::max_capacitance $output]
        set loads [lmap share $config::load_shares {expr {$share * $max}}]
        lappend lines "      max_capacitance : [number $max];"
        foreach arc [dict get $description arcs] {
            lassign $arc from to sense
            if {$to ne $pin} {
                continue
            }
            # a non_unate arc's group for each sense under its when, then the default
            set groups [list [list $sense "" [dict get $results arcs $from $to]]]
            if {[dict exists $results conditions $from $to]} {
                set groups [concat [dict get $results conditions $from $to] $groups]
            }
            foreach group $groups {
                lassign $group group_sense when tables
                lappend lines "      timing () \{" "        related_pin : \"$from\";" \
                    "        timing_sense : $group_sense;" "        timing_type : combinational;"
                if {$when ne ""} {
                    lappend lines "        when : \"$when\";"
                }
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    lappend lines {*}[table 8 $name delay_$size $config::transitions $loads [dict get $tables $name]]
                }
                lappend lines "      \}"
            }
            foreach group $groups {
                lassign $group group_sense when tables
                lappend lines "      internal_power () \{" "        related_pin : \"$from\";"
                if {$when ne ""} {
                    lappend lines "        when : \"$when\";"
                }
                foreach name {rise_power fall_power} {
                    lappend lines {*}[table 8 $name energy_$size $config::transitions $loads [dict get $tables $name]]
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
    }

    # inputs
    foreach pin [dict get $description inputs] {
        lassign [dict get $results capacitance $pin] rise fall
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number $config::max_transition];" "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::write {path corner_name corner cells results} {
    set name zeox_hv_$corner_name
    set lines [header $name $corner]
    dict for {cell description} $cells {
        lappend lines {*}[cell $cell $description [dict get $results $cell]]
    }
    lappend lines "\}"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
