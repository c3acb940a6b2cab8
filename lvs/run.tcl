# One zeox LVS comparison: tclsh lvs/run.tcl MODE LAYOUT CELL REFERENCE REPORT

set deck [file join [file dirname [file normalize [info script]]] zeox.lvs]
set shown 20

proc fail {message} {
    puts stderr "lvs: $message"
    exit 1
}

if {[llength $argv] != 5} {
    fail "usage: tclsh lvs/run.tcl MODE LAYOUT CELL REFERENCE REPORT"
}
lassign $argv mode layout cell reference report

if {$mode ni {cell array block}} {
    fail "mode is $mode, where cell, array and block are known"
}
foreach {what path} [list layout $layout reference $reference deck $deck] {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
}
if {[auto_execok klayout] eq ""} {
    fail "klayout is not installed"
}

file mkdir [file dirname $report]
file delete -force $report
set log [file rootname $report].log
set status [catch {
    exec klayout -b -r $deck -rd mode=$mode -rd layout=$layout -rd cell=$cell \
        -rd reference=$reference -rd report=$report > $log 2>@1
}]

if {![file isfile $report]} {
    # the deck stopped before its report: show why
    set handle [open $log]
    set errors [regexp -all -inline -line {^ERROR: .*$} [read $handle]]
    close $handle
    fail "$cell ($mode): KLayout wrote no report\n[join [lrange $errors 0 1] \n]"
}
set handle [open $report]
set lines [split [string trimright [read $handle] \n] \n]
close $handle

set verdict [lindex $lines end]
if {![regexp {^result (MATCH|MISMATCH)$} $verdict -> result]} {
    fail "$cell ($mode): the report $report does not end in a result line"
}
if {$result eq "MATCH" && $status} {
    fail "$cell ($mode): the report says MATCH, but KLayout failed; see $log"
}

set summary [lsearch -inline $lines {devices after combining:*}]
if {$result eq "MATCH"} {
    puts "lvs $cell ($mode) against $reference: MATCH, $summary"
    exit 0
}

puts "lvs $cell ($mode) against $reference: MISMATCH, $summary"
set findings [lsearch -all -inline -regexp $lines {^(layer:|ties:|bodies:|circuit |device |net |pin )}]
set findings [lsearch -all -inline -not -regexp $findings {^circuit .*: (Match|MatchWithWarning)$}]
foreach line [lrange $findings 0 [expr {$shown - 1}]] {
    puts "  $line"
}
if {[llength $findings] > $shown} {
    puts "  ... [expr {[llength $findings] - $shown}] more in $report"
}
exit 1
