# Gate contacts and the Metal1 of each net: contact strips reaching a bar
# on the net's track, rail straps, and a Via1 landing for every pin

# Neighbouring columns on one gate net share a single contact and a poly
# strap, which leaves the Metal1 between them free for other nets
proc zeox::gate_contacts {cell devices ngates pgates xs tracks places} {
    variable tpl
    set nets [lmap name $ngates {dict get $devices $name gate}]
    set count [llength $nets]

    # runs of neighbouring columns
    set runs {}
    set first 0
    for {set k 1} {$k <= $count} {incr k} {
        if {$k == $count || [lindex $nets $k] ne [lindex $nets $first]} {
            lappend runs [list $first [expr {$k - 1}]]
            set first $k
        }
    }

    set polys {}
    set pads {}
    set contact_at [dict create]
    foreach run $runs {
        lassign $run first last
        set net [lindex $nets $first]
        if {![dict exists $tracks $net]} {
            refuse $cell plan "gate net $net has no pin or route"
        }
        set track [dict get $tracks $net]
        if {$track < 4 || $track > 5} {
            refuse $cell Cnt.e "the gate contact of $net is on track $track; only tracks 4 and 5 lie between the zones"
        }

        # the contact goes on the column nearest the net's diffusion
        set chosen $first
        set best Inf
        foreach place $places {
            if {[lindex $place 1] ne $net} {
                continue
            }
            for {set k $first} {$k <= $last} {incr k} {
                set distance [expr {abs([lindex $xs $k] - [lindex $place 2])}]
                if {$distance < $best - 1e-9} {
                    set best $distance
                    set chosen $k
                }
            }
        }
        dict set contact_at $chosen $track
        lappend pads [list $net [lindex $xs $chosen]]
        if {$last > $first} {
            lappend polys [poly_strap [lindex $xs $first] [lindex $xs $last] $track]
        }
    }

    set k 0
    foreach n $ngates p $pgates x $xs {
        set track [expr {[dict exists $contact_at $k] ? [dict get $contact_at $k] : ""}]
        lappend polys {*}[poly_column $x \
            [device_span nmos [dict get $devices $n w]] [dict get $devices $n l] \
            [device_span pmos [dict get $devices $p w]] [dict get $devices $p l] $track]
        incr k
    }
    return [list $polys $pads]
}

# Contact cuts and Metal1 for every net. A place is {row net x y0 y1};
# a pad is {net x}, a gate contact on the net's track.
proc zeox::wire_nets {cell places pads tracks} {
    variable tpl
    set half_bar [expr {$tpl(m1_bar) / 2.0}]
    set half_strip [expr {$tpl(m1_width) / 2.0}]
    set top $tpl(height)

    # strips of other nets end M1.e from the wide rails
    set clear [expr {$tpl(rail_width) / 2.0 + $tpl(m1_space_wide) + $tpl(m1_endcap)}]

    set cuts {}
    set metals {}
    set pieces [dict create]
    set rail_places {}
    foreach place $places {
        lassign $place row net x y0 y1
        set type [diffusion_contact $cell $row $net $x]
        if {$net in {VDD VSS}} {
            lappend rail_places [list $type {*}$place]
            continue
        }
        if {![dict exists $tracks $net]} {
            refuse $cell plan "net $net joins diffusions but has no pin or route"
        }
        lassign [contact_column $type $x $y0 $y1 $clear [expr {$top - $clear}]] shapes span
        if {[llength $shapes] == 0} {
            refuse $cell contact "the $net diffusion at x = $x has no room for a contact clear of the rails"
        }
        lappend cuts {*}$shapes

        # the strip reaches the net's track
        set y [track_y [dict get $tracks $net]]
        lassign $span s0 s1
        lappend metals [strip $net $x [expr {min($s0, $y - $half_bar)}] [expr {max($s1, $y + $half_bar)}]]
        dict lappend pieces $net $x
    }
    foreach pad $pads {
        lassign $pad net x
        dict lappend pieces $net $x
    }

    # one bar on each net's track across all its pieces
    set trunks [dict create]
    dict for {net xs} $pieces {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half_strip}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half_strip}]
        dict set trunks $net [bar $net [dict get $tracks $net] $x0 $x1]
    }

    # Rail straps give way to the metal of other nets that crosses them:
    # their cuts stop M1.b short of it, at the cost of a contact or two.
    set others [concat $metals [dict values $trunks]]
    set reach [expr {$half_strip + $tpl(m1_space)}]
    foreach place $rail_places {
        lassign $place type row net x y0 y1
        set lo -1e9
        set hi 1e9
        set crossing {}
        foreach item $others {
            lassign $item other ox0 oy0 ox1 oy1
            if {$ox1 <= $x - $reach + 1e-9 || $ox0 >= $x + $reach - 1e-9} {
                continue
            }
            if {$other ni $crossing} {
                lappend crossing $other
            }
            if {$net eq "VSS"} {
                set hi [expr {min($hi, $oy0 - $tpl(m1_space) - $tpl(m1_endcap))}]
            } else {
                set lo [expr {max($lo, $oy1 + $tpl(m1_space) + $tpl(m1_endcap))}]
            }
        }
        lassign [contact_column $type $x $y0 $y1 $lo $hi] shapes span
        if {[llength $shapes] == 0} {
            refuse $cell rail "the $net contact at x = $x has no room for a cut M1.b clear of [join $crossing {, }]"
        }
        lappend cuts {*}$shapes
        lassign $span s0 s1
        if {$net eq "VSS"} {
            set s0 0
        } else {
            set s1 $top
        }
        lappend metals [strip $net $x $s0 $s1]
    }
    return [list $cuts $metals $trunks]
}

# Each pin's bar grows to a Via1 landing on a Metal2 track inside the cell,
# the nearest one clear of other nets, preferring tracks no other pin has
# taken. Strip nets are those with diffusion contacts; by default, the nets
# with Metal1 of their own besides the bar.
proc zeox::land_pins {cell order pins trunks metals width {strip_nets ""}} {
    variable tpl
    set half_land [expr {$tpl(via1) / 2.0 + $tpl(m1_endcap)}]
    set edge [expr {$tpl(m1_bar) / 2.0}]
    set taken {}
    set ports {}
    foreach net $order {
        if {![dict exists $pins $net]} {
            continue
        }
        set track [dict get $pins $net]
        if {![dict exists $trunks $net]} {
            refuse $cell plan "pin $net reaches neither a gate nor a diffusion"
        }
        lassign [dict get $trunks $net] - x0 y0 x1 y1
        set centre [expr {($x0 + $x1) / 2.0}]
        if {$strip_nets eq ""} {
            set pads_only [expr {[lsearch -exact -index 0 $metals $net] < 0}]
        } else {
            set pads_only [expr {$net ni $strip_nets}]
        }
        set others [concat $metals [dict values [dict remove $trunks $net]]]

        set candidates {}
        for {set k 0} {[m2_track_x $k] < $width} {incr k} {
            set x [m2_track_x $k]
            if {$x - $half_land < $edge || $x + $half_land > $width - $edge} {
                continue
            }
            lappend candidates [list [expr {$x in $taken}] [expr {abs($x - $centre)}] $x]
        }
        set landed 0
        foreach candidate [lsort -integer -index 0 [lsort -real -index 1 $candidates]] {
            set x [lindex $candidate 2]
            set landing [list [snap [expr {$x - $half_land}]] $y0 [snap [expr {$x + $half_land}]] $y1]
            lassign $landing lx0 - lx1 -
            set grown [list [expr {min($x0, $lx0)}] $y0 [expr {max($x1, $lx1)}] $y1]

            # only what the landing adds is held to the other nets
            if {$lx1 > $x1} {
                set added [list [expr {min($lx0, $x1)}] $y0 $lx1 $y1]
            } elseif {$lx0 < $x0} {
                set added [list $lx0 $y0 [expr {max($lx1, $x0)}] $y1]
            } else {
                set added $landing
            }
            if {![metal_clear $net $added $others]} {
                continue
            }

            # a net of gate contacts alone has no strip to give it area
            set grown [bar_area $net $grown $pads_only $others]
            if {[llength $grown]} {
                dict set trunks $net [list $net {*}$grown]
                lappend ports [list $net m1 {*}$landing]
                lappend taken $x
                set landed 1
                break
            }
        }
        if {!$landed} {
            refuse $cell pin "pin $net on track $track reaches no crossing of a Metal1 track $tpl(pin_track_lo) to $tpl(pin_track_hi) and a Metal2 track clear of other nets"
        }
    }
    return [list $trunks $ports]
}

# A bar of a net with only gate contacts grows to the least Metal1 area
# (M1.d), to the right where that is clear, else to the left; none where
# neither is clear
proc zeox::bar_area {net rect pads_only others} {
    variable tpl
    lassign $rect x0 y0 x1 y1
    set least [expr {$tpl(m1_area) / ($y1 - $y0)}]
    if {!$pads_only || $x1 - $x0 >= $least - 1e-9} {
        return $rect
    }
    foreach grown [list \
            [list $x0 $y0 [snap [expr {$x0 + $least + $tpl(grid)}]] $y1] \
            [list [snap [expr {$x1 - $least - $tpl(grid)}]] $y0 $x1 $y1]] {
        if {[metal_clear $net $grown $others]} {
            return $grown
        }
    }
    return {}
}
