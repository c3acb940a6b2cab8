# Runs the function bench of hv_dfrbp_1 at every corner of the specification and judges each event
# Usage: tclsh char/function.tcl NETLIST OUTPUT

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval function {
    variable root $spice::root
    variable bench [file join $root char benches hv_dfrbp_1_function.sp]
    variable limits [file join $root signoff zeox.limits.toml]
    variable ports {D CLK RESET_B Q Q_N VDD VSS}

    # Q after each event of the bench, 1 for high; Q_N must be the opposite
    variable events {
        capture_1              1
        hold_high_1            1
        hold_low_1             1
        capture_0              0
        hold_high_0            0
        hold_low_0             0
        set_before_reset       1
        reset_clock_high       0
        release_clock_high     0
        capture_after_reset    1
        reset_clock_low        0
        reset_across_edge      0
        release_after_edge     0
        capture_after_release  1
    }

    variable delays {clock_to_q_rise clock_to_q_fall reset_to_q_clock_high reset_to_q_clock_low}

    # a level passes within 10 % of its rail
    variable margin 0.10

    # A delay must end before the level check after its edge. The shortest such gap in the
    # bench is 1.4 ns, from the reset at 27 ns to its check at 28.4 ns.
    variable delay_max 1.4e-9
}

# The netlist must define hv_dfrbp_1 with the ports in the order that the bench connects
proc function::check_netlist {path} {
    variable ports
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\s*\+} $text " "]
    if {![regexp -nocase -line {^\s*\.subckt\s+hv_dfrbp_1\s+(.*)$} $text -> found]} {
        error "$path has no .subckt hv_dfrbp_1"
    }
    set found [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $found] *=*]
    if {[string toupper $found] ne $ports} {
        error "$path: hv_dfrbp_1 has the ports $found, and the bench connects $ports"
    }
}

# A failure message for one level, or nothing when it passes
proc function::judge_level {event pin value vdd high} {
    variable margin
    if {$high} {
        set limit [expr {(1.0 - $margin) * $vdd}]
        if {$value < $limit} {
            return [format "%s: %s is %.3f V, below %.3f V" $event $pin $value $limit]
        }
    } else {
        set limit [expr {$margin * $vdd}]
        if {$value > $limit} {
            return [format "%s: %s is %.3f V, above %.3f V" $event $pin $value $limit]
        }
    }
    return ""
}

# A failure message for one delay, or nothing when it passes
proc function::judge_delay {name value} {
    variable delay_max
    if {$value <= 0.0 || $value > $delay_max} {
        return [format "%s is %.1f ps, outside 0 to %.0f ps" $name [expr {$value * 1e12}] [expr {$delay_max * 1e12}]]
    }
    return ""
}

# Why a measurement is not in the results
proc function::absent {failed name} {
    if {[dict exists $failed $name]} {
        return "$name failed in ngspice: [dict get $failed $name]"
    }
    return "no measurement $name"
}

# Judges the log of one corner: its failures, and its figures as name, value and unit
proc function::check {vdd text} {
    variable events
    variable delays
    if {[catch {spice::measurements $text} result]} {
        return [list [list $result] {}]
    }
    lassign $result values failed errors
    set failures [lmap line $errors {string cat "ngspice: " $line}]

    set passed 0
    foreach {event high} $events {
        set fails 0
        foreach {pin name expected} [list Q q_$event $high Q_N qn_$event [expr {!$high}]] {
            if {![dict exists $values $name]} {
                lappend failures "$event: [absent $failed $name]"
                incr fails
                continue
            }
            set message [judge_level $event $pin [dict get $values $name] $vdd $expected]
            if {$message ne ""} {
                lappend failures $message
                incr fails
            }
            dict unset values $name
        }
        if {$fails == 0} {
            incr passed
        }
    }
    set figures [list events_passed $passed events]

    foreach name $delays {
        if {![dict exists $values $name]} {
            lappend failures [absent $failed $name]
            continue
        }
        set value [dict get $values $name]
        set message [judge_delay $name $value]
        if {$message ne ""} {
            lappend failures $message
        }
        lappend figures $name [format %.4f [expr {$value * 1e9}]] ns
        dict unset values $name
    }

    foreach name [dict keys $values] {
        lappend failures "the bench measures $name, which nothing judges"
    }
    return [list $failures $figures]
}

# Writes the run folder of one corner: the project's spiceinit, the bench and its two includes
proc function::prepare {folder netlist corner setting} {
    variable bench
    spice::folder $folder
    file copy $bench [file join $folder bench.sp]
    file copy $netlist [file join $folder dut.spice]
    set handle [open [file join $folder corner.spice] w]
    puts $handle "* $corner"
    puts $handle ".lib cornerMOShv.lib mos_[dict get $setting process]"
    puts $handle ".param vdd=[dict get $setting vdd]"
    puts $handle ".temp [dict get $setting temp]"
    close $handle
}

proc function::run {netlist output} {
    variable limits
    variable events
    set start [clock milliseconds]
    try {
        spice::check_ngspice
        spice::check_kit
        check_netlist $netlist
        set corners [corners::settings $limits]
        file delete $output
        set base [file rootname $output]

        set folders [dict create]
        dict for {corner setting} $corners {
            set folder [file join $base $corner]
            prepare $folder $netlist $corner $setting
            dict set folders $corner $folder
        }
        lassign [spice::run_all $folders bench.sp] logs failures

        puts "hv_dfrbp_1 function bench on $netlist"
        set lines [list "# hv_dfrbp_1 function bench on $netlist: corner, figure, value, unit"]
        dict for {corner text} $logs {
            lassign [check [dict get $corners $corner vdd] $text] corner_failures figures
            foreach message $corner_failures {
                lappend failures "$corner: $message"
            }
            set summary {}
            foreach {name value unit} $figures {
                lappend lines "$corner $name $value $unit"
                if {$name eq "events_passed"} {
                    lappend summary "$value of [expr {[llength $events] / 2}] events pass"
                } else {
                    lappend summary "$name $value $unit"
                }
            }
            puts "$corner: [join $summary {, }]"
        }

        if {[llength $failures] > 0} {
            foreach message $failures {
                puts "FAIL $message"
            }
            error "[llength $failures] failures; see the run folders under $base"
        }

        file mkdir [file dirname $output]
        set handle [open $output w]
        puts $handle [join $lines \n]
        close $handle
        puts "PASS every event at [join [dict keys $corners] { and }]; figures in $output"
    } finally {
        puts [format "wall time %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/function.tcl NETLIST OUTPUT"
        exit 2
    }
    if {[catch {function::run {*}$argv} message]} {
        flush stdout
        puts stderr "function: $message"
        exit 1
    }
}
