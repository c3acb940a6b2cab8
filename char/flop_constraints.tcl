# Flip-flop constraints: one bench and one pass test per kind, each grid point searched on its own

namespace eval flop {
    variable simulations [dict create]

    # kinds of the description's constraints and pulses
    variable kinds {
        setup_rising setup_rising
        hold_rising hold_rising
        recovery_rising recovery_rising
        removal_rising removal_rising
        {clock high} pulse_high
        {clock low} pulse_low
        {clear low} pulse_reset
    }
}

# The stimuli and judgement of one candidate x (ns) of a kind. edge is the constrained pin's
# edge (rise or fall; for a pulse, the clock's level during the reset pulse). related and
# constrained are the two transitions. Returns a dict: lines, stop, measures {name command},
# and what the judge needs.
proc flop::candidate_bench {context kind edge related constrained x} {
    set fast $config::fast_transition
    set gap $config::candidate_gap
    set clock_half [expr {[ramp $related] / 2}]
    set pin_half [expr {[ramp $constrained] / 2}]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set clear [dict get $context clear]
    set release [list [list $config::reset_release $fast]]
    set start $config::flop_start

    # set-up sequences: from reset, or with 1 captured by a fast clock pulse
    set from_reset [dict create $clear [list 0 $release] $data [list 0 {}] $clock [list 0 {}]]
    set preset_edges [list [list $start $fast] [list [expr {$start + $gap}] $fast]]
    set from_one [dict create $clear [list 0 $release] $data [list 1 {}] $clock [list 0 $preset_edges]]
    set after_one [expr {2 * $start + $gap}]

    set expect rise
    set judge capture
    switch -- $kind/$edge {
        setup_rising/rise {
            set base $start
            set time [expr {$base + $clock_half + max(0.0, $x + $pin_half)}]
            set stimuli [dict replace $from_reset $data [list 0 [list [list [expr {$time - $x}] $constrained]]] \
                $clock [list 0 [list [list $time $related]]]]
        }
        setup_rising/fall {
            # The capture edge stands where the reference's does, so that CLK has been low as long
            # before it. A capture soon after the set-up pulse is quicker at slow, and the push-out
            # rule would then pass a shorter setup than a running clock allows.
            set base $after_one
            set lead [expr {max($config::wide_margin + [ramp $fast] / 2, $x + $pin_half)}]
            set time [expr {$base + $clock_half + $lead}]
            set stimuli [dict replace $from_one $data [list 1 [list [list [expr {$time - $x}] $constrained]]] \
                $clock [list 0 [concat $preset_edges [list [list $time $related]]]]]
            set expect fall
        }
        hold_rising/rise {
            # 0 is set up well before the edge, then D rises x after it
            set base [expr {$after_one + $gap}]
            set time [expr {$base + $gap + max($clock_half, $pin_half - $x)}]
            set stimuli [dict replace $from_one \
                $data [list 1 [list [list $base $fast] [list [expr {$time + $x}] $constrained]]] \
                $clock [list 0 [concat $preset_edges [list [list $time $related]]]]]
            set expect fall
        }
        hold_rising/fall {
            set base $start
            set time [expr {$base + $gap + max($clock_half, $pin_half - $x)}]
            set stimuli [dict replace $from_reset \
                $data [list 0 [list [list $base $fast] [list [expr {$time + $x}] $constrained]]] \
                $clock [list 0 [list [list $time $related]]]]
        }
        recovery_rising/rise {
            set time [expr {$start + $clock_half + max(0.0, $x + $pin_half)}]
            set stimuli [dict create $clear [list 0 [list [list [expr {$time - $x}] $constrained]]] \
                $data [list 1 {}] $clock [list 0 [list [list $time $related]]]]
        }
        removal_rising/rise {
            set time [expr {$start + $clock_half + max(0.0, $pin_half - $x)}]
            set stimuli [dict create $clear [list 0 [list [list [expr {$time + $x}] $constrained]]] \
                $data [list 1 {}] $clock [list 0 [list [list $time $related]]]]
            set judge stays_low
        }
        pulse_high/rise {
            set time [expr {$start + $clock_half}]
            set stimuli [dict replace $from_reset $data [list 1 {}] \
                $clock [list 0 [list [list $time $related] [list [expr {$time + $x}] $related]]]]
        }
        pulse_low/rise {
            # the clock stands high from the start, so reset leaves 0 in both latches
            set time [expr {$start + $clock_half + $x}]
            set stimuli [dict replace $from_reset $data [list 1 {}] \
                $clock [list 1 [list [list [expr {$time - $x}] $related] [list $time $related]]]]
        }
        pulse_reset/0 - pulse_reset/1 {
            set edges $preset_edges
            if {$edge} {
                set edges [lrange $edges 0 0]
            }
            set time [expr {$after_one + $clock_half}]
            set stimuli [dict replace $from_one $clock [list 0 $edges] \
                $clear [list 0 [concat $release [list [list $time $related] [list [expr {$time + $x}] $related]]]]]
            set judge reaches_low
        }
        default {
            error "no bench for $kind with edge $edge"
        }
    }
    set stop [expr {$time + max($clock_half, $x + $pin_half) + $config::candidate_settle}]
    if {$kind in {pulse_high pulse_reset}} {
        set stop [expr {$time + $x + $clock_half + $config::candidate_settle}]
    }

    set vdd [dict get $context vdd]
    set half [expr {$config::delay_level * $vdd}]
    set q [string tolower [dict get $context q]]
    set trigger [string tolower [expr {$kind eq "pulse_reset" ? $clear : $clock}]]
    set look [expr {$time - $clock_half - 0.001}]
    set end [expr {$stop - $config::settle}]
    set measures [list final "find v($q) at=${end}n"]
    switch -- $judge {
        capture {
            lappend measures delay "trig v($trigger) val=$half td=${look}n rise=1 targ v($q) val=$half td=${look}n $expect=1"
        }
        stays_low {
            lappend measures peak "max v($q) from=${look}n to=${end}n"
        }
        reaches_low {
            set low [expr {$config::level_margin * $vdd}]
            lappend measures cross "when v($q)=$low fall=1 td=${look}n"
        }
    }
    return [dict create stimuli $stimuli stop $stop measures $measures judge $judge expect $expect]
}

# The deck that every candidate runs: one flop at the reference load, whose sources are given
# their waveforms by alter, so that the deck is read once per table. ngspice reads each sourced
# deck more slowly than the last, by about 1 ms a deck.
proc flop::candidates_deck {context} {
    set stimuli [dict create]
    foreach pin [dict get $context inputs] {
        dict set stimuli $pin [list 0 {}]
    }
    set lines [deck "[dict get $context cell] constraint candidates" $context $stimuli $config::reference_load]
    return [concat $lines [list .end]]
}

proc flop::load_candidates {session folder context} {
    set handle [open [file join $folder candidates.sp] w]
    puts $handle [join [candidates_deck $context] \n]
    close $handle
    session::send $session [list "source candidates.sp"]
}

proc flop::unload_candidates {session} {
    session::send $session [list "remcirc" "destroy all"]
}

# Whether a candidate passes its kind's test, from its measurements (a failed one is absent)
proc flop::judge {bench values vdd reference} {
    set margin [expr {$config::level_margin * $vdd}]
    if {![dict exists $values final]} {
        error "no final level in the candidate's results"
    }
    set final [dict get $values final]
    switch -- [dict get $bench judge] {
        capture {
            set settled [expr {[dict get $bench expect] eq "rise" ? $final >= $vdd - $margin : $final <= $margin}]
            if {![dict exists $values delay] || !$settled} {
                return 0
            }
            return [expr {[dict get $values delay] <= (1.0 + $config::pushout) * $reference}]
        }
        stays_low {
            return [expr {[dict exists $values peak] && [dict get $values peak] <= $margin}]
        }
        reaches_low {
            return [expr {[dict exists $values cross] && $final <= $margin}]
        }
    }
}

# Runs a candidate on the loaded deck and returns its measurements; a measurement that
# ngspice reports as failed is left out, and one it says nothing of is an error
proc flop::simulate {session bench context} {
    set commands {}
    dict for {pin stimulus} [dict get $bench stimuli] {
        lappend commands "alter @v_[string tolower $pin]\[pwl\] = [wave_vector [dict get $context vdd] {*}$stimulus]"
    }
    lappend commands [tran [dict get $bench stop]]
    foreach {name command} [dict get $bench measures] {
        lappend commands "meas tran $name $command"
    }
    lappend commands "destroy all"
    set text [session::send $session $commands]
    return [read_results $text [dict keys [dict get $bench measures]]]
}

# Runs a deck of its own in the session, as the fixed benches run, or with a largest step of
# its own (ns)
proc flop::run_deck {session folder name lines stop measures {max_step ""}} {
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join [concat $lines [list .end]] \n]
    close $handle
    set commands [list "source $name.sp" [tran $stop $max_step]]
    foreach {key command} $measures {
        lappend commands "meas tran $key $command"
    }
    lappend commands "remcirc" "destroy all"
    return [read_results [session::send $session $commands] [dict keys $measures]]
}

proc flop::read_results {text names} {
    set values [dict create]
    set failed {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error: measure\s+(\S+)} $line -> name]} {
            lappend failed [string tolower $name]
        } elseif {[regexp {^Error} $line]} {
            error "ngspice: $line"
        } elseif {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string tolower $name] in $names} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "cannot read the measurement '$line'"
            }
            dict set values [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name] && $name ni $failed} {
            error "ngspice gave no result for $name"
        }
    }
    return $values
}

# Clock to Q with a wide margin at each related transition, for each edge given
proc flop::references {session context {edges {rise fall}}} {
    set references [dict create]
    set vdd [dict get $context vdd]
    foreach transition $config::constraint_transitions i [benches::range [llength $config::constraint_transitions]] {
        foreach edge $edges {
            set bench [candidate_bench $context setup_rising $edge $transition $config::fast_transition $config::wide_margin]
            set values [simulate $session $bench $context]
            set margin [expr {$config::level_margin * $vdd}]
            set final [dict get $values final]
            if {![dict exists $values delay] || ($edge eq "rise" ? $final < $vdd - $margin : $final > $margin)} {
                error "clock to Q with a wide margin, $edge, at $transition ns: the value is not captured"
            }
            dict set references $i $edge [dict get $values delay]
        }
    }
    return $references
}

# The pass function of one grid point: a command prefix that search::limit calls with x
proc flop::pass {session context kind edges related constrained reference x} {
    variable simulations
    if {[string match pulse_* $kind] && $x <= 0} {
        return 0
    }
    foreach edge $edges {
        set bench [candidate_bench $context $kind $edge $related $constrained $x]
        dict incr simulations $session
        if {![judge $bench [simulate $session $bench $context] [dict get $context vdd] $reference]} {
            return 0
        }
    }
    return 1
}

# Which reference a kind's pass test compares with: the edge that Q takes
proc flop::reference_edge {kind edge} {
    switch -- $kind/$edge {
        setup_rising/fall - hold_rising/rise { return fall }
        default { return rise }
    }
}

# The tables of a flop's constraints and pulse widths, each {kind edge edges dimensions key}:
# setup and hold have a table for each edge of the constrained pin, and a reset pulse is tried
# at both clock levels
proc flop::tables {context description} {
    variable kinds
    set tables {}
    foreach constraint [dict get $description constraints] {
        lassign $constraint type pin related
        set edges [expr {$type in {setup_rising hold_rising} ? {rise fall} : {rise}}]
        foreach edge $edges {
            lappend tables [list $type $edge [list $edge] 2 [list constraint $type $edge]]
        }
    }
    foreach pulse [dict get $description pulses] {
        lassign $pulse pin level
        set role [expr {$pin eq [dict get $context clock] ? "clock" : "clear"}]
        set kind [dict get $kinds [list $role $level]]
        set edges [expr {$kind eq "pulse_reset" ? {0 1} : {rise}}]
        lappend tables [list $kind rise $edges 1 [list pulse $pin $level]]
    }
    return $tables
}

# The grid points of a table as {related constrained}, in the order they are searched
proc flop::grid {dimensions} {
    set axis $config::constraint_transitions
    set points {}
    foreach related $axis {
        foreach constrained [expr {$dimensions == 2 ? $axis : [list $related]}] {
            lappend points [list $related $constrained]
        }
    }
    return $points
}

# Whether a kind's pass test compares clock to Q with a reference
proc flop::needs_reference {context kind edges} {
    set transition [lindex $config::constraint_transitions 0]
    set bench [candidate_bench $context $kind [lindex $edges 0] $transition $transition [dict get $config::search_seeds $kind]]
    return [expr {[dict get $bench judge] eq "capture"}]
}

# One table on the candidates deck at path, which the session loads for it alone, with the
# references that the table compares with. Each grid point is searched on its own. Its seed
# comes from its neighbours: the point before it in its row plus the step that the row above
# took there, or the one neighbour there is in the first row and column. Returns the rows and
# the number of simulations.
proc flop::table {session path context table} {
    variable simulations
    lassign $table kind edge edges dimensions key
    dict set simulations $session 0
    session::send $session [list "source $path"]
    set reference_edge [reference_edge $kind $edge]
    set references [dict create]
    if {[needs_reference $context $kind $edges]} {
        set references [references $session $context [list $reference_edge]]
        dict incr simulations $session [dict size $references]
    }

    set axis $config::constraint_transitions
    set count [llength $axis]
    set first [dict get $config::search_seeds $kind]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < ($dimensions == 2 ? $count : 1)} {incr j} {
            if {$i > 0 && $j > 0} {
                set above [lindex $rows end]
                set seed [expr {[lindex $row end] + [lindex $above $j] - [lindex $above $j-1]}]
            } elseif {$j > 0} {
                set seed [lindex $row end]
            } elseif {$i > 0} {
                set seed [lindex $rows end 0]
            } else {
                set seed $first
            }
            set related [lindex $axis $i]
            set constrained [expr {$dimensions == 2 ? [lindex $axis $j] : $related}]
            set reference [expr {[dict exists $references $i] ? [dict get $references $i $reference_edge] : ""}]
            set what "[dict get $context cell] $key at $related ns related, $constrained ns constrained"
            set pass [list flop::pass $session $context $kind $edges $related $constrained $reference]
            lappend row [search::limit $what $pass $seed $config::search_half $config::search_resolution \
                $config::search_widenings]
        }
        lappend rows $row
    }
    unload_candidates $session
    return [list $rows [dict get $simulations $session]]
}
