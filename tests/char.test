# Characteriser: descriptions, measurement reading, side states, limits, and the built Liberty

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]

set cases [file join $root tests cases char]
set typical [file join $root build lib zeox_hv_typ_3p30V_25C.lib]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc refusal {name} {
    global cases
    catch {describe::read $name [file join $cases $name.char]} message
    regsub {^.*?\.char: } $message {} message
    return $message
}

# ---- descriptions

test describe-aoi21 {the drawn aoi21's description} -body {
    set cell [describe::read hv_aoi21_1 [file join $root cells hv_aoi21_1.char]]
    list [dict get $cell inputs] [dict keys [dict get $cell outputs]] [llength [dict get $cell leakage]]
} -result {{A1 A2 B1} Y 8}

test describe-missing {no description at the path} -body {
    describe::read absent [file join $cases absent.char]
} -returnCodes error -match glob -result {absent: no description at *absent.char}

test describe-sense {a sense against the function} -body {
    refusal sense_wrong
} -result {arc A Y is positive_unate, but Y = !A moves against A}

test describe-state-width {a leakage state of the wrong width} -body {
    refusal state_width
} -result {leakage state '00' is not 1 bits, one per input}

test describe-state-missing {three of four leakage states} -body {
    refusal state_missing
} -result {3 leakage states, where the 2 inputs have 4}

test describe-function-pin {a function naming no input} -body {
    refusal function_pin
} -result {function '!(A & C)' names C, which is no input}

test describe-input-no-arc {an input without an arc} -body {
    refusal input_no_arc
} -result {input B has no arc}

test describe-unknown-command {a command the description does not know} -body {
    refusal unknown_command
} -result {invalid command name "corner"}

test describe-arc-never {an arc the output never follows} -body {
    refusal arc_never
} -result {arc B Y: Y = !A never follows B}

test describe-no-drive {an output with inputs and no drive} -body {
    refusal no_drive
} -result {output Y has no drive}

test describe-energy-data {a stored 1 asked for while D, the data input, is pulsed} -body {
    refusal flop_energy_data
} -result {energy D: a stored 1 needs D at 1 and RESET_B released while D is pulsed}

test describe-energy-cleared {a stored 1 asked for with the clear held} -body {
    refusal flop_energy_cleared
} -result {energy CLK: a stored 1 needs D at 1 and RESET_B released while CLK is pulsed}

test describe-energy-partial {an energy state that leaves out an input} -body {
    refusal flop_energy_partial
} -result {energy CLK: the state does not give every other input}

test describe-energy-logic {an energy state on a cell with no ff} -body {
    refusal energy_logic
} -result {constraints, pulse widths and energy states belong to a flop, and there is no ff}

# ---- side states and when conditions

test side-states-b1 {B1 of the aoi21 passes with A1 A2 at 00, 01 and 10} -body {
    set cell [describe::read hv_aoi21_1 [file join $root cells hv_aoi21_1.char]]
    lmap values [describe::side_states $cell B1 Y negative_unate] {describe::when $cell $values}
} -result {!A1&!A2 !A1&A2 A1&!A2}

test side-states-a1 {A1 of the aoi21 passes only with A2 high and B1 low} -body {
    set cell [describe::read hv_aoi21_1 [file join $root cells hv_aoi21_1.char]]
    lmap values [describe::side_states $cell A1 Y negative_unate] {describe::when $cell $values}
} -result {A2&!B1}

test side-states-mux-s {S of the mux passes with A0 A1 at 01 rising and at 10 falling} -body {
    set cell [describe::read hv_mux2_1 [file join $root cells hv_mux2_1.char]]
    lmap values [describe::side_states $cell S X non_unate] {
        list [describe::when $cell $values] [describe::state_sense $cell S X $values]
    }
} -result {{!A0&A1 positive_unate} {A0&!A1 negative_unate}}

test describe-non-unate-one-sense {a non_unate arc whose output follows one way only} -body {
    refusal non_unate_one_sense
} -result {arc A Y is non_unate, but Y = !(A & B) follows A as negative_unate in every state}

# One point of a non_unate arc in each sense. Delays come in s and tables in ns, and the
# negative state's input rise gives its output fall. The positive state is slower at the
# output's rise (0.3 against 0.15 ns) and the negative one at its fall (0.2 against 0.1 ns).
proc one_point {delay_in_rise delay_in_fall} {
    dict create delay_in_rise $delay_in_rise delay_in_fall $delay_in_fall \
        transition_in_rise 1e-10 transition_in_fall 1e-10 charge_in_rise -1e-13 charge_in_fall -1e-13 \
        static_in_rise 0 static_in_fall 0
}

proc grid_of {point} {
    set points [dict create]
    foreach i [benches::range [llength $config::transitions]] {
        foreach j [benches::range [llength $config::load_shares]] {
            dict set points $i $j $point
        }
    }
    return $points
}

proc corner_points {tables} {
    lmap name {cell_rise cell_fall} {lindex [dict get $tables $name] 0 0}
}

# Each window's static current is that of the state its edge leaves: A rising with B high
# leaves 11, A falling leaves 01
test statics-states {an arc's static currents from the leakage states after each edge} -body {
    set nand [describe::read hv_nand2_1 [file join $root cells hv_nand2_1.char]]
    set states [describe::side_states $nand A Y negative_unate]
    set figures [characterise::with_statics $nand A $states [dict create 0 [grid_of [one_point 1e-10 1e-10]]] \
        [dict create 00 -1e-12 01 -2e-12 10 -3e-12 11 -4e-12]]
    list $states [dict get $figures 0 6 6 static_in_rise] [dict get $figures 0 0 0 static_in_fall]
} -result {{{B 1}} -4e-12 -2e-12}

test statics-missing {an arc whose state after an edge has no leakage figure} -body {
    set nand [describe::read hv_nand2_1 [file join $root cells hv_nand2_1.char]]
    characterise::with_statics $nand A [describe::side_states $nand A Y negative_unate] \
        [dict create 0 [grid_of [one_point 1e-10 1e-10]]] [dict create 00 -1e-12 01 -2e-12]
} -returnCodes error -result {no leakage figure for the state 11}

set mux [describe::read hv_mux2_1 [file join $root cells hv_mux2_1.char]]
set mux_states [describe::side_states $mux S X non_unate]
set positive [grid_of [one_point 3e-10 1e-10]]
set negative [grid_of [one_point 2e-10 1.5e-10]]

test conditional-tables {each sense's tables under its when, rise and fall from the right edges} -body {
    lmap group [characterise::conditional_tables $mux S X $mux_states {positive_unate negative_unate} \
            [dict create 0 $positive 1 $negative] 3.3 0.1] {
        lassign $group sense when tables
        list $sense $when [corner_points $tables]
    }
} -result {{positive_unate !A0&A1 {0.3 0.1}} {negative_unate A0&!A1 {0.15 0.2}}}

test conditional-default {the default takes the positive state's rise and the negative state's fall} -body {
    corner_points [characterise::arc_tables [dict create 0 $positive 1 $negative] \
        {positive_unate negative_unate} 3.3 0.1]
} -result {0.3 0.2}

test conditional-default-order {the same states read in the other order} -body {
    corner_points [characterise::arc_tables [dict create 1 $negative 0 $positive] \
        {positive_unate negative_unate} 3.3 0.1]
} -result {0.3 0.2}

test conditional-senses-swapped {the same figures under swapped senses move the slower edges} -body {
    corner_points [characterise::arc_tables [dict create 0 $positive 1 $negative] \
        {negative_unate positive_unate} 3.3 0.1]
} -result {0.2 0.3}

test slowest-first {the greater value at each point, the first table slower at one} -body {
    characterise::slowest {{{3 1} {1 1}} {{2 1} {1 4}}}
} -result {{3 1} {1 4}}

test slowest-second {the same tables in the other order} -body {
    characterise::slowest {{{2 1} {1 4}} {{3 1} {1 1}}}
} -result {{3 1} {1 4}}

# ---- measurement lines

set map3 [dict create m1 {hv_inv_1 arc A Y 0 0 0 delay_in_rise} m2 {hv_inv_1 leakage 0} m3 {hv_inv_1 leakage 1}]

test values-missing {a measurement missing from the log} -body {
    characterise::read_values [read_text [file join $cases two_of_three.out]] $map3
} -returnCodes error -result {1 measurements missing, the first m3 (hv_inv_1 leakage 1)}

test values-garbled {a measurement that is no number} -body {
    characterise::read_values [read_text [file join $cases garbled.out]] $map3
} -returnCodes error -result {line 3: cannot read the measurement 'm2 = nan'}

test values-twice {a measurement given twice} -body {
    characterise::read_values [read_text [file join $cases twice.out]] $map3
} -returnCodes error -result {line 4: m2 is given twice}

test values-foreign {a measurement the run did not ask for} -body {
    characterise::read_values [read_text [file join $cases foreign.out]] $map3
} -returnCodes error -result {line 5: m4 is no measurement of this run}

test values-no-operating-point {a run whose operating point needed ngspice's transient op} -body {
    characterise::read_values [read_text [file join $cases transient_op.out]] $map3
} -returnCodes error -result {line 6: an operating point did not converge, and ngspice fell back on a transient op}

test netlist-missing {no extracted netlist} -body {
    benches::ports hv_inv_1 [file join $cases absent.spice]
} -returnCodes error -match glob -result {hv_inv_1: no netlist at *absent.spice}

test netlist-ports {a netlist whose ports are not the description's pins} -body {
    set cell [describe::read hv_inv_1 [file join $root cells hv_inv_1.char]]
    benches::check_ports hv_inv_1 $cell {A Z VDD VSS}
} -returnCodes error -result {hv_inv_1: the netlist has the ports A Z VDD VSS, and the description the pins A Y VDD VSS}

# ---- output transition limit, 2 ns

test transition-at-limit {an output transition of exactly 2 ns} -body {
    characterise::check_transitions hv_inv_1 {rise_transition {{0.1 2.0}} fall_transition {{0.1 1.0}}}
} -result {}

test transition-past-limit {an output transition 0.1 ps past 2 ns} -body {
    characterise::check_transitions hv_inv_1 {rise_transition {{0.1 1.0}} fall_transition {{2.0001 1.0}}}
} -returnCodes error -result {hv_inv_1: a fall_transition of 2.0001 ns passes the last input transition, 2 ns}

# ---- leakage and its floor of 1e-4 pW, at 3 V

test leakage-sense {0.1 pA delivered by the supply is 0.3 pW} -body {
    characterise::leakage_power -1e-13 3.0
} -result 0.30000000000000004

test leakage-inside-floor {0.9e-4 pW of either sign is written as 0} -body {
    list [characterise::leakage_power -3e-17 3.0] [characterise::leakage_power 3e-17 3.0]
} -result {0.0 0.0}

test leakage-past-floor {1.2e-4 pW flowing into the supply} -body {
    characterise::leakage_power 4e-17 3.0
} -returnCodes error -result {-0.00012 pW, below zero}

# ---- the built Liberty at the typical corner

# the group of one cell, from its "cell (NAME)" line to the next cell's
proc cell_text {library cell} {
    set start [string first "cell ($cell)" $library]
    if {$start < 0} {
        error "no cell $cell"
    }
    set end [string first "\n  cell (" $library [expr {$start + 1}]]
    return [string range $library $start [expr {$end < 0 ? "end" : $end}]]
}

# by hand: hv_buf_2 drives 2, at 0.1 pF per unit of drive
test max-capacitance-buf2 {hv_buf_2's X against 2 x 0.1 pF, and its load axis ends there} -body {
    set text [cell_text [read_text $typical] hv_buf_2]
    regexp {max_capacitance : (\S+);} $text -> max
    set ends [lmap {whole index} [regexp -all -inline {index_2 \("[^"]*, ([^",]+)"\)} $text] {set index}]
    list $max [lsort -unique $ends]
} -result {0.2 0.2}

test max-capacitance-inv1 {hv_inv_1's Y against 1 x 0.1 pF} -body {
    regexp {max_capacitance : (\S+);} [cell_text [read_text $typical] hv_inv_1] -> max
    set max
} -result 0.1

# by hand: hv_inv_2 and hv_inv_4 repeat hv_inv_1's two devices two and four times in parallel
test max-capacitance-inv2-inv4 {hv_inv_2's and hv_inv_4's Y against 2 and 4 x 0.1 pF} -body {
    lmap cell {hv_inv_2 hv_inv_4} {
        regexp {max_capacitance : (\S+);} [cell_text [read_text $typical] $cell] -> max
        set max
    }
} -result {0.2 0.4}

# by hand: hv_aoi21_1 pulls Y up from A1 low through MP0 and MP2 in series, each W/L 2.00/0.50,
# so W/L 2 where hv_inv_1's one PMOS has 4; its pull-down from A1 and A2 high runs through MN0
# and MN1 in series, 0.80/0.60 each, also half of hv_inv_1's. Drive 0.5, so 0.05 pF.
test max-capacitance-aoi21 {hv_aoi21_1's Y against 0.5 x 0.1 pF from its series pull-up} -body {
    set cell [describe::read hv_aoi21_1 [file join $root cells hv_aoi21_1.char]]
    set cdl [zeox::read_cdl hv_aoi21_1 [file join $root cells hv_aoi21_1.cdl]]
    set ratio(MP) [expr {1.0 / (1.0 / (2.00 / 0.50) + 1.0 / (2.00 / 0.50)) / (2.00 / 0.50)}]
    set ratio(MN) [expr {1.0 / (1.0 / (0.80 / 0.60) + 1.0 / (0.80 / 0.60)) / (0.80 / 0.60)}]
    regexp {max_capacitance : (\S+);} [cell_text [read_text $typical] hv_aoi21_1] -> max
    list [dict get $cell outputs Y drive] [expr {min($ratio(MP), $ratio(MN))}] \
        [dict get $cdl devices MP0 w] [dict get $cdl devices MP2 w] $max
} -result {0.5 0.5 2.0 2.0 0.05}

# by hand: cell_leakage_power is the mean of the states, so for hv_nand2_1 the sum of its
# four values over 4, which a sum or a mean over 2 would miss by a factor of 2 or 4
test cell-leakage-nand2 {hv_nand2_1's cell_leakage_power against the mean of its states} -body {
    set text [cell_text [read_text $typical] hv_nand2_1]
    regexp {cell_leakage_power : (\S+);} $text -> figure
    set values [lmap {whole value} [regexp -all -inline {value : (\S+);} $text] {set value}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    list [llength $values] [expr {abs($figure - $mean) <= 1e-5 * $mean}]
} -result {4 1}

test tie-function {hv_tiehi's constant output, with no when on its one state} -body {
    set text [cell_text [read_text $typical] hv_tiehi]
    list [regexp -inline {function : "[^"]*"} $text] [regexp -all {when :} $text] [regexp -all {leakage_power \(\)} $text]
} -result {{{function : "1"}} 0 1}

cleanupTests
