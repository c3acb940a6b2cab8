# The flops' Liberty against runs of our own at every corner on sign-off's extraction: the clear
# and preset arcs at the lightest load with 1 ps steps, and the setup of D falling under a
# steady clock

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char characterise.tcl]
source [file join $root views liberty_reader.tcl]

set work [file join $root build tests flop_resimulation]
file delete -force $work

set flops {hv_dfrbp_1 hv_dfrbp_2}
set corners [corners::settings $characterise::configuration]
set descriptions [characterise::gather $flops]

# the specification's band for a figure simulated again: 5 % or 2 ps, whichever is wider (ns)
proc within_band {liberty simulated} {
    expr {abs($liberty - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

# ---- clear and preset at the lightest load

# The characteriser's clear benches at 0.2 ns with a 1 ps largest step, at both clock levels.
# Returns each figure (ns) by key, such as qn_transition, at the slower level, as the Liberty
# takes it.
proc clear_figures {session folder context} {
    set load [expr {[lindex $config::load_shares 0] * [dict get $context max_capacitance]}]
    set figures [dict create]
    foreach level {0 1} {
        lassign [flop::reset_bench $context $config::reference_transition $load $level] lines stop measures
        set wanted {}
        foreach measure $measures {
            if {[llength $measure] == 4} {
                lappend wanted [join [lrange $measure 1 2] _] [lindex $measure end]
            }
        }
        set simulated [flop::run_deck $session $folder clear_$level $lines $stop $wanted 0.001]
        set figures [slower $figures [dict map {key value} $simulated {expr {$value * 1e9}}]]
    }
    return $figures
}

# Each figure of two runs, the greater of the two
proc slower {first second} {
    dict for {key value} $second {
        if {![dict exists $first $key] || $value > [dict get $first $key]} {
            dict set first $key $value
        }
    }
    return $first
}

# A table of one of the Liberty's timing groups, by the pin it sits on and its timing_type
proc liberty_group {library cell pin timing_type table} {
    foreach group [liberty_reader::groups [dict get $library cells $cell] pin] {
        if {[lindex $group 2 0] ne $pin} {
            continue
        }
        foreach timing [liberty_reader::groups [lindex $group 3] timing] {
            set body [lindex $timing 3]
            set found [liberty_reader::groups $body $table]
            if {[liberty_reader::attribute $body timing_type] eq $timing_type && [llength $found] == 1} {
                return [lindex $found 0]
            }
        }
    }
    error "$cell $pin $timing_type $table: not in the Liberty"
}

# The Liberty's figure of an arc from RESET_B at 0.2 ns and the lightest load
proc clear_liberty {library cell output timing_type table context} {
    set load [expr {[lindex $config::load_shares 0] * [dict get $context max_capacitance]}]
    set group [liberty_group $library $cell $output $timing_type $table]
    return [liberty_reader::interpolate [liberty_reader::table $library $group "$cell $output $table"] \
        $config::reference_transition $load]
}

# ---- setup of D falling under a steady clock

# The clock's low time before the capture edge in the characteriser's reference for setup of D
# falling, with 0.02 ns edges, between the 50 % points
proc reference_low_time {context} {
    set fast $config::fast_transition
    set bench [flop::candidate_bench $context setup_rising fall $fast $fast $config::wide_margin]
    set edges [lindex [dict get $bench stimuli [dict get $context clock]] 1]
    return [expr {[lindex $edges end 0] - [lindex $edges end-1 0]}]
}

# One candidate: CLK a square wave of twice the low time from 1 ns, D falling x before its
# second rising edge, 0.02 ns edges throughout and 10 fF on both outputs. Passes when Q falls
# within 10 % more clock to Q than reference and sits within 10 % of VSS 3 ns after the edge.
proc steady_capture {session folder context low x reference} {
    set fast $config::fast_transition
    set capture [expr {1.0 + 2 * $low}]
    set stimuli [dict create \
        [dict get $context clear] [list 0 [list [list $config::reset_release $fast]]] \
        [dict get $context data] [list 1 [list [list [expr {$capture - $x}] $fast]]] \
        [dict get $context clock] [list 0 [list [list 1.0 $fast] [list [expr {1.0 + $low}] $fast] [list $capture $fast]]]]
    set lines [flop::deck "setup of D falling, steady clock, $x ns" $context $stimuli $config::reference_load]
    set stop [expr {$capture + $config::candidate_settle}]
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2}]
    set clock [string tolower [dict get $context clock]]
    set q [string tolower [dict get $context q]]
    set look [expr {$capture - 0.1}]
    set simulated [flop::run_deck $session $folder steady $lines $stop \
        [list final "find v($q) at=[expr {$stop - 0.01}]n" \
            delay "trig v($clock) val=$half td=${look}n rise=1 targ v($q) val=$half td=${look}n fall=1"] \
        $config::flop_clock_max_step]
    if {![dict exists $simulated delay] || [dict get $simulated final] > $config::level_margin * $vdd} {
        return [list 0 ""]
    }
    set delay [dict get $simulated delay]
    return [list [expr {$reference eq "" || $delay <= (1.0 + $config::pushout) * $reference}] $delay]
}

# The least x (ns) that passes, bisected to 1 ps between -0.1 and 0.5 ns
proc steady_setup {session folder context} {
    set low [reference_low_time $context]
    lassign [steady_capture $session $folder $context $low $config::wide_margin ""] captured reference
    if {!$captured} {
        error "[dict get $context cell]: D falling 4 ns before the edge is not captured"
    }
    set fails -0.1
    set passes 0.5
    if {[lindex [steady_capture $session $folder $context $low $fails $reference] 0]
            || ![lindex [steady_capture $session $folder $context $low $passes $reference] 0]} {
        error "[dict get $context cell]: the setup of D falling lies outside $fails to $passes ns"
    }
    while {$passes - $fails > 0.001} {
        set middle [expr {($passes + $fails) / 2}]
        if {[lindex [steady_capture $session $folder $context $low $middle $reference] 0]} {
            set passes $middle
        } else {
            set fails $middle
        }
    }
    return [list $passes $low $reference]
}

proc setup_liberty {library cell} {
    set group [liberty_group $library $cell D setup_rising fall_constraint]
    return [liberty_reader::constraint_value [liberty_reader::constraint_table $library $group "$cell D setup"] \
        $config::fast_transition]
}

# ---- the runs: one session per corner, each flop in turn

proc corner_job {corner_name folder session} {
    global flops corners descriptions
    set results [dict create]
    foreach cell $flops {
        set context [flop::context $cell [dict get $descriptions $cell] [dict get $corners $corner_name]]
        dict set results $cell clear [clear_figures $session $folder $context]
        dict set results $cell setup [steady_setup $session $folder $context]
    }
    return $results
}

set folders [dict create]
set jobs [dict create]
foreach corner_name [dict keys $corners] {
    set folder [spice::folder [file join $work $corner_name]]
    foreach cell $flops {
        file copy [file join $root build extracted $cell.spice] [file join $folder $cell.spice]
    }
    characterise::write_lines [file join $folder corner.spice] [list "* $corner_name" \
        ".lib cornerMOShv.lib mos_[dict get $corners $corner_name process]" \
        ".temp [dict get $corners $corner_name temp]"]
    dict set folders $corner_name $folder
    dict set jobs $corner_name [list corner_job $corner_name $folder]
}
lassign [session::run_all $folders $jobs] runs failures

# ---- the band

test band-inside {1.9 ps off a 30 ps figure, and 4.9 % off a 100 ps one, are inside} -body {
    list [within_band 0.0319 0.030] [within_band 0.0281 0.030] [within_band 0.1049 0.100] [within_band 0.0951 0.100]
} -result {1 1 1 1}

test band-past {2.1 ps off a 30 ps figure, and 5.1 % off a 100 ps one, are outside} -body {
    list [within_band 0.0321 0.030] [within_band 0.0279 0.030] [within_band 0.1051 0.100] [within_band 0.0949 0.100]
} -result {0 0 0 0}

test liberty-group-missing {a timing group that the cell does not have is an error} -body {
    set library [liberty_reader::read_liberty [file join $root build lib zeox_hv_typ_3p30V_25C.lib]]
    list [catch {liberty_group $library hv_dfrbp_1 D setup_falling fall_constraint} message] $message
} -result {1 {hv_dfrbp_1 D setup_falling fall_constraint: not in the Liberty}}

test slower-both-orders {the slower of two clock levels, each figure taken from either run} -body {
    list [slower {delay 0.3 transition 0.05} {delay 0.4 transition 0.04}] \
        [slower {delay 0.4 transition 0.04} {delay 0.3 transition 0.05}]
} -result {{delay 0.4 transition 0.05} {delay 0.4 transition 0.05}}

# ---- the Liberty against the runs

proc check_clear {cell corner_name} {
    global root runs failures descriptions corners
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set library [liberty_reader::read_liberty [file join $root build lib zeox_hv_$corner_name.lib]]
    set context [flop::context $cell [dict get $descriptions $cell] [dict get $corners $corner_name]]
    set simulated [dict get $runs $corner_name $cell clear]
    set outside {}
    foreach {key output timing_type table} {
        q_delay Q clear cell_fall q_transition Q clear fall_transition
        qn_delay Q_N preset cell_rise qn_transition Q_N preset rise_transition
    } {
        set liberty [clear_liberty $library $cell $output $timing_type $table $context]
        set value [dict get $simulated $key]
        if {![within_band $liberty $value]} {
            lappend outside [format "%s %s: Liberty %.2f ps, 1 ps steps %.2f ps" $output $table \
                [expr {$liberty * 1e3}] [expr {$value * 1e3}]]
        }
    }
    return $outside
}

proc check_setup {cell corner_name} {
    global root runs failures
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set library [liberty_reader::read_liberty [file join $root build lib zeox_hv_$corner_name.lib]]
    set liberty [setup_liberty $library $cell]
    lassign [dict get $runs $corner_name $cell setup] simulated low reference
    return [list [within_band $liberty $simulated] \
        [format "Liberty %.4f ns, steady clock %.4f ns (CLK low %.3f ns, clock to Q %.1f ps)" \
            $liberty $simulated $low [expr {$reference * 1e12}]]]
}

foreach corner_name [dict keys $corners] {
    foreach cell $flops {
        test clear-fine-step-$cell-$corner_name \
            "$cell at $corner_name: RESET_B to Q and Q_N at 0.2 ns and the lightest load against 1 ps steps" \
            -body [list check_clear $cell $corner_name] -result {}

        test setup-fall-steady-clock-$cell-$corner_name \
            "$cell at $corner_name: setup of D falling at 0.02 ns against a steady clock, low as long as in its reference" \
            -body [list check_setup $cell $corner_name] -match glob -result {1 *}
    }
}

cleanupTests
