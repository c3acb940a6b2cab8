# Flip-flop benches: stimuli, one-flop decks, and the fixed benches of the tables

namespace eval flop {}

# The names a flop's benches use, from its description and netlist ports
proc flop::context {cell description corner} {
    set ff [dict get $description ff]
    set data [string trimleft [dict get $ff next_state] !]
    set clock [dict get $ff clocked_on]
    set clear [string trimleft [dict get $ff clear] !]
    set state [describe::flop_output $description]
    set inverse ""
    dict for {pin output} [dict get $description outputs] {
        if {[dict get $output function] eq [dict get $ff inverse]} {
            set inverse $pin
        }
    }
    return [dict create cell $cell ports [dict get $description ports] vdd [dict get $corner vdd] \
        data $data clock $clock clear $clear q $state qn $inverse \
        inputs [dict get $description inputs] outputs [dict keys [dict get $description outputs]] \
        max_capacitance [characterise::max_capacitance [dict get $description outputs $state]]]
}

proc flop::ramp {transition} {
    return [expr {$transition / ($config::slew_high - $config::slew_low)}]
}

# Corner points {time value} of one pin, time in ns: its level at the start (0 or 1) and its
# edges {middle transition}, each toggling the level, with middle the 50 % time. Ramps that
# overlap meet where their lines cross, so a pulse narrower than its ramps keeps its 50 % points.
proc flop::wave_points {vdd start edges} {
    set level $start
    set ramps {}
    set last_middle -1.0
    foreach edge $edges {
        lassign $edge middle transition
        if {$middle <= $last_middle} {
            error [format "the edges at %s overlap or start before 0 ns" [join [lmap edge $edges {lindex $edge 0}] {, }]]
        }
        set last_middle $middle
        set ramp [ramp $transition]
        set from [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend ramps [list [expr {$middle - $ramp / 2}] [expr {$middle + $ramp / 2}] $from \
            [expr {$level * $vdd}] $ramp]
    }

    set points [list [list 0 [expr {$start * $vdd}]]]
    set previous ""
    foreach ramp $ramps {
        lassign $ramp begin end from to width
        if {$previous ne "" && $begin < [lindex $previous 1]} {
            # the last point is the previous ramp's end: move it to where the two lines meet
            lassign $previous begin_1 end_1 from_1 to_1 width_1
            set meet [expr {(1.0 + $begin_1 / $width_1 + $begin / $width) / (1.0 / $width_1 + 1.0 / $width)}]
            set value [expr {$from_1 + ($to_1 - $from_1) * ($meet - $begin_1) / $width_1}]
            set points [lreplace $points end end [list $meet $value]]
        } else {
            lappend points [list $begin $from]
        }
        lappend points [list $end $to]
        set previous $ramp
    }

    set last -1.0
    foreach point $points {
        if {[lindex $point 0] <= $last} {
            error [format "the edges at %s overlap or start before 0 ns" [join [lmap edge $edges {lindex $edge 0}] {, }]]
        }
        set last [lindex $point 0]
    }
    return $points
}

# The points as a source's PWL, and as the vector that alter gives a PWL source (in s)
proc flop::wave {vdd start edges} {
    return "PWL([join [lmap point [wave_points $vdd $start $edges] {format "%.6gn %.6g" {*}$point}]])"
}

proc flop::wave_vector {vdd start edges} {
    return "\[ [join [lmap point [wave_points $vdd $start $edges] {format "%.6ge-9 %.6g" {*}$point}]] \]"
}

# A deck of one flop: each input from its stimulus {start edges}, both outputs loaded
proc flop::deck {title context stimuli load} {
    set vdd [dict get $context vdd]
    set cell [dict get $context cell]
    set lines [list "* $title" ".include corner.spice" ".include $cell.spice" "Vvdd vdd 0 $vdd"]
    set nets [dict create VDD vdd]
    foreach pin [dict get $context inputs] {
        set net [string tolower $pin]
        dict set nets $pin $net
        lassign [dict get $stimuli $pin] start edges
        lappend lines "V_$net $net 0 [wave $vdd $start $edges]"
    }
    foreach pin [dict get $context outputs] {
        set net [string tolower $pin]
        dict set nets $pin $net
        lappend lines [format "C_$net $net 0 %gp" $load]
    }
    lappend lines [benches::instance 0 $cell [dict get $context ports] $nets]
    return $lines
}

# Clock to Q: at the grid's load on both outputs, the clock's first rising edge captures 1 from
# reset and its second captures 0. Each edge's window runs until just before the clock falls.
proc flop::clock_bench {context transition load} {
    set ramp [ramp $transition]
    set phase [expr {$ramp + $config::flop_settle}]
    set first [expr {$config::flop_start + $ramp / 2}]
    set second [expr {$first + 2 * $phase}]
    set fast $config::fast_transition
    set stimuli [dict create \
        [dict get $context clear] [list 0 [list [list $config::reset_release $fast]]] \
        [dict get $context data] [list 1 [list [list [expr {$first + 1.5 * $phase}] $fast]]] \
        [dict get $context clock] [list 0 [list [list $first $transition] [list [expr {$first + $phase}] $transition] \
            [list $second $transition]]]]
    set lines [deck "clock to output, $transition ns, $load pF" $context $stimuli $load]
    set windows [list [expr {$first - $ramp / 2 - $config::settle}] [expr {$first + $phase - $ramp / 2 - $config::settle}] \
        [expr {$second - $ramp / 2 - $config::settle}] [expr {$second + $phase - $ramp / 2 - $config::settle}]]
    set clock [string tolower [dict get $context clock]]
    set measures {}
    foreach {event number} {capture_1 1 capture_0 2} {
        set begin [lindex $windows [expr {2 * $number - 2}]]
        set end [lindex $windows [expr {2 * $number - 1}]]
        foreach output [list q qn] {
            set net [string tolower [dict get $context $output]]
            set rises [expr {($output eq "q") == ($event eq "capture_1")}]
            set direction [expr {$rises ? "rise" : "fall"}]
            lappend measures [list $event $output delay [delay_command $clock rise $number $net $direction 1 $context]]
            lappend measures [list $event $output transition [transition_command $net $direction 1 $context]]
        }
        lappend measures [list $event static [static_command $end]]
        lappend measures [list $event charge "integ i(vvdd) from=${begin}n to=${end}n"]
        lappend measures [list $event window [expr {($end - $begin) * 1e-9}]]
    }
    return [list $lines [expr {[lindex $windows end] + $config::settle}] $measures]
}

# Clear and preset: a fast clock edge captures 1, the clock is left at its side state, and the
# clear input falls at the grid's transition
proc flop::reset_bench {context transition load clock_level} {
    set ramp [ramp $transition]
    set fast $config::fast_transition
    set clock_edges [list [list $config::flop_start $fast]]
    if {!$clock_level} {
        lappend clock_edges [list [expr {$config::flop_start + $config::flop_settle}] $fast]
    }
    set fall [expr {2 * $config::flop_start + $config::flop_settle + $ramp / 2}]
    set stimuli [dict create \
        [dict get $context clear] [list 0 [list [list $config::reset_release $fast] [list $fall $transition]]] \
        [dict get $context data] [list 1 {}] \
        [dict get $context clock] [list 0 $clock_edges]]
    set lines [deck "clear with the clock at $clock_level, $transition ns, $load pF" $context $stimuli $load]
    set begin [expr {$fall - $ramp / 2 - $config::settle}]
    set stop [expr {$fall + $ramp / 2 + $config::flop_settle}]
    set clear [string tolower [dict get $context clear]]
    set measures {}
    foreach {output direction} {q fall qn rise} {
        set net [string tolower [dict get $context $output]]
        lappend measures [list clear $output delay [delay_command $clear fall 1 $net $direction 1 $context]]
        lappend measures [list clear $output transition [transition_command $net $direction 1 $context]]
    }
    lappend measures [list clear static [static_command $stop]]
    lappend measures [list clear charge "integ i(vvdd) from=${begin}n to=${stop}n"]
    lappend measures [list clear window [expr {($stop - $begin) * 1e-9}]]
    return [list $lines [expr {$stop + $config::settle}] $measures]
}

# One input pulsed, up and then down, in a state that changes no output: its charge gives the
# capacitance and the supply's energy the input's internal power. A stored 1 is clocked in by a
# fast clock pulse first, and the clock then stays at its level in the state.
proc flop::input_bench {context pin values transition {stored 0}} {
    set ramp [ramp $transition]
    set phase [expr {$ramp + $config::flop_settle}]
    set start $config::flop_start
    set fast $config::fast_transition
    set clock [dict get $context clock]
    set clear [dict get $context clear]
    set capture {}
    if {$stored} {
        set capture [list [list $start $fast]]
        if {$pin eq $clock || ![dict get $values $clock]} {
            lappend capture [list [expr {$start + $config::flop_settle / 2}] $fast]
        }
        set start [expr {$start + $config::flop_settle}]
    }
    set rise [expr {$start + $ramp / 2}]
    set fall [expr {$rise + $phase}]
    set stimuli [dict create]
    foreach input [dict get $context inputs] {
        if {$input eq $pin} {
            set edges [list [list $rise $transition] [list $fall $transition]]
            if {$pin eq $clock} {
                set edges [concat $capture $edges]
            }
            dict set stimuli $input [list 0 $edges]
        } elseif {$input eq $clear && [dict get $values $input]} {
            dict set stimuli $input [list 0 [list [list $config::reset_release $fast]]]
        } elseif {$input eq $clock && $stored} {
            dict set stimuli $input [list 0 $capture]
        } else {
            dict set stimuli $input [list [dict get $values $input] {}]
        }
    }
    set lines [deck "$pin pulsed, $transition ns" $context $stimuli $config::reference_load]
    set begin [expr {$rise - $ramp / 2 - $config::settle}]
    set middle [expr {$fall - $ramp / 2 - $config::settle}]
    set stop [expr {$fall + $phase - $ramp}]
    set net [string tolower $pin]
    set measures [list \
        [list rise static [static_command $middle]] \
        [list rise charge "integ i(vvdd) from=${begin}n to=${middle}n"] \
        [list rise input "integ i(v_$net) from=${begin}n to=${middle}n"] \
        [list rise window [expr {($middle - $begin) * 1e-9}]] \
        [list fall static [static_command $stop]] \
        [list fall charge "integ i(vvdd) from=${middle}n to=${stop}n"] \
        [list fall input "integ i(v_$net) from=${middle}n to=${stop}n"] \
        [list fall window [expr {($stop - $middle) * 1e-9}]]]
    foreach output [dict get $context outputs] {
        set net [string tolower $output]
        lappend measures [list rise level_$net "find v($net) at=${middle}n"] [list fall level_$net "find v($net) at=${stop}n"]
    }
    return [list $lines [expr {$stop + $config::settle}] $measures]
}

# Every leakage state of a flop, each an instance with its own supply. An instance starts in
# reset, its data input at the stored value; the clear is released where the state has it
# released, the clock rises and falls back where the state has it low, then the data input
# takes its value while the clock stands still, and the state is held.
proc flop::leakage_bench {context description hold} {
    set vdd [dict get $context vdd]
    set cell [dict get $context cell]
    set fast $config::fast_transition
    set start $config::flop_start
    # Gear integration, because the trapezoidal rule rings in the capacitor currents once the
    # steps grow to microseconds, by a nanoampere at the slow corner
    set lines [list "* $cell: leakage" ".include corner.spice" ".include $cell.spice" ".option method=gear"]
    set measures {}
    foreach state [dict get $description leakage] index [benches::range [llength [dict get $description leakage]]] {
        set bits [dict create]
        foreach pin [dict get $context inputs] bit [split [string range $state 0 end-1] ""] {
            dict set bits $pin $bit
        }
        set stored [string index $state end]
        set clock_edges [list [list $start $fast]]
        if {![dict get $bits [dict get $context clock]]} {
            lappend clock_edges [list [expr {$start + $config::flop_settle / 2}] $fast]
        }
        set data_edges {}
        if {[dict get $bits [dict get $context data]] != $stored} {
            set data_edges [list [list [expr {$start + $config::flop_settle}] $fast]]
        }
        set clear_edges {}
        if {[dict get $bits [dict get $context clear]]} {
            set clear_edges [list [list $config::reset_release $fast]]
        }
        set stimuli [dict create [dict get $context clock] [list 0 $clock_edges] \
            [dict get $context data] [list $stored $data_edges] [dict get $context clear] [list 0 $clear_edges]]
        lassign [leakage_flop $context $index $state $stimuli $hold] flop_lines flop_measures
        lappend lines {*}$flop_lines
        lappend measures {*}$flop_measures
    }
    return [list $lines [expr {1.01 * $hold * 1e9}] $measures]
}

# One flop of a leakage bench on a supply of its own, each input driven as stimuli gives it,
# {level edges} by pin. Returns its lines, and its supply current and Q level at the hold's
# end as measurements {state kind command}.
proc flop::leakage_flop {context index state stimuli hold} {
    set vdd [dict get $context vdd]
    set nets [dict create VDD vdd_$index]
    set lines [list "V_vdd_$index vdd_$index 0 $vdd"]
    foreach pin [dict get $context inputs] {
        set net [string tolower $pin]_$index
        dict set nets $pin $net
        lassign [dict get $stimuli $pin] level edges
        lappend lines "V_$net $net 0 [wave $vdd $level $edges]"
    }
    foreach pin [dict get $context outputs] {
        dict set nets $pin [string tolower $pin]_$index
    }
    lappend lines [benches::instance $index [dict get $context cell] [dict get $context ports] $nets]
    set q [string tolower [dict get $context q]]_$index
    return [list $lines [list [list $state current "find i(v_vdd_$index) at=${hold}"] \
        [list $state level "find v($q) at=${hold}"]]]
}

# The transient to a stop time in ns; one past a microsecond is a leakage hold, whose steps
# grow with it
proc flop::tran {stop {max_step ""}} {
    if {$stop > 1e3} {
        return [format "tran %gn %gn 0 %gn" $config::step $stop [expr {$stop / 100.0}]]
    }
    if {$max_step eq ""} {
        set max_step $config::flop_max_step
    }
    return [format "tran %gn %gn 0 %gn" $config::step $stop $max_step]
}

# The static current of a window: the supply's mean over the window's quiet end, since the first
# window of a bench starts soon after the clear is released. With 20 ps steps a reading at one
# point took 3.1 uA of the trapezoidal rule's ringing at fast.
proc flop::static_command {end} {
    return [format "avg i(vvdd) from=%.10gn to=%.10gn" [expr {$end - $config::static_span}] $end]
}

proc flop::delay_command {trigger trigger_direction trigger_number target direction number context} {
    set half [expr {$config::delay_level * [dict get $context vdd]}]
    return "trig v($trigger) val=$half $trigger_direction=$trigger_number targ v($target) val=$half $direction=$number"
}

proc flop::transition_command {net direction number context} {
    set vdd [dict get $context vdd]
    set low [expr {$config::slew_low * $vdd}]
    set high [expr {$config::slew_high * $vdd}]
    if {$direction eq "rise"} {
        return "trig v($net) val=$low rise=$number targ v($net) val=$high rise=$number"
    }
    return "trig v($net) val=$high fall=$number targ v($net) val=$low fall=$number"
}

# Every fixed bench of a flop: {name lines stop measures} with measures {key... command}, and
# a measure whose command is a number is a constant of the bench
# The states of an input's energy benches, each {values stored}: that of its capacitance, then
# those of the description's energy lines
proc flop::energy_states {description pin} {
    set states [list [list [dict get $description capacitance $pin] 0]]
    foreach entry [dict get $description energy] {
        lassign $entry name values stored
        if {$name eq $pin} {
            lappend states [list $values $stored]
        }
    }
    return $states
}

proc flop::fixed_benches {context description} {
    set benches {}
    set max [dict get $context max_capacitance]
    foreach transition $config::transitions i [benches::range [llength $config::transitions]] {
        foreach share $config::load_shares j [benches::range [llength $config::load_shares]] {
            set load [expr {$share * $max}]
            lassign [clock_bench $context $transition $load] lines stop measures
            lappend benches [list clock_${i}_$j $lines $stop [lmap measure $measures {concat clock $i $j $measure}]]
            foreach level {0 1} {
                lassign [reset_bench $context $transition $load $level] lines stop measures
                lappend benches [list clear_${level}_${i}_$j $lines $stop \
                    [lmap measure $measures {concat reset $level $i $j $measure}]]
            }
        }
        foreach pin [dict get $context inputs] {
            foreach entry [energy_states $description $pin] state [benches::range [llength [energy_states $description $pin]]] {
                lassign $entry values stored
                lassign [input_bench $context $pin $values $transition $stored] lines stop measures
                lappend benches [list input_${pin}_${state}_$i $lines $stop \
                    [lmap measure $measures {concat input $pin $state $i $measure}]]
            }
        }
    }
    lassign [leakage_bench $context $description $config::leakage_hold] lines stop measures
    lappend benches [list leakage $lines $stop [lmap measure $measures {concat leakage $measure}]]
    return $benches
}
