# Leakage figures against the model's own off-current, and against tighter gmin and abstol

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root char leakage_check.tcl]

set work [file join $root build tests leakage_hand]
file delete -force $work
file mkdir $work

set corners [corners::settings $leakage::configuration]
set typical typ_3p30V_25C
set vdd [dict get $corners $typical vdd]
set library [liberty_reader::read_liberty [file join $root build lib zeox_hv_$typical.lib]]

# One device of each kind at VGS = 0 in one sweep: the NMOS drain follows the swept source,
# and the PMOS drain the supply less it. The sweep runs a step past the supply, so that the
# supply lies inside it. Each point starts from the last one's solution, and at the default
# abstol of 1 pA the off-currents of 0.02 to 0.2 pA then moved by up to 1.4 %, so abstol is
# 1e-16 here. The cards carry pre_layout=0 as sign-off's extraction writes them:
# with the model's default of 1 the PMOS leaks 2.2 times more, 4.19e-13 A against 1.89e-13 A
# at 2.00/0.50 um.
proc off_currents {nmos pmos} {
    global work corners typical vdd
    set folder [spice::folder [file join $work sweep]]
    set handle [open [file join $folder sweep.sp] w]
    puts $handle [join [list "* off-current of one sg13_hv_nmos and one sg13_hv_pmos" \
        ".lib cornerMOShv.lib mos_[dict get $corners $typical process]" \
        ".temp [dict get $corners $typical temp]" \
        ".option abstol=1e-16" \
        "Vsweep sweep 0 0" \
        "Vn dn sweep 0" \
        "Xn dn 0 0 0 sg13_hv_nmos w=[lindex $nmos 0]u l=[lindex $nmos 1]u pre_layout=0" \
        "Vsupply vdd 0 $vdd" \
        "Ep drive 0 vdd sweep 1" \
        "Vp dp drive 0" \
        "Xp dp vdd vdd vdd sg13_hv_pmos w=[lindex $pmos 0]u l=[lindex $pmos 1]u pre_layout=0" \
        ".dc Vsweep 0 [expr {$vdd + 0.1}] 0.1" \
        ".meas dc n_off find i(vn) at=$vdd" \
        ".meas dc p_off find i(vp) at=$vdd" \
        ".end"] \n]
    close $handle
    lassign [spice::run_all [dict create sweep $folder] sweep.sp] logs failures
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(n_off|p_off)\s*=\s*(\S+)$} [dict get $logs sweep]] {
        if {![string is double -strict $value]} {
            error "the sweep gives '$line'"
        }
        dict set values $name $value
    }
    if {![dict exists $values n_off] || ![dict exists $values p_off]} {
        error "the sweep gives no off-current; see [file join $folder ngspice.log]"
    }
    return [dict create nmos [expr {abs([dict get $values n_off]) / [lindex $nmos 0]}] \
        pmos [expr {abs([dict get $values p_off]) / [lindex $pmos 0]}]]
}

# Width of each kind of device that is off and holds the full supply in a state: its gate
# turns it off, and its drain and source sit on nets at opposite rails
proc off_widths {cell state} {
    global root
    set description [describe::read $cell [file join $root cells $cell.char]]
    set levels [dict create VDD 1 VSS 0]
    dict for {pin bit} [describe::values $description $state] {
        dict set levels $pin $bit
    }
    set values $levels
    dict for {pin output} [dict get $description outputs] {
        dict set levels $pin [describe::evaluate [dict get $output function] $values]
    }
    set widths [dict create nmos 0.0 pmos 0.0]
    dict for {name device} [dict get [zeox::read_cdl $cell [file join $root cells $cell.cdl]] devices] {
        set type [dict get $device type]
        set off [expr {$type eq "nmos" ? 0 : 1}]
        foreach key {gate drain source} {
            set $key [expr {[dict exists $levels [dict get $device $key]] ? [dict get $levels [dict get $device $key]] : ""}]
        }
        if {$gate eq $off && $drain ne "" && $source ne "" && $drain != $source} {
            dict set widths $type [expr {[dict get $widths $type] + [dict get $device m] * [dict get $device w]}]
        }
    }
    return $widths
}

proc liberty_state {cell when} {
    global library
    foreach group [liberty_reader::groups [dict get $library cells $cell] leakage_power] {
        if {[liberty_reader::attribute [lindex $group 3] when] eq $when} {
            return [liberty_reader::attribute [lindex $group 3] value]
        }
    }
    error "$cell has no state $when"
}

# The predicted figure in pW of a state and its factor against a Liberty figure
proc predicted {currents widths} {
    global vdd
    set current 0.0
    foreach type {nmos pmos} {
        set current [expr {$current + [dict get $currents $type] * [dict get $widths $type]}]
    }
    return [expr {$current * $vdd * 1e12}]
}

proc judged {prediction figure} {
    set factor [expr {max($prediction / $figure, $figure / $prediction)}]
    return [list [format %.3f $factor] [expr {$factor <= $config::leakage_hand_factor ? "within" : "outside"}]]
}

# hv_inv_1's 0.80/0.60 um NMOS and 2.00/0.50 um PMOS, as in hv_nand2_1
set currents [off_currents {0.80 0.60} {2.00 0.50}]
puts [format "off-current per um: NMOS %.4g A, PMOS %.4g A" [dict get $currents nmos] [dict get $currents pmos]]

# !A holds the NMOS off, A the PMOS, and hv_nand2_1's A&B both PMOS in parallel
test hand-check {three states within 1.4 times of the off-current times the off widths} -body {
    set results {}
    foreach {cell state when} {hv_inv_1 0 !A hv_inv_1 1 A hv_nand2_1 11 A&B} {
        set prediction [predicted $currents [off_widths $cell $state]]
        set figure [liberty_state $cell $when]
        puts [format "%s %s: predicted %.4g pW, Liberty %.4g pW" $cell $when $prediction $figure]
        lappend results [list $cell $when {*}[lrange [judged $prediction $figure] 1 1]]
    }
    set results
} -result {{hv_inv_1 !A within} {hv_inv_1 A within} {hv_nand2_1 A&B within}}

test hand-check-swapped {the inverter's two predictions against each other's figure} -body {
    lmap {state when} {0 A 1 !A} {
        lindex [judged [predicted $currents [off_widths hv_inv_1 $state]] [liberty_state hv_inv_1 $when]] 1
    }
} -result {outside outside}

# !A&!B has two NMOS off in series, so neither holds the whole supply. The stack effect puts
# it below one device, so it is shown below one NMOS and given no prediction.
test stack-below-one-device {hv_nand2_1 !A&!B below one NMOS off} -body {
    set one [predicted $currents [dict create nmos 0.80 pmos 0.0]]
    set stack [liberty_state hv_nand2_1 !A&!B]
    puts [format "hv_nand2_1 !A&!B: Liberty %.4g pW, one NMOS %.4g pW, %.2f times below" $stack $one [expr {$one / $stack}]]
    list [dict get [off_widths hv_nand2_1 00] nmos] [expr {$stack < $one}]
} -result {0.0 1}

# Every hv_nand2_1 state at op again with gmin=1e-15 and abstol=1e-16
test gmin {hv_nand2_1's four states within 1 % of the default run} -body {
    set description [leakage::description hv_nand2_1]
    set descriptions [dict create hv_nand2_1 $description]
    set typical_only [dict create $typical [dict get $corners $typical]]
    set wanted [dict create $typical [dict create hv_nand2_1 [dict get $description leakage]]]
    set default [leakage::simulate [file join $work default] $typical_only $descriptions $wanted]
    set tight [leakage::simulate [file join $work gmin] $typical_only $descriptions $wanted \
        [list ".option gmin=1e-15 abstol=1e-16"]]
    set results {}
    foreach state [dict get $description leakage] {
        set first [dict get $default $typical hv_nand2_1 $state]
        set second [dict get $tight $typical hv_nand2_1 $state]
        puts [format "hv_nand2_1 %s: %.6g pW by default, %.6g pW with gmin 1e-15" $state $first $second]
        lappend results [expr {abs($second / $first - 1) <= $config::leakage_gmin_tolerance}]
    }
    set results
} -result {1 1 1 1}

# The same run with reltol and vntol at 0.5 moves a state by more than 1 %, which shows that an
# option line of the deck reaches the solver. A probe with gmin at 1e-6 moved no state in its
# sixth digit, so the PSP devices appear to take no gmin across their junctions.
test gmin-options-read {loose reltol and vntol move hv_nand2_1's A&B state} -body {
    set description [leakage::description hv_nand2_1]
    set typical_only [dict create $typical [dict get $corners $typical]]
    set wanted [dict create $typical [dict create hv_nand2_1 11]]
    set loose [leakage::simulate [file join $work loose] $typical_only [dict create hv_nand2_1 $description] \
        $wanted [list ".option reltol=0.5 vntol=0.5"]]
    set figure [dict get $loose $typical hv_nand2_1 11]
    expr {abs($figure / [liberty_state hv_nand2_1 A&B] - 1) > $config::leakage_gmin_tolerance}
} -result 1

# At fast the NMOS-off states of hv_nand3_1 come down to 0.0056 pW. gmin at 1e-15, or abstol at
# 1e-15 or 1e-16, leaves all eight states within 1 %. With the Sparse solver in place of the KLU
# of char/spiceinit, abstol at 1e-16 leaves no operating point that converges, and the check
# refuses ngspice's fallback.
set fast fast_3p60V_m40C
proc nand3_fast {name options} {
    global work corners fast
    set description [leakage::description hv_nand3_1]
    set fast_only [dict create $fast [dict get $corners $fast]]
    set wanted [dict create $fast [dict create hv_nand3_1 [dict get $description leakage]]]
    set simulated [leakage::simulate [file join $work $name] $fast_only [dict create hv_nand3_1 $description] \
        $wanted $options]
    return [dict get $simulated $fast hv_nand3_1]
}

test gmin-fast {hv_nand3_1's eight states at fast within 1 % with gmin at 1e-15 and abstol at 1e-15 and 1e-16} -body {
    set default [nand3_fast fast_default {}]
    set runs [list gmin 1e-15 [nand3_fast fast_gmin [list ".option gmin=1e-15"]] \
        abstol 1e-15 [nand3_fast fast_abstol [list ".option abstol=1e-15"]] \
        abstol 1e-16 [nand3_fast fast_abstol_tight [list ".option abstol=1e-16"]]]
    set results {}
    dict for {state first} $default {
        set line [format "hv_nand3_1 %s at fast: %.6g pW by default" $state $first]
        set within 1
        foreach {option value figures} $runs {
            append line [format ", %.6g with %s %s" [dict get $figures $state] $option $value]
            set within [expr {$within && abs([dict get $figures $state] / $first - 1) <= $config::leakage_gmin_tolerance}]
        }
        puts $line
        lappend results $within
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test gmin-fast-no-convergence {Sparse and abstol at 1e-16 at fast: no operating point, and the check stops} -body {
    nand3_fast fast_sparse [list ".option sparse abstol=1e-16"]
} -returnCodes error -match glob -result {*an operating point did not converge, and ngspice fell back on a transient op}

test gmin-deck {the tighter options stand in the deck that ngspice ran} -body {
    set handle [open [file join $work gmin $typical hv_nand2_1_leakage.sp]]
    set text [read $handle]
    close $handle
    regexp -line -inline {^\.option gmin=1e-15 abstol=1e-16$} $text
} -result {{.option gmin=1e-15 abstol=1e-16}}

cleanupTests
