# make test: sign-off, our LVS, the leakage check, then our own tests, the open items and a closing count

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

# listed misses are pending rows keyed zeox-own:tests:NAME
proc pending_rows {} {
    set rows {}
    set handle [open signoff/pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason] && ![string match #* $key]} {
            lappend rows $key $reason
        }
    }
    close $handle
    return $rows
}
set misses {}
foreach {key reason} [pending_rows] {
    if {[regexp {^zeox-own:tests:(.+)$} $key -> name]} {
        dict set misses $name $reason
    }
}

# sign-off, whole
if {[auto_execok signoff] eq ""} {
    puts "FAIL signoff: the signoff command is not installed"
    incr failed
} else {
    set start [clock milliseconds]
    set lines {}
    set pipe [open "|signoff run signoff/zeox.toml 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    set status [catch {close $pipe}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "signoff run took %.0f s" $seconds]
    set verdict [lindex $lines end]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN) } $verdict]} {
        puts "PASS signoff: $verdict"
        incr passed
    } else {
        puts "FAIL signoff: [expr {$verdict eq {} ? {no verdict} : $verdict}]"
        incr failed
    }
}

# A make target, timed, counted as one pass or failure
proc timed_make {target} {
    global passed failed
    set start [clock milliseconds]
    set status [catch {exec make -s $target >@ stdout 2>@ stderr}]
    puts [format "make %s took %.0f s" $target [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$status} {
        puts "FAIL make $target"
        incr failed
    } else {
        puts "PASS make $target"
        incr passed
    }
}

# our KLayout LVS on every tapless cell and the array, every comparison run again so that
# the time is that of the whole (the budget of both LVS runs is 5 minutes)
file delete -force build/lvs
timed_make lvs

# the routed block in four terminals (in the same budget)
timed_make lvs-block

# every leakage state simulated again (its budget is 2 minutes)
timed_make leakage

# the block's standby leakage by held state and its reset state in ngspice (2 minutes)
timed_make standby

# own tests, one tclsh per file
set all_failures {}
foreach file [lsort [glob -directory tests *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest exits 0 even with failures; an error here is a crash
        puts $output
        puts "FAIL $name: the test file did not run to its end"
        incr failed
        continue
    }
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts $output
        puts "FAIL $name: no tcltest summary"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "FAIL $name: $skipped tests were skipped"
        incr failed $skipped
    }
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failures [lmap {whole test} $failures {set test}]
    lappend all_failures {*}$failures
    incr passed $ok
    foreach test $failures {
        if {[dict exists $misses $test]} {
            puts "MISS $name $test: [dict get $misses $test]"
        } else {
            puts "FAIL $name $test"
            incr failed
        }
    }
    puts "$name: $ok of $total passed"
}

# a listed miss that no longer fails must leave the list
dict for {test reason} $misses {
    if {$test ni $all_failures} {
        puts "FAIL $test is listed as a miss but did not fail; remove its row from signoff/pending"
        incr failed
    }
}

puts "\nOpen items (signoff/pending):"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
