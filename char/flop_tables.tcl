# Flip-flop figures: measurements and searches into the tables of the Liberty writer

namespace eval flop {}

# Energy (pJ) of one event: the supply's charge less its static current over the window, and
# less the CV2 of the one output that rises in every event. Q and Q_N switch in every event and
# a timer adds the internal power of both, so each output's table carries an equal share.
proc flop::energy {figures vdd load shares} {
    set charge [expr {[dict get $figures charge] - [dict get $figures static] * [dict get $figures window]}]
    return [expr {(-$vdd * $charge - $load * 1e-12 * $vdd * $vdd) * 1e12 / $shares}]
}

# Tables of the clock, clear and preset arcs, inputs and leakage, from one corner's figures
proc flop::figures {context description mine constraints} {
    set vdd [dict get $context vdd]
    set max [dict get $context max_capacitance]
    set rows [llength $config::transitions]
    set columns [llength $config::load_shares]
    set loads [lmap share $config::load_shares {expr {$share * $max}}]
    set shares [llength [dict get $context outputs]]
    set result [dict create]

    # clock to Q and Q_N: Q rises at the first capture and falls at the second
    set clock [dict get $mine clock]
    foreach {output rise fall} {q capture_1 capture_0 qn capture_0 capture_1} {
        set tables [dict create]
        foreach i [benches::range $rows] {
            set row [dict create]
            foreach j [benches::range $columns] {
                set point [dict get $clock $i $j]
                dict lappend row cell_rise [expr {[dict get $point $rise $output delay] * 1e9}]
                dict lappend row rise_transition [expr {[dict get $point $rise $output transition] * 1e9}]
                dict lappend row cell_fall [expr {[dict get $point $fall $output delay] * 1e9}]
                dict lappend row fall_transition [expr {[dict get $point $fall $output transition] * 1e9}]
                dict lappend row rise_power [energy [dict get $point $rise] $vdd [lindex $loads $j] $shares]
                dict lappend row fall_power [energy [dict get $point $fall] $vdd [lindex $loads $j] $shares]
            }
            dict for {name values} $row {
                dict lappend tables $name $values
            }
        }
        dict set result arcs [dict get $context clock] [dict get $context $output] $tables
    }

    # clear and preset, the slower of the two clock levels at each point
    set reset [dict get $mine reset]
    foreach {output edge} {q fall qn rise} {
        set per_level {}
        foreach level {0 1} {
            set tables [dict create]
            foreach i [benches::range $rows] {
                set row [dict create]
                foreach j [benches::range $columns] {
                    set point [dict get $reset $level $i $j clear]
                    dict lappend row cell_$edge [expr {[dict get $point $output delay] * 1e9}]
                    dict lappend row ${edge}_transition [expr {[dict get $point $output transition] * 1e9}]
                    dict lappend row ${edge}_power [energy $point $vdd [lindex $loads $j] $shares]
                }
                dict for {name values} $row {
                    dict lappend tables $name $values
                }
            }
            lappend per_level $tables
        }
        set tables [dict create]
        foreach name [dict keys [lindex $per_level 0]] {
            dict set tables $name [characterise::slowest [lmap level $per_level {dict get $level $name}]]
        }
        dict set result arcs [dict get $context clear] [dict get $context $output] $tables
    }
    dict for {from arcs} [dict get $result arcs] {
        dict for {to tables} $arcs {
            characterise::check_transitions "[dict get $context cell]: $from to $to" \
                [dict merge {rise_transition {} fall_transition {}} [dict filter $tables key *_transition]]
        }
    }

    # inputs: capacitance at the reference transition, and energy with no output moving
    set reference [lsearch -real $config::transitions $config::reference_transition]
    set margin [expr {$config::level_margin * $vdd}]
    foreach pin [dict get $context inputs] {
        set groups {}
        foreach entry [energy_states $description $pin] state [benches::range [llength [energy_states $description $pin]]] {
            lassign $entry values stored
            set input [dict get $mine input $pin $state]
            set power [dict create rise_power {} fall_power {}]
            foreach i [benches::range $rows] {
                foreach edge {rise fall} {
                    set figures [dict get $input $i $edge]
                    foreach output [dict get $context outputs] {
                        set level [dict get $figures level_[string tolower $output]]
                        set high [expr {($output eq [dict get $context q]) == $stored}]
                        if {$high ? $level < $vdd - $margin : $level > $margin} {
                            error [format "%s pulsed at %g ns moves %s to %.3f V" $pin [lindex $config::transitions $i] \
                                $output $level]
                        }
                    }
                    set charge [expr {[dict get $figures charge] - [dict get $figures static] * [dict get $figures window]}]
                    dict lappend power ${edge}_power [expr {-$vdd * $charge * 1e12}]
                }
            }
            lappend groups [list [liberty::input_state $description $pin $values $stored] $power]
        }
        dict set result power $pin $groups
        set input [dict get $mine input $pin 0]
        set rise [expr {-[dict get $input $reference rise input] / $vdd * 1e12}]
        set fall [expr {[dict get $input $reference fall input] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            error [format "%s draws %.4g pF rising and %.4g pF falling; both must be above zero" $pin $rise $fall]
        }
        dict set result capacitance $pin [list $rise $fall]
    }

    # leakage, with the stored value checked
    foreach state [dict get $description leakage] {
        set figures [dict get $mine leakage $state]
        set level [dict get $figures level]
        if {[string index $state end] ? $level < $vdd - $margin : $level > $margin} {
            error [format "leakage state %s holds Q at %.3f V" $state $level]
        }
        if {[catch {characterise::leakage_power [dict get $figures current] $vdd} power]} {
            error "leakage state '$state': $power"
        }
        dict set result leakage $state $power
    }

    dict set result constraints $constraints
    return $result
}
