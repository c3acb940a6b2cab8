# Characterises cells at every corner into one Liberty per corner
# Usage: tclsh char/characterise.tcl OUT_DIR CELL...

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir spice.tcl]
source [file join $char_dir function.tcl]
source [file join $char_dir config.tcl]
source [file join $char_dir describe.tcl]
source [file join $char_dir benches.tcl]
source [file join $char_dir liberty.tcl]
source [file join $char_dir liberty_flop.tcl]
source [file join $char_dir session.tcl]
source [file join $char_dir search.tcl]
source [file join $char_dir flop_benches.tcl]
source [file join $char_dir flop_constraints.tcl]
source [file join $char_dir flop_tables.tcl]
source [file join $spice::root generator cell.tcl]
source [file join $spice::root generator lef_sites.tcl]

namespace eval characterise {
    variable root $spice::root
    variable limits [file join $root signoff zeox.limits.toml]
    variable netlists [file join $root build extracted]
    variable lefs [file join $root build lef]
    variable runs [file join $root build char lib]
}

# Descriptions, areas and netlist ports of the cells
proc characterise::gather {cells} {
    variable root
    variable netlists
    variable lefs
    set gathered [dict create]
    foreach cell $cells {
        set description [describe::read $cell [file join $root cells $cell.char]]
        set lef [zeox::lef_sites [file join $lefs $cell.lef]]
        dict set description area [expr {[dict get $lef width] * [dict get $lef height]}]
        if {[dict get $description kind] in {logic flop}} {
            set netlist [file join $netlists $cell.spice]
            set ports [benches::ports $cell $netlist]
            benches::check_ports $cell $description $ports
            dict set description netlist $netlist
            dict set description ports $ports
        }
        dict set gathered $cell $description
    }
    return $gathered
}

proc characterise::max_capacitance {output} {
    return [expr {[dict get $output drive] * $config::unit_capacitance}]
}

proc characterise::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Writes a corner's folder: benches, netlists and the control script. Returns the
# measurement map (id -> {cell what ...}) and the benches' constants as {cell what ... value}.
proc characterise::prepare {folder corner_name corner cells} {
    spice::folder $folder
    write_lines [file join $folder corner.spice] [list "* $corner_name" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    # each bench's circuit and plot are dropped after its measurements, or memory grows with every bench
    set control [list "* zeox characterisation at $corner_name, written by char/characterise.tcl" ".control"]
    set map [dict create]
    set constants {}
    set count 0
    dict for {cell description} $cells {
        if {[dict get $description kind] ni {logic flop}} {
            continue
        }
        file copy [dict get $description netlist] [file join $folder $cell.spice]
        set ports [dict get $description ports]

        # a flop's fixed benches, each a deck of its own; its constraints are searched later
        if {[dict get $description kind] eq "flop"} {
            set context [flop::context $cell $description $corner]
            foreach bench [flop::fixed_benches $context $description] {
                lassign $bench name lines stop measures
                set file ${cell}_$name.sp
                write_lines [file join $folder $file] [concat $lines [list .end]]
                lappend control "source $file" [flop::tran $stop]
                foreach measure $measures {
                    set command [lindex $measure end]
                    set key [lrange $measure 0 end-1]
                    if {[string is double -strict $command]} {
                        lappend constants [list $cell {*}$key $command]
                        continue
                    }
                    set id m[incr count]
                    lappend control "meas tran $id $command"
                    dict set map $id [list $cell {*}$key]
                }
                lappend control "remcirc" "destroy all"
            }
            continue
        }

        # arcs at each side state
        foreach arc [dict get $description arcs] {
            lassign $arc from to sense
            set load [max_capacitance [dict get $description outputs $to]]
            set states [describe::side_states $description $from $to $sense]
            foreach values $states state [benches::range [llength $states]] {
                lassign [benches::arc $cell $description $ports $corner $from $to $sense $values $load] lines measures
                set bench ${cell}_${from}_${to}_$state.sp
                write_lines [file join $folder $bench] [concat $lines [list .end]]
                lappend control "source $bench" [format "tran %gn %gn 0 %gn" $config::step $config::stop $config::max_step]
                foreach measure $measures {
                    lassign $measure i j key command
                    set id m[incr count]
                    lappend control "meas tran $id $command"
                    dict set map $id [list $cell arc $from $to $state $i $j $key]
                }
                lappend control "remcirc" "destroy all"
            }
        }

        # input capacitance
        foreach pin [dict get $description inputs] {
            lassign [benches::capacitance $cell $description $ports $corner $pin] lines measures
            set bench ${cell}_capacitance_$pin.sp
            write_lines [file join $folder $bench] [concat $lines [list .end]]
            lappend control "source $bench" [format "tran %gn %gn 0 %gn" $config::step $config::stop $config::max_step]
            foreach measure $measures {
                lassign $measure pin key command
                set id m[incr count]
                lappend control "meas tran $id $command"
                dict set map $id [list $cell capacitance $pin $key]
            }
            lappend control "remcirc" "destroy all"
        }

        # leakage, every state
        lassign [benches::leakage $cell $description $ports $corner] lines states
        set bench ${cell}_leakage.sp
        write_lines [file join $folder $bench] [concat $lines [list .end]]
        lappend control "source $bench" "op"
        foreach entry $states {
            lassign $entry state current
            set id m[incr count]
            lappend control "let $id = $current" "print $id"
            dict set map $id [list $cell leakage $state]
        }
        lappend control "remcirc" "destroy all"
    }
    lappend control ".endc" ".end"
    write_lines [file join $folder control.sp] $control
    return [list $map $constants]
}

# Values of the measurement lines "mN = number ..." of a log. Every id of the map must be
# there once, with a number.
proc characterise::read_values {text map} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(m\d+)\s*=\s*(\S*)} $line -> id value]} {
            continue
        }
        if {![dict exists $map $id]} {
            error "line $number: $id is no measurement of this run"
        }
        # Tcl reads nan and inf as doubles; a measurement must be a finite number
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number: cannot read the measurement '[string trim $line]'"
        }
        if {[dict exists $values $id]} {
            error "line $number: $id is given twice"
        }
        dict set values $id $value
    }
    set missing {}
    foreach id [dict keys $map] {
        if {![dict exists $values $id]} {
            lappend missing $id
        }
    }
    if {[llength $missing] > 0} {
        set first [lindex $missing 0]
        error "[llength $missing] measurements missing, the first $first ([dict get $map $first])"
    }
    return $values
}

# Sorts the values into figures per cell:
#   arc FROM TO STATE I J KEY, capacitance PIN KEY and leakage STATE
proc characterise::sort_values {values map} {
    set figures [dict create]
    dict for {id value} $values {
        set entry [dict get $map $id]
        dict set figures [lindex $entry 0] {*}[lrange $entry 1 end] $value
    }
    return $figures
}

# The greatest value at each point over the side states
proc characterise::slowest {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap row_a $result row_b $table {
            lmap a $row_a b $row_b {expr {max($a, $b)}}
        }]
    }
    return $result
}

# Liberty tables of one arc: cell_rise, rise_transition, cell_fall, fall_transition,
# rise_power and fall_power, each a list of rows by input transition. The states' senses
# come in the order of the side states.
proc characterise::arc_tables {arc_figures senses vdd max_capacitance} {
    set window_rise [expr {($config::edge_fall - $config::edge_rise) * 1e-9}]
    set window_fall [expr {($config::stop - $config::edge_fall + $config::settle) * 1e-9}]
    set per_state {}
    dict for {state points} $arc_figures {
        set sense [lindex $senses $state]
        set tables [dict create]
        foreach transition $config::transitions i [benches::range [llength $config::transitions]] {
            foreach share $config::load_shares j [benches::range [llength $config::load_shares]] {
                set point [dict get $points $i $j]
                set load [expr {$share * $max_capacitance * 1e-12}]
                foreach edge {in_rise in_fall} window [list $window_rise $window_fall] {
                    set output [expr {($edge eq "in_rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
                    set delay [dict get $point delay_$edge]
                    set slew [dict get $point transition_$edge]
                    # a slow input into a light load may cross the output's 50 % before its own,
                    # so a delay below zero stands; a transition cannot
                    if {$slew <= 0} {
                        error "point $i $j, input [string range $edge 3 end]: a transition of $slew s"
                    }
                    # energy from the supply, less leakage and the load's CV2 where it charges it
                    set charge [expr {[dict get $point charge_$edge] - [dict get $point static_$edge] * $window}]
                    set energy [expr {-$vdd * $charge}]
                    if {$output eq "rise"} {
                        set energy [expr {$energy - $load * $vdd * $vdd}]
                    }
                    dict lappend tables cell_${output}_$i [expr {$delay * 1e9}]
                    dict lappend tables ${output}_transition_$i [expr {$slew * 1e9}]
                    dict lappend tables ${output}_power_$i [expr {$energy * 1e12}]
                }
            }
        }
        lappend per_state $tables
    }
    set result [dict create]
    foreach table {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        set states {}
        foreach tables $per_state {
            lappend states [lmap i [benches::range [llength $config::transitions]] {dict get $tables ${table}_$i}]
        }
        dict set result $table [slowest $states]
    }
    return $result
}

# A non_unate arc's tables for each sense on its own, with the when that selects it, as
# {sense when tables}. The default group holds the slowest of all states.
proc characterise::conditional_tables {description from to states senses figures_by_state vdd max} {
    set groups {}
    foreach sense {positive_unate negative_unate} {
        set subset [dict create]
        set whens {}
        foreach values $states state_sense $senses state [benches::range [llength $states]] {
            if {$state_sense eq $sense} {
                dict set subset [dict size $subset] [dict get $figures_by_state $state]
                lappend whens [describe::when $description $values]
            }
        }
        set subset_senses [lrepeat [dict size $subset] $sense]
        set when [expr {[llength $whens] == 1 ? [lindex $whens 0] : "([join $whens {) | (}])"}]
        lappend groups [list $sense $when [arc_tables $subset $subset_senses $vdd $max]]
    }
    return $groups
}

# Output transitions must stay within the input transition axis, so that a cell driving
# another never reads its table past the end
proc characterise::check_transitions {what tables} {
    foreach table {rise_transition fall_transition} {
        foreach row [dict get $tables $table] {
            foreach value $row {
                if {$value > $config::max_transition} {
                    error [format "%s: a %s of %.4f ns passes the last input transition, %g ns" \
                        $what $table $value $config::max_transition]
                }
            }
        }
    }
}

# Leakage in pW from the supply's current (A, negative when the supply delivers it)
proc characterise::leakage_power {current vdd} {
    set power [expr {-$current * $vdd * 1e12}]
    if {abs($power) < $config::leakage_floor} {
        return 0.0
    }
    if {$power < 0} {
        error [format "%.4g pW, below zero" $power]
    }
    return $power
}

# Cell figures for the Liberty writer
proc characterise::cell_figures {cell description figures vdd} {
    set result [dict create]
    if {[dict get $description kind] ni {logic flop}} {
        return $result
    }
    set mine [dict get $figures $cell]
    if {[dict get $description kind] eq "flop"} {
        return [flop::figures [dict get $description context] $description $mine [dict get $description found]]
    }
    foreach arc [dict get $description arcs] {
        lassign $arc from to sense
        set max [max_capacitance [dict get $description outputs $to]]
        set states [describe::side_states $description $from $to $sense]
        set senses [lmap values $states {describe::state_sense $description $from $to $values}]
        set figures_by_state [dict get $mine arc $from $to]
        if {[catch {arc_tables $figures_by_state $senses $vdd $max} tables]} {
            error "$cell: $from to $to: $tables"
        }
        check_transitions "$cell: $from to $to" $tables
        dict set result arcs $from $to $tables
        if {$sense eq "non_unate"} {
            dict set result conditions $from $to [conditional_tables $description $from $to $states $senses \
                $figures_by_state $vdd $max]
        }
    }
    foreach pin [dict get $description inputs] {
        set rise [expr {-[dict get $mine capacitance $pin charge_rise] / $vdd * 1e12}]
        set fall [expr {[dict get $mine capacitance $pin charge_fall] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            error [format "%s: %s draws %.4g pF rising and %.4g pF falling; both must be above zero" $cell $pin $rise $fall]
        }
        dict set result capacitance $pin [list $rise $fall]
    }
    foreach state [dict get $description leakage] {
        if {[catch {leakage_power [dict get $mine leakage $state] $vdd} power]} {
            error "$cell: leakage state '$state': $power"
        }
        dict set result leakage $state $power
    }
    return $result
}

# One corner's session: the fixed benches from the control script, then each flop's
# constraint searches. Returns the figures by cell and the found constraints by flop.
proc characterise::corner_job {folder corner map constants cells session} {
    set text [session::send $session [list "source control.sp"]]
    set values [read_values $text $map]
    set figures [sort_values $values $map]
    foreach constant $constants {
        dict set figures {*}$constant
    }
    set found [dict create]
    dict for {cell description} $cells {
        if {[dict get $description kind] ne "flop"} {
            continue
        }
        set start [clock milliseconds]
        set context [flop::context $cell $description $corner]
        dict set found $cell [flop::constraints $session $folder $context $description]
        puts [format "%s: %s constraints from %d simulations in %.0f s" [file tail $folder] $cell \
            [dict get $found $cell simulations] [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return [list [dict size $values] $figures $found]
}

proc characterise::run {out_dir cells} {
    variable limits
    variable runs
    set start [clock milliseconds]
    try {
        spice::check_ngspice
        spice::check_kit
        set corners [function::corners $limits]
        set gathered [gather $cells]

        set folders [dict create]
        set jobs [dict create]
        dict for {corner setting} $corners {
            set folder [file join $runs $corner]
            lassign [prepare $folder $corner $setting $gathered] map constants
            dict set folders $corner $folder
            dict set jobs $corner [list characterise::corner_job $folder $setting $map $constants $gathered]
        }
        lassign [session::run_all $folders $jobs] outcomes failures
        file mkdir $out_dir
        dict for {corner outcome} $outcomes {
            set setting [dict get $corners $corner]
            set vdd [dict get $setting vdd]
            if {[catch {
                lassign $outcome count figures found
                set results [dict create]
                dict for {cell description} $gathered {
                    if {[dict get $description kind] eq "flop"} {
                        dict set description context [flop::context $cell $description $setting]
                        dict set description found [dict get $found $cell]
                    }
                    dict set results $cell [cell_figures $cell $description $figures $vdd]
                }
                set path [file join $out_dir zeox_hv_$corner.lib]
                liberty::write $path $corner $setting $gathered $results
                puts "$corner: $count measurements, written to $path"
            } message]} {
                lappend failures "$corner: $message"
            }
        }
        if {[llength $failures] > 0} {
            error [join $failures \n]
        }
    } finally {
        puts [format "characterisation took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/characterise.tcl OUT_DIR CELL..."
        exit 2
    }
    if {[catch {characterise::run [lindex $argv 0] [lrange $argv 1 end]} message]} {
        flush stdout
        puts stderr "characterise: $message"
        exit 1
    }
}
