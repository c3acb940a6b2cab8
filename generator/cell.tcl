# Reads a cell's CDL and layout plan and draws the whole cell in Magic.

namespace eval zeox {
    variable here [file dirname [file normalize [info script]]]
}

proc zeox::refuse {cell rule message} {
    return -code error -errorcode {ZEOX REFUSE} "$cell: $rule: $message"
}

foreach part {template cdl plan devices wire nets gates routes ports logic tap fill spacing} {
    source [file join $zeox::here $part.tcl]
}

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
    dict set drawing ports [lsort -command [list zeox::by_order $order] [dict get $drawing ports]]
    return $drawing
}

# Sorts items by where their first word stands in order
proc zeox::by_order {order a b} {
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
    set shapes [lsort -command [list zeox::by_order $order] [dict get $drawing shapes]]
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
