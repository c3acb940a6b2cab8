# Leakage benches of the check: one deck per cell and corner, each state an instance

namespace eval leakage {}

# A combinational or tie cell's states held at op, as the characteriser holds them.
# Returns the deck's lines, its analysis and its measurements as {state kind command}.
proc leakage::logic_deck {cell description corner states} {
    lassign [benches::leakage $cell [dict replace $description leakage $states] \
        [dict get $description ports] $corner] lines currents
    set measures [lmap entry $currents {
        lassign $entry state current
        list $state current $current
    }]
    return [list $lines [list op] $measures]
}

# A flop's states, each reached from a reset. A stored 0 comes from the reset alone, with the
# clock and data at their final levels throughout, so that no clock edge is taken. A stored 1
# is clocked in after the reset is released, the clock returns to its level, and then the data
# moves. The characteriser's bench instead clocks in every state, so the two sequences differ
# wherever a state allows it.
proc leakage::flop_deck {cell description corner states} {
    set context [flop::context $cell $description $corner]
    set fast $config::fast_transition
    set start $config::flop_start
    set clock [dict get $context clock]
    set data [dict get $context data]
    set clear [dict get $context clear]

    # Gear, because the trapezoidal rule rings in the capacitor currents once steps reach
    # microseconds
    set lines [list "* $cell: leakage states of the leakage check" ".include corner.spice" \
        ".include $cell.spice" ".option method=gear"]
    set measures {}
    foreach state $states index [benches::range [llength $states]] {
        set bits [dict create]
        foreach pin [dict get $context inputs] bit [split [string range $state 0 end-1] ""] {
            dict set bits $pin $bit
        }
        set stored [string index $state end]
        set stimuli [dict create]
        foreach pin [dict get $context inputs] {
            dict set stimuli $pin [list [dict get $bits $pin] {}]
        }
        dict set stimuli $clear [list 0 [expr {[dict get $bits $clear] ? [list [list $config::reset_release $fast]] : {}}]]
        if {$stored} {
            set clock_edges [list [list $start $fast]]
            if {![dict get $bits $clock]} {
                lappend clock_edges [list [expr {$start + $config::flop_settle / 2}] $fast]
            }
            dict set stimuli $clock [list 0 $clock_edges]
            set data_edges {}
            if {![dict get $bits $data]} {
                set data_edges [list [list [expr {$start + $config::flop_settle}] $fast]]
            }
            dict set stimuli $data [list 1 $data_edges]
        }

        lassign [flop::leakage_flop $context $index $state $stimuli $config::leakage_hold] flop_lines flop_measures
        lappend lines {*}$flop_lines
        lappend measures {*}$flop_measures
    }
    return [list $lines [list [flop::tran [expr {1.01 * $config::leakage_hold * 1e9}]]] $measures]
}

# Writes a corner's folder and control script for the states of each cell, given as
# {cell {state...}}. Returns the measurement map, id -> {cell state kind}.
proc leakage::prepare {folder corner_name corner descriptions wanted {options {}}} {
    spice::folder $folder
    characterise::write_lines [file join $folder corner.spice] [list "* $corner_name" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    set control [list "* zeox leakage check at $corner_name, written by char/leakage_check.tcl" ".control"]
    set map [dict create]
    set count 0
    dict for {cell states} $wanted {
        set description [dict get $descriptions $cell]
        file copy -force [dict get $description netlist] [file join $folder $cell.spice]
        if {[dict get $description kind] eq "flop"} {
            lassign [flop_deck $cell $description $corner $states] lines analysis measures
        } else {
            lassign [logic_deck $cell $description $corner $states] lines analysis measures
        }
        set deck ${cell}_leakage.sp
        characterise::write_lines [file join $folder $deck] [concat [lrange $lines 0 0] $options [lrange $lines 1 end] .end]
        lappend control "source $deck" {*}$analysis
        foreach measure $measures {
            lassign $measure state kind command
            set id m[incr count]
            if {[lindex $analysis 0] eq "op"} {
                lappend control "let $id = $command" "print $id"
            } else {
                lappend control "meas tran $id $command"
            }
            dict set map $id [list $cell $state $kind]
        }
        lappend control "remcirc" "destroy all"
    }
    lappend control ".endc" ".end"
    characterise::write_lines [file join $folder control.sp] $control
    return $map
}

# One corner's session; returns the printed values by id
proc leakage::corner_job {map session} {
    set text [session::send $session [list "source control.sp"]]
    return [characterise::read_values $text $map]
}

# Simulated leakage in pW by corner, cell and state, from the supply currents, each flop state
# checked for its stored value. wanted is {corner {cell {state...}}}.
proc leakage::simulate {runs corners descriptions wanted {options {}}} {
    set folders [dict create]
    set jobs [dict create]
    set maps [dict create]
    dict for {corner cells} $wanted {
        set folder [file join $runs $corner]
        set map [prepare $folder $corner [dict get $corners $corner] $descriptions $cells $options]
        dict set maps $corner $map
        dict set folders $corner $folder
        dict set jobs $corner [list leakage::corner_job $map]
    }
    lassign [session::run_all $folders $jobs] outcomes failures
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    set simulated [dict create]
    dict for {corner values} $outcomes {
        set vdd [dict get $corners $corner vdd]
        set levels [dict create]
        dict for {id value} $values {
            lassign [dict get $maps $corner $id] cell state kind
            if {$kind eq "current"} {
                dict set simulated $corner $cell $state [expr {-$value * $vdd * 1e12}]
            } else {
                dict set levels $cell $state $value
            }
        }
        dict for {cell states} $levels {
            dict for {state level} $states {
                set stored [string index $state end]
                if {abs($level - $stored * $vdd) > $config::level_margin * $vdd} {
                    error [format "%s at %s: state %s holds its output at %.3f V, not at its stored %d" \
                        $cell $corner $state $level $stored]
                }
            }
        }
    }
    return $simulated
}
