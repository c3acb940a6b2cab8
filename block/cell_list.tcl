# Cells of the routed block: the logic cells of its netlist and the taps and fill of its DEF
# Usage: tclsh block/cell_list.tcl NETLIST DEF {LOGIC_CELL...} {PHYSICAL_CELL...}

source [file join [file dirname [file normalize [info script]]] def_reader.tcl]

namespace eval cell_list {
    variable keywords {module input output inout wire assign endmodule}
}

# Instances by master in a structural Verilog netlist
proc cell_list::netlist_counts {path} {
    variable keywords
    if {![file readable $path]} {
        error "$path: no netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*module\s} $text]} {
        error "$path: holds no module"
    }
    set counts [dict create]
    foreach {line master} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s+\\?\S+\s*\(} $text] {
        if {$master ni $keywords} {
            dict incr counts $master
        }
    }
    return $counts
}

proc cell_list::def_counts {path} {
    lassign [def_reader::read_def $path] rows components
    set counts [dict create]
    foreach component $components {
        dict incr counts [lindex $component 1]
    }
    return $counts
}

# Counts of each expected cell, and the cells missing from the block
proc cell_list::judge {netlist placed logic physical} {
    set rows {}
    set missing {}
    foreach cell $logic {
        set count [expr {[dict exists $netlist $cell] ? [dict get $netlist $cell] : 0}]
        lappend rows [list $cell netlist $count]
        if {$count == 0} {
            lappend missing "$cell (routed netlist)"
        }
    }
    foreach cell $physical {
        set count [expr {[dict exists $placed $cell] ? [dict get $placed $cell] : 0}]
        lappend rows [list $cell DEF $count]
        if {$count == 0} {
            lappend missing "$cell (final DEF)"
        }
    }
    return [list $rows $missing]
}

proc cell_list::check {netlist def logic physical} {
    lassign [judge [netlist_counts $netlist] [def_counts $def] $logic $physical] rows missing
    foreach row $rows {
        puts [format "%-12s %-8s %5d" {*}$row]
    }
    if {[llength $missing] > 0} {
        error "row cells missing from the block: [join $missing {, }]"
    }
    puts "PASS every row cell stands in the block"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh block/cell_list.tcl NETLIST DEF {LOGIC_CELL...} {PHYSICAL_CELL...}"
        exit 2
    }
    if {[catch {cell_list::check {*}$argv} message]} {
        flush stdout
        puts stderr "cell list: $message"
        exit 1
    }
}
