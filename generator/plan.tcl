# Plan reader. A plan is Tcl with a few commands of its own, run in a safe
# interpreter so that a typo stops the build instead of drawing something else.

proc zeox::read_plan {cell path} {
    if {![file readable $path]} {
        refuse $cell plan "no layout plan at $path"
    }
    set plan [dict create kind logic nmos {} pmos {} pins {} routes {} ties {} sites 0 columns {}]
    set sandbox [interp create -safe]
    foreach command {kind nmos pmos pin route tie sites columns} {
        $sandbox alias $command zeox::plan_$command $cell
    }
    set handle [open $path]
    set script [read $handle]
    close $handle
    variable plan_now $plan
    if {[catch {$sandbox eval $script} message]} {
        interp delete $sandbox
        refuse $cell plan $message
    }
    interp delete $sandbox
    return $plan_now
}

proc zeox::plan_kind {cell kind} {
    variable plan_now
    if {$kind ni {logic tap fill}} {
        error "unknown cell kind '$kind'"
    }
    dict set plan_now kind $kind
}

proc zeox::plan_nmos {cell args} {
    variable plan_now
    dict set plan_now nmos $args
}

proc zeox::plan_pmos {cell args} {
    variable plan_now
    dict set plan_now pmos $args
}

proc zeox::plan_track {what net track} {
    variable plan_now
    if {![string is integer -strict $track]} {
        error "$what $net: track '$track' is not a number"
    }
    foreach other {pins routes} {
        if {[dict exists $plan_now $other $net]} {
            error "$what $net: the net already has a track"
        }
    }
}

# pin NET TRACK: the port's Metal1 track, where it meets a Via1 landing
proc zeox::plan_pin {cell net track} {
    variable plan_now
    plan_track pin $net $track
    dict set plan_now pins $net $track
}

# route NET TRACK: the Metal1 track that joins an internal net
proc zeox::plan_route {cell net track} {
    variable plan_now
    plan_track route $net $track
    dict set plan_now routes $net $track
}

# tie MODEL: a well or substrate tie that a tap cell draws
proc zeox::plan_tie {cell model} {
    variable plan_now
    if {$model ni {ntap1 ptap1}} {
        error "unknown tie '$model'"
    }
    dict lappend plan_now ties $model
}

proc zeox::plan_sites {cell count} {
    variable plan_now
    if {![string is integer -strict $count] || $count < 1} {
        error "sites '$count' is not a whole number of sites"
    }
    dict set plan_now sites $count
}

proc zeox::plan_columns {cell args} {
    variable plan_now
    foreach x $args {
        if {![string is double -strict $x]} {
            error "column '$x' is not a position"
        }
    }
    dict set plan_now columns $args
}
