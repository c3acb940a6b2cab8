# The leakage check's rules on a small Liberty and simulated figures, without ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root char leakage_check.tcl]

set cases [file join $root tests cases leakage]
set corner typ_3p30V_25C

set descriptions [dict create]
foreach cell {hv_inv_1 hv_nand2_1 hv_tiehi hv_tap hv_dfrbp_1} {
    dict set descriptions $cell [describe::read $cell [file join $root cells $cell.char]]
}

proc simulated {name} {
    global cases corner
    set simulated [dict create]
    set handle [open [file join $cases $name]]
    foreach line [split [read $handle] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lassign $line cell state power
        dict set simulated $corner $cell $state $power
    }
    close $handle
    return $simulated
}

# The failures of a case and its worst ratio
proc check_case {library {figures simulated.txt}} {
    global cases corner descriptions
    set liberty [dict create $corner [leakage::read_cells [file join $cases $library] $descriptions]]
    lassign [leakage::judge $liberty $descriptions [simulated $figures]] failures worst
    return [list $failures [leakage::worst_text $worst]]
}

proc failures {library {figures simulated.txt}} {
    return [lindex [check_case $library $figures] 0]
}

# The clean fixture
test clean {every state equal to its simulation} -body {
    check_case small.lib
} -result {{} {worst ratio 1.0000: hv_inv_1 at typ_3p30V_25C, !A (Liberty 0.0627472 pW, simulated 0.0627472 pW)}}

# The 3 % limit from both sides; each case moves the mean with the state
test state-high-3p1 {a state 3.1 % above its simulation} -body {
    failures inv_high_3p1.lib
} -result {{hv_inv_1 typ_3p30V_25C A: Liberty 0.644263 pW, simulated 0.624891 pW, ratio 1.0310}}

test state-low-3p1 {a state 3.1 % below its simulation} -body {
    failures inv_low_3p1.lib
} -result {{hv_inv_1 typ_3p30V_25C A: Liberty 0.605519 pW, simulated 0.624891 pW, ratio 0.9690}}

test state-high-2p9 {a state 2.9 % above its simulation passes} -body {
    failures inv_high_2p9.lib
} -result {}

test state-low-2p9 {a state 2.9 % below its simulation passes} -body {
    failures inv_low_2p9.lib
} -result {}

# Below the floor of 1e-3 pW a state is held to 3 % of the floor, 3e-5 pW, either way. The cases
# 2.9e-5 pW off are 3.2 % off by ratio and pass; just above the floor the ratio holds again.
test small-equal {states below and just above the floor, each as simulated} -body {
    failures small_equal.lib simulated_small.txt
} -result {}

test small-below-high-inside {0.0009 pW simulated, 2.9e-5 pW more in the Liberty} -body {
    failures small_below_high_inside.lib simulated_small.txt
} -result {}

test small-below-high-past {0.0009 pW simulated, 3.1e-5 pW more in the Liberty} -body {
    failures small_below_high_past.lib simulated_small.txt
} -result {{hv_nand2_1 typ_3p30V_25C !A&!B: Liberty 0.000931 pW, simulated 0.0009 pW, 3.1e-05 pW apart, past 3e-05 pW}}

test small-below-low-inside {0.0009 pW simulated, 2.9e-5 pW less in the Liberty} -body {
    failures small_below_low_inside.lib simulated_small.txt
} -result {}

test small-below-low-past {0.0009 pW simulated, 3.1e-5 pW less in the Liberty} -body {
    failures small_below_low_past.lib simulated_small.txt
} -result {{hv_nand2_1 typ_3p30V_25C !A&!B: Liberty 0.000869 pW, simulated 0.0009 pW, 3.1e-05 pW apart, past 3e-05 pW}}

test small-above-high-past {0.0011 pW simulated, 3.1 % more in the Liberty} -body {
    failures small_above_high_past.lib simulated_small.txt
} -result {{hv_nand2_1 typ_3p30V_25C !A&B: Liberty 0.0011341 pW, simulated 0.0011 pW, ratio 1.0310}}

test small-above-low-past {0.0011 pW simulated, 3.1 % less in the Liberty} -body {
    failures small_above_low_past.lib simulated_small.txt
} -result {{hv_nand2_1 typ_3p30V_25C !A&B: Liberty 0.0010659 pW, simulated 0.0011 pW, ratio 0.9690}}

# The worst ratio, with the two cells off by unequal amounts in both orders
test worst-inverter {hv_inv_1 2 % high, hv_nand2_1 1 % low} -body {
    check_case worst_inv.lib
} -result {{} {worst ratio 1.0200: hv_inv_1 at typ_3p30V_25C, A (Liberty 0.637389 pW, simulated 0.624891 pW)}}

test worst-nand {hv_inv_1 1 % high, hv_nand2_1 2 % low} -body {
    check_case worst_nand.lib
} -result {{} {worst ratio 0.9800: hv_nand2_1 at typ_3p30V_25C, A&B (Liberty 1.22301 pW, simulated 1.24797 pW)}}

# The mean, on each side of 0.1 %
test mean-high {cell_leakage_power 0.11 % above the mean} -body {
    failures mean_high_0p11.lib
} -result {{hv_inv_1 typ_3p30V_25C: cell_leakage_power 0.344197 pW is not the mean of its states, 0.343819 pW}}

test mean-low {cell_leakage_power 0.09 % below the mean passes} -body {
    failures mean_low_0p09.lib
} -result {}

# Coverage of the description's states
test state-missing {hv_nand2_1 without A&!B} -body {
    failures state_missing.lib
} -result {{hv_nand2_1 typ_3p30V_25C: the state A&!B is missing}}

test state-repeated {hv_nand2_1 with A&B twice} -body {
    failures state_repeated.lib
} -result {{hv_nand2_1 typ_3p30V_25C: the state "A&B" is given twice}}

test state-zero {a cell with inputs and a state at 0 pW} -body {
    failures state_zero.lib
} -result {{hv_nand2_1 typ_3p30V_25C !A&!B: a figure of 0 pW, at or below zero}}

# The tie cells' floor, and tap and fill cells
test tie-nonzero {a tie whose Liberty figure is not 0} -body {
    failures tie_nonzero.lib
} -result {{hv_tiehi typ_3p30V_25C (no when): the Liberty gives 0.001 pW for a cell with no input, not 0}}

test tie-above-floor {a tie simulated just above the floor} -body {
    failures small.lib simulated_tie_above.txt
} -result {{hv_tiehi typ_3p30V_25C (no when): simulated 0.000101 pW, not below the floor of 0.0001 pW}}

test tie-below-floor {a tie simulated just below the floor, of negative sign} -body {
    failures small.lib simulated_tie_below.txt
} -result {}

test tap-state {a tap cell carrying a state} -body {
    failures tap_state.lib
} -result {{hv_tap typ_3p30V_25C: 1 leakage_power group on a cell with no logic, which carries none}}

# Inputs that cannot be read
test when-unknown-pin {a when naming a pin that the cell lacks} -body {
    failures when_unknown_pin.lib
} -returnCodes error -match glob -result {*when_unknown_pin.lib: hv_inv_1: when "C" names C, which is no pin of the cell}

test when-pin-left-out {a when that leaves out one input} -body {
    failures when_pin_left_out.lib
} -returnCodes error -match glob -result {*when_pin_left_out.lib: hv_nand2_1: when "A" leaves out B}

test value-garbled {a value that is no number} -body {
    failures value_garbled.lib
} -returnCodes error -match glob -result {*value_garbled.lib: hv_inv_1: cannot read the value '0.62x891'}

test liberty-missing {no Liberty in the folder} -body {
    leakage::run [file join $cases nokit]
} -returnCodes error -match glob -result {no Liberty at *nokit/zeox_hv_typ_3p30V_25C.lib}

test current-missing {an ngspice log that gives one current of two} -body {
    characterise::read_values "m1 = -1.9e-14\n" {m1 {hv_inv_1 0 current} m2 {hv_inv_1 1 current}}
} -returnCodes error -result {1 measurements missing, the first m2 (hv_inv_1 1 current)}

# A flop's when: the inputs in order, then the stored value
test flop-state {the bits of a flop state} -body {
    lmap when {!D&CLK&RESET_B&Q D&!CLK&!RESET_B&!Q} {
        leakage::state_of hv_dfrbp_1 [dict get $descriptions hv_dfrbp_1] $when
    }
} -result {0111 1000}

cleanupTests
