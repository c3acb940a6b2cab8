# Metal1 spacing between nets: the measure of generator/spacing.tcl on its cases,
# hv_mux2_1 as drawn, and how near the plan's grammar can bring one of its wires
# to another net

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases spacing]

proc nearest_case {name} {
    global cases
    set found [zeox::metal_nearest [zeox::read_metal [file join $cases $name.metal]]]
    return [list [lindex $found 0] [lindex $found 1 0] [lindex $found 2 0]]
}

# ---- the measure, just past M1.b (0.18 um) on each side

test spacing-0p17 {two nets 0.17 um apart, 0.01 um below M1.b} -body {
    nearest_case space_0p17
} -result {0.170 A B}

test spacing-0p19 {two nets 0.19 um apart, 0.01 um above M1.b} -body {
    nearest_case space_0p19
} -result {0.190 A B}

test spacing-least-first {0.20 and 0.30 um, the nearer pair listed first} -body {
    nearest_case least_first
} -result {0.200 A B}

test spacing-least-second {0.20 and 0.30 um, the nearer pair listed last} -body {
    nearest_case least_second
} -result {0.200 A B}

test spacing-same-net {two pieces of one net 0.05 um apart are not measured} -body {
    nearest_case same_net
} -result {0.250 A B}

test spacing-corner {corner to corner, 0.06 um across and 0.08 um up} -body {
    nearest_case corner
} -result {0.100 A B}

test spacing-garbled {a coordinate that is no number} -body {
    nearest_case garbled
} -returnCodes error -match glob -result {metal shape 2 of B has 'l.00' for a coordinate}

test spacing-short-line {a line of four fields} -body {
    nearest_case short_line
} -returnCodes error -match glob -result {*line 3: 'B 0.00 1.97 1.00' is not NET X0 Y0 X1 Y1}

test spacing-missing {no such file} -body {
    nearest_case no_such_case
} -returnCodes error -match glob -result {no metal file at *no_such_case.metal}

test spacing-one-net {shapes of one net only} -body {
    nearest_case one_net
} -returnCodes error -result {no two metal shapes of different nets}

test spacing-no-area {a shape with its corners swapped} -body {
    zeox::metal_nearest {{A 1.0 1.56 0.0 1.80} {B 0.0 2.0 1.0 2.24}}
} -returnCodes error -result {metal shape 1 of A has no area}

# ---- hv_mux2_1

proc mux_layout {folder} {
    return [zeox::layout hv_mux2_1 [file join $folder hv_mux2_1.cdl] [file join $folder hv_mux2_1.tcl]]
}

test mux2-clean {hv_mux2_1 as drawn keeps M1.b between every two nets} -body {
    set found [zeox::metal_nearest [dict get [mux_layout [file join $root cells]] metal]]
    list [expr {[lindex $found 0] >= 0.18 - 1e-9}] [lindex $found 0]
} -result {1 0.180}

# The least space between two nets that neither touch nor overlap
proc least_apart {metal} {
    set least Inf
    set count [llength $metal]
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $metal $a] net_a
            lassign [lindex $metal $b] net_b
            if {$net_a ne $net_b} {
                set space [zeox::rect_space [lrange [lindex $metal $a] 1 4] [lrange [lindex $metal $b] 1 4]]
                if {$space > 1e-9 && $space < $least} {
                    set least $space
                }
            }
        }
    }
    return $least
}

# Every wire of the plan moved to every other whole or half track, and each of
# its ends to every other column place, in a copy under build/. A move that the
# generator draws either overlaps another net (a short, for LVS) or keeps 0.18 um:
# the bars are 0.24 um on a 0.42 um pitch, so half a track from 0.18 um is 0.03 um
# of overlap; two column places of this cell lie at most 0.255 um apart (overlap for
# 0.26 um metal) or 0.48 um and more (0.22 um), never the 0.36 um that a 0.10 um
# gap needs; a diffusion contact gives up the cuts that would come nearer
# than M1.b to other metal, and pin landings are placed clear of it. So no single
# wire of hv_mux2_1 can be moved to 0.10 um, nor to any space between 0 and
# 0.18 um, in the plan's grammar.
test mux2-wire-reach {no single wire move of hv_mux2_1 comes between 0 and 0.18 um of another net} -body {
    set copy [file join $root build tests mux2_spacing]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root cells hv_mux2_1.cdl] $copy
    set handle [open [file join $root cells hv_mux2_1.tcl]]
    set lines [split [read $handle] \n]
    close $handle
    set places {}
    for {set k 0} {$k < 6} {incr k} {
        lappend places $k $k< $k>
        if {$k < 5} {
            lappend places $k+ $k+l $k+r
        }
    }
    set drawn 0
    set near {}
    set index -1
    foreach line $lines {
        incr index
        if {![regexp {^wire (\S+) (\S+) (\S+) (\S+)$} $line -> net track from to]} {
            continue
        }
        set moves {}
        for {set half 4} {$half <= 20} {incr half} {
            set other [expr {$half % 2 ? $half / 2.0 : $half / 2}]
            if {$other != $track} {
                lappend moves [list $net $other $from $to]
            }
        }
        foreach place $places {
            if {$place ne $from} {
                lappend moves [list $net $track $place $to]
            }
            if {$place ne $to} {
                lappend moves [list $net $track $from $place]
            }
        }
        foreach move $moves {
            set handle [open [file join $copy hv_mux2_1.tcl] w]
            puts -nonewline $handle [join [lreplace $lines $index $index "wire [join $move]"] \n]
            close $handle
            if {[catch {mux_layout $copy} drawing]} {
                continue
            }
            incr drawn
            set least [least_apart [dict get $drawing metal]]
            if {$least < 0.18 - 1e-9} {
                lappend near [list $move [format %.3f $least]]
            }
        }
    }
    list [expr {$drawn > 100}] $near
} -result {1 {}}

# ---- the fault mux2_metal1_spacing, on the built GDS

# The Metal1 boxes of a GDS by connected piece, read with KLayout, and the nearest two pieces
proc gds_nearest {path} {
    global root
    set text [exec klayout -b -r [file join $root tests metal1_pieces.py] -rd gds=$path -rd cell=hv_mux2_1]
    set metal [lmap line [split [string trim $text] \n] {string trim $line}]
    lassign [zeox::metal_nearest $metal] space first second
    return [list $space [lsort [list [lrange $first 1 4] [lrange $second 1 4]]]]
}

test mux2-gds-clean {the built hv_mux2_1 keeps M1.b between every two pieces of Metal1} -body {
    set found [gds_nearest [file join $root build gds hv_mux2_1.gds]]
    list [expr {[lindex $found 0] >= 0.18 - 1e-9}] [lindex $found 0]
} -result {1 0.180}

# the right end of y's bar on track 3 moved 0.13 um right, to 0.10 um from X's contact strip
test mux2-gds-fault {the fault's GDS holds two pieces 0.10 um apart, below M1.b} -body {
    set copy [file join $root build tests mux2_spacing_fault]
    file delete -force $copy
    file mkdir [file join $copy build gds]
    file copy [file join $root build gds hv_mux2_1.gds] [file join $copy build gds]
    set here [pwd]
    cd $copy
    try {
        exec klayout -b -r [file join $root tests faults mux2_metal1_spacing.py]
    } finally {
        cd $here
    }
    gds_nearest [file join $copy build gds hv_mux2_1.gds]
} -result {0.100 {{3.710 1.140 7.060 1.380} {7.160 0.480 7.420 3.660}}}

cleanupTests
