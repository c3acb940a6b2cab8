# The least Metal1 space between shapes of different nets, from the Metal1
# that zeox::layout keeps by net. It measures what the generator drew and
# judges nothing: M1.b (0.18 um, SG13G2 Layout Rules section 5.16) is the
# caller's to compare with.

# metal is a list of {net x0 y0 x1 y1}. Returns {space {net x0 y0 x1 y1}
# {net x0 y0 x1 y1}} for the nearest pair, the first pair found among equals.
proc zeox::metal_nearest {metal} {
    set rects {}
    set count 0
    foreach item $metal {
        incr count
        if {[llength $item] != 5} {
            error "metal shape $count is '$item', not a net and four coordinates"
        }
        lassign $item net x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is double -strict $value]} {
                error "metal shape $count of $net has '$value' for a coordinate"
            }
        }
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "metal shape $count of $net has no area"
        }
        lappend rects $item
    }
    set best {}
    set least Inf
    set total [llength $rects]
    for {set a 0} {$a < $total} {incr a} {
        set first [lindex $rects $a]
        for {set b [expr {$a + 1}]} {$b < $total} {incr b} {
            set second [lindex $rects $b]
            if {[lindex $first 0] eq [lindex $second 0]} {
                continue
            }
            set space [rect_space [lrange $first 1 4] [lrange $second 1 4]]
            if {$space < $least - 1e-9} {
                set least $space
                set best [list $first $second]
            }
        }
    }
    if {$best eq ""} {
        error "no two metal shapes of different nets"
    }
    return [list [format %.3f $least] {*}$best]
}

# A file of Metal1 shapes, one a line as NET X0 Y0 X1 Y1, with # comments
proc zeox::read_metal {path} {
    if {![file readable $path]} {
        error "no metal file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set metal {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} words] || $words != 5} {
            error "$path line $number: '$line' is not NET X0 Y0 X1 Y1"
        }
        lappend metal $line
    }
    return $metal
}
