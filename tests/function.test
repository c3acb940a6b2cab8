# The flip-flop's function bench: the CDL copy, the runner's judging and refusals, and its runs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cdl_spice.tcl]
source [file join $root char function.tcl]

set cases [file join $root tests cases function]
set work [file join $root build tests function]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a Tcl script as make does, with env settings before it; returns its exit code and output
proc script {arguments {settings {}}} {
    set status 0
    try {
        set text [exec env {*}$settings [info nameofexecutable] {*}$arguments 2>@1]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $text]
}

proc runner {netlist output {settings {}}} {
    global root
    return [script [list [file join $root char function.tcl] $netlist $output] $settings]
}

# lines that say why a run failed
proc reasons {text} {
    return [regexp -all -inline -line {^(?:FAIL|function:|cdl_spice:).*$} $text]
}

# CDL copy
test copy-cards {MOS cards become X cards, with m = 2 and a continued card kept} -body {
    lsearch -all -inline [split [cdl_spice::convert [file join $cases two_fingers.cdl]] \n] X*
} -result {{XMN0 D1 G VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1} {XMN1 D2 G VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=2}}

test copy-missing {no CDL at the path} -body {
    script [list [file join $root char cdl_spice.tcl] [file join $cases absent.cdl] [file join $work absent.spice]]
} -match glob -result {1 {cdl_spice: *absent.cdl: no such CDL*}}

test copy-garbled {a MOS card with a field that is no parameter} -body {
    script [list [file join $root char cdl_spice.tcl] [file join $cases garbled.cdl] [file join $work garbled.spice]]
} -match glob -result {1 {cdl_spice: *garbled.cdl: line 3: cannot read 'fast' as a parameter*}}

test copy-unknown-card {a resistor card, which the copy does not read} -body {
    cdl_spice::convert [file join $cases resistor.cdl]
} -returnCodes error -match glob -result {*resistor.cdl: line 4: cannot read 'R0 Y VDD 10k'}

test copy-case-nets {a port D and an inner net d} -body {
    cdl_spice::convert [file join $cases case_nets.cdl]
} -returnCodes error -match glob -result {*case_nets.cdl: line 3: nets D and d differ only in case*}

# The kit's subcircuit declares m and hands it to the PSP device as mult.
test copy-fingers-current {two fingers carry twice the drain current of one in ngspice} -body {
    set folder [spice::folder [file join $work two_fingers]]
    cdl_spice::write [file join $cases two_fingers.cdl] [file join $folder two_fingers.spice]
    file copy [file join $cases two_fingers.sp] $folder
    set text [spice::finish [spice::start $folder two_fingers.sp] $folder]
    if {![regexp -line {^ratio = (\S+)$} $text -> ratio]} {
        error "no ratio in [file join $folder ngspice.log]"
    }
    format %.4f $ratio
} -result 2.0000

# Judging, with made-up numbers
test level-high-inside {Q 1 mV above 90 % of 3.3 V} -body {
    function::judge_level capture_1 Q 2.971 3.3 1
} -result {}

test level-high-outside {Q 1 mV below 90 % of 3.3 V} -body {
    function::judge_level capture_1 Q 2.969 3.3 1
} -result {capture_1: Q is 2.969 V, below 2.970 V}

test level-low-inside {Q_N 1 mV below 10 % of 3.0 V} -body {
    function::judge_level capture_1 Q_N 0.299 3.0 0
} -result {}

test level-low-outside {Q_N 1 mV above 10 % of 3.0 V} -body {
    function::judge_level capture_1 Q_N 0.301 3.0 0
} -result {capture_1: Q_N is 0.301 V, above 0.300 V}

test delay-inside {a delay 1 ps short of its limit} -body {
    function::judge_delay clock_to_q_rise 1.399e-9
} -result {}

test delay-outside {a delay 1 ps past its limit} -body {
    function::judge_delay clock_to_q_rise 1.401e-9
} -result {clock_to_q_rise is 1401.0 ps, outside 0 to 1400 ps}

test delay-negative {a target crossing before its trigger} -body {
    function::judge_delay clock_to_q_fall -2e-12
} -result {clock_to_q_fall is -2.0 ps, outside 0 to 1400 ps}

# Logs: a passing run's log at typ, and that log with one line changed
set pass_log [read_text [file join $cases typ_pass.log]]

proc log_failures {text} {
    return [lindex [function::check 3.3 $text] 0]
}

test log-passes {the passing log} -body {
    function::check 3.3 $pass_log
} -result {{} {events_passed 14 events clock_to_q_rise 0.5182 ns clock_to_q_fall 0.4582 ns reset_to_q_clock_high 0.3990 ns reset_to_q_clock_low 0.7294 ns}}

test log-missing-line {the line of clock_to_q_fall taken out} -body {
    log_failures [regsub -line {^clock_to_q_fall .*$} $pass_log ""]
} -result {{no measurement clock_to_q_fall}}

test log-missing-level {the line of qn_hold_low_0 taken out} -body {
    log_failures [regsub -line {^qn_hold_low_0 .*$} $pass_log ""]
} -result {{hold_low_0: no measurement qn_hold_low_0}}

test log-garbled-line {a letter O in the value of q_hold_low_1} -body {
    log_failures [regsub -line {^(q_hold_low_1\s+=\s+)\S+} $pass_log {\13.3O0000e+00}]
} -match glob -result {{line *: cannot read the measurement 'q_hold_low_1 *3.3O0000e+00'}}

test log-failed-measurement {reset_to_q_clock_low failed, as ngspice prints it} -body {
    set text [regsub -line {^reset_to_q_clock_low=.*$} $pass_log \
        "Error: measure  reset_to_q_clock_low  trig(TRIG) : out of interval\n .meas tran reset_to_q_clock_low failed!"]
    log_failures $text
} -result {{reset_to_q_clock_low failed in ngspice: trig(TRIG) : out of interval}}

test log-no-results {a log that ends before the results} -body {
    log_failures [join [lrange [split $pass_log \n] 0 20] \n]
} -result {{the log holds no measurements}}

test log-other-error {an error line of ngspice beside complete results} -body {
    log_failures "Error: no such vector xdut.d\n$pass_log"
} -result {{ngspice: Error: no such vector xdut.d}}

test log-unjudged {a measurement that nothing judges} -body {
    log_failures [regsub -line {^(clock_to_q_rise .*)$} $pass_log "\\1\nextra_level         =  1.000000e+00"]
} -result {{the bench measures extra_level, which nothing judges}}

# The runner's refusals, each as a whole run
test runner-no-netlist {a netlist that does not exist} -body {
    runner [file join $work absent.spice] [file join $work absent.txt]
} -match glob -result {1 {*function: no netlist at *absent.spice*}}

test runner-wrong-ports {a hv_dfrbp_1 with CLK and D swapped} -body {
    runner [file join $cases wrong_ports.spice] [file join $work wrong_ports.txt]
} -match glob -result {1 {*function: *wrong_ports.spice: hv_dfrbp_1 has the ports CLK D RESET_B Q Q_N VDD VSS, and the bench connects D CLK*}}

test runner-no-ngspice {a PATH without ngspice} -body {
    file mkdir [file join $work empty]
    runner [file join $cases transparent.spice] [file join $work empty.txt] [list PATH=[file join $work empty]]
} -match glob -result {1 {*function: ngspice is not on PATH*}}

test runner-nokit {a PDK_ROOT without the kit} -body {
    runner [file join $cases transparent.spice] [file join $work nokit.txt] [list PDK_ROOT=[file join $work nokit]]
} -match glob -result {1 {*function: no ihp-sg13g2 kit under *nokit*}}

test runner-failed-events {a hv_dfrbp_1 whose Q follows D: hold events fail and no figures are written} -body {
    lassign [runner [file join $cases transparent.spice] [file join $work transparent.txt]] status text
    list $status [lsearch -all -inline [reasons $text] {FAIL typ_3p30V_25C: hold_high_1: *}] \
        [file exists [file join $work transparent.txt]]
} -result {1 {{FAIL typ_3p30V_25C: hold_high_1: Q is 0.000 V, below 2.970 V} {FAIL typ_3p30V_25C: hold_high_1: Q_N is 3.300 V, above 0.330 V}} 0}

# The bench on a fresh copy of cells/hv_dfrbp_1.cdl, run once for the three tests below
proc schematic_run {} {
    global root work schematic
    if {![info exists schematic]} {
        set netlist [file join $work hv_dfrbp_1.spice]
        if {[catch {cdl_spice::write [file join $root cells hv_dfrbp_1.cdl] $netlist} message]} {
            set schematic [list 1 "cdl_spice: $message"]
        } else {
            set schematic [runner $netlist [file join $work schematic.txt]]
        }
        puts [lindex $schematic 1]
    }
    return $schematic
}

test function-schematic {every event passes at both corners on the CDL's copy} -body {
    lassign [schematic_run] status text
    list $status [reasons $text]
} -result {0 {}}

test function-figures {the figures file holds each corner's figures} -body {
    schematic_run
    set lines [lrange [split [string trim [read_text [file join $work schematic.txt]]] \n] 1 end]
    lmap line $lines {lreplace $line 2 2}
} -result {{typ_3p30V_25C events_passed events} {typ_3p30V_25C clock_to_q_rise ns} {typ_3p30V_25C clock_to_q_fall ns} {typ_3p30V_25C reset_to_q_clock_high ns} {typ_3p30V_25C reset_to_q_clock_low ns} {slow_3p00V_125C events_passed events} {slow_3p00V_125C clock_to_q_rise ns} {slow_3p00V_125C clock_to_q_fall ns} {slow_3p00V_125C reset_to_q_clock_high ns} {slow_3p00V_125C reset_to_q_clock_low ns}}

# First crossing of level after a time, by straight lines between the written points
proc crossing {times values level after direction} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time <= $after} {
            continue
        }
        set before [lindex $values $index-1]
        set value [lindex $values $index]
        if {($direction eq "rise" && $before < $level && $value >= $level)
                || ($direction eq "fall" && $before > $level && $value <= $level)} {
            set previous [lindex $times $index-1]
            return [expr {$previous + ($time - $previous) * ($level - $before) / ($value - $before)}]
        }
    }
    error "no $direction through $level after $after"
}

test clock-to-q-waves {clock-to-Q at typ from the same run's waveforms, within 1 %} -body {
    schematic_run
    set figures [dict create]
    foreach line [split [read_text [file join $work schematic.txt]] \n] {
        if {[lindex $line 0] eq "typ_3p30V_25C"} {
            dict set figures [lindex $line 1] [expr {[lindex $line 2] * 1e-9}]
        }
    }
    set columns {time clk d reset_b q q_n}
    set data [dict create]
    set rows [lrange [split [string trim [read_text [file join $work schematic typ_3p30V_25C waves.txt]]] \n] 1 end]
    foreach row $rows {
        foreach name $columns value $row {
            dict lappend data $name $value
        }
    }
    set half [expr {[dict get [corners::settings $function::limits] typ_3p30V_25C vdd] / 2.0}]
    set mismatches {}
    foreach {name after direction} {clock_to_q_rise 4e-9 rise clock_to_q_fall 14e-9 fall} {
        set edge [crossing [dict get $data time] [dict get $data clk] $half $after rise]
        set output [crossing [dict get $data time] [dict get $data q] $half $after $direction]
        set delay [expr {$output - $edge}]
        set measured [dict get $figures $name]
        if {abs($delay - $measured) > 0.01 * $measured} {
            lappend mismatches [format "%s: %.1f ps by .meas, %.1f ps from the waveforms" \
                $name [expr {$measured * 1e12}] [expr {$delay * 1e12}]]
        }
    }
    set mismatches
} -result {}

# ---- On the extracted layout ----
# The same bench on signoff's extraction of hv_dfrbp_1. It fails while the cell has no layout,
# since signoff extract then writes no netlist.
proc extracted_run {} {
    global root work
    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/zeox.toml hv_dfrbp_1 2>@1
    } trap CHILDSTATUS {text} {
        return [list 1 "FAIL signoff extract: $text"]
    } finally {
        cd $here
    }
    set result [runner [file join $root build extracted hv_dfrbp_1.spice] [file join $work extracted.txt]]
    puts [lindex $result 1]
    return $result
}

test function-extracted {every event passes at both corners on the extracted hv_dfrbp_1} -body {
    lassign [extracted_run] status text
    list $status [reasons $text]
} -result {0 {}}

cleanupTests
