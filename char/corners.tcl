# Corners of a sign-off configuration and the files it includes: name, then process, vdd and temp

namespace eval corners {}

# The corner blocks and the include of one file, as {include {corner...}}
proc corners::blocks {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set include ""
    set blocks {}
    set corner ""
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$table eq {[[corner]]}} {
                lappend blocks $corner
            }
            set table $line
            set corner [dict create]
            continue
        }
        if {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"$} $line -> file]} {
            set include $file
            continue
        }
        if {$table eq {[[corner]]} && [regexp {^(name|process|vdd|temp)\s*=\s*(.*)$} $line -> key value]} {
            if {![regexp {^"([^"]*)"$} $value -> value] && ![string is double -strict $value]} {
                error "$path line $number: cannot read the corner's $key '$value'"
            }
            dict set corner $key $value
        }
    }
    if {$table eq {[[corner]]}} {
        lappend blocks $corner
    }
    return [list $include $blocks]
}

# Every corner of the configuration at path, those of its include first. A corner named in both
# files takes the keys of both, and a key given twice must agree.
proc corners::merged {path {root ""} {depth 0}} {
    if {$root eq ""} {
        set root [file dirname [file dirname [file normalize $path]]]
    }
    if {$depth > 4} {
        error "$path: includes nest more than four deep"
    }
    lassign [blocks $path] include blocks
    set merged [dict create]
    if {$include ne ""} {
        set merged [merged [file join $root $include] $root [expr {$depth + 1}]]
    }
    foreach corner $blocks {
        if {![dict exists $corner name]} {
            error "$path: a corner has no name"
        }
        set name [dict get $corner name]
        set known [expr {[dict exists $merged $name] ? [dict get $merged $name] : [dict create]}]
        dict for {key value} $corner {
            if {[dict exists $known $key] && [dict get $known $key] ne $value} {
                error "$path: corner $name gives $key as '$value', and its include as '[dict get $known $key]'"
            }
            dict set known $key $value
        }
        dict set merged $name $known
    }
    return $merged
}

# The corners of path, each with a process, vdd and temp that can be read. An include is taken
# from root, by default the folder above the configuration's own.
proc corners::settings {path {root ""}} {
    set merged [merged $path $root]
    if {[dict size $merged] == 0} {
        error "$path names no corner"
    }
    set corners [dict create]
    dict for {name corner} $merged {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner $name has the process '[dict get $corner process]'"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name has the $key '[dict get $corner $key]'"
            }
        }
        dict set corners $name [dict filter $corner key process vdd temp]
    }
    return $corners
}
