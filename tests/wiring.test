# Metal1 and poly pieces of the generator, without Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc round3 {values} {
    return [lmap value $values {format %.3f $value}]
}

# least Metal1 area, 0.09 um2 on a 0.24 um bar: 0.375 um
test bar-area-short {a pad-only bar 0.29 um long grows to M1.d} -body {
    lassign [zeox::bar_area A {1.0 1.56 1.29 1.80} 1 {}] x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0) >= 0.09 - 1e-9}
} -result 1

test bar-area-just-short {a pad-only bar 0.37 um long grows} -body {
    round3 [zeox::bar_area A {1.0 1.56 1.37 1.80} 1 {}]
} -result {1.000 1.560 1.380 1.800}

test bar-area-enough {a pad-only bar 0.38 um long stays as it is} -body {
    round3 [zeox::bar_area A {1.0 1.56 1.38 1.80} 1 {}]
} -result {1.000 1.560 1.380 1.800}

test bar-area-strips {a bar whose net has strips keeps its length} -body {
    round3 [zeox::bar_area Y {1.0 1.56 1.29 1.80} 0 {}]
} -result {1.000 1.560 1.290 1.800}

test bar-area-left {a bar blocked on its right grows to the left} -body {
    round3 [zeox::bar_area A {1.0 1.56 1.29 1.80} 1 {{Y 1.50 0.5 1.76 2.5}}]
} -result {0.910 1.560 1.290 1.800}

test bar-area-right {a bar blocked on its left grows to the right} -body {
    round3 [zeox::bar_area A {1.0 1.56 1.29 1.80} 1 {{Y 0.55 0.5 0.80 2.5}}]
} -result {1.000 1.560 1.380 1.800}

test bar-area-blocked {a bar blocked on both sides has no room} -body {
    zeox::bar_area A {1.0 1.56 1.29 1.80} 1 {{Y 0.55 0.5 0.80 2.5} {Z 1.50 0.5 1.76 2.5}}
} -result {}

# the poly strap reaches the step at y = 1.89 from either gate track
test poly-strap-track-4 {strap on track 4 reaches up to the step} -body {
    round3 [lrange [zeox::poly_strap 1.0 2.0 4] 1 4]
} -result {1.000 1.530 2.000 1.890}

test poly-strap-track-5 {strap on track 5 reaches down to the step} -body {
    round3 [lrange [zeox::poly_strap 1.0 2.0 5] 1 4]
} -result {1.000 1.890 2.000 2.250}

# a contact cut is 0.16 um, kept 0.07 um inside Activ
test cut-room-exact {room of exactly one cut} -body {
    llength [lindex [zeox::contact_column hvpdiffc 1.0 2.70 4.70 4.47 4.63] 0]
} -result 1

test cut-room-short {room 0.005 um short of one cut} -body {
    lindex [zeox::contact_column hvpdiffc 1.0 2.70 4.70 4.475 4.63] 0
} -result {}

test cut-room-two {room of two cuts and their space} -body {
    llength [lindex [zeox::contact_column hvpdiffc 1.0 2.70 4.70 4.13 4.63] 0]
} -result 2

# a shared diffusion steps Act.c (0.23 um) past the wider finger's gate
set step_devices {
    WIDE {w 0.80 l 0.60} NARROW {w 0.50 l 0.60} SAME {w 0.50 l 0.60}
}

test activ-step-wider-left {wider finger on the left: the step moves right} -body {
    format %.3f [zeox::activ_step 1.0 WIDE 1.98 NARROW $step_devices]
} -result 1.530

test activ-step-wider-right {wider finger on the right: the step moves left} -body {
    format %.3f [zeox::activ_step 1.0 NARROW 1.98 WIDE $step_devices]
} -result 1.450

test activ-step-equal {equal fingers step halfway} -body {
    format %.3f [zeox::activ_step 1.0 NARROW 1.98 SAME $step_devices]
} -result 1.490

test activ-step-wide-gap {in a gap wider than the extension needs, halfway} -body {
    format %.3f [zeox::activ_step 1.0 WIDE 3.0 NARROW $step_devices]
} -result 2.000

# a contact runs to the nearest bar of its net that covers it
set near {n 0.87 1.56 1.13 1.80}
set far {n 0.87 2.82 1.13 3.06}

test nearest-bar-first {the nearer bar listed first} -body {
    zeox::nearest_bar n 1.0 1.26 [list $near $far]
} -result $near

test nearest-bar-second {the nearer bar listed second} -body {
    zeox::nearest_bar n 1.0 1.26 [list $far $near]
} -result $near

test nearest-bar-uncovered {a bar that stops 0.005 um short of the strip} -body {
    zeox::nearest_bar n 1.0 1.26 [list {n 0.875 1.56 1.13 1.80}]
} -result {}

test nearest-bar-other-net {a bar of another net} -body {
    zeox::nearest_bar n 1.0 1.26 [list {m 0.87 1.56 1.13 1.80}]
} -result {}

# the drawing keeps its Metal1 by net for the spacing measure: the same
# rectangles as its m1 shapes, each under a net of the cell
test metal-by-net {hv_inv_1's Metal1 by net matches its m1 shapes} -body {
    set drawing [zeox::layout hv_inv_1 [file join $root cells hv_inv_1.cdl] [file join $root cells hv_inv_1.tcl]]
    set by_net [lsort [lmap item [dict get $drawing metal] {round3 [lrange $item 1 4]}]]
    set shapes [lsort [lmap shape [lsearch -all -inline -index 0 [dict get $drawing shapes] m1] {round3 [lrange $shape 1 4]}]]
    list [expr {$by_net eq $shapes}] [lsort -unique [lmap item [dict get $drawing metal] {lindex $item 0}]]
} -result {1 {A VDD VSS Y}}

# the real cells: each pin on a Metal2 track of its own
foreach plan [lsort [glob -directory [file join $root cells] hv_*.tcl]] {
    set path [file rootname $plan].cdl
    set cell [file rootname [file tail $path]]
    test pin-tracks-$cell "$cell lands each pin on a Metal2 track of its own" -body {
        set drawing [zeox::layout $cell $path [file rootname $path].tcl]
        set xs {}
        foreach port [dict get $drawing ports] {
            lassign $port net layer x0 y0 x1 y1 class
            if {$class ne "inout"} {
                lappend xs [format %.3f [expr {($x0 + $x1) / 2.0}]]
            }
        }
        expr {[llength $xs] == [llength [lsort -unique $xs]]}
    } -result 1
}

cleanupTests
