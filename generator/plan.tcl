# Plan reader. A plan is Tcl with a few commands of its own, run in a safe
# interpreter so that a typo stops the build instead of drawing something else.

proc zeox::read_plan {cell path} {
    if {![file readable $path]} {
        refuse $cell plan "no layout plan at $path"
    }
    set plan [dict create kind logic nmos {} pmos {} pins {} classes {} routes {} ties {} sites 0 columns {} \
        gates {} straps {} wires {} drops {} jumpers {}]
    set sandbox [interp create -safe]
    foreach command {kind nmos pmos pin route tie sites columns gate strap wire drop jumper} {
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

# pin NET TRACK ?CLASS?: the port's Metal1 track, where it meets a Via1
# landing, and its class where the port's devices do not tell it
proc zeox::plan_pin {cell net track {class ""}} {
    variable plan_now
    plan_track pin $net $track
    if {$class ni {"" input output}} {
        error "pin $net: class '$class' is neither input nor output"
    }
    dict set plan_now pins $net $track
    if {$class ne ""} {
        dict set plan_now classes $net $class
    }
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

# Tracks of gate contacts, wires and jumpers may fall halfway between two
# Metal1 tracks
proc zeox::plan_half_track {what track} {
    if {![string is double -strict $track] || abs($track * 2 - round($track * 2)) > 1e-9} {
        error "$what: track '$track' is not a whole or half track"
    }
    return $track
}

# a column of the rows: K is the gate of column K, K+ the middle of the
# gap after it, K+l and K+r the two jumpers of a gap that holds two, and
# K< and K> the end contacts on its left and right
proc zeox::plan_place {what place} {
    if {![regexp {^\d+([<>]|\+[lr]?)?$} $place]} {
        error "$what: '$place' is no column place such as 3, 3+, 3+l, 3< or 3>"
    }
    return $place
}

# gate DEVICE TRACK: a gate contact on the column part that holds DEVICE
proc zeox::plan_gate {cell device track} {
    variable plan_now
    dict lappend plan_now gates [list $device [plan_half_track "gate $device" $track]]
}

# strap DEVICE TRACK: one gate contact on the first finger of DEVICE and a
# poly strap on TRACK that joins it to the device's other fingers
proc zeox::plan_strap {cell device track} {
    variable plan_now
    dict lappend plan_now straps [list $device [plan_half_track "strap $device" $track]]
}

# wire NET TRACK FROM TO: a Metal1 bar of NET on TRACK between two places
proc zeox::plan_wire {cell net track from to} {
    variable plan_now
    set what "wire $net"
    dict lappend plan_now wires [list $net [plan_half_track $what $track] \
        [plan_place $what $from] [plan_place $what $to]]
}

# drop NET PLACE TRACK TRACK: a Metal1 strip of NET at a column place,
# which joins its bars on two tracks where nothing crosses between them
proc zeox::plan_drop {cell net place low high} {
    variable plan_now
    set what "drop $net"
    set low [plan_half_track $what $low]
    set high [plan_half_track $what $high]
    if {$high <= $low} {
        error "$what: its second track must lie above its first"
    }
    dict lappend plan_now drops [list $net [plan_place $what $place] $low $high]
}

# jumper NET K+ TRACK TRACK...: poly in the gap after column K with a gate
# contact on each track, which carries NET under the Metal1 that crosses it
proc zeox::plan_jumper {cell net place args} {
    variable plan_now
    set what "jumper $net"
    if {![regexp {^\d+\+[lr]?$} $place]} {
        error "$what: a jumper stands in the gap after a column, such as 3+ or 3+l, not at '$place'"
    }
    if {[llength $args] < 2} {
        error "$what: a jumper joins two tracks or more"
    }
    set tracks [lmap track $args {plan_half_track $what $track}]
    if {[lsort -real -unique $tracks] ne $tracks} {
        error "$what: its tracks must rise from the first to the last"
    }
    dict lappend plan_now jumpers [list $net $place {*}$tracks]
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
