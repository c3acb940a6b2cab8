# Bench netlists and the control script of one corner

namespace eval benches {}

# Port order of a cell's .subckt line in a netlist
proc benches::ports {cell path} {
    if {![file readable $path]} {
        error "$cell: no netlist at $path"
    }
    set handle [open $path]
    set text [regsub -all {\n\s*\+} [read $handle] " "]
    close $handle
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
        error "$cell: $path has no .subckt $cell"
    }
    return [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $found] *=*]
}

# The ports of the netlist must be the description's pins and the two rails
proc benches::check_ports {cell description ports} {
    set pins [concat [dict get $description inputs] [dict keys [dict get $description outputs]] VDD VSS]
    if {[lsort $ports] ne [lsort $pins]} {
        error "$cell: the netlist has the ports $ports, and the description the pins $pins"
    }
}

# Instance line: each port on the net that nets names, VSS on ground
proc benches::instance {name cell ports nets} {
    set line "X$name"
    foreach port $ports {
        if {$port eq "VSS"} {
            append line " 0"
        } elseif {[dict exists $nets $port]} {
            append line " [dict get $nets $port]"
        } else {
            append line " open_${name}_$port"
        }
    }
    return "$line $cell"
}

proc benches::header {title corner cell} {
    return [list "* $title" ".include corner.spice" ".include $cell.spice" \
        "Vhi hi 0 [dict get $corner vdd]" ""]
}

# Side inputs on hi or lo
proc benches::side_nets {values} {
    set nets [dict create]
    dict for {pin value} $values {
        dict set nets $pin [expr {$value ? "hi" : "lo"}]
    }
    return $nets
}

# One input pulse: a straight ramp up at edge_rise and down at edge_fall, each lasting the
# time that puts its 20 to 80 % part at the given transition
proc benches::pulse {vdd transition} {
    set ramp [expr {$transition / ($config::slew_high - $config::slew_low)}]
    set up $config::edge_rise
    set down $config::edge_fall
    return [format "PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" $up [expr {$up + $ramp}] $vdd $down $vdd \
        [expr {$down + $ramp}]]
}

# Measurement commands for one point of an arc; names is the list of measurement keys
# in the order that ids gives them
proc benches::arc_point {point sense load vdd} {
    set in in_$point
    set out out_$point
    set supply v_vdd_$point
    set half [expr {$config::delay_level * $vdd}]
    set low [expr {$config::slew_low * $vdd}]
    set high [expr {$config::slew_high * $vdd}]
    set before_rise [expr {$config::edge_rise - $config::settle}]
    set before_fall [expr {$config::edge_fall - $config::settle}]

    # output edge after the input's rise and after its fall
    set after_rise [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set after_fall [expr {$sense eq "positive_unate" ? "fall" : "rise"}]

    set commands {}
    foreach {key input output} [list in_rise rise $after_rise in_fall fall $after_fall] {
        lappend commands delay_$key "trig v($in) val=$half $input=1 targ v($out) val=$half $output=1"
        if {$output eq "rise"} {
            lappend commands transition_$key "trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
        } else {
            lappend commands transition_$key "trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
        }
    }
    lappend commands charge_in_rise "integ i($supply) from=${before_rise}n to=${before_fall}n"
    lappend commands charge_in_fall "integ i($supply) from=${before_fall}n to=${config::stop}n"
    return $commands
}

# An arc's bench at one side state: one instance per point of the 7 by 7 grid.
# Returns the netlist's lines and its measurements as {id key command}.
proc benches::arc {cell description ports corner from to sense values max_capacitance} {
    set vdd [dict get $corner vdd]
    if {$sense eq "non_unate"} {
        set sense [describe::state_sense $description $from $to $values]
    }
    set lines [header "$cell: $from to $to, [describe::when $description $values]" $corner $cell]
    lappend lines "Vlo lo 0 0"
    set nets [side_nets $values]
    set measures {}
    foreach transition $config::transitions i [range [llength $config::transitions]] {
        foreach share $config::load_shares j [range [llength $config::load_shares]] {
            set point ${i}_$j
            set load [expr {$share * $max_capacitance}]
            dict set nets $from in_$point
            dict set nets $to out_$point
            dict set nets VDD vdd_$point
            lappend lines "V_vdd_$point vdd_$point 0 $vdd"
            lappend lines "V_in_$point in_$point 0 [pulse $vdd $transition]"
            lappend lines [instance $point $cell $ports $nets]
            lappend lines [format "C_$point out_$point 0 %gp" $load]
            foreach {key command} [arc_point $point $sense $load $vdd] {
                lappend measures [list $i $j $key $command]
            }
        }
    }
    return [list $lines $measures]
}

# One input's capacitance bench: the reference pulse with the other inputs in the first
# state that lets its first arc through, and the reference load on that arc's output
proc benches::capacitance {cell description ports corner pin} {
    set vdd [dict get $corner vdd]
    set arc [lindex [dict get $description arcs] [lsearch -index 0 [dict get $description arcs] $pin]]
    lassign $arc from to sense
    set values [lindex [describe::side_states $description $from $to $sense] 0]
    set lines [header "$cell: capacitance of $pin" $corner $cell]
    lappend lines "Vlo lo 0 0" "Vdd vdd 0 $vdd"
    set nets [side_nets $values]
    dict set nets $pin in
    dict set nets $to out
    dict set nets VDD vdd
    lappend lines "V_in in 0 [pulse $vdd $config::reference_transition]"
    lappend lines [instance 0 $cell $ports $nets]
    lappend lines [format "C_out out 0 %gp" $config::reference_load]
    set before_rise [expr {$config::edge_rise - $config::settle}]
    set before_fall [expr {$config::edge_fall - $config::settle}]
    set measures [list \
        [list $pin charge_rise "integ i(v_in) from=${before_rise}n to=${before_fall}n"] \
        [list $pin charge_fall "integ i(v_in) from=${before_fall}n to=${config::stop}n"]]
    return [list $lines $measures]
}

# Every leakage state at once, each instance on a supply of its own, outputs open
proc benches::leakage {cell description ports corner} {
    set vdd [dict get $corner vdd]
    set lines [header "$cell: leakage" $corner $cell]
    lappend lines "Vlo lo 0 0"
    set states {}
    foreach state [dict get $description leakage] index [range [llength [dict get $description leakage]]] {
        set nets [side_nets [describe::values $description $state]]
        dict set nets VDD vdd_$index
        lappend lines "V_vdd_$index vdd_$index 0 $vdd"
        lappend lines [instance $index $cell $ports $nets]
        lappend states [list $state "i(v_vdd_$index)"]
    }
    return [list $lines $states]
}

proc benches::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}
