# Poly columns and Metal1 routes on the track grid

# One gate column: the NMOS part at the NMOS length, the PMOS part at the
# PMOS length, and a contact on track j in the gap between the zones
proc zeox::poly_column {x nspan lnmos pspan lpmos track} {
    variable tpl
    set shapes {}
    set split $tpl(poly_split)
    set y0 [snap [expr {[lindex $nspan 0] - $tpl(endcap)}]]
    set y1 [snap [expr {[lindex $pspan 1] + $tpl(endcap)}]]
    lappend shapes [list poly [snap [expr {$x - $lnmos / 2.0}]] $y0 [snap [expr {$x + $lnmos / 2.0}]] $split]
    lappend shapes [list poly [snap [expr {$x - $lpmos / 2.0}]] $split [snap [expr {$x + $lpmos / 2.0}]] $y1]
    set y [track_y $track]
    set half [expr {$tpl(cont) / 2.0}]
    lappend shapes [list pc [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
    return $shapes
}

# Metal1 rectangle of a net; metal is kept as {net x0 y0 x1 y1}
proc zeox::metal {net x0 y0 x1 y1} {
    return [list $net [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc zeox::strip {net x y0 y1} {
    variable tpl
    set half [expr {$tpl(m1_width) / 2.0}]
    return [metal $net [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
}

# Distance between two rectangles, zero where they touch or overlap
proc zeox::rect_space {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# Least Metal1 space to the metal of other nets (M1.b, and M1.e beside wide lines)
proc zeox::metal_clear {net rect metals} {
    set wide [expr {min([lindex $rect 2] - [lindex $rect 0], [lindex $rect 3] - [lindex $rect 1]) > 0.30}]
    foreach other $metals {
        if {[lindex $other 0] eq $net} {
            continue
        }
        set box [lrange $other 1 4]
        set other_wide [expr {min([lindex $box 2] - [lindex $box 0], [lindex $box 3] - [lindex $box 1]) > 0.30}]
        set need [expr {($wide || $other_wide) ? 0.22 : 0.18}]
        if {[rect_space $rect $box] < $need - 1e-6} {
            return 0
        }
    }
    return 1
}

# A horizontal bar on Metal1 track j from the net's own metal at xs to a
# Via1 landing on the nearest free Metal2 track inside the cell
proc zeox::pin_bar {cell net track xs width metals} {
    variable tpl
    set y [track_y $track]
    set half_bar [expr {$tpl(m1_bar) / 2.0}]
    set half_land [expr {$tpl(via1) / 2.0 + $tpl(m1_endcap)}]
    set lo [expr {[tcl::mathfunc::min {*}$xs] - $tpl(m1_width) / 2.0}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + $tpl(m1_width) / 2.0}]
    set centre [expr {($lo + $hi) / 2.0}]

    # tracks nearest the net first
    set candidates {}
    for {set k 0} {[m2_track_x $k] < $width} {incr k} {
        set x [m2_track_x $k]
        if {$x - $half_land < $tpl(m1_bar) / 2.0 || $x + $half_land > $width - $tpl(m1_bar) / 2.0} {
            continue
        }
        lappend candidates [list [expr {abs($x - $centre)}] $x]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        set bar [metal $net [expr {min($lo, $x - $half_land)}] [expr {$y - $half_bar}] \
            [expr {max($hi, $x + $half_land)}] [expr {$y + $half_bar}]]
        if {[metal_clear $net [lrange $bar 1 4] $metals]} {
            set landing [metal $net [expr {$x - $half_land}] [expr {$y - $half_bar}] \
                [expr {$x + $half_land}] [expr {$y + $half_bar}]]
            return [list $bar $landing]
        }
    }
    refuse $cell pin "pin $net on track $track reaches no crossing of a Metal1 track $tpl(pin_track_lo) to $tpl(pin_track_hi) and a Metal2 track clear of other nets"
}
