# Gate contacts that a plan places itself. Each column part gets its own,
# so a column may carry one gate net in the NMOS row and another in the
# PMOS row, and a column may carry two contacts of one net, one for the
# wires below and one for the wires above. A strapped device has one
# contact on its first finger, and poly joins the fingers between the rows.

proc zeox::plan_gate_contacts {cell devices ngates pgates xs gates {straps {}} {activ {}}} {
    variable tpl
    set wanted [dict create]
    foreach gate $gates {
        lassign $gate device track
        if {$device ni $ngates && $device ni $pgates} {
            refuse $cell plan "gate $device: no column holds a device of that name"
        }
        dict lappend wanted $device $track
    }

    set half_pad [expr {$tpl(cont) / 2.0 + $tpl(cont_poly)}]
    set polys {}
    set contacts {}

    # straps, each over neighbouring columns of one gate net
    set strapped [dict create]
    foreach strap $straps {
        lassign $strap device track
        if {[dict exists $wanted $device]} {
            refuse $cell plan "strap $device: the device has gate contacts of its own"
        }
        set columns [lsearch -all -exact $ngates $device]
        if {[llength $columns] == 0} {
            set columns [lsearch -all -exact $pgates $device]
        }
        if {[llength $columns] < 2} {
            refuse $cell plan "strap $device: a strap joins two fingers or more, and $device has [llength $columns]"
        }
        foreach k $columns {
            if {[dict exists $strapped $k]} {
                refuse $cell plan "strap $device: column $k is strapped already"
            }
            if {[dict get $devices [lindex $ngates $k] gate] ne [dict get $devices [lindex $pgates $k] gate]} {
                refuse $cell plan "strap $device: column $k carries two gate nets"
            }
            dict set strapped $k {}
        }
        foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            if {$right != $left + 1} {
                refuse $cell plan "strap $device: columns $left and $right are not neighbours"
            }
        }
        dict set strapped [lindex $columns 0] $track
        set rect [lrange [poly_strap [lindex $xs [lindex $columns 0]] [lindex $xs [lindex $columns end]] $track] 1 4]
        foreach shape $activ {
            if {[rect_space $rect [lrange $shape 1 4]] < $tpl(poly_activ) - 1e-6} {
                refuse $cell Gat.d "the strap of $device on track $track comes closer than $tpl(poly_activ) um to Activ"
            }
        }
        lappend polys [list poly {*}$rect]
    }
    set k 0
    foreach n $ngates p $pgates x $xs {
        set nnet [dict get $devices $n gate]
        set pnet [dict get $devices $p gate]
        set nspan [device_span nmos [dict get $devices $n w]]
        set pspan [device_span pmos [dict get $devices $p w]]
        set lnmos [dict get $devices $n l]
        set lpmos [dict get $devices $p l]
        set ntracks [expr {[dict exists $wanted $n] ? [dict get $wanted $n] : {}}]
        set ptracks [expr {[dict exists $wanted $p] ? [dict get $wanted $p] : {}}]

        if {[dict exists $strapped $k]} {
            lappend ntracks {*}[dict get $strapped $k]
        }

        if {$nnet eq $pnet} {
            set tracks [lsort -real -unique [concat $ntracks $ptracks]]
            if {[llength $tracks] == 0 && ![dict exists $strapped $k]} {
                refuse $cell plan "column $k ($n and $p, gate $nnet) has no gate contact"
            }
            lappend polys {*}[poly_column $x $nspan $lnmos $pspan $lpmos ""]
            foreach track $tracks {
                lappend contacts [list $nnet $x $track]
            }
            incr k
            continue
        }

        # split column: the NMOS part ends above its highest contact, the
        # PMOS part below its lowest
        foreach {device tracks} [list $n $ntracks $p $ptracks] {
            if {[llength $tracks] == 0} {
                refuse $cell plan "column $k carries $n and $p on different gate nets, and $device has no gate contact"
            }
        }
        set top [expr {[lindex $nspan 1] + $tpl(endcap)}]
        foreach track $ntracks {
            set top [expr {max($top, [track_y $track] + $half_pad)}]
            lappend contacts [list $nnet $x $track]
        }
        set bottom [expr {[lindex $pspan 0] - $tpl(endcap)}]
        foreach track $ptracks {
            set bottom [expr {min($bottom, [track_y $track] - $half_pad)}]
            lappend contacts [list $pnet $x $track]
        }
        if {$bottom - $top < $tpl(poly_space) - 1e-9} {
            refuse $cell Gat.b "the two parts of column $k ($n and $p) come [format %.3f [expr {$bottom - $top}]] um apart; Gat.b asks for $tpl(poly_space) um"
        }
        lappend polys \
            [list poly [snap [expr {$x - $lnmos / 2.0}]] [snap [expr {[lindex $nspan 0] - $tpl(endcap)}]] \
                [snap [expr {$x + $lnmos / 2.0}]] [snap $top]] \
            [list poly [snap [expr {$x - $lpmos / 2.0}]] [snap $bottom] \
                [snap [expr {$x + $lpmos / 2.0}]] [snap [expr {[lindex $pspan 1] + $tpl(endcap)}]]]
        incr k
    }
    return [list $polys $contacts]
}

# The cut of a contact on poly at x on a track
proc zeox::poly_cut {x track} {
    variable tpl
    set half [expr {$tpl(cont) / 2.0}]
    set y [track_y $track]
    return [list pc [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
}

# Cnt.e: a contact on poly keeps 0.14 um from every Activ
proc zeox::check_poly_cuts {cell contacts activ} {
    variable tpl
    foreach contact $contacts {
        lassign $contact net x track
        set cut [lrange [poly_cut $x $track] 1 4]
        foreach shape $activ {
            set space [rect_space $cut [lrange $shape 1 4]]
            if {$space < $tpl(cont_gate_activ) - 1e-6} {
                refuse $cell Cnt.e "the gate contact of $net at x = $x on track $track lies [format %.3f $space] um from Activ; Cnt.e asks for $tpl(cont_gate_activ) um"
            }
        }
    }
}
