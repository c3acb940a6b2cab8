# Logic cell: two rows of fingers on gate columns. The rows of the plan
# give each finger's diffusion nets and the CDL its gate, W and L; LVS,
# not the generator, holds the drawn circuit to the schematic. A plan
# either gives each internal net a track, which the generator wires, or
# places its gate contacts and wires itself.

proc zeox::logic_layout {cell cdl plan} {
    variable tpl
    set devices [dict get $cdl devices]
    set ports [dict get $cdl ports]
    set pins [dict get $plan pins]
    set routes [dict get $plan routes]
    set tracks [dict merge $pins $routes]
    set drawn [expr {[llength [dict get $plan wires]] > 0}]
    if {$drawn && [dict size $routes]} {
        refuse $cell plan "a plan that draws its own wires takes no route"
    }
    if {!$drawn && [llength [concat [dict get $plan gates] [dict get $plan straps] [dict get $plan drops] \
            [dict get $plan jumpers]]]} {
        refuse $cell plan "gate contacts, straps, drops and jumpers come with the plan's own wires"
    }

    foreach rail {VDD VSS} {
        if {$rail ni $ports} {
            refuse $cell cdl "the subcircuit has no $rail port"
        }
    }
    set nets [cdl_nets $ports $devices]
    dict for {net track} $tracks {
        if {$net ni $nets} {
            refuse $cell plan "the plan names net $net, which the CDL lacks"
        }
        if {$net in {VDD VSS}} {
            refuse $cell plan "$net is a rail and takes no track"
        }
        if {$track < $tpl(pin_track_lo) || $track > $tpl(pin_track_hi)} {
            set what [expr {[dict exists $pins $net] ? "pin" : "route"}]
            refuse $cell $what "$what $net is on Metal1 track $track, but wires use tracks $tpl(pin_track_lo) to $tpl(pin_track_hi) only (M1.b and M1.e beside the rails)"
        }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $pins $port]} {
            refuse $cell plan "port $port has no pin in the plan"
        }
    }
    dict for {net track} $routes {
        if {$net in $ports} {
            refuse $cell plan "$net is a port, so it takes a pin, not a route"
        }
    }

    # device sizes against the zones and the rated lengths
    dict for {name device} $devices {
        set type [dict get $device type]
        set zone [expr {$type eq "nmos" ? $tpl(nzone) : $tpl(pzone)}]
        set room [expr {[lindex $zone 1] - [lindex $zone 0]}]
        if {[dict get $device w] > $room + 1e-9} {
            refuse $cell zone "$name has W = [dict get $device w] um, more than the $room um of the $type zone"
        }
        if {[dict get $device l] < $tpl(lmin_$type) - 1e-9} {
            refuse $cell length "$name has L = [dict get $device l] um, below the $tpl(lmin_$type) um the template draws"
        }
    }

    # A gate on a rail breaks when the rail bounces, so the tie cells hold
    # their output device's gate through the other device
    dict for {name device} $devices {
        if {[dict get $device gate] in {VDD VSS}} {
            refuse $cell gate "$name has its gate on [dict get $device gate], a rail; a tie cell holds the gate through its other device"
        }
    }

    set nrow [parse_row $cell nmos [dict get $plan nmos] $devices $nets]
    set prow [parse_row $cell pmos [dict get $plan pmos] $devices $nets]

    # each device appears once per finger
    set fingers [dict create]
    foreach name [concat [row_gates $nrow] [row_gates $prow]] {
        dict incr fingers $name
    }
    dict for {name device} $devices {
        set count [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 0}]
        if {$count != [dict get $device m]} {
            refuse $cell plan "$name has m=[dict get $device m] in the CDL but $count fingers in the plan"
        }
    }

    # a column carries two gate nets only where the plan places its contacts
    set ngates [row_gates $nrow]
    set pgates [row_gates $prow]
    if {[llength $ngates] != [llength $pgates]} {
        refuse $cell plan "the rows have [llength $ngates] and [llength $pgates] gate columns"
    }
    set columns [llength $ngates]
    foreach n $ngates p $pgates {
        if {!$drawn && [dict get $devices $n gate] ne [dict get $devices $p gate]} {
            refuse $cell plan "$n and $p share a column but not a gate net, which needs a plan that places its gate contacts"
        }
    }

    # Every diffusion is contacted but a series node that lives in one
    # diffusion and is no port or gate
    set counts [dict create]
    foreach row [list $nrow $prow] {
        foreach island $row {
            foreach element $island {
                if {[lindex $element 0] eq "diff"} {
                    dict incr counts [lindex $element 1]
                }
            }
        }
    }
    set wired [dict create VDD 1 VSS 1]
    foreach net $ports {
        dict set wired $net 1
    }
    dict for {name device} $devices {
        dict set wired [dict get $device gate] 1
    }
    dict for {net count} $counts {
        if {$count > 1} {
            dict set wired $net 1
        }
    }
    dict for {net track} $routes {
        if {![dict exists $wired $net]} {
            refuse $cell plan "route $net names a series node, which has no contact to route"
        }
    }

    # column spacing is the larger need of the two rows
    lassign [row_gaps $nrow] ngaps nends
    lassign [row_gaps $prow] pgaps pends
    set needs {}
    for {set k 0} {$k < $columns - 1} {incr k} {
        set need 0.0
        set left [column_length $devices $ngates $pgates $k]
        set right [column_length $devices $ngates $pgates [expr {$k + 1}]]
        foreach gaps [list $ngaps $pgaps] {
            set need [expr {max($need, [gap_width [lindex $gaps $k] $left $right $wired])}]
        }
        lappend needs $need
    }
    foreach jumper [dict get $plan jumpers] {
        regexp {^(\d+)\+([lr]?)$} [lindex $jumper 1] -> k side
        if {$k >= $columns - 1} {
            refuse $cell plan "jumper [lindex $jumper 0] stands after column $k, the last"
        }
        set count [expr {$side eq "" ? 1 : 2}]
        set need [jumper_gap [column_length $devices $ngates $pgates $k] \
            [column_length $devices $ngates $pgates [expr {$k + 1}]] $count]
        lset needs $k [expr {max([lindex $needs $k], $need)}]
    }
    set left_need 0.0
    set right_need 0.0
    set first_l [column_length $devices $ngates $pgates 0]
    set last_l [column_length $devices $ngates $pgates end]
    foreach ends [list $nends $pends] {
        set left_need [expr {max($left_need, [end_width [lindex $ends 0] $first_l $wired])}]
        set right_need [expr {max($right_need, [end_width [lindex $ends 1] $last_l $wired])}]
    }

    set xs [dict get $plan columns]
    if {[llength $xs] == 0} {
        set x $left_need
        foreach need [concat 0 $needs] {
            set x [expr {$x + $need}]
            lappend xs $x
        }
        set content [expr {[lindex $xs end] + $right_need}]
        set sites [dict get $plan sites]
        if {$sites == 0} {
            set sites [expr {int(ceil($content / $tpl(site_width) - 1e-9))}]
        }
        set width [site_width $sites]
        set shift [snap [expr {($width - $content) / 2.0}]]
        set xs [lmap x $xs {snap [expr {$x + $shift}]}]
    } else {
        set sites [dict get $plan sites]
        if {$sites == 0} {
            refuse $cell plan "a plan that places its columns must give its sites"
        }
        set width [site_width $sites]
        if {[llength $xs] != $columns} {
            refuse $cell plan "the plan places [llength $xs] columns, but the rows have $columns"
        }
    }

    # the placed columns against the rules
    foreach gate_list [list $ngates $pgates] {
        set first [expr {[lindex $xs 0] - [dict get $devices [lindex $gate_list 0] l] / 2.0}]
        set last [expr {[lindex $xs end] + [dict get $devices [lindex $gate_list end] l] / 2.0}]
        if {$first < $tpl(gate_keepout) - 1e-9 || $width - $last < $tpl(gate_keepout) - 1e-9} {
            set near [format %.3f [expr {min($first, $width - $last)}]]
            refuse $cell TGO.c "a gate lies $near um from the outline; gates keep $tpl(gate_keepout) um so ThickGateOx covers them at a row's end"
        }
    }
    if {[lindex $xs 0] < $left_need - 1e-9 || $width - [lindex $xs end] < $right_need - 1e-9} {
        refuse $cell width "the cell needs more than its [expr {int(round($width / $tpl(site_width)))}] sites"
    }
    for {set k 0} {$k < $columns - 1} {incr k} {
        if {[lindex $xs [expr {$k + 1}]] - [lindex $xs $k] < [lindex $needs $k] - 1e-9} {
            refuse $cell spacing "columns $k and [expr {$k + 1}] are closer than [lindex $needs $k] um"
        }
    }

    # rows, then the places of their contacts
    set halves [lmap n $ngates p $pgates {
        expr {max([dict get $devices $n l], [dict get $devices $p l]) / 2.0}
    }]
    lassign [row_shapes nmos $nrow $devices $xs $halves $wired] nshapes nplaces
    lassign [row_shapes pmos $prow $devices $xs $halves $wired] pshapes pplaces
    set places [concat [lmap place $nplaces {list nmos {*}$place}] [lmap place $pplaces {list pmos {*}$place}]]

    # poly, gate contacts and Metal1
    if {$drawn} {
        set activ [lsearch -all -inline -regexp [concat $nshapes $pshapes] {^hv[np](diff|fet) }]
        lassign [plan_gate_contacts $cell $devices $ngates $pgates $xs [dict get $plan gates] \
            [dict get $plan straps] $activ] polys contacts
        lassign [jumpers $cell [dict get $plan jumpers] $xs $halves $activ $polys] jumper_polys jumper_contacts
        set contacts [concat $contacts $jumper_contacts]
        check_poly_cuts $cell $contacts $activ
        set polys [concat $polys $jumper_polys [lmap contact $contacts {poly_cut {*}[lrange $contact 1 2]}]]
        set bars [wire_bars $cell [dict get $plan wires] $xs $halves]
        set drops [drop_strips $cell [dict get $plan drops] $xs $halves]
        lassign [plan_metal $cell $places $contacts [concat [rails $width] $bars] $drops] cuts metals
        set trunks [pin_bars $cell $pins $bars]
        set strip_nets [lsort -unique [lmap place $places {lindex $place 1}]]
    } else {
        lassign [gate_contacts $cell $devices $ngates $pgates $xs $tracks $places] polys pads
        lassign [wire_nets $cell $places $pads $tracks] cuts metals trunks
        set metals [concat [rails $width] $metals]
        set strip_nets ""
    }
    lassign [land_pins $cell $ports $pins $trunks $metals $width $strip_nets] trunks landings

    # pins: gate nets are inputs, the others outputs, unless the plan says
    set gate_nets [lmap device [dict values $devices] {dict get $device gate}]
    set classes [dict get $plan classes]
    set port_list [rail_ports $width]
    foreach landing $landings {
        set net [lindex $landing 0]
        if {[dict exists $classes $net]} {
            set class [dict get $classes $net]
        } else {
            set class [expr {$net in $gate_nets ? "input" : "output"}]
        }
        lappend port_list [list {*}$landing $class signal]
    }

    lassign [bands $width] band_shapes properties
    dict set properties LEFclass CORE
    set shapes [concat $band_shapes $nshapes $pshapes $polys $cuts]
    set metal [concat $metals [dict values $trunks]]
    foreach item $metal {
        lappend shapes [list m1 {*}[lrange $item 1 4]]
    }

    # the Metal1 by net, for the spacing measure of generator/spacing.tcl
    return [dict create width $width shapes $shapes ports $port_list properties $properties metal $metal]
}

# The longer gate of a column sets its contacts in both rows
proc zeox::column_length {devices ngates pgates k} {
    return [expr {max([dict get $devices [lindex $ngates $k] l], [dict get $devices [lindex $pgates $k] l])}]
}

# Every net the CDL names: its ports and each device's terminals
proc zeox::cdl_nets {ports devices} {
    set nets $ports
    dict for {name device} $devices {
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}
