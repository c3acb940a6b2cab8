# OpenSTA's dynamic power of one flop against an ngspice run of its extraction, at typ
# Usage: tclsh char/flop_power.tcl LIBERTY CELL...

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir spice.tcl]
source [file join $char_dir corners.tcl]
source [file join $char_dir config.tcl]
source [file join $char_dir benches.tcl]
source [file join $char_dir flop_benches.tcl]

namespace eval flop_power {
    variable root $spice::root
    variable configuration [file join $root signoff zeox.toml]
    variable netlists [file join $root build extracted]
    variable runs [file join $root build flop_power]
    variable corner typ_3p30V_25C
    variable pins {CLK D RESET_B Q Q_N}

    # OpenSTA's dynamic energy per cycle may differ from ngspice's by this share either way
    variable tolerance 0.15

    # the operating point of both sides: clock period (ns), input transition (20 to 80 %, ns)
    # and the load on Q and on Q_N (pF)
    variable period 100.0
    variable transition 0.2
    variable load 0.01

    # cycles run before the measured ones, the measured cycles, and the hold after them (ns);
    # the measured count must be even, so that Q rises as often as it falls
    variable settle_cycles 2
    variable cycles 4
    variable hold 100.0
    variable reset_release 5.0
}

# Checks

proc flop_power::number {what text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "cannot read the $what '$text'"
    }
    return $text
}

# 1 when OpenSTA's figure is within the tolerance of ngspice's, either way, and 0 past it
proc flop_power::judge {opensta ngspice} {
    variable tolerance
    foreach {what figure} [list "OpenSTA energy" $opensta "ngspice energy" $ngspice] {
        number $what $figure
        if {$figure <= 0} {
            error "the $what $figure is not above zero"
        }
    }
    return [expr {abs($opensta / $ngspice - 1) <= $tolerance}]
}

proc flop_power::check_tools {} {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    spice::check_ngspice
    spice::check_kit
}

proc flop_power::netlist {cell} {
    variable netlists
    variable pins
    set path [file join $netlists $cell.spice]
    set ports [benches::ports $cell $path]
    if {[lsort $ports] ne [lsort [concat $pins VDD VSS]]} {
        error "$cell: the netlist has the ports $ports, not $pins VDD VSS"
    }
    return [list $path $ports]
}

proc flop_power::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# OpenSTA

proc flop_power::verilog {cell} {
    variable pins
    set connections [join [lmap pin $pins {format ".%s(%s)" $pin $pin}] ", "]
    set lines [list "module flop_power_top ([join $pins {, }]);"]
    foreach pin $pins {
        lappend lines "  [expr {$pin in {Q Q_N} ? {output} : {input}}] $pin;"
    }
    lappend lines "  $cell flop ($connections);" "endmodule"
    return [join $lines \n]\n
}

# D toggles once a cycle and RESET_B stays high. OpenSTA gives Q and Q_N the activity of D,
# at most one toggle per clock period, and the script prints what it found for both.
proc flop_power::sta_script {liberty cell verilog} {
    variable period
    variable transition
    variable load
    return [string map [list @liberty [list $liberty] @verilog [list $verilog] @cell $cell @period $period \
        @transition $transition @load $load] {# one @cell clocked every @period ns, written by char/flop_power.tcl
read_liberty @liberty
if {[llength [get_lib_cells -quiet */@cell]] == 0} {
    puts "flop_power: the Liberty has no cell @cell"
    exit 1
}
read_verilog @verilog
link_design flop_power_top

create_clock -name clk -period @period [get_ports CLK]
set_clock_transition @transition [get_clocks clk]
set_input_transition @transition [get_ports {CLK D RESET_B}]
set_load @load [get_ports {Q Q_N}]
set_power_activity -input_ports D -activity 1 -duty 0.5
set_power_activity -input_ports RESET_B -activity 0 -duty 1

report_power -digits 6
foreach pin {Q Q_N} {
    puts "flop_power activity $pin [lrange [get_property [get_pins flop/$pin] activity] 0 1]"
}
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage
puts "flop_power power $internal $switching $leakage"
}]
}

# Internal, switching and leakage power (W) and the toggles per second of Q and Q_N from
# sta's output
proc flop_power::read_sta {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match "flop_power *" $line]} {
            continue
        }
        if {[regexp {^flop_power activity (Q|Q_N) (\S+) (\S+)$} $line -> pin density duty]} {
            dict set result activity $pin [number "$pin activity" $density]
        } elseif {[regexp {^flop_power power (\S+) (\S+) (\S+)$} $line -> internal switching leakage]} {
            foreach name {internal switching leakage} {
                dict set result $name [number "$name power" [set $name]]
            }
        } else {
            error "cannot read sta's line '$line'"
        }
    }
    foreach key {internal switching leakage} {
        if {![dict exists $result $key]} {
            error "sta gave no $key power"
        }
    }
    foreach pin {Q Q_N} {
        if {![dict exists $result activity $pin]} {
            error "sta gave no activity for $pin"
        }
    }
    return $result
}

proc flop_power::opensta {liberty cell folder} {
    variable period
    set verilog [file join $folder flop_power_top.v]
    set script [file join $folder power.tcl]
    set log [file join $folder sta.log]
    foreach {path text} [list $verilog [verilog $cell] $script [sta_script $liberty $cell $verilog]] {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    try {
        exec sta -no_init -exit $script > $log 2>@1
    } trap CHILDSTATUS {message options} {
        set reason ""
        regexp -line {^(Error.*|flop_power: .*)$} [read_text $log] -> reason
        error "sta exited with status [lindex [dict get $options -errorcode] 2] ($reason); see $log"
    }
    if {[catch {read_sta [read_text $log]} result]} {
        error "$result; see $log"
    }

    set wanted [expr {1e9 / $period}]
    dict for {pin density} [dict get $result activity] {
        if {abs($density / $wanted - 1) > 1e-3} {
            error [format "OpenSTA gives %s %.4g toggles per second, where the bench has %.4g; see %s" \
                $pin $density $wanted $log]
        }
    }
    foreach key {internal switching} {
        if {[dict get $result $key] <= 0} {
            error "OpenSTA gives $key power [dict get $result $key] W; see $log"
        }
    }
    dict set result energy [expr {([dict get $result internal] + [dict get $result switching]) * $period * 1e-9}]
    return $result
}

# ngspice

# Clock rises of the run (ns), those of the settling cycles first
proc flop_power::clock_rises {} {
    variable period
    variable settle_cycles
    variable cycles
    return [lmap k [benches::range [expr {$settle_cycles + $cycles}]] {expr {$period / 2 + $k * $period}}]
}

# The measured cycles run from an eighth of a period before their first clock rise to the same
# point of the next, which no edge comes near
proc flop_power::window {} {
    variable period
    variable settle_cycles
    variable cycles
    set rises [clock_rises]
    set begin [expr {[lindex $rises $settle_cycles] - $period / 8}]
    return [list $begin [expr {$begin + $cycles * $period}]]
}

# The clock rises at the middle of each period and falls half a period later, and D toggles in
# the middle of every low phase, so each cycle captures a new value and both outputs switch.
# The largest step is the flop benches' 20 ps. On hv_dfrbp_1 a 10 ps step moved the measured
# charge by 0.02 % and a 100 ps step by 0.6 %.
proc flop_power::deck {cell netlist ports setting} {
    variable period
    variable transition
    variable load
    variable cycles
    variable settle_cycles
    variable hold
    variable reset_release
    set vdd [dict get $setting vdd]
    set rises [clock_rises]
    set clock {}
    set data {}
    foreach rise $rises {
        lappend clock [list $rise $transition] [list [expr {$rise + $period / 2}] $transition]
        lappend data [list [expr {$rise - $period / 4}] $transition]
    }
    lappend data [list [expr {[lindex $rises end] + 3 * $period / 4}] $transition]
    lassign [window] begin end
    set stop [expr {$end + $hold}]

    set lines [list [format "* %s: supply energy of %d clock cycles at %g ns" $cell $cycles $period] \
        ".lib cornerMOShv.lib mos_[dict get $setting process]" ".temp [dict get $setting temp]" \
        ".include $netlist" "Vvdd vdd 0 $vdd" \
        "V_d d 0 [flop::wave $vdd 0 $data]" \
        "V_clk clk 0 [flop::wave $vdd 0 $clock]" \
        "V_reset_b reset_b 0 [flop::wave $vdd 0 [list [list $reset_release $transition]]]" \
        [format "C_q q 0 %gp" $load] [format "C_q_n q_n 0 %gp" $load] \
        [benches::instance 0 $cell $ports [dict create D d CLK clk RESET_B reset_b Q q Q_N q_n VDD vdd]] \
        ".meas tran charge integ i(vvdd) from=${begin}n to=${end}n" \
        ".meas tran hold_current avg i(vvdd) from=[expr {$end + $hold / 2}]n to=${stop}n"]
    foreach k [benches::range $cycles] {
        set at [expr {[lindex $rises $settle_cycles+$k] + $period / 4}]
        lappend lines ".meas tran q_$k find v(q) at=${at}n" ".meas tran q_n_$k find v(q_n) at=${at}n"
    }
    lappend lines ".control" [format "tran %gn %gn 0 %gn" $config::step $stop $config::flop_max_step] "quit" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# The supply's dynamic energy per cycle (J), its hold current (A) and the output levels, from
# the run's log
proc flop_power::read_log {text log vdd} {
    variable cycles
    variable settle_cycles
    # ngspice prints the window after an integ or avg result, which spice::measurements does
    # not read, so it is cut off first
    regsub -all -line {^(\s*\w+\s*=\s*\S+)\s+from=\s*\S+\s+to=\s*\S+\s*$} $text {\1} text
    if {[catch {spice::measurements $text} result]} {
        error "$result; see $log"
    }
    lassign $result values failed errors
    if {[llength $errors] > 0} {
        error "ngspice reported '[lindex $errors 0]'; see $log"
    }
    dict for {name reason} $failed {
        error "the measurement $name failed ($reason); see $log"
    }
    set names {charge hold_current}
    foreach k [benches::range $cycles] {
        lappend names q_$k q_n_$k
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$log holds no measurement $name"
        }
        number $name [dict get $values $name]
    }

    # by measured capture k, D has toggled settle_cycles + k + 1 times from low
    set margin [expr {$config::level_margin * $vdd}]
    foreach k [benches::range $cycles] {
        set stored [expr {($settle_cycles + $k + 1) % 2}]
        foreach output {q q_n} expected [list $stored [expr {1 - $stored}]] {
            set level [dict get $values ${output}_$k]
            if {abs($level - $expected * $vdd) > $margin} {
                error [format "%s is at %.3f V after measured capture %d, where it should be at %g V; see %s" \
                    [string toupper $output] $level [expr {$k + 1}] [expr {$expected * $vdd}] $log]
            }
        }
    }

    lassign [window] begin end
    set static [expr {[dict get $values hold_current] * ($end - $begin) * 1e-9}]
    set energy [expr {-$vdd * ([dict get $values charge] - $static) / $cycles}]
    if {$energy <= 0} {
        error "the supply gives $energy J per cycle; see $log"
    }
    return [dict create energy $energy hold_current [dict get $values hold_current]]
}

proc flop_power::ngspice {cell netlist ports setting folder} {
    set deck [file join $folder energy.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $cell $netlist $ports $setting]
    close $handle
    set text [spice::finish [spice::start $folder energy.sp] $folder]
    return [read_log $text [file join $folder ngspice.log] [dict get $setting vdd]]
}

# The comparison

# Both sides count the energy that VDD delivers: the flop's internal energy and the CV2 of
# whichever output rises. OpenSTA gives the latter as the switching power of Q and Q_N, half
# CV2 per toggle of each. It gives the nets of the top-level inputs no switching power, and in
# the bench their charge comes from the ideal sources, not from VDD. Leakage stays out of both,
# and ngspice's is the mean supply current over the second half of the hold, with no edge,
# times the measured cycles' length. That current came out at about 76 pA for both flops, far
# above their leakage but only about 3e-5 of the measured charge.
proc flop_power::compare {liberty cell setting folder} {
    lassign [netlist $cell] path ports
    spice::folder $folder
    set opensta [opensta $liberty $cell $folder]
    set simulated [ngspice $cell $path $ports $setting $folder]
    set sta_energy [dict get $opensta energy]
    set spice_energy [dict get $simulated energy]
    return [dict create opensta $sta_energy ngspice $spice_energy ratio [expr {$sta_energy / $spice_energy}] \
        pass [judge $sta_energy $spice_energy] internal [dict get $opensta internal] \
        switching [dict get $opensta switching] leakage [dict get $opensta leakage] \
        hold_current [dict get $simulated hold_current]]
}

# Every cell against its simulation; prints each cell's figures and fails past the tolerance
proc flop_power::check {liberty cells {folder ""}} {
    variable configuration
    variable corner
    variable runs
    variable tolerance
    variable period
    variable cycles
    if {$folder eq ""} {
        set folder $runs
    }
    if {![file readable $liberty]} {
        error "no Liberty at $liberty"
    }
    if {[llength $cells] == 0} {
        error "no cell to compare"
    }
    if {$cycles < 2 || $cycles % 2} {
        error "the measured cycles must be an even count, not $cycles"
    }
    set settings [corners::settings $configuration]
    if {![dict exists $settings $corner]} {
        error "$configuration has no corner $corner"
    }
    set setting [dict get $settings $corner]

    # the Liberty must be of the corner that the bench simulates
    if {![regexp {\mnom_voltage\s*:\s*([^;\s]+)\s*;} [read_text $liberty] -> voltage]} {
        error "$liberty has no nom_voltage"
    }
    if {[number "nom_voltage of $liberty" $voltage] != [dict get $setting vdd]} {
        error "$liberty has a nom_voltage of $voltage V, and $corner [dict get $setting vdd] V"
    }
    foreach cell $cells {
        netlist $cell
    }
    check_tools

    set results [dict create]
    set failures {}
    foreach cell $cells {
        if {[catch {compare $liberty $cell $setting [file join $folder $cell]} result]} {
            error "$cell: $result"
        }
        dict set results $cell $result
        puts [format "%s: OpenSTA %.4f pJ per cycle (internal %.4f, switching %.4f), ngspice %.4f pJ, ratio %.4f" \
            $cell [expr {[dict get $result opensta] * 1e12}] \
            [expr {[dict get $result internal] * $period * 1e-9 * 1e12}] \
            [expr {[dict get $result switching] * $period * 1e-9 * 1e12}] \
            [expr {[dict get $result ngspice] * 1e12}] [dict get $result ratio]]
        if {![dict get $result pass]} {
            lappend failures [format "%s ratio %.4f" $cell [dict get $result ratio]]
        }
    }
    if {[llength $failures] > 0} {
        error [format "past %g %% of ngspice: %s" [expr {100 * $tolerance}] [join $failures {, }]]
    }
    puts [format "PASS every cell within %g %% of ngspice, at %s and %g ns" [expr {100 * $tolerance}] $corner $period]
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/flop_power.tcl LIBERTY CELL..."
        exit 2
    }
    if {[catch {flop_power::check [file normalize [lindex $argv 0]] [lrange $argv 1 end]} message]} {
        flush stdout
        puts stderr "flop power: $message"
        exit 1
    }
}
