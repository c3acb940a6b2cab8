# The flip-flop's description, and its constraints, clock to Q, D capacitance and leakage
# against fresh ngspice runs at the typical corner on sign-off's extraction

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root views verilog.tcl]

set cases [file join $root tests cases char]
set typical [file join $root build lib zeox_hv_typ_3p30V_25C.lib]
set corner_name typ_3p30V_25C
set corner [dict get [corners::settings [file join $root signoff zeox.limits.toml]] $corner_name]
set description [dict get [characterise::gather hv_dfrbp_1] hv_dfrbp_1]
set context [flop::context hv_dfrbp_1 $description $corner]

proc refusal {name} {
    global cases
    catch {describe::read $name [file join $cases $name.char]} message
    regsub {^.*?\.char: } $message {} message
    return $message
}

# Runs a script with a typical-corner session in a run folder of its own; the script sees
# session and folder, and its result is returned
proc at_typical {name script} {
    global root corner
    set folder [file join $root build tests flop $name]
    spice::folder $folder
    file copy [file join $root build extracted hv_dfrbp_1.spice] [file join $folder hv_dfrbp_1.spice]
    characterise::write_lines [file join $folder corner.spice] [list "* typical" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    lassign [session::run_all [dict create $name $folder] [dict create $name [list ::flop_test_job $script $folder]]] \
        results failures
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return [dict get $results $name]
}

proc flop_test_job {script folder session} {
    apply [list {session folder} $script] $session $folder
}

# ---- the description

test describe-flop {the flop's description: kind, legal states and their when conditions} -body {
    list [dict get $description kind] [llength [describe::flop_states $description]] \
        [describe::flop_when $description 0011]
} -result {flop 12 !D&!CLK&RESET_B&Q}

test describe-flop-no-clock {an ff group without clocked_on} -body {
    refusal flop_no_clock
} -result {the ff has no clocked_on}

test describe-flop-no-clear {an ff group without clear} -body {
    refusal flop_no_clear
} -result {the ff has no clear}

test describe-flop-constraint-pin {a setup constraint on a pin that is no input} -body {
    refusal flop_constraint_pin
} -result {constraint setup_rising on Q: Q is no input}

test describe-flop-no-removal {a flop without its removal constraint} -body {
    refusal flop_no_removal
} -result {no removal_rising constraint}

test describe-flop-state-cleared {a state that stores 1 while the clear is asserted} -body {
    refusal flop_state_cleared
} -result {leakage state 0001 stores 1 while the clear is asserted}

test describe-flop-state-missing {eleven of the twelve legal states} -body {
    refusal flop_state_missing
} -result {11 leakage states, where the flop has 12 legal states}

test describe-flop-clear-from-clock {a clear arc from the clock} -body {
    refusal flop_clear_from_clock
} -result {arc CLK Q: a clear arc starts at RESET_B}

# ---- the stimulus

test wave-pulse-narrow {a pulse narrower than its ramps keeps its 50 % points} -body {
    # 0.06 ns ramps, 50 % points 0.02 ns apart: the lines meet at 1.01 ns and 2 V
    list [flop::wave 3.0 0 {{1.0 0.036} {1.02 0.036}}] [flop::wave_vector 3.0 0 {{1.0 0.036} {1.02 0.036}}]
} -result {{PWL(0n 0 0.97n 0 1.01n 2 1.05n 0)} {[ 0e-9 0 0.97e-9 0 1.01e-9 2 1.05e-9 0 ]}}

test wave-overlap {edges whose 50 % points come in the wrong order are refused} -body {
    flop::wave 3.0 0 {{1.0 0.036} {0.99 0.036}}
} -returnCodes error -result {the edges at 1.0, 0.99 overlap or start before 0 ns}

# ---- the pass tests' judgement, at 3.3 V against a 0.8 ns reference

set capture [dict create judge capture expect rise]

test judge-pushout-inside {a capture 9.9 % later than the reference passes} -body {
    flop::judge $capture {final 3.3 delay 0.8792e-9} 3.3 0.8e-9
} -result 1

test judge-pushout-past {a capture 10.1 % later than the reference fails} -body {
    flop::judge $capture {final 3.3 delay 0.8808e-9} 3.3 0.8e-9
} -result 0

test judge-level-past {a capture whose output ends 10.1 % short of its rail fails} -body {
    flop::judge $capture {final 2.9667 delay 0.8e-9} 3.3 0.8e-9
} -result 0

test judge-level-inside {a falling capture that ends 9.9 % above VSS passes} -body {
    flop::judge [dict create judge capture expect fall] {final 0.3267 delay 0.8e-9} 3.3 0.8e-9
} -result 1

test judge-no-crossing {a capture whose output never crosses its half fails} -body {
    flop::judge $capture {final 3.3} 3.3 0.8e-9
} -result 0

test judge-stays-low {removal: a peak 9.9 % and 10.1 % of the swing} -body {
    list [flop::judge {judge stays_low} {final 0 peak 0.3267} 3.3 0.8e-9] \
        [flop::judge {judge stays_low} {final 0 peak 0.3333} 3.3 0.8e-9]
} -result {1 0}

test judge-reaches-low {a reset pulse: Q crosses 10 % and ends there, or never crosses} -body {
    list [flop::judge {judge reaches_low} {final 0.1 cross 5e-9} 3.3 0.8e-9] \
        [flop::judge {judge reaches_low} {final 0.1} 3.3 0.8e-9] \
        [flop::judge {judge reaches_low} {final 0.34 cross 5e-9} 3.3 0.8e-9]
} -result {1 0 0}

test judge-no-final {a candidate without its final level is an error} -body {
    flop::judge $capture {delay 0.8e-9} 3.3 0.8e-9
} -returnCodes error -result {no final level in the candidate's results}

# ---- reading a candidate's results

test results-failed {a measurement that ngspice reports as failed is left out} -body {
    flop::read_results "final               =  3.3e+00\nError: measure  delay  trig(TARG) : out of interval" {final delay}
} -result {final 3.3e+00}

test results-silent {a measurement that ngspice says nothing of is an error} -body {
    flop::read_results "final               =  3.3e+00" {final delay}
} -returnCodes error -result {ngspice gave no result for delay}

test results-garbled {a value that is no number is an error} -body {
    flop::read_results "final               =  nan" {final}
} -returnCodes error -result {cannot read the measurement 'final               =  nan'}

test results-error {any other ngspice error is an error} -body {
    flop::read_results "Error: no such vector v(q)" {final}
} -returnCodes error -result {ngspice: Error: no such vector v(q)}

# ---- a pulse must pass at every clock level, whichever level fails

# A stand-in for the simulation: the reset pulse fails at the one clock level given, read from
# the candidate's clock, which rises once and stays high for level 1
proc stand_in_pass {failing edges} {
    set ::failing_level $failing
    rename flop::simulate flop::real_simulate
    proc flop::simulate {session bench context} {
        set level [expr {[llength [lindex [dict get $bench stimuli CLK] 1]] == 1}]
        if {$level == $::failing_level} {
            return {final 3.3}
        }
        return {final 0 cross 1e-9}
    }
    try {
        return [flop::pass session $::context pulse_reset $edges 0.2 0.2 0.8e-9 0.5]
    } finally {
        rename flop::simulate {}
        rename flop::real_simulate flop::simulate
    }
}

test pulse-levels-first {the reset pulse fails at CLK low, the first level tried} -body {
    list [stand_in_pass 0 {0 1}] [stand_in_pass 0 {1 0}]
} -result {0 0}

test pulse-levels-second {the reset pulse fails at CLK high, in both orders} -body {
    list [stand_in_pass 1 {0 1}] [stand_in_pass 1 {1 0}]
} -result {0 0}

test pulse-levels-none {the reset pulse passes at both levels when neither fails} -body {
    stand_in_pass none {0 1}
} -result 1

# ---- energy of an event, by hand: the supply gives -1e-13 C, of which -1e-6 A leaks over
# 1 ns, so 3.3 V x 0.99e-13 C = 0.3267 pJ, less 10 fF x 3.3 V x 3.3 V = 0.1089 pJ for the output
# that rises: 0.2178 pJ, of which each of the two outputs carries half, 0.1089 pJ

test energy-hand {an edge's energy against the hand figure} -body {
    format %.4f [flop::energy {charge -1e-13 static -1e-6 window 1e-9} 3.3 0.01 1]
} -result 0.2178

test energy-hand-shared {an edge's energy shared between Q and Q_N} -body {
    format %.4f [flop::energy {charge -1e-13 static -1e-6 window 1e-9} 3.3 0.01 2]
} -result 0.1089

# ---- the tables from a corner's figures, on made-up measurements

# Every measurement of the fixed benches through the characteriser's own units: currents and
# charges of -1e-13, delays of 1e-10, and each output's level where reset leaves it, with one
# figure replaced by the caller's
proc entry_state {entry} {
    global description
    return [lindex [flop::energy_states $description [lindex $entry 2]] [lindex $entry 3]]
}

proc made_up_figures {key value} {
    global root corner description
    set folder [file join $root build tests flop made_up]
    set figures [dict create]
    foreach unit [characterise::prepare $folder $::corner_name $corner [dict create hv_dfrbp_1 $description]] {
        set command [dict get $unit command]
        if {[lindex $command 0] ne "characterise::run_benches"} {
            continue
        }
        lassign $command name script map constants
        dict for {id entry} $map {
            set name [lindex $entry end]
            switch -glob -- $name {
                static - charge - current { set number -1e-13 }
                input { set number [expr {"rise" in $entry ? -3e-14 : 3e-14}] }
                level_q_n - level_q {
                    # an input bench's outputs stand where its state's stored value leaves them
                    set stored 0
                    if {[lindex $entry 1] eq "input"} {
                        lassign [entry_state $entry] values stored
                    }
                    set number [expr {($name eq "level_q") == $stored ? 3.3 : 0.0}]
                }
                level { set number [expr {[string index [lindex $entry 2] end] ? 3.3 : 0.0}] }
                default { set number 1e-10 }
            }
            if {[lrange $entry 1 end] eq $key} {
                set number $value
            }
            dict set figures {*}$entry $number
        }
        foreach constant $constants {
            dict set figures {*}$constant
        }
    }
    return [dict get $figures hv_dfrbp_1]
}

set no_constraints {constraint {} pulse {}}

test figures-made-up {made-up figures give the capacitance of 3e-14 C over 3.3 V} -body {
    set result [flop::figures $context $description [made_up_figures {} {}] $no_constraints]
    format %.3f [lindex [dict get $result capacitance D] 0]
} -result 0.009

test figures-input-moves-q {an input bench in which Q ends at 0.34 V is refused} -body {
    flop::figures $context $description [made_up_figures {input CLK 0 3 fall level_q} 0.34] $no_constraints
} -returnCodes error -result {CLK pulsed at 0.2 ns moves Q to 0.340 V}

test figures-state-lost {a leakage state that has lost its stored 1 is refused} -body {
    flop::figures $context $description [made_up_figures {leakage 0011 level} 2.9] $no_constraints
} -returnCodes error -result {leakage state 0011 holds Q at 2.900 V}

test figures-leakage-negative {a leakage state whose supply takes current back is refused} -body {
    flop::figures $context $description [made_up_figures {leakage 1111 current} 1e-13] $no_constraints
} -returnCodes error -result {leakage state '1111': -0.33 pW, below zero}

# ---- the built Liberty

proc flop_group {} {
    global typical
    set library [liberty_reader::read_liberty $typical]
    return [dict get $library cells hv_dfrbp_1]
}

# CLK's internal power in its two states, with D and Q both low and both high
test clock-energy-states {the when conditions of CLK's internal_power groups} -body {
    set whens {}
    foreach pin [liberty_reader::groups [flop_group] pin] {
        if {[lindex $pin 2 0] ne "CLK"} {
            continue
        }
        foreach group [liberty_reader::groups [lindex $pin 3] internal_power] {
            lappend whens [liberty_reader::attribute [lindex $group 3] when]
        }
    }
    set whens
} -result {!D&RESET_B&!Q D&RESET_B&Q}

test clock-energy-stored {CLK pulsed with 1 stored, in a bench where Q falls, is refused} -body {
    flop::figures $context $description [made_up_figures {input CLK 1 2 rise level_q} 0.2] $no_constraints
} -returnCodes error -result {CLK pulsed at 0.1 ns moves Q to 0.200 V}

# the legal states of the architecture: eight with RESET_B high, D, CLK and Q free, and four
# with RESET_B low and Q at 0
test leakage-twelve-states {twelve distinct when conditions, each legal state once} -body {
    set expected {}
    foreach d {0 1} {
        foreach clk {0 1} {
            foreach reset {0 1} {
                foreach q [expr {$reset ? {0 1} : {0}}] {
                    set terms {}
                    foreach pin {D CLK RESET_B Q} bit [list $d $clk $reset $q] {
                        lappend terms [expr {$bit ? $pin : "!$pin"}]
                    }
                    lappend expected [lsort $terms]
                }
            }
        }
    }
    set found {}
    foreach group [liberty_reader::groups [flop_group] leakage_power] {
        lappend found [lsort [split [liberty_reader::attribute [lindex $group 3] when] &]]
    }
    list [llength $found] [llength [lsort -unique $found]] [expr {[lsort $found] eq [lsort $expected]}]
} -result {12 12 1}

# The value of a constraint group at the reference point, 0.2 ns on every axis
proc constraint_value {pin type table} {
    foreach timing [liberty_reader::groups [dict get [verilog::pin_groups] $pin] timing] {
        set body [lindex $timing 3]
        if {[liberty_reader::attribute $body timing_type] ne $type} {
            continue
        }
        set group [lindex [liberty_reader::groups $body $table] 0]
        set values {}
        foreach row [liberty_reader::complex [lindex $group 3] values] {
            lappend values {*}[lmap value [split $row ,] {string trim $value}]
        }
        # 3 by 3 tables read row 1, column 1; the pulse tables their point 1
        return [string trim [lindex $values [expr {[llength $values] == 9 ? 4 : 1}]]]
    }
    error "no $type on $pin"
}

proc verilog::pin_groups {} {
    set pins [dict create]
    foreach pin [groups [flop_group] pin] {
        dict set pins [lindex $pin 2 0] [lindex $pin 3]
    }
    return $pins
}

# Passes at the Liberty's value plus 2 ps and fails at minus 2 ps, at 0.2 ns on both axes
proc edge_case {name pin type table kind edges} {
    global context
    set value [constraint_value $pin $type $table]
    at_typical $name [string map [list @kind $kind @edges [list $edges] @value $value] {
        flop::load_candidates $session $folder $::context
        set references [flop::references $session $::context]
        set reference [dict get $references 1 [flop::reference_edge @kind [lindex @edges 0]]]
        set pass [list flop::pass $session $::context @kind @edges 0.2 0.2 $reference]
        list [{*}$pass [expr {@value + 0.002}]] [{*}$pass [expr {@value - 0.002}]]
    }]
}

test constraint-edge-setup {setup, D rising: passes 2 ps above the Liberty value, fails 2 ps below} -body {
    edge_case setup D setup_rising rise_constraint setup_rising rise
} -result {1 0}

test constraint-edge-hold {hold, D rising: passes 2 ps above the Liberty value, fails 2 ps below} -body {
    edge_case hold D hold_rising rise_constraint hold_rising rise
} -result {1 0}

test constraint-edge-recovery {recovery: passes 2 ps above the Liberty value, fails 2 ps below} -body {
    edge_case recovery RESET_B recovery_rising rise_constraint recovery_rising rise
} -result {1 0}

test constraint-edge-removal {removal: passes 2 ps above the Liberty value, fails 2 ps below} -body {
    edge_case removal RESET_B removal_rising rise_constraint removal_rising rise
} -result {1 0}

test constraint-edge-clock-pulse {CLK high pulse width: passes 2 ps above, fails 2 ps below} -body {
    edge_case clock_pulse CLK min_pulse_width rise_constraint pulse_high rise
} -result {1 0}

test constraint-edge-reset-pulse {RESET_B low pulse width, both clock levels: passes 2 ps above, fails 2 ps below} -body {
    edge_case reset_pulse RESET_B min_pulse_width fall_constraint pulse_reset {0 1}
} -result {1 0}

# ---- clock to Q: the function bench is a second simulation of the Liberty's table

# The function bench ramps its clock over 0.2 ns, so 0.12 ns from 20 to 80 %, and loads Q with
# 5 fF; its clock-to-Q figures come from the same extraction at the typical corner
proc bench_figures {} {
    global root corner_name
    set path [file join $root build char hv_dfrbp_1_function_extracted.txt]
    set figures [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+) (clock_to_q_\w+) (\S+) ns$} $line -> corner name value] && $corner eq $corner_name} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

proc table_at {table transition load} {
    set library [liberty_reader::read_liberty $::typical]
    foreach timing [liberty_reader::groups [dict get [verilog::pin_groups] Q] timing] {
        set body [lindex $timing 3]
        if {[liberty_reader::attribute $body timing_type] eq "rising_edge"} {
            return [liberty_reader::interpolate [liberty_reader::table $library [lindex [liberty_reader::groups $body $table] 0] Q] \
                $transition $load]
        }
    }
}

# within 5 %, each edge against its own table and then against the other's
proc agree {bench table} {
    return [expr {abs($bench - $table) <= 0.05 * $table}]
}

test clock-to-q-second-simulation {the function bench's clock to Q against the Liberty's table} -body {
    set figures [bench_figures]
    set rise [table_at cell_rise 0.12 0.005]
    set fall [table_at cell_fall 0.12 0.005]
    list [agree [dict get $figures clock_to_q_rise] $rise] [agree [dict get $figures clock_to_q_fall] $fall]
} -result {1 1}

test clock-to-q-swapped-edges {the same comparison with the two edges swapped fails} -body {
    set figures [bench_figures]
    set rise [table_at cell_rise 0.12 0.005]
    set fall [table_at cell_fall 0.12 0.005]
    list [agree [dict get $figures clock_to_q_rise] $fall] [agree [dict get $figures clock_to_q_fall] $rise]
} -result {0 0}

# ---- D's capacitance with CLK low and high

proc d_capacitance {clock} {
    at_typical d_clock_$clock [string map [list @clock $clock] {
        lassign [flop::input_bench $::context D {CLK @clock RESET_B 1} $config::reference_transition] lines stop measures
        set simulated [flop::run_deck $session $folder d_input $lines $stop [concat {*}[lmap measure $measures {
            if {[string is double -strict [lindex $measure end]]} continue
            list [join [lrange $measure 0 end-1] _] [lindex $measure end]
        }]]]
        expr {(-[dict get $simulated rise_input] + [dict get $simulated fall_input]) / 2 / [dict get $::context vdd] * 1e15}
    }]
}

test d-capacitance-clock-low {D's capacitance with CLK low is at least five times that with CLK high} -body {
    set low [d_capacitance 0]
    set high [d_capacitance 1]
    list [expr {$low >= 5 * $high}] [format "%.1f fF and %.1f fF" $low $high]
} -match glob -result {1 *}

test d-capacitance-liberty {the Liberty's D capacitance is the one measured with CLK low} -body {
    set low [d_capacitance 0]
    set liberty [liberty_reader::attribute [dict get [verilog::pin_groups] D] capacitance]
    expr {abs($liberty * 1e3 - $low) <= 0.01 * $low}
} -result 1

# ---- leakage settles within its hold

# D low, CLK high, Q high: node p3 floats between three PMOS that are all off
proc held_leakage {hold} {
    at_typical hold_$hold [string map [list @hold $hold] {
        set state 0111
        set one [dict replace $::description leakage [list $state]]
        lassign [flop::leakage_bench $::context $one @hold] lines stop measures
        set simulated [flop::run_deck $session $folder leakage $lines $stop \
            [list current [lindex $measures 0 end] level [lindex $measures 1 end]]]
        list [dict get $simulated current] [dict get $simulated level]
    }]
}

test leakage-settling {a CLK-high state after two holds ten times apart, within 1 %} -body {
    lassign [held_leakage $config::leakage_hold] short level
    lassign [held_leakage [expr {10 * $config::leakage_hold}]] long
    list [expr {abs($short - $long) <= 0.01 * abs($long)}] [expr {$level > 0.9 * [dict get $context vdd]}] \
        [format "%.4g and %.4g A" $short $long]
} -match glob -result {1 1 *}

cleanupTests
