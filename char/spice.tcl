# ngspice runs of the project: the kit's files, run folders, started runs and .meas results

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The kit files that char/spiceinit loads, or an error naming the first one missing
proc spice::check_kit {} {
    global env
    variable root
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 kit under $env(PDK_ROOT)"
    }
    set files [list [file join $kit libs.tech ngspice models cornerMOShv.lib]]
    set handle [open [file join $root char spiceinit]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^osdi\s+'\$PDK_ROOT/([^']+)'} $line -> path]} {
            lappend files [file join $env(PDK_ROOT) $path]
        }
    }
    close $handle
    foreach path $files {
        if {![file readable $path]} {
            error "the kit under $env(PDK_ROOT) has no [file tail $path]"
        }
    }
    return $files
}

proc spice::check_ngspice {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
}

# A fresh run folder with the project's spiceinit as its .spiceinit
proc spice::folder {path} {
    variable root
    file delete -force $path
    file mkdir $path
    file copy [file join $root char spiceinit] [file join $path .spiceinit]
    return $path
}

# Starts ngspice in batch mode inside its run folder. Its output goes straight to
# ngspice.log, as runs are waited for one after another and a run writing to a pipe that
# nobody reads yet would stall once the pipe is full. The pipe is its stdin, which batch mode
# never reads.
proc spice::start {folder deck} {
    check_ngspice
    # ngspice reads .spiceinit from its working folder, so the child starts there
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b $deck >& ngspice.log] w]
    } finally {
        cd $here
    }
    return $pipe
}

# Closes the pipe of a run and fails as the run ended, naming its log
proc spice::close_run {pipe log} {
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2]; see $log"
    } trap CHILDKILLED {message options} {
        error "ngspice was killed by [lindex [dict get $options -errorcode] 2]; see $log"
    }
}

# Waits for a started run and returns its output, kept as ngspice.log
proc spice::finish {pipe folder} {
    set log [file join $folder ngspice.log]
    close_run $pipe $log
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a deck in every folder at once, one single-threaded ngspice each. Returns the logs by
# name and the failures, each "NAME: message".
proc spice::run_all {folders deck} {
    set started [dict create]
    try {
        dict for {name folder} $folders {
            dict set started $name [list [start $folder $deck] $folder]
        }
    } on error {message options} {
        dict for {name run} $started {
            catch {close [lindex $run 0]}
        }
        return -options $options $message
    }

    set logs [dict create]
    set failures {}
    dict for {name run} $started {
        if {[catch {finish {*}$run} text]} {
            lappend failures "$name: $text"
        } else {
            dict set logs $name $text
        }
    }
    return [list $logs $failures]
}

# The .meas results of a log: a dict of name and value, a dict of the measurements that
# failed with ngspice's reason, and ngspice's other error lines. A log with no results, a line
# in the results that is no measurement, or a name given twice is an error of its own.
proc spice::measurements {text} {
    set values [dict create]
    set failed [dict create]
    set errors {}
    set found 0
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^Error: measure\s+(\S+)\s+(.*)$} $line -> name reason]} {
            dict set failed [string tolower $name] [string trim $reason]
            continue
        }
        if {[regexp {^\.meas\S*\s+\S+\s+(\S+)\s.*failed!$} $line -> name]} {
            if {![dict exists $failed [string tolower $name]]} {
                dict set failed [string tolower $name] failed
            }
            continue
        }
        if {[regexp {^Error\M} $line]} {
            lappend errors $line
            continue
        }
        if {[string match {Measurements for * Analysis} $line]} {
            set found 1
            set inside 1
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {[regexp {^ngspice-\S+ done$} $line]} {
            set inside 0
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)(?:\s+targ=\s*\S+\s+trig=\s*\S+)?$} $line -> name value]
                || ![string is double -strict $value]} {
            error "line $number: cannot read the measurement '$line'"
        }
        if {[dict exists $values $name]} {
            error "line $number: $name is measured twice"
        }
        dict set values $name $value
    }
    if {!$found && [dict size $failed] == 0} {
        error "the log holds no measurements"
    }
    return [list $values $failed $errors]
}
