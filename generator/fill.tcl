# Fill cell: rails and bands only

proc zeox::fill_layout {cell cdl plan} {
    set sites [dict get $plan sites]
    if {$sites == 0} {
        refuse $cell plan "a fill plan must give its sites"
    }
    if {[dict size [dict get $cdl devices]] || [llength [dict get $cdl taps]]} {
        refuse $cell cdl "a fill cell carries no device"
    }
    set width [site_width $sites]
    lassign [bands $width] shapes properties
    dict set properties LEFclass {CORE SPACER}
    set metals [rails $width]
    foreach item $metals {
        lappend shapes [list m1 {*}[lrange $item 1 4]]
    }
    return [dict create width $width shapes $shapes ports [rail_ports $width] properties $properties]
}
