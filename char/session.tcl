# Interactive ngspice sessions, each driven by a coroutine of its own: one per corner for the
# leakage check, or a pool that takes jobs from a queue for the characteriser

namespace eval session {
    variable marker "@@zeox-done"
    variable count 0
    variable serial 0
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

# Ends a session in the middle of a job, by its process id. Its coroutine then sees the end of
# the output, and finish reports the signal.
proc session::stop {id} {
    variable $id
    upvar 0 $id state
    if {!$state(eof)} {
        exec kill -TERM {*}[pid $state(pipe)]
    }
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

# Runs jobs on a pool of sessions, each started in a run folder of its own under root, and
# hands the next job of the list to whichever session is free. jobs is a list of {name command},
# and each command is called with the session's id inside a coroutine of its own. Returns the
# results by name. The first job that fails stops the pool: no job is handed out after it, the
# sessions still running one are stopped, and the error is "NAME: message".
proc session::pool {root count jobs} {
    variable done
    variable serial
    set ids {}
    set busy [dict create]
    set stopped {}
    set results [dict create]
    set failure ""
    set queue $jobs
    try {
        for {set index 1} {$index <= min($count, [llength $jobs])} {incr index} {
            lappend ids [start [spice::folder [file join $root session_$index]]]
        }
        set done [dict create]
        while {1} {
            foreach id $ids {
                if {$failure ne "" || [llength $queue] == 0} {
                    break
                }
                if {![dict exists $busy $id]} {
                    set queue [lassign $queue job]
                    lassign $job name command
                    dict set busy $id $name
                    coroutine ::session::pool_[incr serial] ::session::job $name $command $id
                }
            }
            if {[dict size $busy] == 0} {
                break
            }
            # a job that fails before its first command has already ended
            if {[dict size $done] == 0} {
                vwait ::session::done
            }

            # results of the jobs that ended, and on the first failure every other session stopped
            dict for {id name} $busy {
                if {![dict exists $done $name]} {
                    continue
                }
                lassign [dict get $done $name] status value
                dict unset done $name
                dict unset busy $id
                if {$status eq "ok"} {
                    dict set results $name $value
                } elseif {$failure eq ""} {
                    set failure "$name: $value"
                    dict for {other ignored} $busy {
                        stop $other
                        lappend stopped $other
                    }
                }
            }
        }
    } finally {
        foreach id $ids {
            if {[catch {finish $id} message] && $id ni $stopped && $failure eq ""} {
                set failure $message
            }
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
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
