# Re-simulates every leakage_power state of the built Liberty files on sign-off's extraction
# Usage: tclsh char/leakage_check.tcl LIB_DIR

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join $spice::root views liberty_reader.tcl]
source [file join $spice::root char leakage_benches.tcl]

# the characteriser's sign-off configuration and netlists
namespace eval leakage {
    variable root $spice::root
    variable configuration $characterise::configuration
    variable netlists $characterise::netlists
    variable runs [file join $root build leakage]
}

# Reading

# The state a when condition names, as the description's bits: one per input in order and,
# for a flop, one for the output that carries the stored value. Every pin is named once.
proc leakage::state_of {cell description when} {
    set pins [dict get $description inputs]
    if {[dict get $description kind] eq "flop"} {
        lappend pins [describe::flop_output $description]
    }
    if {[llength $pins] == 0} {
        if {$when ne ""} {
            error "$cell: when \"$when\" on a cell with no input"
        }
        return ""
    }
    if {$when eq ""} {
        error "$cell: a leakage_power group with no when"
    }
    set values [dict create]
    foreach term [split $when &] {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> inverted pin]} {
            error "$cell: cannot read when \"$when\""
        }
        if {$pin ni $pins} {
            error "$cell: when \"$when\" names $pin, which is no pin of the cell"
        }
        if {[dict exists $values $pin]} {
            error "$cell: when \"$when\" names $pin twice"
        }
        dict set values $pin [expr {$inverted eq "" ? 1 : 0}]
    }
    set state ""
    foreach pin $pins {
        if {![dict exists $values $pin]} {
            error "$cell: when \"$when\" leaves out $pin"
        }
        append state [dict get $values $pin]
    }
    return $state
}

proc leakage::figure {cell text what} {
    if {![string is double -strict $text] || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$cell: cannot read the $what '$text'"
    }
    return $text
}

# Each cell's mean and leakage_power groups {when state value} of one Liberty, in pW
proc leakage::read_cells {path descriptions} {
    set library [liberty_reader::read_liberty $path]
    set unit [liberty_reader::attribute [dict get $library header] leakage_power_unit]
    if {$unit ne "1pW"} {
        error "$path: leakage_power_unit is '$unit', not 1pW"
    }
    set cells [dict create]
    dict for {cell body} [dict get $library cells] {
        if {![dict exists $descriptions $cell]} {
            error "$path: $cell has no description"
        }
        set description [dict get $descriptions $cell]
        set mean [liberty_reader::attribute $body cell_leakage_power]
        if {$mean eq ""} {
            error "$path: $cell has no cell_leakage_power"
        }
        set groups {}
        foreach group [liberty_reader::groups $body leakage_power] {
            lassign $group kind name arguments statements
            set value ""
            set when ""
            foreach statement $statements {
                lassign $statement type attribute text
                if {$type ne "simple" || $attribute ni {value when}} {
                    error "$path: $cell: cannot read the leakage_power group's $type $attribute"
                }
                set $attribute $text
            }
            if {$value eq ""} {
                error "$path: $cell: a leakage_power group with no value"
            }
            if {[catch {
                lappend groups [list $when [state_of $cell $description $when] [figure $cell $value value]]
            } message]} {
                error "$path: $message"
            }
        }
        if {[catch {figure $cell $mean cell_leakage_power} message]} {
            error "$path: $message"
        }
        dict set cells $cell [dict create mean $mean groups $groups]
    }
    return $cells
}

# Judging

# Failures of the rules, and the worst ratio {ratio corner cell when liberty simulated}.
# liberty is {corner {cell {mean groups}}}, simulated {corner {cell {state power}}}.
proc leakage::judge {liberty descriptions simulated} {
    set failures {}
    set worst {}
    dict for {corner cells} $liberty {
        dict for {cell entry} $cells {
            set description [dict get $descriptions $cell]
            set groups [dict get $entry groups]
            set mean [dict get $entry mean]
            set where "$cell $corner"

            # tap and fill cells carry no states
            if {[dict get $description kind] ni {logic flop}} {
                if {[llength $groups] > 0} {
                    set groups_text [expr {[llength $groups] == 1 ? "1 leakage_power group" : "[llength $groups] leakage_power groups"}]
                    lappend failures "$where: $groups_text on a cell with no logic, which carries none"
                }
                if {$mean != 0} {
                    lappend failures "$where: cell_leakage_power $mean on a cell with no logic, not 0"
                }
                continue
            }

            # every state of the description once
            set seen [dict create]
            foreach group $groups {
                lassign $group when state value
                if {[dict exists $seen $state]} {
                    lappend failures "$where: the state \"$when\" is given twice"
                }
                dict set seen $state 1
                if {$state ni [dict get $description leakage]} {
                    lappend failures "$where: \"$when\" is no leakage state of the description"
                }
            }
            foreach state [dict get $description leakage] {
                if {![dict exists $seen $state]} {
                    lappend failures "$where: the state [state_text $description $state] is missing"
                }
            }

            # the mean
            if {[llength $groups] > 0} {
                set total 0.0
                foreach group $groups {
                    set total [expr {$total + [lindex $group 2]}]
                }
                set average [expr {$total / [llength $groups]}]
                if {$average == 0 ? $mean != 0 : abs($mean / $average - 1) > $config::leakage_mean_tolerance} {
                    lappend failures [format "%s: cell_leakage_power %s pW is not the mean of its states, %.6g pW" \
                        $where $mean $average]
                }
            }

            # each state against its simulation
            set tie [expr {[llength [dict get $description inputs]] == 0}]
            foreach group $groups {
                lassign $group when state value
                if {![dict exists $simulated $corner $cell $state]} {
                    continue
                }
                set power [dict get $simulated $corner $cell $state]
                set label [expr {$when eq "" ? "(no when)" : $when}]
                if {$tie} {
                    if {$value != 0} {
                        lappend failures "$where $label: the Liberty gives $value pW for a cell with no input, not 0"
                    }
                    if {abs($power) >= $config::leakage_floor} {
                        lappend failures [format "%s %s: simulated %.4g pW, not below the floor of %g pW" \
                            $where $label $power $config::leakage_floor]
                    }
                    continue
                }
                if {$value <= 0} {
                    lappend failures "$where $when: a figure of $value pW, at or below zero"
                    continue
                }
                if {$power <= 0} {
                    lappend failures [format "%s %s: simulated %.4g pW, at or below zero" $where $when $power]
                    continue
                }
                set ratio [expr {$value / $power}]
                if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 0] - 1)} {
                    set worst [list $ratio $corner $cell $when $value $power]
                }
                set allowed [expr {$config::leakage_tolerance * max($power, $config::leakage_compare_floor)}]
                if {abs($value - $power) > $allowed} {
                    if {$power < $config::leakage_compare_floor} {
                        lappend failures [format "%s %s: Liberty %s pW, simulated %.6g pW, %.3g pW apart, past %.3g pW" \
                            $where $when $value $power [expr {abs($value - $power)}] $allowed]
                    } else {
                        lappend failures [format "%s %s: Liberty %s pW, simulated %.6g pW, ratio %.4f" \
                            $where $when $value $power $ratio]
                    }
                }
            }
        }
    }
    return [list $failures $worst]
}

proc leakage::worst_text {worst} {
    lassign $worst ratio corner cell when value power
    return [format "worst ratio %.4f: %s at %s, %s (Liberty %s pW, simulated %.6g pW)" \
        $ratio $cell $corner $when $value $power]
}

proc leakage::state_text {description state} {
    if {[dict get $description kind] eq "flop"} {
        return [describe::flop_when $description $state]
    }
    set when [describe::when $description [describe::values $description $state]]
    return [expr {$when eq "" ? "(no when)" : $when}]
}

# The states to simulate: those of the description that the Liberty names, once each
proc leakage::wanted {liberty descriptions} {
    set wanted [dict create]
    dict for {corner cells} $liberty {
        dict for {cell entry} $cells {
            set states {}
            foreach group [dict get $entry groups] {
                set state [lindex $group 1]
                if {$state in [dict get $descriptions $cell leakage] && $state ni $states} {
                    lappend states $state
                }
            }
            if {[llength $states] > 0} {
                dict set wanted $corner $cell $states
            }
        }
    }
    return $wanted
}

# A cell's description with, for a cell with logic, its netlist and ports
proc leakage::description {cell} {
    variable root
    variable netlists
    set description [describe::read $cell [file join $root cells $cell.char]]
    if {[dict get $description kind] in {logic flop}} {
        set netlist [file join $netlists $cell.spice]
        set ports [benches::ports $cell $netlist]
        benches::check_ports $cell $description $ports
        dict set description netlist $netlist
        dict set description ports $ports
    }
    return $description
}

# Descriptions of every cell of the Liberty files
proc leakage::descriptions {paths} {
    set descriptions [dict create]
    foreach path $paths {
        set library [liberty_reader::read_liberty $path]
        foreach cell [dict keys [dict get $library cells]] {
            if {![dict exists $descriptions $cell]} {
                dict set descriptions $cell [description $cell]
            }
        }
    }
    return $descriptions
}

proc leakage::run {lib_dir} {
    variable configuration
    variable runs
    set start [clock milliseconds]
    try {
        spice::check_ngspice
        spice::check_kit
        set corners [corners::settings $configuration]
        set paths [dict create]
        dict for {corner setting} $corners {
            set path [file join $lib_dir zeox_hv_$corner.lib]
            if {![file readable $path]} {
                error "no Liberty at $path"
            }
            dict set paths $corner $path
        }
        set descriptions [descriptions [dict values $paths]]
        set liberty [dict create]
        dict for {corner path} $paths {
            dict set liberty $corner [read_cells $path $descriptions]
        }
        set simulated [simulate $runs $corners $descriptions [wanted $liberty $descriptions]]
        lassign [judge $liberty $descriptions $simulated] failures worst

        set count 0
        dict for {corner cells} $simulated {
            dict for {cell states} $cells {
                incr count [dict size $states]
            }
        }
        puts "leakage check: $count states simulated at [dict size $corners] corners"
        if {$worst ne ""} {
            puts [worst_text $worst]
        }
        foreach failure $failures {
            puts "FAIL $failure"
        }
        if {[llength $failures] > 0} {
            error "[llength $failures] failures, against a limit of [expr {100 * $config::leakage_tolerance}] % per state"
        }
        puts "PASS every state within [expr {100 * $config::leakage_tolerance}] % of its simulation"
    } finally {
        puts [format "leakage check took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/leakage_check.tcl LIB_DIR"
        exit 2
    }
    if {[catch {leakage::run [lindex $argv 0]} message]} {
        flush stdout
        puts stderr "leakage check: $message"
        exit 1
    }
}
