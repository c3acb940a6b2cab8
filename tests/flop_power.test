# The flop power check: its judge and refusals, and OpenSTA against ngspice on the built typical
# Liberty and on a copy with the whole edge energy on both outputs

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root char flop_power.tcl]

set cases [file join $root tests cases flop_power]
set runs [file join $root build tests flop_power]
set typical [file join $root build lib zeox_hv_typ_3p30V_25C.lib]
set flops {hv_dfrbp_1 hv_dfrbp_2}
file mkdir $runs

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The path of rise_power or fall_power groups that we double: cell, pin, internal_power, table
proc output_table {stack} {
    lassign [lrange $stack end-3 end] cell pin power table
    return [expr {[llength $stack] >= 4 && [lindex $cell 0] eq "cell" && [lindex $cell 1] in {hv_dfrbp_1 hv_dfrbp_2}
        && [lindex $pin 0] eq "pin" && [lindex $pin 1] in {Q Q_N} && [lindex $power 0] eq "internal_power"
        && [lindex $table 0] in {rise_power fall_power}}]
}

proc double_quoted {line} {
    set parts [split $line \"]
    for {set i 1} {$i < [llength $parts]} {incr i 2} {
        lset parts $i [join [lmap value [split [lindex $parts $i] ,] {
            format %.6g [expr {2 * [string trim $value]}]
        }] ", "]
    }
    return [join $parts \"]
}

# Copies a Liberty with every value of the rise_power and fall_power tables of Q's and Q_N's
# internal_power groups of both flops doubled, which is the energy they carried before it was
# shared. Returns the number of tables doubled.
proc double_output_energy {source target} {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set stack {}
    set inside 0
    set count 0
    set copy {}
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$} $line -> group name]} {
            lappend stack [list $group [string trim $name]]
            if {[output_table $stack]} {
                incr count
            }
        } elseif {[regexp {^\s*\}\s*$} $line]} {
            set stack [lrange $stack 0 end-1]
        }
        if {[regexp {^\s*values\s*\(} $line] && [output_table $stack]} {
            set inside 1
        }
        if {$inside} {
            set line [double_quoted $line]
            if {[string match {*);*} $line]} {
                set inside 0
            }
        }
        lappend copy $line
    }
    if {[llength $stack] > 0 || $inside} {
        error "$source: the groups do not close"
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts -nonewline $handle [join $copy \n]
    close $handle
    return $count
}

# ---- the judge, on made-up figures in J per cycle

test judge-above-past {OpenSTA 15.01 % above ngspice fails} -body {
    flop_power::judge 1.1501e-12 1e-12
} -result 0

test judge-below-past {OpenSTA 15.01 % below ngspice fails} -body {
    flop_power::judge 0.8499e-12 1e-12
} -result 0

test judge-inside {OpenSTA 14.99 % above and 14.99 % below ngspice both pass} -body {
    list [flop_power::judge 1.1499e-12 1e-12] [flop_power::judge 0.8501e-12 1e-12]
} -result {1 1}

test judge-no-number {a figure that is no number is an error, not a pass} -body {
    flop_power::judge nan 1e-12
} -returnCodes error -result {cannot read the OpenSTA energy 'nan'}

test judge-zero {a simulated energy of zero is an error, not a pass} -body {
    flop_power::judge 1e-12 0
} -returnCodes error -result {the ngspice energy 0 is not above zero}

# ---- refusals

test missing-liberty {a Liberty that is not there stops the check} -body {
    flop_power::check [file join $runs none.lib] hv_dfrbp_1 [file join $runs missing_liberty]
} -returnCodes error -match glob -result {no Liberty at */build/tests/flop_power/none.lib}

test missing-netlist {a flop without its extracted netlist stops the check} -setup {
    set saved $flop_power::netlists
    set flop_power::netlists [file join $cases no_netlists]
} -body {
    flop_power::check $typical hv_dfrbp_1 [file join $runs missing_netlist]
} -cleanup {
    set flop_power::netlists $saved
} -returnCodes error -match glob -result {hv_dfrbp_1: no netlist at */tests/cases/flop_power/no_netlists/hv_dfrbp_1.spice}

test missing-sta {without sta on PATH the check stops} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $runs no_tools]
    array unset ::auto_execs
} -body {
    flop_power::check $typical hv_dfrbp_1 [file join $runs missing_sta]
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {sta is not on PATH}

test other-corner {the slow Liberty against the typical bench stops the check} -body {
    flop_power::check [file join $root build lib zeox_hv_slow_3p00V_125C.lib] hv_dfrbp_1 [file join $runs other_corner]
} -returnCodes error -match glob -result {*zeox_hv_slow_3p00V_125C.lib has a nom_voltage of 3 V, and typ_3p30V_25C 3.3 V}

test sta-garbled {sta's power line with a switching power of -nan is an error} -body {
    flop_power::read_sta [read_case sta_nan.out]
} -returnCodes error -result {cannot read the switching power '-nan'}

test sta-truncated {sta's power line cut short before its leakage is an error} -body {
    flop_power::read_sta [read_case sta_truncated.out]
} -returnCodes error -result {cannot read sta's line 'flop_power power 5.719718046748312e-6 1.089000079446123e-6'}

# ---- by hand: each output toggles once a cycle at 10 MHz, so 0.5 x 10 fF x 3.3 V x 3.3 V x
# 1e7 per s = 0.5445 uW, and 1.089 uW for Q and Q_N. Had OpenSTA charged the nets of the
# top-level inputs as well, D's 14 fF alone would add 0.76 uW.

test switching-hand {OpenSTA's switching power of Q and Q_N against 0.5 C V2 per toggle, within 1 %} -body {
    set folder [file join $runs hand]
    file delete -force $folder
    file mkdir $folder
    set power [flop_power::opensta $typical hv_dfrbp_1 $folder]
    set hand [expr {2 * 0.5 * 10e-15 * 3.3 * 3.3 * 1e7}]
    list [expr {abs([dict get $power switching] / $hand - 1) <= 0.01}] [dict get $power switching]
} -match glob -result {1 *}

# ---- against ngspice

test typical-within {the built typical Liberty is within 15 % of ngspice for both flops} -body {
    set results [flop_power::check $typical $flops [file join $runs typical]]
    lmap cell $flops {dict get $results $cell pass}
} -result {1 1}

test whole-energy-fails {the copy with the whole edge energy on both Q and Q_N fails for both flops} -body {
    set folder [file join $runs whole]
    set whole [file join $folder zeox_hv_typ_3p30V_25C.lib]
    set count [double_output_energy $typical $whole]
    list $count [catch {flop_power::check $whole $flops $folder} message] $message
} -match glob -result {12 1 {past 15 % of ngspice: hv_dfrbp_1 ratio 1.*, hv_dfrbp_2 ratio 1.*}}

cleanupTests
