# Reads a cell's CDL and layout plan and draws the whole cell in Magic.

namespace eval zeox {
    variable here [file dirname [file normalize [info script]]]
}

proc zeox::refuse {cell rule message} {
    return -code error -errorcode {ZEOX REFUSE} "$cell: $rule: $message"
}

# CDL values such as 0.8u, 450n or 1e-6 become um
proc zeox::parse_length {cell text} {
    set scale {u 1.0 n 0.001 p 1e-6 m 1000.0}
    if {[regexp -nocase {^([0-9.eE+-]+)([unp]?)$} $text -> number unit]
            && [string is double -strict $number]} {
        if {$unit eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    refuse $cell cdl "cannot read the length '$text'"
}

# CDL reader
proc zeox::read_cdl {cell path} {
    if {![file readable $path]} {
        refuse $cell cdl "no schematic at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found 0
    set ports {}
    set devices {}
    set taps {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string match {\**} $line] || [string match {$*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set found 1
                set inside 1
                set ports [lrange $words 2 end]
            } else {
                set inside 0
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $head {
            m* {
                if {[llength $words] < 6} {
                    refuse $cell cdl "line $number has too few fields for a MOS card"
                }
                lassign $words name drain gate source body model
                if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
                    refuse $cell device "$name is a $model, only sg13_hv_nmos and sg13_hv_pmos are drawn"
                }
                set params [dict create m 1]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        refuse $cell cdl "line $number: cannot read '$word'"
                    }
                    dict set params [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        refuse $cell cdl "$name has no $key"
                    }
                }
                set m [dict get $params m]
                if {![string is integer -strict $m] || $m < 1} {
                    refuse $cell cdl "$name has m=$m, which is not a finger count"
                }
                dict set devices $name [dict create \
                    type [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}] \
                    drain $drain gate $gate source $source body $body \
                    w [parse_length $cell [dict get $params w]] \
                    l [parse_length $cell [dict get $params l]] \
                    m $m]
            }
            x* - r* {
                set model ""
                set nets {}
                foreach word [lrange $words 1 end] {
                    if {$word eq "/"} {
                        continue
                    }
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend nets $word
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                if {$model ni {ntap1 ptap1} || [llength $nets] != 2} {
                    refuse $cell device "[lindex $words 0] is not a sg13_hv_nmos, sg13_hv_pmos, ntap1 or ptap1 card"
                }
                lappend taps [dict create name [lindex $words 0] model $model nets $nets]
            }
            default {
                refuse $cell cdl "line $number: cannot read '$line'"
            }
        }
    }
    if {!$found} {
        refuse $cell cdl "$path has no .SUBCKT $cell"
    }
    return [dict create ports $ports devices $devices taps $taps]
}

# Plan reader. A plan is Tcl with a few commands of its own, run in a safe
# interpreter so that a typo stops the build instead of drawing something else.
proc zeox::read_plan {cell path} {
    if {![file readable $path]} {
        refuse $cell plan "no layout plan at $path"
    }
    set plan [dict create kind logic nmos {} pmos {} pins {} sites 0 columns {}]
    set sandbox [interp create -safe]
    foreach command {kind nmos pmos pin sites columns} {
        $sandbox alias $command zeox::plan_$command $cell
    }
    set handle [open $path]
    set script [read $handle]
    close $handle
    variable plan_now $plan
    if {[catch {$sandbox eval $script} message]} {
        interp delete $sandbox
        refuse $cell plan $message
    }
    interp delete $sandbox
    return $plan_now
}

proc zeox::plan_kind {cell kind} {
    variable plan_now
    if {$kind ni {logic tap fill}} {
        error "unknown cell kind '$kind'"
    }
    dict set plan_now kind $kind
}

proc zeox::plan_nmos {cell args} {
    variable plan_now
    dict set plan_now nmos $args
}

proc zeox::plan_pmos {cell args} {
    variable plan_now
    dict set plan_now pmos $args
}

proc zeox::plan_pin {cell net track} {
    variable plan_now
    if {![string is integer -strict $track]} {
        error "pin $net: track '$track' is not a number"
    }
    dict set plan_now pins $net $track
}

proc zeox::plan_sites {cell count} {
    variable plan_now
    if {![string is integer -strict $count] || $count < 1} {
        error "sites '$count' is not a whole number of sites"
    }
    dict set plan_now sites $count
}

proc zeox::plan_columns {cell args} {
    variable plan_now
    foreach x $args {
        if {![string is double -strict $x]} {
            error "column '$x' is not a position"
        }
    }
    dict set plan_now columns $args
}

source [file join $zeox::here template.tcl]
source [file join $zeox::here devices.tcl]
source [file join $zeox::here wire.tcl]
source [file join $zeox::here ports.tcl]

# The whole cell as shapes, labels and properties, without Magic
proc zeox::layout {cell cdl_path plan_path} {
    set plan [read_plan $cell $plan_path]
    set cdl [read_cdl $cell $cdl_path]
    set drawing [[dict get $plan kind]_layout $cell $cdl $plan]

    # ports in the order of the .SUBCKT line, which LEF and LVS then share
    set order [dict get $cdl ports]
    foreach port [dict get $drawing ports] {
        if {[lindex $port 0] ni $order} {
            refuse $cell cdl "the layout has port [lindex $port 0], which the .SUBCKT line lacks"
        }
    }
    dict set drawing ports [lsort -command [list zeox::port_order $order] [dict get $drawing ports]]
    return $drawing
}

proc zeox::port_order {order a b} {
    return [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
}

proc zeox::paint_order {order a b} {
    return [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
}

# Magic side: paint what zeox::layout computed into a new cell
proc zeox::draw {cell cdl_path plan_path} {
    variable tpl
    set drawing [layout $cell $cdl_path $plan_path]

    load $cell -silent
    units internal
    box values 0 0 0 0
    set scale [expr {1.0 / $tpl(grid)}]

    # gates after the diffusion and poly they cross, contacts after that
    set order {nwell hvndiff hvpdiff hvnsd hvptap poly hvnfet hvpfet pc hvndiffc hvpdiffc hvnsc hvptapc m1}
    set shapes [lsort -command [list zeox::paint_order $order] [dict get $drawing shapes]]
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * $scale)}}]
        paint $layer
    }
    set index 0
    foreach port [dict get $drawing ports] {
        lassign $port net layer x0 y0 x1 y1 class use
        incr index
        box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * $scale)}}]
        label $net c $layer
        port make $index
        port class $class
        port use $use
    }
    dict for {name value} [dict get $drawing properties] {
        if {[string match MASKHINTS_* $name] || $name eq "FIXED_BBOX"} {
            property dimension $name {*}[lmap v $value {expr {round($v * $scale)}}]
        } else {
            property $name $value
        }
    }
    select clear
    return $drawing
}

# Logic cell: two rows of fingers on shared gate columns
proc zeox::logic_layout {cell cdl plan} {
    variable tpl
    set devices [dict get $cdl devices]
    set ports [dict get $cdl ports]
    set pins [dict get $plan pins]

    foreach rail {VDD VSS} {
        if {$rail ni $ports} {
            refuse $cell cdl "the subcircuit has no $rail port"
        }
    }
    dict for {net track} $pins {
        if {$net ni $ports && ![net_in_cdl $net $devices]} {
            refuse $cell plan "the plan names net $net, which the CDL lacks"
        }
        if {$track < $tpl(pin_track_lo) || $track > $tpl(pin_track_hi)} {
            refuse $cell pin "pin $net is on Metal1 track $track, but pins use tracks $tpl(pin_track_lo) to $tpl(pin_track_hi) only (M1.b and M1.e beside the rails)"
        }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $pins $port]} {
            refuse $cell plan "port $port has no pin in the plan"
        }
    }

    # device sizes against the zones and the minimum lengths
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

    set nrow [parse_row $cell nmos [dict get $plan nmos] $devices]
    set prow [parse_row $cell pmos [dict get $plan pmos] $devices]
    check_row $cell $nrow $devices
    check_row $cell $prow $devices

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

    # columns share one gate net
    set ngates [row_gates $nrow]
    set pgates [row_gates $prow]
    if {[llength $ngates] != [llength $pgates]} {
        refuse $cell plan "the rows have [llength $ngates] and [llength $pgates] gate columns; split columns are not drawn yet"
    }
    set columns [llength $ngates]
    foreach n $ngates p $pgates {
        if {[dict get $devices $n gate] ne [dict get $devices $p gate]} {
            refuse $cell plan "$n and $p share a column but not a gate net; split columns are not drawn yet"
        }
    }

    # how many diffusions each net has, for the contact rule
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

    # column spacing is the larger need of the two rows
    lassign [row_gaps $nrow] ngaps nends
    lassign [row_gaps $prow] pgaps pends
    set needs {}
    for {set k 0} {$k < $columns - 1} {incr k} {
        set need 0.0
        set left [column_length $devices $ngates $pgates $k]
        set right [column_length $devices $ngates $pgates [expr {$k + 1}]]
        foreach gaps [list $ngaps $pgaps] {
            set need [expr {max($need, [gap_width [lindex $gaps $k] $left $right $counts $pins])}]
        }
        lappend needs $need
    }
    set left_need 0.0
    set right_need 0.0
    set first_l [expr {max([dict get $devices [lindex $ngates 0] l], [dict get $devices [lindex $pgates 0] l])}]
    set last_l [expr {max([dict get $devices [lindex $ngates end] l], [dict get $devices [lindex $pgates end] l])}]
    foreach ends [list $nends $pends] {
        set left_need [expr {max($left_need, [end_width [lindex $ends 0] $first_l $counts $pins])}]
        set right_need [expr {max($right_need, [end_width [lindex $ends 1] $last_l $counts $pins])}]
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

    # rows
    set halves [lmap n $ngates p $pgates {
        expr {max([dict get $devices $n l], [dict get $devices $p l]) / 2.0}
    }]
    lassign [row_shapes nmos $nrow $devices $xs $halves $counts $pins] nshapes ncontacts
    lassign [row_shapes pmos $prow $devices $xs $halves $counts $pins] pshapes pcontacts

    # poly columns with their gate contacts
    set polys {}
    set gate_pads {}
    foreach n $ngates p $pgates x $xs {
        set net [dict get $devices $n gate]
        if {![dict exists $pins $net]} {
            refuse $cell plan "gate net $net is no pin; internal gate nets are not routed yet"
        }
        set track [dict get $pins $net]
        if {$track < 4 || $track > 5} {
            refuse $cell Cnt.e "the gate contact of $net is on track $track; only tracks 4 and 5 lie between the zones"
        }
        lappend polys {*}[poly_column $x \
            [device_span nmos [dict get $devices $n w]] [dict get $devices $n l] \
            [device_span pmos [dict get $devices $p w]] [dict get $devices $p l] $track]
        dict lappend gate_pads $net $x
    }

    # Metal1: contact strips, rail straps and joins between the rows
    set metals [rails $width]
    set top $tpl(height)
    set nxs [dict create]
    foreach contact $ncontacts {
        lassign $contact net x y0 y1
        if {$net eq "VSS"} {
            set y0 0
        }
        lappend metals [strip $net $x $y0 $y1]
        dict lappend nxs $net [list $x $y0 $y1]
    }
    set pxs [dict create]
    foreach contact $pcontacts {
        lassign $contact net x y0 y1
        if {$net eq "VDD"} {
            set y1 $top
        }
        lappend metals [strip $net $x $y0 $y1]
        dict lappend pxs $net [list $x $y0 $y1]
    }
    set net_xs [dict create]
    dict for {net list} $nxs {
        foreach item $list {
            dict lappend net_xs $net [lindex $item 0]
        }
        if {![dict exists $pxs $net]} {
            continue
        }
        foreach nitem $list {
            foreach pitem [dict get $pxs $net] {
                if {abs([lindex $nitem 0] - [lindex $pitem 0]) < 1e-6} {
                    lappend metals [strip $net [lindex $nitem 0] [lindex $nitem 1] [lindex $pitem 2]]
                }
            }
        }
    }
    dict for {net list} $pxs {
        foreach item $list {
            dict lappend net_xs $net [lindex $item 0]
        }
    }

    # pins: gate pins reach their contacts, the others their strips
    set port_list [rail_ports $width]
    dict for {net track} $pins {
        if {[dict exists $gate_pads $net]} {
            set xs_net [dict get $gate_pads $net]
            set class input
        } elseif {[dict exists $net_xs $net]} {
            set xs_net [dict get $net_xs $net]
            set class output
        } else {
            refuse $cell plan "pin $net reaches neither a gate nor a diffusion"
        }
        lassign [pin_bar $cell $net $track $xs_net $width $metals] bar landing
        lappend metals $bar
        lappend port_list [list $net m1 {*}[lrange $landing 1 4] $class signal]
    }

    lassign [bands $width] band_shapes properties
    dict set properties LEFclass CORE
    set shapes [concat $band_shapes $nshapes $pshapes $polys]
    foreach item $metals {
        lappend shapes [list m1 {*}[lrange $item 1 4]]
    }
    return [dict create width $width shapes $shapes ports $port_list properties $properties]
}

# The longer gate of a column sets its contacts in both rows
proc zeox::column_length {devices ngates pgates k} {
    return [expr {max([dict get $devices [lindex $ngates $k] l], [dict get $devices [lindex $pgates $k] l])}]
}

proc zeox::net_in_cdl {net devices} {
    dict for {name device} $devices {
        foreach terminal {drain gate source} {
            if {[dict get $device $terminal] eq $net} {
                return 1
            }
        }
    }
    return 0
}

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
    set cards [dict create]
    foreach tap [dict get $cdl taps] {
        dict lappend cards [dict get $tap model] $tap
    }
    set metals [rails $width]
    set shapes {}
    set xmid [snap [expr {$width / 2.0}]]
    foreach model {ntap1 ptap1} diff {hvnsd hvptap} cont {hvnsc hvptapc} \
            span [list $tpl(tap_ntap) $tpl(tap_ptap)] net {VDD VSS} \
            margin [list $tpl(tap_ntap_x) $tpl(tap_ptap_x)] rule {NW.e1 pSD.d} {
        if {![dict exists $cards $model]} {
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

    lassign [bands $width] band_shapes properties
    set window $tpl(psd_window)
    lassign $tpl(psd) p0 p1
    set hint {}
    if {[dict exists $cards ntap1]} {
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
