# Tap spacing of a placed block, from its DEF
# Usage: tclsh block/tap_spacing.tcl DEF TAP_LEF

source [file join [file dirname [file dirname [file normalize [info script]]]] generator cell.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator lef_sites.tcl]
source [file join [file dirname [file normalize [info script]]] def_reader.tcl]

namespace eval taps {
    variable tap hv_tap
}

# Rows and tap positions in um: rows as {name x y end}, taps as {x y}
proc taps::read_def {path} {
    variable tap
    lassign [def_reader::read_def $path] rows components
    set placed {}
    foreach component $components {
        lassign $component name master x y
        if {$master ne $tap} {
            continue
        }
        if {$x eq ""} {
            error "$path: tap $name is not placed"
        }
        lappend placed [list $x $y]
    }
    return [list $rows $placed]
}

# Failures of every row, and the widest gap {gap row from to}
proc taps::judge {rows placed width pitch} {
    set failures {}
    set widest {}
    set tolerance 1e-6
    foreach row $rows {
        lassign $row name start y end
        set xs [lsort -real [lmap point $placed {
            if {abs([lindex $point 1] - $y) > $tolerance} continue
            lindex $point 0
        }]]
        if {[llength $xs] == 0} {
            lappend failures "row $name holds no tap"
            continue
        }
        if {abs([lindex $xs 0] - $start) > $tolerance} {
            lappend failures [format "row %s: no tap at its start, %.2f um; the first is at %.2f um" \
                $name $start [lindex $xs 0]]
        }
        if {abs([lindex $xs end] + $width - $end) > $tolerance} {
            lappend failures [format "row %s: no tap at its end, %.2f um; the last ends at %.2f um" \
                $name $end [expr {[lindex $xs end] + $width}]]
        }
        foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
            set gap [expr {$to - $from}]
            if {$widest eq "" || $gap > [lindex $widest 0]} {
                set widest [list $gap $name $from $to]
            }
            if {$gap > $pitch + $tolerance} {
                lappend failures [format "row %s: taps at %.2f and %.2f um lie %.2f um apart, more than %g um" \
                    $name $from $to $gap $pitch]
            }
        }
    }
    return [list $failures $widest]
}

proc taps::check {def lef} {
    variable tap
    set width [dict get [zeox::lef_sites $lef] width]
    lassign [read_def $def] rows placed
    lassign [judge $rows $placed $width $zeox::tpl(tap_pitch)] failures widest
    puts [format "%d rows, %d taps" [llength $rows] [llength $placed]]
    if {$widest ne ""} {
        puts [format "widest gap %.2f um, in row %s from %.2f to %.2f um" {*}$widest]
    }
    foreach failure $failures {
        puts "FAIL $failure"
    }
    if {[llength $failures] > 0} {
        error [expr {[llength $failures] == 1 ? "1 tap spacing failure" : "[llength $failures] tap spacing failures"}]
    }
    puts "PASS every row starts and ends with $tap, taps at most $zeox::tpl(tap_pitch) um apart"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/tap_spacing.tcl DEF TAP_LEF"
        exit 2
    }
    if {[catch {taps::check {*}$argv} message]} {
        flush stdout
        puts stderr "tap spacing: $message"
        exit 1
    }
}
