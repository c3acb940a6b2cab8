# Tap cell: an ntap in the PMOS zone strapped to VDD, a ptap in the NMOS
# zone strapped to VSS, and a window in the pSD band over the ntap. The
# ntap keeps NW.e1 from the side edges, so the tap can end a row without
# drawing NWell past its outline. The ntap is drawn as Magic's hvnsd, since
# Magic writes nBuLay under every NWell that holds an hvntap, and that
# nBuLay breaks NBL.b wherever a narrow cell stands between two taps.

proc zeox::tap_layout {cell cdl plan} {
    variable tpl
    set sites [dict get $plan sites]
    if {$sites == 0} {
        refuse $cell plan "a tap plan must give its sites"
    }
    set width [site_width $sites]

    # the plan says which ties are drawn, the CDL which rail each one takes
    set cards [dict create]
    foreach tap [dict get $cdl taps] {
        dict set cards [dict get $tap model] $tap
    }
    set ties [dict get $plan ties]
    foreach model $ties {
        if {![dict exists $cards $model]} {
            refuse $cell plan "the plan draws $model, but the CDL has no $model card"
        }
    }

    set metals [rails $width]
    set shapes {}
    set xmid [snap [expr {$width / 2.0}]]
    foreach model {ntap1 ptap1} diff {hvnsd hvptap} cont {hvnsc hvptapc} \
            span [list $tpl(tap_ntap) $tpl(tap_ptap)] net {VDD VSS} \
            margin [list $tpl(tap_ntap_x) $tpl(tap_ptap_x)] rule {NW.e1 pSD.d} {
        if {$model ni $ties} {
            continue
        }
        set x0 $margin
        set x1 [snap [expr {$width - $margin}]]
        if {$x1 - $x0 - 2 * $tpl(cont_activ) < $tpl(cont) - 1e-9} {
            refuse $cell $rule "$sites sites leave no room for the $model contact $margin um inside each side"
        }
        lassign $span y0 y1
        lappend shapes [list $diff $x0 $y0 $x1 $y1]
        lassign [contact_column $cont $xmid $y0 $y1] cuts strip
        lappend shapes {*}$cuts
        lassign $strip s0 s1
        if {$net eq "VSS"} {
            set s0 0
        } else {
            set s1 $tpl(height)
        }
        lappend metals [strip $net $xmid $s0 $s1]
    }

    # pSD band with its window over the ntap
    lassign [bands $width] band_shapes properties
    set window $tpl(psd_window)
    lassign $tpl(psd) p0 p1
    set hint {}
    if {"ntap1" in $ties} {
        lassign $tpl(tap_ntap) n0 n1
        lappend hint 0 $p0 $width [snap [expr {$n0 - $window}]]
        lappend hint 0 [snap [expr {$n1 + $window}]] $width $p1
    } else {
        lappend hint 0 $p0 $width $p1
    }
    dict set properties MASKHINTS_PSD $hint
    dict set properties LEFclass {CORE WELLTAP}
    set shapes [concat $band_shapes $shapes]
    foreach item $metals {
        lappend shapes [list m1 {*}[lrange $item 1 4]]
    }
    return [dict create width $width shapes $shapes ports [rail_ports $width] properties $properties]
}
