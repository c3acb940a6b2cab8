# The Liberty reader: interpolation in delay and constraint tables, and its refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views liberty_reader.tcl]

set cases [file join $root tests cases liberty]

# Tables

# Interpolation between unequal neighbours: 0.2 ns is t = 0.25 along
# 0.1 to 0.5, and 0.01 pF is u = 0.2 along 0.002 to 0.042
test interpolate-transition {rising then falling neighbours along index_1} -body {
    set rising {index_1 {0.1 0.5} index_2 {0.002 0.042} values {{0.10 0.10} {0.30 0.30}}}
    set falling {index_1 {0.1 0.5} index_2 {0.002 0.042} values {{0.30 0.30} {0.10 0.10}}}
    lmap table [list $rising $falling] {format %.4f [liberty_reader::interpolate $table 0.2 0.01]}
} -result {0.1500 0.2500}

test interpolate-load {rising then falling neighbours along index_2} -body {
    set rising {index_1 {0.1 0.5} index_2 {0.002 0.042} values {{0.10 0.30} {0.10 0.30}}}
    set falling {index_1 {0.1 0.5} index_2 {0.002 0.042} values {{0.30 0.10} {0.30 0.10}}}
    lmap table [list $rising $falling] {format %.4f [liberty_reader::interpolate $table 0.2 0.01]}
} -result {0.1400 0.2600}

# Constraint tables between grid points: 0.2 ns is halfway along 0.1 to 0.3
test constraint-between {one and two transitions between grid points, rising and falling} -body {
    set rising {variables related_pin_transition index_1 {0.1 0.3} values {{0.10 0.30}}}
    set falling {variables related_pin_transition index_1 {0.1 0.3} values {{0.30 0.10}}}
    set both {variables {related_pin_transition constrained_pin_transition} index_1 {0.1 0.3}
        index_2 {0.1 0.3} values {{0.10 0.20} {0.30 0.60}}}
    lmap table [list $rising $falling $both] {format %.4f [liberty_reader::constraint_value $table 0.2]}
} -result {0.2000 0.2000 0.3000}

test constraint-outside {a transition just below the first point} -body {
    liberty_reader::constraint_value {variables constrained_pin_transition index_1 {0.21 0.5} values {{0.1 0.2}}} 0.2
} -returnCodes error -result {constrained_pin_transition 0.2 ns is outside index_1, 0.21 to 0.5}

# The library's own statements
test header {the library's attributes stay beside its cells} -body {
    set library [liberty_reader::library [liberty_reader::parse {library (zeox_unit) { time_unit : "1ns";
        capacitive_load_unit (1,pf); leakage_power_unit : "1pW"; cell (hv_inv_1) { area : 1; } }} inline] inline]
    list [liberty_reader::attribute [dict get $library header] leakage_power_unit] [dict keys [dict get $library cells]]
} -result {1pW hv_inv_1}

# Refusals
test missing-file {no Liberty at the path} -body {
    liberty_reader::read_liberty [file join $cases absent.lib]
} -returnCodes error -match glob -result {*absent.lib: no Liberty}

test brace-unclosed {a pin group whose brace is not closed} -body {
    liberty_reader::read_liberty [file join $cases unclosed.lib]
} -returnCodes error -match glob -result {*unclosed.lib: the group library (zeox_case) opened on line 1 is never closed}

test brace-extra {a brace past the library's end} -body {
    liberty_reader::read_liberty [file join $cases extra_brace.lib]
} -returnCodes error -match glob -result {*extra_brace.lib: line 12: '\}' closes no group}

test statement-garbled {an attribute without its colon} -body {
    liberty_reader::read_liberty [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib: line 5: cannot read the statement 'area'}

test time-unit {a library in ps} -body {
    liberty_reader::library [liberty_reader::parse {library (zeox_ps) { time_unit : "1ps"; capacitive_load_unit (1,pf); }} inline] inline
} -returnCodes error -result {inline: time_unit is '1ps', not 1ns}

cleanupTests
