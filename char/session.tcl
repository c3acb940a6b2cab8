# Interactive ngspice sessions, one per corner, each driven by a coroutine of its own

namespace eval session {
    variable marker "@@zeox-done"
    variable count 0
}

# Starts ngspice in pipe mode inside its run folder, so that it reads the folder's .spiceinit.
# Everything it prints, stderr too, is kept in the folder's ngspice.log.
proc session::start {folder} {
    variable count
    spice::check_ngspice
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -p 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -buffering line
    set id session[incr count]
    variable $id
    upvar 0 $id state
    array set state [list pipe $pipe folder $folder log [open [file join $folder ngspice.log] w] \
        waiting "" lines {} eof 0 jobs 0]
    fileevent $pipe readable [list session::readable $id]
    return $id
}

proc session::readable {id} {
    variable $id
    variable marker
    upvar 0 $id state
    while {[gets $state(pipe) line] >= 0} {
        puts $state(log) $line
        if {$line eq $marker} {
            set waiting $state(waiting)
            set lines $state(lines)
            set state(waiting) ""
            set state(lines) {}
            if {$waiting ne ""} {
                after 0 [list $waiting [list ok [join $lines \n]]]
            }
            continue
        }
        lappend state(lines) $line
    }
    if {[eof $state(pipe)]} {
        set state(eof) 1
        fileevent $state(pipe) readable {}
        set waiting $state(waiting)
        set state(waiting) ""
        if {$waiting ne ""} {
            after 0 [list $waiting [list eof [join $state(lines) \n]]]
        }
    }
}

# Sends commands and returns what ngspice printed for them. Must run inside a coroutine,
# which sleeps until the marker echoed after the commands comes back.
proc session::send {id commands} {
    variable $id
    variable marker
    upvar 0 $id state
    if {[info coroutine] eq ""} {
        error "session::send runs only inside a coroutine"
    }
    if {$state(eof)} {
        error "ngspice has exited; see $state(folder)/ngspice.log"
    }
    set state(waiting) [info coroutine]
    incr state(jobs)
    foreach command $commands {
        puts $state(pipe) $command
    }
    puts $state(pipe) "echo $marker"
    lassign [yield] status text
    if {$status ne "ok"} {
        error "ngspice exited in the middle of job $state(jobs); see $state(folder)/ngspice.log"
    }
    return $text
}

# Ends a session: quit, then wait for the end of its output and its exit status
proc session::finish {id} {
    variable $id
    upvar 0 $id state
    set pipe $state(pipe)
    fileevent $pipe readable {}
    if {!$state(eof)} {
        catch {puts $pipe quit; flush $pipe}
    }
    fconfigure $pipe -blocking 1
    while {[gets $pipe line] >= 0} {
        puts $state(log) $line
    }
    close $state(log)
    set folder $state(folder)
    unset state
    spice::close_run $pipe [file join $folder ngspice.log]
}

# Runs one job per session side by side: for each name, a command prefix that is called with
# the session's id inside a coroutine of its own. Returns the results by name and the failures,
# each "NAME: message".
proc session::run_all {folders jobs} {
    variable done
    set ids [dict create]
    set results [dict create]
    set failures {}
    try {
        dict for {name folder} $folders {
            dict set ids $name [start $folder]
        }
        set done [dict create]
        dict for {name id} $ids {
            coroutine ::session::job_$name ::session::job $name [dict get $jobs $name] $id
        }
        while {[dict size $done] < [dict size $ids]} {
            vwait ::session::done
        }
        dict for {name outcome} $done {
            lassign $outcome status value
            if {$status eq "ok"} {
                dict set results $name $value
            } else {
                lappend failures "$name: $value"
            }
        }
    } finally {
        dict for {name id} $ids {
            if {[catch {finish $id} message]} {
                lappend failures "$name: $message"
                dict unset results $name
            }
        }
    }
    return [list $results $failures]
}

proc session::job {name job id} {
    variable done
    if {[catch {{*}$job $id} value]} {
        set outcome [list error $value]
    } else {
        set outcome [list ok $value]
    }
    dict set done $name $outcome
}
