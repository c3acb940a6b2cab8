# The NWell junction line: the merged well of small GDS cases, its refusals, and the current by hand

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root block well_junction.tcl]

set cases [file join $root tests cases standby]
set work [file join $root build tests well_junction]
file delete -force $work
file mkdir $work
set gds [file join $work gds]
exec [well_junction::python] [file join $cases nwell_cases.py] $gds

set corners [corners::settings $well_junction::limits]

proc measured {name {top ""}} {
    global gds
    if {$top eq ""} {
        set top $name
    }
    set well [well_junction::measure [file join $gds $name.gds] $top]
    format "%.3f %.3f %d" {*}[dict values $well]
}

proc read_log {name} {
    global cases
    set path [file join $cases $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    well_junction::read_log $text $path 40 28 3.3
}

# NWell of the cases
test nwell-rectangle {a 10 x 4 um box beside a Metal1 box} -body {
    measured rectangle
} -result {40.000 28.000 1}

# Unmerged, the tee would give 28 um2 and 36 um, and the ell 20 um2 and 28 um.
test nwell-tee {a 10 x 2 um bar and a 2 x 4 um stem from a placed cell, overlapping by 2 x 2 um} -body {
    measured tee
} -result {24.000 28.000 1}

test nwell-ell {two placements of a 5 x 2 um arm, one turned, abutting along 2 um} -body {
    measured ell
} -result {20.000 24.000 1}

test nwell-other-layer {a box on Metal1 only} -body {
    measured other_layer
} -returnCodes error -match glob -result {nwell.py on *other_layer.gds failed: nwell.py: *other_layer.gds has no NWell layer (31/0)}

test nwell-orphan {NWell only in a cell that the top does not place} -body {
    measured orphan
} -returnCodes error -match glob -result {*orphan.gds: orphan holds no NWell (31/0)}

test nwell-missing {a GDS that is not there} -body {
    measured missing
} -returnCodes error -match glob -result {*nwell.py: no GDS at *missing.gds}

test nwell-garbled-gds {a text file named .gds} -body {
    measured garbled
} -returnCodes error -match glob -result {*nwell.py: cannot read *garbled.gds: *}

test nwell-wrong-top {the rectangle read with the block's top cell name} -body {
    measured rectangle aon_counter_top
} -returnCodes error -match glob -result {*rectangle.gds has no cell aon_counter_top; its top cells are rectangle}

test nwell-garbled-output {a stand-in for nwell.py that prints 28,000 for the perimeter} -setup {
    set script $well_junction::script
    set well_junction::script [file join $cases garbled_nwell.py]
} -body {
    measured rectangle
} -cleanup {
    set well_junction::script $script
} -returnCodes error -match glob -result {garbled_nwell.py on *: cannot read its output 'nwell area_um2 40.000000 perimeter_um 28,000 polygons 1'}

test nwell-two-lines {the same line twice} -body {
    well_junction::parse "nwell area_um2 40.000000 perimeter_um 28.000 polygons 1\nnwell area_um2 40.000000 perimeter_um 28.000 polygons 1" twice
} -returnCodes error -match glob -result {twice: cannot read its output *}

test nwell-empty {an empty well} -body {
    well_junction::parse "nwell area_um2 0.000000 perimeter_um 0.000 polygons 0" empty
} -returnCodes error -result {empty: no NWell in its output 'nwell area_um2 0.000000 perimeter_um 0.000 polygons 0'}

# ---- the current by hand

# A model parameter or an area of diodes.lib, with the values of the instance's names
proc evaluate {text values} {
    set expression [regsub -all {\mln\(} [string trim $text '] log(]
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $expression "($value)" expression
    }
    foreach {- name} [regexp -all -inline {(?:^|[^\w.])([A-Za-z_]\w*)} $expression] {
        if {$name ni {log sqrt exp}} {
            error "diodes.lib: no value for $name in '$text'"
        }
    }
    return [expr $expression]
}

# The diodes of ddnwpsub as diodes.lib writes them, at the instance's default xd of 0: each as
# {name anode cathode instance card}, with the instance's and the model card's parameters
proc kit_diodes {} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+ddnwpsub\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            break
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: no subcircuit ddnwpsub"
    }

    set scope [dict create xds 0.0]
    set taken {1}
    set models [dict create]
    set diodes {}
    foreach line $lines {
        if {[regexp -nocase {^\.if\s*\((.*)\)$} $line -> condition]} {
            lappend taken [expr {[lindex $taken end] && [evaluate $condition $scope]}]
        } elseif {[regexp -nocase {^\.else$} $line]} {
            lset taken end [expr {[lindex $taken end-1] && ![lindex $taken end]}]
        } elseif {[regexp -nocase {^\.endif$} $line]} {
            set taken [lrange $taken 0 end-1]
        } elseif {![lindex $taken end] || [regexp -nocase {^\.params?\M} $line]} {
            continue
        } elseif {[regexp -nocase {^\.model\s+(\S+)\s+d\s+(.*)$} $line -> name body]} {
            set card [dict create]
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} $body] {
                dict set card [string tolower $key] $value
            }
            dict set models [string tolower $name] $card
        } elseif {[regexp -nocase {^(d\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name anode cathode model body]} {
            set instance [dict create]
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
                dict set instance [string tolower $key] $value
            }
            lappend diodes [list $name $anode $cathode $instance [string tolower $model]]
        } else {
            error "$path: cannot read '$line' in ddnwpsub"
        }
    }
    return [lmap diode $diodes {
        lassign $diode name anode cathode instance model
        if {![dict exists $models $model]} {
            error "$path: $name uses $model, which ddnwpsub does not define"
        }
        list $name $anode $cathode $instance [dict get $models $model]
    }]
}

# ngspice's level-1 diode in reverse bias with tlev=2. Each diode carries its area's saturation
# current and its sidewall's (jsw on pj, with ns = 1), both scaled from tnom with the band gap
# eg - gap1 T^2 / (T + gap2), plus the soft breakdown ibv exp(-(bv(T) - V) / (nbv vt)) where it has
# a bv. Under tlev=2 ngspice 45 takes eg as 1.16 eV by default, not the 1.11 eV of tlev 0 and 1,
# as its showmod prints. isr and its generation factor enter only ngspice 45's forward branch, so
# they are left out.
#
# The two diodes that ddnwpsub gives only capacitance still conduct: they have a bv and no ibv,
# so ngspice's default of 1 mA at bv with their nbv of 200 leaves about 1.2 fA at 25 C and 1.3 pA
# at 125 C, whatever the size. That is two thirds of the 10 x 4 um well's current at 25 C.
proc hand_current {area perimeter vdd temp} {
    set boltzmann 8.617333e-5
    set kelvin [expr {$temp + 273.15}]
    set vt [expr {$boltzmann * $kelvin}]
    set scope [dict create mf 1 abus $area pbs $perimeter xds 0.0]
    set total 0.0
    foreach diode [kit_diodes] {
        lassign $diode name anode cathode instance card
        if {[string tolower "$anode $cathode"] ne "bn nwell"} {
            error "$name runs from $anode to $cathode, not from the substrate bn to NWell"
        }
        set parameters [dict create is 1e-14 n 1 xti 3 jsw 0 ibv 1e-3 nbv 1 tcv 0 tnom 27 \
            tlev 0 gap1 7.02e-4 gap2 1108]
        dict for {key value} $card {
            dict set parameters $key [evaluate $value $scope]
        }
        if {[dict get $parameters tlev] != 2} {
            error "$name: tlev [dict get $parameters tlev], where this calculation needs 2"
        }
        if {![dict exists $parameters eg]} {
            dict set parameters eg 1.16
        }
        dict with parameters {}
        set nominal [expr {$tnom + 273.15}]
        set vtnom [expr {$boltzmann * $nominal}]
        set gap_nominal [expr {$eg - $gap1 * $nominal ** 2 / ($nominal + $gap2)}]
        set gap [expr {$eg - $gap1 * $kelvin ** 2 / ($kelvin + $gap2)}]
        set bottom_scale [expr {exp($gap_nominal / ($n * $vtnom) - $gap / ($n * $vt)
            + $xti / $n * log($kelvin / $nominal))}]
        set side_scale [expr {exp($gap_nominal / $vtnom - $gap / $vt + $xti * log($kelvin / $nominal))}]

        set diode_area [evaluate [dict get $instance area] $scope]
        set diode_pj [expr {[dict exists $instance pj] ? [evaluate [dict get $instance pj] $scope] : 0.0}]
        set current [expr {$is * $diode_area * $bottom_scale + $jsw * $diode_pj * $side_scale}]
        if {[dict exists $card bv]} {
            set breakdown [expr {$bv * (1 - $tcv * ($kelvin - $nominal))}]
            set current [expr {$current + $ibv * exp(-($breakdown - $vdd) / ($nbv * $vt))}]
        }
        set total [expr {$total + $current}]
    }
    return $total
}

# The line of the 10 x 4 um rectangle, run once
proc rectangle_line {} {
    global corners work rectangle
    if {![info exists rectangle]} {
        set rectangle [well_junction::line 40 28 $corners [file join $work rectangle]]
    }
    return $rectangle
}

test line-hand {the rectangle's line at both corners within 10 % of the hand calculation} -body {
    set failures {}
    dict for {name line} [rectangle_line] {
        dict with line {}
        set hand [hand_current 40 28 $vdd $temp]
        set ratio [expr {$current / $hand}]
        puts [format "%-18s line %.4e A, by hand %.4e A, ratio %.4f" $name $current $hand $ratio]
        if {abs($ratio - 1) > 0.10} {
            lappend failures $name
        }
    }
    set failures
} -result {}

test line-hand-resolves {a perimeter counted twice and a current doubled both fall outside 10 %} -body {
    set outside {}
    dict for {name line} [rectangle_line] {
        dict with line {}
        set twice [expr {[hand_current 40 56 $vdd $temp] / $current - 1}]
        set doubled [expr {2 * $current / [hand_current 40 28 $vdd $temp] - 1}]
        puts [format "%-18s perimeter counted twice %+.1f %%, current doubled %+.1f %%" $name \
            [expr {100 * $twice}] [expr {100 * $doubled}]]
        lappend outside [expr {$twice > 0.10}] [expr {$doubled > 0.10}]
    }
    set outside
} -result {1 1 1 1}

test line-power {power in pW is the current times the corner's vdd} -body {
    lmap {name line} [rectangle_line] {
        dict with line {}
        format "%s %.4f" $name [expr {$power / ($current * $vdd * 1e12)}]
    }
} -result {{typ_3p30V_25C 1.0000} {slow_3p00V_125C 1.0000}}

test line-sections {each corner's process picks its cornerDIO.lib section} -body {
    lmap {name line} [rectangle_line] {
        list $name [dict get $line model] [dict get $line section]
    }
} -result {{typ_3p30V_25C ddnwpsub dio_tt} {slow_3p00V_125C ddnwpsub dio_ss}}

# A subcircuit keeps its own defaults for a parameter it does not take, so twice the area
# must show as the hand's area term in ngspice.
test line-two-sizes {80 against 40 um2 at 28 um, the difference against the hand's} -body {
    set larger [well_junction::line 80 28 $corners [file join $work larger]]
    set failures {}
    dict for {name line} [rectangle_line] {
        dict with line {}
        set difference [expr {[dict get $larger $name current] - $current}]
        set hand [expr {[hand_current 80 28 $vdd $temp] - [hand_current 40 28 $vdd $temp]}]
        puts [format "%-18s 40 um2 more: %.4e A, by hand %.4e A" $name $difference $hand]
        if {abs($difference / $hand - 1) > 0.10} {
            lappend failures $name
        }
    }
    set failures
} -result {}

# ---- refusals of the line
test line-forward {a corner whose vdd forward-biases the junction} -body {
    well_junction::line 40 28 {forward {process tt vdd -0.5 temp 25}} [file join $work forward]
} -returnCodes error -match glob -result {forward: the junction current at -0.5 V is -* A, not a reverse current; see *}

test line-no-section {a process with no section in cornerDIO.lib} -body {
    well_junction::line 40 28 {odd {process xx vdd 3.3 temp 25}} [file join $work odd]
} -returnCodes error -match glob -result {*cornerDIO.lib has no section dio_xx}

test line-no-kit {PDK_ROOT holding no kit} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
} -body {
    well_junction::line 40 28 $corners [file join $work nokit_run]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no ihp-sg13g2 kit under *nokit}

test line-no-temp {a corner without its temperature} -body {
    well_junction::line 40 28 {bare {process tt vdd 3.3}} [file join $work bare]
} -returnCodes error -result {corner bare has no temp}

test line-zero-area {an area of 0} -body {
    well_junction::line 0 28 $corners [file join $work zero]
} -returnCodes error -result {the NWell area '0' is not a positive number}

# ---- logs
test log-pass {a run's measurements} -body {
    read_log junction_pass.log
} -result 1.770509e-15

test log-failed {the current's measurement failed} -body {
    read_log junction_failed.log
} -returnCodes error -match glob -result {the measurement current failed (find(AT) : out of interval); see *junction_failed.log}

test log-default-area {the subcircuit's own 3 x 3 um in place of the well} -body {
    read_log junction_default_area.log
} -returnCodes error -match glob -result {ddnwpsub got bottom_area 9.000000e+00 um2 instead of 40 um2; see *}

test log-no-current {no current among the measurements} -body {
    read_log junction_no_current.log
} -returnCodes error -match glob -result {*junction_no_current.log holds no measurement current}

test log-error {an error line beside good measurements} -body {
    read_log junction_error.log
} -returnCodes error -match glob -result {ngspice reported 'Error: no such vector i(vnwell)'; see *}

test log-empty {a log without measurements} -body {
    read_log junction_empty.log
} -returnCodes error -match glob -result {the log holds no measurements; see *junction_empty.log}

cleanupTests
