# The characteriser's pool of ngspice sessions: the same Liberty from one session as from
# three, and a unit that cannot run stops the run with its name

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]

set work [file join $root build tests pool]
set cells {hv_inv_1 hv_nand2_1 hv_tielo}
file delete -force $work
file mkdir $work

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# Runs the characteriser as make does, with its runs in a folder of the test's own. Returns
# its exit status and everything it printed.
proc characterise {jobs out options cells} {
    global root work
    set status [catch {exec [info nameofexecutable] [file join $root char characterise.tcl] -jobs $jobs \
        -runs [file join $work runs_$out] {*}$options [file join $work $out] {*}$cells 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# ---- the same Liberty whatever the number of sessions

set one [characterise 1 jobs_1 {} $cells]
set three [characterise 3 jobs_3 {} $cells]

test pool-runs {both runs end, from 24 units on one session and on three} -body {
    list [lindex $one 0] [regexp -all -inline -line {^\d+ units on \d+ ngspice sessions?$} [lindex $one 1]] \
        [lindex $three 0] [regexp -all -inline -line {^\d+ units on \d+ ngspice sessions?$} [lindex $three 1]]
} -result {0 {{24 units on 1 ngspice session}} 0 {{24 units on 3 ngspice sessions}}}

test pool-identical {each corner's Liberty from three sessions is byte for byte that of one} -body {
    set compared {}
    foreach corner [dict keys [corners::settings $characterise::configuration]] {
        set file zeox_hv_$corner.lib
        set first [read_binary [file join $work jobs_1 $file]]
        lappend compared $corner [expr {[string length $first] > 0 && $first eq [read_binary [file join $work jobs_3 $file]]}]
    }
    set compared
} -result {typ_3p30V_25C 1 slow_3p00V_125C 1 fast_3p60V_m40C 1}

test pool-progress {a line for each unit as it ends, then the total time} -body {
    set text [lindex $three 1]
    set lines [regexp -all -inline -line {^hv_\S+ \S+ [^:]+: \d+ simulations? in [0-9.]+ s \(\d+ of 24 units\)$} $text]
    list [llength $lines] [llength [lsort -unique [lmap line $lines {lindex [split $line :] 0}]]] \
        [regexp -line {^characterisation took \d+ s$} [lindex [split [string trimright $text] \n] end]]
} -result {24 24 1}

# ---- a unit that cannot run

# A netlist folder of the test's own: hv_nand2_1 as extracted, and hv_inv_1 with its NMOS
# renamed to a model that the kit does not have, so that ngspice cannot load any of its benches
proc damaged_netlists {} {
    global root work
    set folder [file join $work netlists]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root build extracted hv_nand2_1.spice] $folder
    set handle [open [file join $root build extracted hv_inv_1.spice]]
    set text [read $handle]
    close $handle
    if {![regsub -all {\msg13_hv_nmos\M} $text sg13_hv_nmos_absent text]} {
        error "hv_inv_1's netlist has no sg13_hv_nmos to damage"
    }
    set handle [open [file join $folder hv_inv_1.spice] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

test pool-failure-named {the first unit fails alone, and the error names its cell, corner and bench} -body {
    lassign [characterise 1 failed_1 [list -netlists [damaged_netlists]] hv_inv_1] status output
    list $status [lindex [split [string trimright $output] \n] end]
} -match glob -result {1 {characterise: hv_inv_1 typ_3p30V_25C arc A Y: * measurements missing, *Error: unknown subckt*}}

# The sessions whose log does not end with ngspice's goodbye, so that were stopped in a unit
proc stopped_sessions {runs} {
    set count 0
    foreach log [glob -directory $runs session_*/ngspice.log] {
        set lines [split [string trim [read_binary $log]] \n]
        if {![regexp {^ngspice-\S+ done$} [lindex $lines end]]} {
            incr count
        }
    }
    return $count
}

# At the typical corner alone the three sessions start hv_nand2_1's two arcs and hv_inv_1's arc
# together, and hv_inv_1's fails while the other two are still simulating. With every corner,
# the sessions reached hv_inv_1's arcs as they ended hv_nand2_1's, and the failure and the
# other two ends could come in one turn of the event loop, with no session left to stop.
test pool-failure-stops {a unit failing among running ones stops the run, and every session is ended} -setup {
    set saved [list $characterise::netlists $characterise::runs $characterise::configuration]
    set characterise::configuration [file join $root tests cases pool typical.toml]
    set characterise::netlists [damaged_netlists]
    set characterise::runs [file join $work runs_failed_3]
} -body {
    set status [catch {characterise::run [file join $work failed_3] {hv_nand2_1 hv_inv_1} 3} message]
    list $status [string match {hv_inv_1 *_* arc A Y: *Error: unknown subckt*} $message] \
        [info vars ::session::session*] [expr {[stopped_sessions $characterise::runs] >= 1}] \
        [file exists [file join $work failed_3]]
} -cleanup {
    lassign $saved characterise::netlists characterise::runs characterise::configuration
} -output {*} -match glob -result {1 1 {} 1 0}

cleanupTests
