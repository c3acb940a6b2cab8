# Writes doc/cells.md from the built LEF and the CDL of each cell, and the
# flip-flop's function bench on sign-off's extraction
# Usage: tclsh views/cells_report.tcl OUTPUT CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator cell.tcl]
source [file join $root generator lef_sites.tcl]
source [file join $root views verilog.tcl]

namespace eval report {
    # nearest cell of the kit's 1.2 V library, shown as context only
    variable kit_cells {
        hv_inv_1   sg13g2_inv_1
        hv_nand2_1 sg13g2_nand2_1
        hv_aoi21_1 sg13g2_a21oi_1
        hv_dfrbp_1 sg13g2_dfrbp_1
        hv_buf_2   sg13g2_buf_2
        hv_tiehi   sg13g2_tiehi
        hv_tielo   sg13g2_tielo
        hv_fill_1  sg13g2_fill_1
        hv_fill_2  sg13g2_fill_2
    }
}

# Sites, size, transistor count and total gate width of one cell
proc report::figures {cell lef_path cdl_path} {
    set lef [zeox::lef_sites $lef_path]
    if {[dict get $lef macro] ne $cell} {
        error "$lef_path: holds [dict get $lef macro], not $cell"
    }
    set cdl [zeox::read_cdl $cell $cdl_path]
    set count 0
    set gate_width 0.0
    dict for {name device} [dict get $cdl devices] {
        set m [dict get $device m]
        incr count $m
        set gate_width [expr {$gate_width + $m * [dict get $device w]}]
    }
    set width [dict get $lef width]
    return [dict create sites [dict get $lef sites] width $width \
        area [expr {$width * [dict get $lef height]}] \
        transistors $count gate_width $gate_width]
}

# Area of every macro in the kit's LEF
proc report::kit_areas {path} {
    if {![file readable $path]} {
        error "$path: no kit LEF"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set areas [dict create]
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            continue
        }
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "$path: cannot read the SIZE of $macro"
            }
            dict set areas $macro [expr {$width * $height}]
            set macro ""
        }
    }
    if {[dict size $areas] == 0} {
        error "$path: no macro with a SIZE"
    }
    return $areas
}

proc report::table {cells lef_dir cdl_dir kit_lef} {
    variable kit_cells
    set kit [kit_areas $kit_lef]
    set lines {}
    lappend lines "| Cell | Sites | Width (um) | Area (um2) | Transistors | Gate width (um) | Kit cell | Kit area (um2) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach cell $cells {
        set figures [figures $cell [file join $lef_dir $cell.lef] [file join $cdl_dir $cell.cdl]]
        set kit_cell "none"
        set kit_area "-"
        if {[dict exists $kit_cells $cell]} {
            set kit_cell [dict get $kit_cells $cell]
            if {![dict exists $kit $kit_cell]} {
                error "$kit_lef: no macro $kit_cell"
            }
            set kit_area [format %.2f [dict get $kit $kit_cell]]
        }
        lappend lines [format "| %s | %d | %.2f | %.2f | %d | %.2f | %s | %s |" $cell \
            [dict get $figures sites] [dict get $figures width] [dict get $figures area] \
            [dict get $figures transistors] [dict get $figures gate_width] $kit_cell $kit_area]
    }
    return [join $lines \n]
}

# One figure of a function bench's file: lines of corner, figure, value, unit
proc report::bench_figure {path corner figure} {
    if {![file readable $path]} {
        error "$path: no function bench figures"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found ""
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
            error "$path: cannot read the line '$line'"
        }
        if {[lindex $line 0] eq $corner && [lindex $line 1] eq $figure} {
            set found [lrange $line 2 3]
        }
    }
    if {$found eq ""} {
        error "$path: no $figure at $corner"
    }
    return $found
}

# Clock to Q and RESET_B to Q of a function bench's figures at typ
proc report::timing_table {cell path} {
    set lines {}
    lappend lines "| Figure | Value (ns) |"
    lappend lines "|---|---|"
    foreach {figure words} {
        clock_to_q_rise "Clock to Q, Q rising"
        clock_to_q_fall "Clock to Q, Q falling"
        reset_to_q_clock_high "RESET_B to Q, CLK high"
        reset_to_q_clock_low "RESET_B to Q, CLK low"
    } {
        lassign [bench_figure $path typ_3p30V_25C $figure] value unit
        if {$unit ne "ns"} {
            error "$path: $figure in $unit, not ns"
        }
        lappend lines [format "| %s | %.3f |" $words $value]
    }
    return [join $lines \n]
}

# Delay at the reference point, pin capacitance and leakage by state of each cell that the
# Liberty characterises
proc report::liberty_tables {cells path} {
    set library [verilog::read_liberty $path]
    set delays [list "| Cell | Arc | Rise (ns) | Fall (ns) |" "|---|---|---|---|"]
    set capacitances [list "| Cell | Pin | Capacitance (fF) |" "|---|---|---|"]
    set leakages [list "| Cell | State | Leakage (pW) |" "|---|---|---|"]
    foreach cell $cells {
        if {![dict exists $library cells $cell]} {
            continue
        }
        set body [dict get $library cells $cell]
        foreach path [dict get [verilog::cell_view $library $cell] paths] {
            lassign $path input output rise fall
            lappend delays "| $cell | $input to $output | $rise | $fall |"
        }
        foreach pin [verilog::groups $body pin] {
            set pin_body [lindex $pin 3]
            if {[verilog::attribute $pin_body direction] eq "input"} {
                set value [verilog::attribute $pin_body capacitance]
                lappend capacitances [format "| %s | %s | %.2f |" $cell [lindex $pin 2] [expr {$value * 1000}]]
            }
        }
        foreach group [verilog::groups $body leakage_power] {
            set group_body [lindex $group 3]
            set when [verilog::attribute $group_body when]
            set value [verilog::attribute $group_body value]
            lappend leakages [format "| %s | %s | %.4g |" $cell [expr {$when eq "" ? "any" : $when}] $value]
        }
        set mean [verilog::attribute $body cell_leakage_power]
        if {$mean ne "" && [llength [verilog::groups $body leakage_power]] > 1} {
            lappend leakages [format "| %s | mean | %.4g |" $cell $mean]
        }
    }
    return [list [join $delays \n] [join $capacitances \n] [join $leakages \n]]
}

# The flip-flop's size against the aim of 85 um2
proc report::flip_flop_area {cell lef_path cdl_path} {
    set figures [figures $cell $lef_path $cdl_path]
    set area [dict get $figures area]
    set text [format "%s is %d sites, %.2f um by 5.04 um, or %.2f um2." \
        $cell [dict get $figures sites] [dict get $figures width] $area]
    if {$area > 85.0} {
        append text " The aim was 85 um2 or less; doc/dfrbp_layout.md, \"Area\", says what holds it larger."
    } else {
        append text " The aim was 85 um2 or less."
    }
    return $text
}

proc report::write {output cells} {
    global root env
    set kit_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set table [table $cells [file join $root build lef] [file join $root cells] $kit_lef]
    lassign [liberty_tables $cells [file join $root build lib zeox_hv_typ_3p30V_25C.lib]] delays capacitances leakages
    set text "<!-- Written by views/cells_report.tcl in `make` from build/lef, cells/*.cdl and the typical Liberty; `make views` copies it here. -->
# zeox cells

Each figure below comes from the cell's LEF outline and its CDL, as `make` builds them. The
area is the outline's, a whole number of 0.48 um sites by the 5.04 um row. Transistors count
every finger (a device card with m = 2 counts two), and the gate width adds W over every
finger.

$table

The kit cells are those of the 1.2 V `sg13g2_stdcell` library with the same function, on their
3.78 um row, and their area is read from that library's LEF. They use thin-oxide devices at
0.13 um and are shown only to place our cells, never as a mark to pass. The kit has no tap
cell of its own.

## Timing and leakage at typ_3p30V_25C

These figures are read from build/lib/zeox_hv_typ_3p30V_25C.lib, which `make` writes with
char/characterise.tcl from ngspice runs (mos_tt, 3.3 V, 25 C) on the netlists that `signoff
extract` writes from the layout. Delays are read at 0.2 ns input transition and 10 fF, the
point of the Verilog specify delays, between the 50 % points of input and output. Rise and
fall name the output's edge. Each arc is the slowest of the states of the other inputs that
let it through.

$delays

Input capacitance is the charge the input draws over a 0.2 ns ramp, over the swing, the
mean of rise and fall, with the other inputs set so that the input's first arc passes and
10 fF on the output.

$capacitances

Leakage is the supply current times VDD with the inputs held and the output open. The
Liberty's cell_leakage_power is the mean of the states.

$leakages

The flip-flop is not in the Liberty yet; it is characterised together with its constraints.

## Flip-flop

[flip_flop_area hv_dfrbp_1 [file join $root build lef hv_dfrbp_1.lef] [file join $root cells hv_dfrbp_1.cdl]]

Its function bench (char/benches/hv_dfrbp_1_function.sp) clocks a sequence of captures,
holds and resets through the netlist that `signoff extract` writes from the layout. The figures
below are from `make function-extracted` at typ_3p30V_25C, with 5 fF on Q and Q_N and 0.2 ns
input ramps, measured between the 50 % points of the two edges.

[timing_table hv_dfrbp_1 [file join $root build char hv_dfrbp_1_function_extracted.txt]]
"
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh views/cells_report.tcl OUTPUT CELL..."
        exit 2
    }
    if {[catch {report::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "cells_report: $message"
        exit 1
    }
}
