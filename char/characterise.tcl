# Characterises cells at every corner into one Liberty per corner
# Usage: tclsh char/characterise.tcl ?-jobs N? ?-netlists DIR? ?-runs DIR? OUT_DIR CELL...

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
    variable configuration [file join $root signoff zeox.toml]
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

# Devices of a netlist, for the cost of its benches
proc characterise::devices {path} {
    set handle [open $path]
    set count [regexp -all -line -nocase {^\s*[mx]} [read $handle]]
    close $handle
    return $count
}

# A unit of work: its name "CELL CORNER KIND", a cost that orders the queue and the command
# that runs it in a session
proc characterise::unit {cell corner_name kind cost command} {
    return [dict create name "$cell $corner_name $kind" cell $cell corner $corner_name kind $kind cost $cost \
        command $command]
}

# A deck's lines with each relative .include given its whole path in folder. ngspice adds the
# folder of every deck it sources to sourcepath and looks there before the deck's own folder, so
# a session that has run the other corner would otherwise read that corner's corner.spice.
proc characterise::rooted {folder lines} {
    return [lmap line $lines {
        if {[regexp {^\.include\s+(\S+)$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $folder $file]"
        }
        set line
    }]
}

# A unit of fixed benches: each deck written to the corner's folder and its commands to a
# control script of the unit's own, which sources the decks by their whole path. benches is a
# list of {file lines analysis measures instances}, with each measure as {key... command}. A
# command that is a number is a constant of the bench. The cost is the instances times the
# devices times the time points, summed over the benches.
proc characterise::bench_unit {folder corner_name cell kind devices benches} {
    set control [list "* $cell $corner_name $kind" ".control"]
    set map [dict create]
    set constants {}
    set cost 0
    foreach bench $benches {
        lassign $bench file lines analysis measures instances
        write_lines [file join $folder $file] [rooted $folder [concat $lines [list .end]]]
        lappend control "source [file join $folder $file]" $analysis
        set points 1
        if {[regexp {^tran (\S+)n (\S+)n 0 (\S+)n$} $analysis -> step stop max_step]} {
            set points [expr {round($stop / $max_step)}]
        }
        incr cost [expr {$instances * $devices * $points}]
        foreach measure $measures {
            set command [lindex $measure end]
            set key [list $cell {*}[lrange $measure 0 end-1]]
            if {[string is double -strict $command]} {
                lappend constants [list {*}$key $command]
                continue
            }
            set id m[expr {[dict size $map] + 1}]
            if {$analysis eq "op"} {
                lappend control "let $id = $command" "print $id"
            } else {
                lappend control "meas tran $id $command"
            }
            dict set map $id $key
        }
        # each bench's circuit and plot are dropped after its measurements, or memory grows with every bench
        lappend control "remcirc" "destroy all"
    }
    lappend control ".endc" ".end"
    set script [file join $folder control_[string map {" " _} "$cell $kind"].sp]
    write_lines $script $control
    return [unit $cell $corner_name $kind $cost \
        [list characterise::run_benches $script $map $constants [llength $benches]]]
}

# Writes a corner's folder (the corner's models, the netlists and every deck) and returns its
# units in a fixed order: cell by cell, a combinational cell's arcs, capacitance and leakage, and
# a flop's clock, clear, input and leakage benches and then its constraint tables
proc characterise::prepare {folder corner_name corner cells} {
    spice::folder $folder
    write_lines [file join $folder corner.spice] [list "* $corner_name" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    set grid_tran [format "tran %gn %gn 0 %gn" $config::step $config::stop $config::max_step]
    set points [expr {[llength $config::transitions] * [llength $config::load_shares]}]
    set units {}
    dict for {cell description} $cells {
        if {[dict get $description kind] ni {logic flop}} {
            continue
        }
        set netlist [file join $folder $cell.spice]
        file copy [dict get $description netlist] $netlist
        set devices [devices $netlist]
        set ports [dict get $description ports]

        # a flop's fixed benches by kind, then one unit per constraint table
        if {[dict get $description kind] eq "flop"} {
            set context [flop::context $cell $description $corner]
            set groups [dict create]
            foreach bench [flop::fixed_benches $context $description] {
                lassign $bench name lines stop measures
                set instances [expr {$name eq "leakage" ? [llength [dict get $description leakage]] : 1}]
                set kind [lindex [split $name _] 0]
                switch -- $kind {
                    clock { set step $config::flop_clock_max_step }
                    clear { set step $config::flop_clear_max_step }
                    default { set step "" }
                }
                dict lappend groups $kind [list ${cell}_$name.sp $lines [flop::tran $stop $step] $measures $instances]
            }
            dict for {kind benches} $groups {
                lappend units [bench_unit $folder $corner_name $cell $kind $devices $benches]
            }
            set deck [file join $folder ${cell}_candidates.sp]
            write_lines $deck [rooted $folder [flop::candidates_deck $context]]
            foreach table [flop::tables $context $description] {
                lappend units [unit $cell $corner_name [join [lindex $table end]] \
                    [table_cost $context $table $devices] [list characterise::run_table $deck $context $table]]
            }
            continue
        }

        # arcs, each with all its side states
        foreach arc [dict get $description arcs] {
            lassign $arc from to sense
            set load [max_capacitance [dict get $description outputs $to]]
            set states [describe::side_states $description $from $to $sense]
            set benches {}
            foreach values $states state [benches::range [llength $states]] {
                lassign [benches::arc $cell $description $ports $corner $from $to $sense $values $load] lines measures
                lappend benches [list ${cell}_${from}_${to}_$state.sp $lines $grid_tran \
                    [lmap measure $measures {
                        lassign $measure i j key command
                        list arc $from $to $state $i $j $key $command
                    }] $points]
            }
            lappend units [bench_unit $folder $corner_name $cell "arc $from $to" $devices $benches]
        }

        # input capacitance
        set benches {}
        foreach pin [dict get $description inputs] {
            lassign [benches::capacitance $cell $description $ports $corner $pin] lines measures
            lappend benches [list ${cell}_capacitance_$pin.sp $lines $grid_tran \
                [lmap measure $measures {concat capacitance $measure}] 1]
        }
        if {[llength $benches] > 0} {
            lappend units [bench_unit $folder $corner_name $cell capacitance $devices $benches]
        }

        # leakage, every state
        lassign [benches::leakage $cell $description $ports $corner] lines states
        set measures [lmap entry $states {
            lassign $entry state current
            list leakage $state $current
        }]
        lappend units [bench_unit $folder $corner_name $cell leakage $devices \
            [list [list ${cell}_leakage.sp $lines op $measures [llength $states]]]]
    }
    return $units
}

# The cost of a constraint table: a fixed guess of eight candidates for each grid point and
# edge, each at its stop time for the seed, and the references it needs
proc characterise::table_cost {context table devices} {
    lassign $table kind edge edges dimensions key
    set seed [dict get $config::search_seeds $kind]
    set points 0
    foreach point [flop::grid $dimensions] {
        lassign $point related constrained
        foreach each $edges {
            set bench [flop::candidate_bench $context $kind $each $related $constrained $seed]
            incr points [expr {8 * round([dict get $bench stop] / $config::flop_max_step)}]
        }
    }
    if {[flop::needs_reference $context $kind $edges]} {
        foreach transition $config::constraint_transitions {
            set bench [flop::candidate_bench $context setup_rising rise $transition $config::fast_transition \
                $config::wide_margin]
            incr points [expr {round([dict get $bench stop] / $config::flop_max_step)}]
        }
    }
    return [expr {$points * $devices}]
}

# A unit of fixed benches in a session. Returns its figures and constraints as lists of
# {key... value}, and its simulation count.
proc characterise::run_benches {script map constants count session} {
    set text [session::send $session [list "source $script"]]
    if {[catch {read_values $text $map} values]} {
        if {[regexp -line {^Error.*$} $text first]} {
            append values ", after ngspice's \"$first\""
        }
        error $values
    }
    set figures {}
    dict for {id key} $map {
        lappend figures [list {*}$key [dict get $values $id]]
    }
    return [list [concat $figures $constants] {} $count [dict size $map]]
}

# A constraint table in a session
proc characterise::run_table {deck context table session} {
    lassign [flop::table $session $deck $context $table] rows count
    set key [lindex $table end]
    return [list {} [list [list [dict get $context cell] {*}$key $rows]] $count 0]
}

# Values of the measurement lines "mN = number ..." of a log. Every id of the map must be
# there once, with a number.
proc characterise::read_values {text map} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number

        # Once source stepping fails, ngspice finds the operating point by a transient run of
        # its own and says it finished, but with abstol at 1e-16 and the Sparse solver that
        # gave a nand3 state at 47 pA for 1.6 fA
        if {[string match "Warning: source stepping failed*" $line]} {
            error "line $number: an operating point did not converge, and ngspice fell back on a transient op"
        }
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

# An arc's figures by side state with each window's static current: the leakage unit's current
# in the state that the window's edge leaves. A mean over a stretch of the arc's own bench would
# take the tail of a slow output at the largest load, nanoamperes against picoamperes of leakage.
proc characterise::with_statics {description from states figures_by_state currents} {
    foreach values $states state [benches::range [llength $states]] {
        set after [dict create]
        foreach edge {in_rise in_fall} level {1 0} {
            set bits [join [lmap pin [dict get $description inputs] {
                expr {$pin eq $from ? $level : [dict get $values $pin]}
            }] ""]
            if {![dict exists $currents $bits]} {
                error "no leakage figure for the state $bits"
            }
            dict set after $edge [dict get $currents $bits]
        }
        dict for {i row} [dict get $figures_by_state $state] {
            dict for {j point} $row {
                foreach edge {in_rise in_fall} {
                    dict set figures_by_state $state $i $j static_$edge [dict get $after $edge]
                }
            }
        }
    }
    return $figures_by_state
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
        set figures_by_state [with_statics $description $from $states [dict get $mine arc $from $to] \
            [dict get $mine leakage]]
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

# The number of processors that nproc gives, the pool's default size
proc characterise::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the number of processors from nproc: $count"
    }
    return $count
}

# Runs a unit in a session and prints a line as it ends
proc characterise::run_unit {unit total session} {
    variable ended
    set start [clock milliseconds]
    set outcome [{*}[dict get $unit command] $session]
    incr ended
    set count [lindex $outcome 2]
    puts [format "%s: %d %s in %.1f s (%d of %d units)" [dict get $unit name] $count \
        [expr {$count == 1 ? "simulation" : "simulations"}] [expr {([clock milliseconds] - $start) / 1000.0}] \
        $ended $total]
    flush stdout
    return $outcome
}

proc characterise::run {out_dir cells {sessions ""}} {
    variable configuration
    variable runs
    variable ended 0
    set start [clock milliseconds]
    try {
        spice::check_ngspice
        spice::check_kit
        if {$sessions eq ""} {
            set sessions [processors]
        }
        if {![string is integer -strict $sessions] || $sessions < 1} {
            error "the number of sessions must be a whole number of 1 or more, not '$sessions'"
        }
        set corners [corners::settings $configuration]
        set gathered [gather $cells]

        # every unit of both corners, the costliest first, and units of equal cost in their own
        # order (lsort is stable)
        set units {}
        dict for {corner setting} $corners {
            lappend units {*}[prepare [file join $runs $corner] $corner $setting $gathered]
        }
        set costs {}
        foreach unit $units index [benches::range [llength $units]] {
            lappend costs [list $index [dict get $unit cost]]
        }
        set jobs {}
        foreach entry [lsort -integer -decreasing -index 1 $costs] {
            set unit [lindex $units [lindex $entry 0]]
            lappend jobs [list [dict get $unit name] [list characterise::run_unit $unit [llength $units]]]
        }
        set sessions [expr {min($sessions, [llength $units])}]
        puts "[llength $units] units on $sessions ngspice [expr {$sessions == 1 ? "session" : "sessions"}]"
        set outcomes [session::pool $runs $sessions $jobs]

        # figures collected in the units' own order, whatever order they ended in
        set figures [dict create]
        set found [dict create]
        set measured [dict create]
        foreach unit $units {
            set corner [dict get $unit corner]
            lassign [dict get $outcomes [dict get $unit name]] entries constraints simulations measurements
            foreach entry $entries {
                dict set figures $corner {*}$entry
            }
            foreach entry $constraints {
                dict set found $corner {*}$entry
            }
            dict incr measured $corner $measurements
        }

        file mkdir $out_dir
        dict for {corner setting} $corners {
            set vdd [dict get $setting vdd]
            set results [dict create]
            dict for {cell description} $gathered {
                if {[dict get $description kind] eq "flop"} {
                    dict set description context [flop::context $cell $description $setting]
                    dict set description found [dict get $found $corner $cell]
                }
                if {[catch {cell_figures $cell $description [dict get $figures $corner] $vdd} result]} {
                    error "$corner: $result"
                }
                dict set results $cell $result
            }
            set path [file join $out_dir zeox_hv_$corner.lib]
            liberty::write $path $corner $setting $gathered $results
            puts "$corner: [dict get $measured $corner] measurements, written to $path"
        }
    } finally {
        puts [format "characterisation took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

# The options before OUT_DIR, as a dict of jobs, netlists and runs, and the arguments after them
proc characterise::options {arguments} {
    set options [dict create jobs ""]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -jobs - -netlists - -runs {
                if {$value eq ""} {
                    error "$option needs a value"
                }
                dict set options [string range $option 1 end] $value
            }
            default {
                error "unknown option $option"
            }
        }
    }
    return [list $options $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh char/characterise.tcl ?-jobs N? ?-netlists DIR? ?-runs DIR? OUT_DIR CELL..."
    if {[catch {characterise::options $argv} parsed]} {
        puts stderr "characterise: $parsed\n$usage"
        exit 2
    }
    lassign $parsed options arguments
    if {[llength $arguments] < 2} {
        puts stderr $usage
        exit 2
    }
    foreach name {netlists runs} {
        if {[dict exists $options $name]} {
            set characterise::$name [file normalize [dict get $options $name]]
        }
    }
    if {[catch {characterise::run [lindex $arguments 0] [lrange $arguments 1 end] [dict get $options jobs]} message]} {
        flush stdout
        puts stderr "characterise: $message"
        exit 1
    }
}
