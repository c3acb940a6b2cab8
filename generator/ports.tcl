# Rails, bands and Magic ports with their class and use

proc zeox::rails {width} {
    variable tpl
    set half [expr {$tpl(rail_width) / 2.0}]
    set top $tpl(height)
    return [list \
        [metal VSS 0 [expr {-$half}] $width $half] \
        [metal VDD 0 [expr {$top - $half}] $width [expr {$top + $half}]]]
}

# Rails are labelled over their part inside the outline
proc zeox::rail_ports {width} {
    variable tpl
    set half [expr {$tpl(rail_width) / 2.0}]
    set top $tpl(height)
    return [list \
        [list VDD m1 0 [snap [expr {$top - $half}]] $width [snap [expr {$top + $half}]] inout power] \
        [list VSS m1 0 [snap [expr {-$half}]] $width [snap $half] inout ground]]
}

# NWell is painted; pSD and ThickGateOx are mask hints, which Magic adds to
# the implants it grows around the devices when it writes GDS
proc zeox::bands {width} {
    variable tpl
    lassign $tpl(nwell) y0 y1
    set shapes [list [list nwell 0 $y0 $width $y1]]
    set properties [dict create \
        FIXED_BBOX [list 0 0 $width $tpl(height)] \
        MASKHINTS_PSD [list 0 [lindex $tpl(psd) 0] $width [lindex $tpl(psd) 1]] \
        MASKHINTS_THKOX [list 0 0 $width $tpl(height)] \
        LEFsite $tpl(site) \
        LEFsymmetry {X Y}]
    return [list $shapes $properties]
}

proc zeox::site_width {sites} {
    variable tpl
    return [snap [expr {$sites * $tpl(site_width)}]]
}
