# Rows of sg13_hv_nmos and sg13_hv_pmos fingers with their diffusion contacts

# A row is a list of diffusion nets and device names, such as
# {VSS MN0 Y}, with | where the Activ is broken.
proc zeox::parse_row {cell type tokens devices nets} {
    set islands {}
    set island {}
    set expect diff
    foreach token [concat $tokens |] {
        if {$token eq "|"} {
            if {[llength $island] == 0 && [llength $tokens] == 0} {
                break
            }
            if {$expect ne "gate" || [llength $island] < 3} {
                refuse $cell plan "the $type row must run diffusion, device, diffusion between breaks"
            }
            lappend islands $island
            set island {}
            set expect diff
            continue
        }
        if {$expect eq "diff"} {
            if {$token ni $nets} {
                refuse $cell plan "the $type row names net $token, which the CDL lacks"
            }
            lappend island [list diff $token]
            set expect gate
        } else {
            if {![dict exists $devices $token]} {
                refuse $cell plan "the $type row names $token, which is no device of the CDL"
            }
            if {[dict get $devices $token type] ne $type} {
                refuse $cell plan "$token is not a $type device, so it cannot stand in the $type row"
            }
            lappend island [list gate $token]
            set expect diff
        }
    }
    return $islands
}

# The gates of a row in order, one per column
proc zeox::row_gates {islands} {
    set gates {}
    foreach island $islands {
        foreach element $island {
            if {[lindex $element 0] eq "gate"} {
                lappend gates [lindex $element 1]
            }
        }
    }
    return $gates
}

# What lies between gate k and gate k+1 of a row, and at its two ends
proc zeox::row_gaps {islands} {
    set gaps {}
    set ends {}
    set count [llength $islands]
    for {set n 0} {$n < $count} {incr n} {
        set island [lindex $islands $n]
        if {$n == 0} {
            lappend ends [lindex $island 0 1]
        } else {
            lappend gaps [list break [lindex $islands [expr {$n - 1}] end 1] [lindex $island 0 1]]
        }
        for {set i 2} {$i < [llength $island] - 1} {incr i 2} {
            lappend gaps [list shared [lindex $island $i 1]]
        }
        if {$n == $count - 1} {
            lappend ends [lindex $island end 1]
        }
    }
    return [list $gaps $ends]
}

# A diffusion needs a contact unless its net is a series node that lives
# in that one diffusion; wired holds every other net
proc zeox::contacted {net wired} {
    return [dict exists $wired $net]
}

# From a gate edge to the far side of a contacted diffusion's Activ
proc zeox::contact_reach {} {
    variable tpl
    return [expr {$tpl(cont_gate) + $tpl(cont) + $tpl(cont_activ)}]
}

# Least distance between the centres of two neighbouring gates in a row
proc zeox::gap_width {gap lleft lright wired} {
    variable tpl
    set half [expr {($lleft + $lright) / 2.0}]
    switch [lindex $gap 0] {
        shared {
            if {[contacted [lindex $gap 1] $wired]} {
                return [expr {$half + 2 * $tpl(cont_gate) + $tpl(cont)}]
            }
            return [expr {$half + $tpl(gate_space)}]
        }
        break {
            set width [expr {$half + $tpl(activ_space)}]
            foreach net [lrange $gap 1 2] {
                set width [expr {$width + ([contacted $net $wired] ? [contact_reach] : $tpl(activ_ext))}]
            }
            return $width
        }
    }
}

# Least distance from the outline to the centre of a row's end gate
proc zeox::end_width {net length wired} {
    variable tpl
    set reach [expr {[contacted $net $wired] ? [contact_reach] : $tpl(activ_ext)}]
    set widths [list \
        [expr {$length / 2.0 + $reach + $tpl(activ_keepout)}] \
        [expr {$length / 2.0 + $tpl(gate_keepout)}] \
        [expr {$length / 2.0 + $tpl(poly_keepout)}]]
    return [tcl::mathfunc::max {*}$widths]
}

# Activ and gates of one row, and the places its diffusion contacts go,
# given the column centres and the half length of each column's longer
# gate, which places the end contacts of both rows at the same x. A place
# is {net x y0 y1} with the Activ it may use; the cuts come with the wiring.
proc zeox::row_shapes {type islands devices xs halves wired} {
    variable tpl
    if {$type eq "nmos"} {
        set diff hvndiff
        set fet hvnfet
    } else {
        set diff hvpdiff
        set fet hvpfet
    }
    set shapes {}
    set places {}
    set column 0
    foreach island $islands {
        set last [expr {[llength $island] - 1}]
        for {set i 1} {$i < $last} {incr i 2} {
            set name [lindex $island $i 1]
            set x [lindex $xs $column]
            set w [dict get $devices $name w]
            set half [expr {[dict get $devices $name l] / 2.0}]
            set reach_half [lindex $halves $column]
            lassign [device_span $type $w] y0 y1

            # Activ of this finger reaches halfway to its neighbours
            set left [expr {$i == 1 ? [end_reach [lindex $island 0 1] $wired] : 0}]
            set right [expr {$i == $last - 1 ? [end_reach [lindex $island end 1] $wired] : 0}]
            if {$i == 1} {
                set x0 [expr {$x - $reach_half - $left}]
            } else {
                set x0 [activ_step [lindex $xs [expr {$column - 1}]] [lindex $island [expr {$i - 2}] 1] $x $name $devices]
            }
            if {$i == $last - 1} {
                set x1 [expr {$x + $reach_half + $right}]
            } else {
                set x1 [activ_step $x $name [lindex $xs [expr {$column + 1}]] [lindex $island [expr {$i + 2}] 1] $devices]
            }
            lappend shapes [list $diff [snap $x0] $y0 [snap $x1] $y1]
            lappend shapes [list $fet [snap [expr {$x - $half}]] $y0 [snap [expr {$x + $half}]] $y1]
            incr column
        }

        # contacts: at the ends beside the gate, inside centred between gates
        set column_first [expr {$column - ($last / 2)}]
        for {set i 0} {$i <= $last} {incr i 2} {
            set net [lindex $island $i 1]
            if {![contacted $net $wired]} {
                continue
            }
            set offset [expr {$tpl(cont_gate) + $tpl(cont) / 2.0}]
            if {$i == 0} {
                set gate [lindex $island 1 1]
                set x [expr {[lindex $xs $column_first] - [lindex $halves $column_first] - $offset}]
                set w [dict get $devices $gate w]
            } elseif {$i == $last} {
                set gate [lindex $island [expr {$last - 1}] 1]
                set x [expr {[lindex $xs [expr {$column - 1}]] + [lindex $halves [expr {$column - 1}]] + $offset}]
                set w [dict get $devices $gate w]
            } else {
                set k [expr {$column_first + $i / 2}]
                set x [expr {([lindex $xs [expr {$k - 1}]] + [lindex $xs $k]) / 2.0}]
                set w [expr {min([dict get $devices [lindex $island [expr {$i - 1}] 1] w],
                                 [dict get $devices [lindex $island [expr {$i + 1}] 1] w])}]
            }
            lappend places [list $net [snap $x] {*}[device_span $type $w]]
        }
    }
    return [list $shapes $places]
}

# Where a shared diffusion steps from one finger's width to the other's:
# halfway, or Act.c (0.23 um) past the wider finger's gate where that is
# farther, so the wider finger keeps its whole drain extension
proc zeox::activ_step {xleft left xright right devices} {
    variable tpl
    set middle [expr {($xleft + $xright) / 2.0}]
    set wleft [dict get $devices $left w]
    set wright [dict get $devices $right w]
    if {$wleft > $wright + 1e-9} {
        return [expr {max($middle, $xleft + [dict get $devices $left l] / 2.0 + $tpl(activ_ext))}]
    }
    if {$wright > $wleft + 1e-9} {
        return [expr {min($middle, $xright - [dict get $devices $right l] / 2.0 - $tpl(activ_ext))}]
    }
    return $middle
}

proc zeox::end_reach {net wired} {
    variable tpl
    return [expr {[contacted $net $wired] ? [contact_reach] : $tpl(activ_ext)}]
}

# Activ of a finger of width w: NMOS from the bottom of its zone, PMOS from the top of its
proc zeox::device_span {type w} {
    variable tpl
    if {$type eq "nmos"} {
        set y0 [lindex $tpl(nzone) 0]
        return [list $y0 [snap [expr {$y0 + $w}]]]
    }
    set y1 [lindex $tpl(pzone) 1]
    return [list [snap [expr {$y1 - $w}]] $y1]
}

# A column of contact cuts centred in the Activ y0..y1, with the cuts kept
# within lo..hi, and the Metal1 strip that covers them. Returns no cuts
# where lo..hi leaves no room for one.
proc zeox::contact_column {type x y0 y1 {lo -1e9} {hi 1e9}} {
    variable tpl
    set pitch [expr {$tpl(cont) + $tpl(cont_space)}]
    set y0 [expr {max($y0 + $tpl(cont_activ), $lo)}]
    set y1 [expr {min($y1 - $tpl(cont_activ), $hi)}]
    set room [expr {$y1 - $y0}]
    if {$room < $tpl(cont) - 1e-9} {
        return [list {} {}]
    }
    set count [expr {int(floor(($room - $tpl(cont)) / $pitch + 1e-9)) + 1}]
    set height [expr {$count * $tpl(cont) + ($count - 1) * $tpl(cont_space)}]
    set bottom [expr {($y0 + $y1 - $height) / 2.0}]
    set half [expr {$tpl(cont) / 2.0}]
    set shapes {}
    for {set n 0} {$n < $count} {incr n} {
        set y [expr {$bottom + $n * $pitch}]
        lappend shapes [list $type [snap [expr {$x - $half}]] [snap $y] \
            [snap [expr {$x + $half}]] [snap [expr {$y + $tpl(cont)}]]]
    }
    set strip [list [snap [expr {$bottom - $tpl(m1_endcap)}]] [snap [expr {$bottom + $height + $tpl(m1_endcap)}]]]
    return [list $shapes $strip]
}

# The contact type of a diffusion in a row; a rail contact must sit in the
# row whose rail it reaches
proc zeox::diffusion_contact {cell row net x} {
    if {($net eq "VSS" && $row eq "pmos") || ($net eq "VDD" && $row eq "nmos")} {
        refuse $cell rail "a $net contact in the $row row at x = $x cannot reach its rail"
    }
    return [expr {$row eq "nmos" ? "hvndiffc" : "hvpdiffc"}]
}
