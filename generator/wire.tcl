# Poly columns and Metal1 shapes on the track grid

# One gate column: the NMOS part at the NMOS length, the PMOS part at the
# PMOS length, and a contact on track j in the gap between the zones where
# the column carries one ("" for none)
proc zeox::poly_column {x nspan lnmos pspan lpmos track} {
    variable tpl
    set shapes {}
    set split $tpl(poly_split)
    set y0 [snap [expr {[lindex $nspan 0] - $tpl(endcap)}]]
    set y1 [snap [expr {[lindex $pspan 1] + $tpl(endcap)}]]
    lappend shapes [list poly [snap [expr {$x - $lnmos / 2.0}]] $y0 [snap [expr {$x + $lnmos / 2.0}]] $split]
    lappend shapes [list poly [snap [expr {$x - $lpmos / 2.0}]] $split [snap [expr {$x + $lpmos / 2.0}]] $y1]
    if {$track ne ""} {
        set y [track_y $track]
        set half [expr {$tpl(cont) / 2.0}]
        lappend shapes [list pc [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
            [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
    }
    return $shapes
}

# Poly between the columns x0 and x1 on track j, enclosing a contact there.
# It reaches the step where the columns narrow, which would otherwise leave
# a notch below Gat.b between strap and step.
proc zeox::poly_strap {x0 x1 track} {
    variable tpl
    set y [track_y $track]
    set half [expr {$tpl(cont) / 2.0 + $tpl(cont_poly)}]
    set y0 [expr {min($y - $half, $tpl(poly_split))}]
    set y1 [expr {max($y + $half, $tpl(poly_split))}]
    return [list poly [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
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

# Horizontal bar on Metal1 track j from x0 to x1
proc zeox::bar {net track x0 x1} {
    variable tpl
    set y [track_y $track]
    set half [expr {$tpl(m1_bar) / 2.0}]
    return [metal $net $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
}

# Distance between two rectangles, zero where they touch or overlap
proc zeox::rect_space {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

proc zeox::rect_wide {rect} {
    variable tpl
    lassign $rect x0 y0 x1 y1
    return [expr {min($x1 - $x0, $y1 - $y0) > $tpl(m1_wide)}]
}

# Metal1 space a rectangle needs from another net's (M1.b, and M1.e beside wide lines)
proc zeox::metal_space {a b} {
    variable tpl
    return [expr {([rect_wide $a] || [rect_wide $b]) ? $tpl(m1_space_wide) : $tpl(m1_space)}]
}

# Whether a rectangle of a net keeps its space from the metal of every other net
proc zeox::metal_clear {net rect metals} {
    foreach other $metals {
        if {[lindex $other 0] eq $net} {
            continue
        }
        set box [lrange $other 1 4]
        if {[rect_space $rect $box] < [metal_space $rect $box] - 1e-6} {
            return 0
        }
    }
    return 1
}
