# Metal1 of a plan that draws its own wires: bars on tracks between column
# places, poly jumpers under crossing metal, and a stub from every contact
# and gate contact to the nearest bar of its net

# x of a column place: K the gate of column K, K+ the middle of the gap
# after it, K< and K> the end contacts on its left and right
proc zeox::place_x {cell place xs halves} {
    variable tpl
    regexp {^(\d+)([<>]|\+[lr]?)?$} $place -> k side
    set count [llength $xs]
    if {$k >= $count || ([string match +* $side] && $k + 1 >= $count)} {
        refuse $cell plan "place $place lies past the last of the $count columns"
    }
    set x [lindex $xs $k]
    set offset [expr {[lindex $halves $k] + $tpl(cont_gate) + $tpl(cont) / 2.0}]
    set middle [expr {($x + [lindex $xs [expr {min($k + 1, $count - 1)}]]) / 2.0}]
    switch -- $side {
        + {return [snap $middle]}
        +l {return [snap [expr {$middle - [jumper_pitch] / 2.0}]]}
        +r {return [snap [expr {$middle + [jumper_pitch] / 2.0}]]}
        > {return [snap [expr {$x + $offset}]]}
        < {return [snap [expr {$x - $offset}]]}
    }
    return $x
}

# Centre to centre of the two jumpers of a gap: their poly keeps Gat.b
proc zeox::jumper_pitch {} {
    variable tpl
    return [expr {$tpl(cont) + 2 * $tpl(cont_poly) + $tpl(poly_space)}]
}

# Least gap between columns K and K+1 that holds one jumper, or two
proc zeox::jumper_gap {lleft lright {count 1}} {
    variable tpl
    set pad [expr {$tpl(cont) + 2 * $tpl(cont_poly)}]
    return [expr {($lleft + $lright) / 2.0 + 2 * $tpl(poly_space) + $pad + ($count - 1) * [jumper_pitch]}]
}

proc zeox::jumpers {cell jumpers xs halves activ polys} {
    variable tpl
    set half_pad [expr {$tpl(cont) / 2.0 + $tpl(cont_poly)}]
    set shapes {}
    set contacts {}
    foreach jumper $jumpers {
        set tracks [lassign $jumper net place]
        set x [place_x $cell $place $xs $halves]
        set rect [list [snap [expr {$x - $half_pad}]] [snap [expr {[track_y [lindex $tracks 0]] - $half_pad}]] \
            [snap [expr {$x + $half_pad}]] [snap [expr {[track_y [lindex $tracks end]] + $half_pad}]]]
        foreach shape $activ {
            if {[rect_space $rect [lrange $shape 1 4]] < $tpl(poly_activ) - 1e-6} {
                refuse $cell Gat.d "the jumper of $net at $place comes closer than $tpl(poly_activ) um to Activ"
            }
        }
        foreach shape [concat $polys $shapes] {
            if {[rect_space $rect [lrange $shape 1 4]] < $tpl(poly_space) - 1e-6} {
                refuse $cell Gat.b "the jumper of $net at $place comes closer than $tpl(poly_space) um to other poly"
            }
        }
        lappend shapes [list poly {*}$rect]
        foreach track $tracks {
            lappend contacts [list $net $x $track]
        }
    }
    return [list $shapes $contacts]
}

# Wires keep off tracks 1 and 11, beside the rails
proc zeox::check_wire_track {cell what track} {
    variable tpl
    if {$track < $tpl(pin_track_lo) || $track > $tpl(pin_track_hi)} {
        refuse $cell wire "$what Metal1 track $track, but wires use tracks $tpl(pin_track_lo) to $tpl(pin_track_hi) only (M1.b and M1.e beside the rails)"
    }
}

# The bars of the plan's wires
proc zeox::wire_bars {cell wires xs halves} {
    variable tpl
    set half_strip [expr {$tpl(m1_width) / 2.0}]
    set bars {}
    foreach wire $wires {
        lassign $wire net track from to
        check_wire_track $cell "wire $net is on" $track
        set a [place_x $cell $from $xs $halves]
        set b [place_x $cell $to $xs $halves]
        lappend bars [bar $net $track [expr {min($a, $b) - $half_strip}] [expr {max($a, $b) + $half_strip}]]
    }
    return $bars
}

# The strips of the plan's drops
proc zeox::drop_strips {cell drops xs halves} {
    variable tpl
    set half_bar [expr {$tpl(m1_bar) / 2.0}]
    set strips {}
    foreach drop $drops {
        lassign $drop net place low high
        foreach track [list $low $high] {
            check_wire_track $cell "drop $net reaches" $track
        }
        set x [place_x $cell $place $xs $halves]
        lappend strips [strip $net $x [expr {[track_y $low] - $half_bar}] [expr {[track_y $high] + $half_bar}]]
    }
    return $strips
}

# The bar of a net nearest to y among those that cover a strip at x
proc zeox::nearest_bar {net x y bars} {
    variable tpl
    set half_strip [expr {$tpl(m1_width) / 2.0}]
    set best {}
    set distance Inf
    foreach item $bars {
        lassign $item other x0 y0 x1 y1
        if {$other ne $net || $x0 > $x - $half_strip + 1e-6 || $x1 < $x + $half_strip - 1e-6} {
            continue
        }
        set away [expr {abs(($y0 + $y1) / 2.0 - $y)}]
        if {$away < $distance - 1e-9} {
            set distance $away
            set best $item
        }
    }
    return $best
}

# Metal1 for every contact of a plan with wires. A place is {row net x y0
# y1}, a gate contact {net x track}; drops are strips that no contact runs to.
proc zeox::plan_metal {cell places contacts bars {drops {}}} {
    variable tpl
    set half_strip [expr {$tpl(m1_width) / 2.0}]
    set half_bar [expr {$tpl(m1_bar) / 2.0}]
    set top $tpl(height)
    set metals [concat $bars $drops]

    # gate contacts: a pad, and a stub to the nearest bar
    foreach contact $contacts {
        lassign $contact net x track
        set y [track_y $track]
        set pad [metal $net [expr {$x - $half_strip}] [expr {$y - $half_bar}] [expr {$x + $half_strip}] [expr {$y + $half_bar}]]
        lappend metals $pad
        set target [nearest_bar $net $x $y $bars]
        if {$target eq ""} {
            refuse $cell plan "the gate contact of $net at x = $x on track $track reaches no wire of $net"
        }
        lassign $target - - ty0 - ty1
        if {$ty0 > $y + $half_bar + 1e-6 || $ty1 < $y - $half_bar - 1e-6} {
            lappend metals [strip $net $x [expr {min($y - $half_bar, $ty0)}] [expr {max($y + $half_bar, $ty1)}]]
        }
    }

    # diffusion contacts give up the cuts that other nets' metal crosses,
    # on the side away from the bar or rail they reach
    set reach [expr {$half_strip + $tpl(m1_space_wide)}]
    set cuts {}
    set strips {}
    foreach place $places {
        lassign $place row net x y0 y1
        set type [diffusion_contact $cell $row $net $x]
        switch -- $net {
            VSS {set target [list VSS 0 0 0 0]}
            VDD {set target [list VDD 0 $top 0 $top]}
            default {
                set target [nearest_bar $net $x [expr {($y0 + $y1) / 2.0}] $bars]
                if {$target eq ""} {
                    refuse $cell plan "the $net diffusion at x = $x in the $row row reaches no wire of $net"
                }
            }
        }
        lassign $target - - ty0 - ty1
        set ty [expr {($ty0 + $ty1) / 2.0}]
        set lo -1e9
        set hi 1e9
        set crossing {}
        set strip [lrange [strip $net $x $y0 $y1] 1 4]
        foreach item $metals {
            lassign $item other ox0 oy0 ox1 oy1
            if {$other eq $net || $ox1 <= $x - $reach + 1e-9 || $ox0 >= $x + $reach - 1e-9} {
                continue
            }
            set space [expr {[metal_space $strip [list $ox0 $oy0 $ox1 $oy1]] + $tpl(m1_endcap)}]
            if {($oy0 + $oy1) / 2.0 < $ty} {
                set lo [expr {max($lo, $oy1 + $space)}]
            } else {
                set hi [expr {min($hi, $oy0 - $space)}]
            }
            if {$other ni $crossing} {
                lappend crossing $other
            }
        }
        lassign [contact_column $type $x $y0 $y1 $lo $hi] shapes span
        if {[llength $shapes] == 0} {
            refuse $cell contact "the $net contact at x = $x in the $row row has no room for a cut clear of [join $crossing {, }]"
        }
        lappend cuts {*}$shapes
        lassign $span s0 s1
        lappend strips [strip $net $x [expr {min($s0, $ty0)}] [expr {max($s1, $ty1)}]]
    }
    return [list $cuts [concat $metals $strips]]
}

# The bar on each pin's track, where its Via1 landing grows
proc zeox::pin_bars {cell pins bars} {
    set trunks [dict create]
    dict for {net track} $pins {
        set best {}
        foreach item $bars {
            lassign $item other x0 y0 x1 y1
            if {$other eq $net && abs(($y0 + $y1) / 2.0 - [track_y $track]) < 1e-6
                    && ($best eq "" || $x1 - $x0 > [lindex $best 3] - [lindex $best 1])} {
                set best $item
            }
        }
        if {$best eq ""} {
            refuse $cell pin "pin $net has no wire on its track $track"
        }
        dict set trunks $net $best
    }
    return $trunks
}
