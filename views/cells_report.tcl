# Writes doc/cells.md from the built LEF and the CDL of each cell, the Liberty of every corner,
# the flip-flop's function bench on sign-off's extraction, and the kit's LEF and Liberty
# Usage: tclsh views/cells_report.tcl OUTPUT CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator cell.tcl]
source [file join $root generator lef_sites.tcl]
source [file join $root views verilog.tcl]
source [file join $root char corners.tcl]

namespace eval report {
    # nearest cell of the kit's 1.2 V library, shown as context only
    variable kit_cells {
        hv_inv_1   sg13g2_inv_1
        hv_nand2_1 sg13g2_nand2_1
        hv_aoi21_1 sg13g2_a21oi_1
        hv_dfrbp_1 sg13g2_dfrbp_1
        hv_inv_2   sg13g2_inv_2
        hv_inv_4   sg13g2_inv_4
        hv_buf_2   sg13g2_buf_2
        hv_nor2_1  sg13g2_nor2_1
        hv_mux2_1  sg13g2_mux2_1
        hv_tiehi   sg13g2_tiehi
        hv_tielo   sg13g2_tielo
        hv_fill_1  sg13g2_fill_1
        hv_fill_2  sg13g2_fill_2
        hv_nand3_1 sg13g2_nand3_1
        hv_oai21_1 sg13g2_o21ai_1
        hv_dfrbp_2 sg13g2_dfrbp_2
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

# One Liberty with its leakage unit as a factor to pW
proc report::read_liberty {path what} {
    if {![file readable $path]} {
        error "$path: no $what"
    }
    set library [liberty_reader::read_liberty $path]
    set unit [liberty_reader::attribute [dict get $library header] leakage_power_unit]
    dict set library leakage_unit $unit
    dict set library leakage_scale [leakage_scale $unit $path]
    return $library
}

# The factor from a leakage_power_unit such as 1nW to pW
proc report::leakage_scale {unit source} {
    set scales {m 1e9 u 1e6 n 1e3 p 1.0 f 1e-3}
    if {![regexp {^\s*([0-9.]+)\s*([munpf])W\s*$} $unit -> number prefix]
            || ![string is double -strict $number]} {
        error "$source: cannot read leakage_power_unit '$unit'"
    }
    return [expr {$number * [dict get $scales $prefix]}]
}

proc report::cell_body {library cell} {
    if {![dict exists $library cells $cell]} {
        error "[dict get $library source]: no cell $cell"
    }
    return [dict get $library cells $cell]
}

# Delay at the reference point, pin capacitance and leakage by state of each cell that the
# Liberty characterises
proc report::liberty_tables {cells library} {
    set scale [dict get $library leakage_scale]
    set delays [list "| Cell | Arc | Rise (ns) | Fall (ns) |" "|---|---|---|---|"]
    set capacitances [list "| Cell | Pin | Capacitance (fF) |" "|---|---|---|"]
    set leakages [list "| Cell | State | Leakage (pW) |" "|---|---|---|"]
    foreach cell $cells {
        if {![dict exists $library cells $cell]} {
            continue
        }
        set body [dict get $library cells $cell]

        # a flip-flop's paths start at its clock; they go in its own table
        if {![llength [liberty_reader::groups $body ff]]} {
            foreach path [dict get [verilog::cell_view $library $cell] paths] {
                lassign $path input output rise fall
                lappend delays "| $cell | $input to $output | $rise | $fall |"
            }
        }
        foreach pin [liberty_reader::groups $body pin] {
            set pin_body [lindex $pin 3]
            if {[liberty_reader::attribute $pin_body direction] eq "input"} {
                set value [liberty_reader::attribute $pin_body capacitance]
                lappend capacitances [format "| %s | %s | %.2f |" $cell [lindex $pin 2] [expr {$value * 1000}]]
            }
        }
        foreach group [liberty_reader::groups $body leakage_power] {
            set group_body [lindex $group 3]
            set when [liberty_reader::attribute $group_body when]
            set value [expr {[liberty_reader::attribute $group_body value] * $scale}]
            lappend leakages [format "| %s | %s | %.4g |" $cell [expr {$when eq "" ? "any" : $when}] $value]
        }
        set mean [liberty_reader::attribute $body cell_leakage_power]
        if {$mean ne "" && [llength [liberty_reader::groups $body leakage_power]] > 1} {
            lappend leakages [format "| %s | mean | %.4g |" $cell [expr {$mean * $scale}]]
        }
    }
    return [list [join $delays \n] [join $capacitances \n] [join $leakages \n]]
}

# Flip-flop figures

# The one timing group of a pin with this timing_type and related pin
proc report::timing_body {library cell pin type related} {
    set where "[dict get $library source]: $cell, pin $pin"
    set pins [lmap group [liberty_reader::groups [cell_body $library $cell] pin] {
        if {[lindex $group 2 0] ne $pin} continue
        lindex $group 3
    }]
    if {![llength $pins]} {
        error "$where: no such pin"
    }
    set found {}
    foreach timing [liberty_reader::groups [lindex $pins 0] timing] {
        set body [lindex $timing 3]
        if {[liberty_reader::attribute $body timing_type combinational] eq $type
                && [liberty_reader::attribute $body related_pin] eq $related} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "$where: [llength $found] $type timing groups from $related, not one"
    }
    return [lindex $found 0]
}

proc report::one_table {body name where} {
    set tables [liberty_reader::groups $body $name]
    if {[llength $tables] != 1} {
        error "$where: [llength $tables] $name tables, not one"
    }
    return [lindex $tables 0]
}

# Where x lies on an axis: the point read, moved to the axis's nearest end when the
# table may be clamped, and the grid points on either side of it
proc report::axis_point {points x clamp where} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$x < $first || $x > $last} {
        if {!$clamp} {
            error "$where: $x is outside $first to $last"
        }
        set x [expr {$x < $first ? $first : $last}]
    }
    set low $first
    set high $last
    foreach point $points {
        if {$point <= $x} {
            set low $point
        }
        if {$point >= $x && $point < $high} {
            set high $point
        }
    }
    return [list $x $low $high]
}

# An axis for the table's last column: name, value and the grid around it
proc report::axis_text {name unit scale point} {
    lassign [lmap value $point {format %g [expr {$value * $scale}]}] x low high
    if {$low == $high} {
        return [list "$name $x $unit" "$name on the grid"]
    }
    return [list "$name $x $unit" "$name $low to $high $unit"]
}

# Clock to Q from a rising_edge table at a transition (ns) and a load (pF)
proc report::delay_reading {library cell pin related name transition load clamp} {
    set where "[dict get $library source]: $cell, $related to $pin, $name"
    set body [timing_body $library $cell $pin rising_edge $related]
    set table [liberty_reader::table $library [one_table $body $name $where] $where]
    set across [axis_point [dict get $table index_1] $transition $clamp "$where, index_1"]
    set down [axis_point [dict get $table index_2] $load $clamp "$where, index_2"]
    set value [liberty_reader::interpolate $table [lindex $across 0] [lindex $down 0]]
    set texts [list [axis_text $related ns 1 $across] [axis_text $pin fF 1000 $down]]
    return [dict create value $value point [join [lmap text $texts {lindex $text 0}] ", "] \
        grid [join [lmap text $texts {lindex $text 1}] ", "]]
}

# A constraint or pulse width at a transition of the related and of the constrained pin,
# in whichever order the template names them
proc report::constraint_reading {library cell pin type related name transitions clamp} {
    set where "[dict get $library source]: $cell, pin $pin, $type from $related, $name"
    set body [timing_body $library $cell $pin $type $related]
    set table [liberty_reader::constraint_table $library [one_table $body $name $where] $where]
    set pins [dict create related_pin_transition $related constrained_pin_transition $pin]
    set coordinates {}
    set texts {}
    set variables [dict get $table variables]
    foreach variable $variables index [lrange {index_1 index_2} 0 [llength $variables]-1] {
        set point [axis_point [dict get $table $index] [dict get $transitions $variable] $clamp "$where, $index"]
        lappend coordinates [lindex $point 0]
        set axis_pin [dict get $pins $variable]
        if {$axis_pin ni [lmap text $texts {lindex $text 2}]} {
            lappend texts [concat [axis_text $axis_pin ns 1 $point] $axis_pin]
        }
    }
    if {[llength $coordinates] == 1} {
        set value [liberty_reader::constraint_value $table [lindex $coordinates 0]]
    } else {
        set value [liberty_reader::interpolate $table {*}$coordinates]
    }
    return [dict create value $value point [join [lmap text $texts {lindex $text 0}] ", "] \
        grid [join [lmap text $texts {lindex $text 1}] ", "]]
}

# Mean, lowest and highest of a cell's leakage states, in pW
proc report::leakage_figures {library cell} {
    set values [lmap group [liberty_reader::groups [cell_body $library $cell] leakage_power] {
        set value [liberty_reader::attribute [lindex $group 3] value]
        if {![string is double -strict $value]} {
            error "[dict get $library source]: $cell: cannot read the leakage value '$value'"
        }
        expr {$value * [dict get $library leakage_scale]}
    }]
    if {![llength $values]} {
        error "[dict get $library source]: $cell: no leakage_power group"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [list [expr {$sum / [llength $values]}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Every timing figure of the flip-flop as: words, kind, pin, type, related, table. Rise and
# fall name Q's edge for clock to Q and the constrained pin's edge for the constraints.
proc report::flop_figures {} {
    return {
        "Clock to Q, Q rising"     delay      Q       rising_edge     CLK     cell_rise
        "Clock to Q, Q falling"    delay      Q       rising_edge     CLK     cell_fall
        "Setup, D rising"          constraint D       setup_rising    CLK     rise_constraint
        "Setup, D falling"         constraint D       setup_rising    CLK     fall_constraint
        "Hold, D rising"           constraint D       hold_rising     CLK     rise_constraint
        "Hold, D falling"          constraint D       hold_rising     CLK     fall_constraint
        "Recovery, RESET_B rising" constraint RESET_B recovery_rising CLK     rise_constraint
        "Removal, RESET_B rising"  constraint RESET_B removal_rising  CLK     rise_constraint
        "Pulse width, CLK high"    constraint CLK     min_pulse_width CLK     rise_constraint
        "Pulse width, CLK low"     constraint CLK     min_pulse_width CLK     fall_constraint
        "Pulse width, RESET_B low" constraint RESET_B min_pulse_width RESET_B fall_constraint
    }
}

# One figure of one Liberty at the reference point, or with clamp at the nearest point
# its axes allow
proc report::flop_reading {library cell kind pin type related name clamp} {
    set transition $verilog::transition
    if {$kind eq "delay"} {
        return [delay_reading $library $cell $pin $related $name $transition $verilog::load $clamp]
    }
    set transitions [dict create related_pin_transition $transition constrained_pin_transition $transition]
    return [constraint_reading $library $cell $pin $type $related $name $transitions $clamp]
}

# Our flip-flop beside the kit's, the kit read within its own axes
proc report::flop_table {library cell kit kit_cell} {
    set lines {}
    lappend lines "| Figure | $cell | $kit_cell | Kit read at | Kit grid around it |"
    lappend lines "|---|---|---|---|---|"
    foreach {words kind pin type related name} [flop_figures] {
        set ours [flop_reading $library $cell $kind $pin $type $related $name 0]
        set theirs [flop_reading $kit $kit_cell $kind $pin $type $related $name 1]
        lappend lines [format "| %s (ns) | %.4f | %.4f | %s | %s |" $words [dict get $ours value] \
            [dict get $theirs value] [dict get $theirs point] [dict get $theirs grid]]
    }

    lassign [leakage_figures $library $cell] mean low high
    lassign [leakage_figures $kit $kit_cell] kit_mean kit_low kit_high
    set states [llength [liberty_reader::groups [cell_body $kit $kit_cell] leakage_power]]
    lappend lines [format "| Leakage, mean of the states (pW) | %.4g | %.4g | %d states | - |" $mean $kit_mean $states]
    lappend lines [format "| Leakage, lowest state (pW) | %.4g | %.4g | - | - |" $low $kit_low]
    lappend lines [format "| Leakage, highest state (pW) | %.4g | %.4g | - | - |" $high $kit_high]
    return [join $lines \n]
}

# A, B and C
proc report::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The Liberty of every corner, by corner name in the order of the settings
proc report::corner_libraries {settings lib_dir} {
    set libraries [dict create]
    foreach corner [dict keys $settings] {
        dict set libraries $corner [read_liberty [file join $lib_dir zeox_hv_$corner.lib] Liberty]
    }
    return $libraries
}

# Clock to Q, setup and hold of our flip-flop at every corner, beside the kit's fast Liberty
# read within its own axes
proc report::corner_flop_table {libraries cell kit kit_cell} {
    set corners [dict keys $libraries]
    set kit_corner [regsub {^sg13g2_stdcell_} [file rootname [file tail [dict get $kit source]]] ""]
    set lines {}
    lappend lines "| Figure | [join $corners { | }] | $kit_cell, $kit_corner | Kit read at | Kit grid around it |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 4}]]"
    foreach {words kind pin type related name} [flop_figures] {
        if {$type ni {rising_edge setup_rising hold_rising}} {
            continue
        }
        set ours [lmap corner $corners {
            format %.4f [dict get [flop_reading [dict get $libraries $corner] $cell $kind $pin $type $related $name 0] value]
        }]
        set theirs [flop_reading $kit $kit_cell $kind $pin $type $related $name 1]
        lappend lines [format "| %s (ns) | %s | %.4f | %s | %s |" $words [join $ours { | }] \
            [dict get $theirs value] [dict get $theirs point] [dict get $theirs grid]]
    }
    return [join $lines \n]
}

# A cell's size in words
proc report::cell_area {cell lef_path cdl_path} {
    set figures [figures $cell $lef_path $cdl_path]
    return [format "%s is %d sites, %.2f um by 5.04 um, or %.2f um2." \
        $cell [dict get $figures sites] [dict get $figures width] [dict get $figures area]]
}

# The flip-flop's size against the aim of 85 um2
proc report::flip_flop_area {cell lef_path cdl_path} {
    set area [dict get [figures $cell $lef_path $cdl_path] area]
    set text [cell_area $cell $lef_path $cdl_path]
    if {$area > 85.0} {
        append text " The aim was 85 um2 or less; doc/dfrbp_layout.md, \"Area\", says what holds it larger."
    } else {
        append text " The aim was 85 um2 or less."
    }
    return $text
}

proc report::write {output cells} {
    global root env
    variable kit_cells
    set kit_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set table [table $cells [file join $root build lef] [file join $root cells] $kit_lef]
    set configuration signoff/zeox.toml
    set settings [corners::settings [file join $root $configuration]]
    set libraries [corner_libraries $settings [file join $root build lib]]
    if {![dict exists $libraries typ_3p30V_25C]} {
        error "$configuration has no corner typ_3p30V_25C"
    }
    set library [dict get $libraries typ_3p30V_25C]
    set kit_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set kit_liberty [file join $kit_dir sg13g2_stdcell_typ_1p20V_25C.lib]
    set kit [read_liberty $kit_liberty "kit Liberty"]
    set kit_fast_liberty [file join $kit_dir sg13g2_stdcell_fast_1p32V_m40C.lib]
    set kit_fast [read_liberty $kit_fast_liberty "kit Liberty"]
    lassign [liberty_tables $cells $library] delays capacitances leakages
    set flop_table [flop_table $library hv_dfrbp_1 $kit [dict get $kit_cells hv_dfrbp_1]]
    set flop_2_table [flop_table $library hv_dfrbp_2 $kit [dict get $kit_cells hv_dfrbp_2]]
    set corner_table [corner_flop_table $libraries hv_dfrbp_1 $kit_fast [dict get $kit_cells hv_dfrbp_1]]
    set corner_2_table [corner_flop_table $libraries hv_dfrbp_2 $kit_fast [dict get $kit_cells hv_dfrbp_2]]
    set corner_words [lmap {corner setting} $settings {
        format "%s (%s, %.1f V, %g C)" $corner [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
    }]
    set text "<!-- Written by views/cells_report.tcl in `make` from build/lef, cells/*.cdl and the Liberty of every corner; `make views` copies it here. -->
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
let it through. For hv_mux2_1's S, whose output rises with it in one state and falls in the
other, that is the default group of the Liberty. The flip-flop's arcs start at its clock and
are given in its own section.

$delays

Input capacitance is the charge the input draws over a 0.2 ns ramp, over the swing, the
mean of rise and fall, with the other inputs set so that the input's first arc passes and
10 fF on the output. The flip-flop's inputs are measured with no output moving, and its D
with CLK low, because the open input transmission gate then adds the master's node.

$capacitances

Leakage is the supply current times VDD with the inputs held and the output open. The
flip-flop's states also name the stored value Q. The Liberty's cell_leakage_power is the mean
of the states.

$leakages

## Flip-flops

[flip_flop_area hv_dfrbp_1 [file join $root build lef hv_dfrbp_1.lef] [file join $root cells hv_dfrbp_1.cdl]]

The table below reads hv_dfrbp_1 from the same typical Liberty, at 0.2 ns on every input
transition and 10 fF on Q, which are grid points of its tables. Setup, hold, recovery and
removal are read at 0.2 ns on both CLK and the constrained input, and each pulse width at
0.2 ns on its own pin. Rise and fall name the edge of Q for clock to Q and the edge of the
constrained input for the constraints. The leakage rows give the mean, lowest and highest
of the flip-flop's states in the leakage table above.

Beside it is the kit's [dict get $kit_cells hv_dfrbp_1] from [file tail $kit_liberty], the
typical 1.2 V Liberty of `sg13g2_stdcell`. Its tables have axes of their own, so each kit
figure is interpolated at the point in the column \"Kit read at\", between the kit's grid
points in the column beside it. A point past the end of a kit axis would be read at that
end, and that column would show it. The kit's leakage is converted to pW from its
leakage_power_unit of [dict get $kit leakage_unit]. Like the kit areas, these figures only place our
flip-flop and are never a mark to pass.

$flop_table

The next table gives the clock to Q, setup and hold of hv_dfrbp_1 with a column for each
corner of $configuration, read at the same points as above from the Liberty that `make lib`
writes for the corner. The corners are
[words $corner_words].
The fast corner is our own, added for hold beside the two corners of the specification. The
kit column is [dict get $kit_cells hv_dfrbp_1] from [file tail $kit_fast_liberty], the fast
Liberty of the kit's 1.2 V set, read in the same way as the typical kit column above and only
as context.

$corner_table

[cell_area hv_dfrbp_2 [file join $root build lef hv_dfrbp_2.lef] [file join $root cells hv_dfrbp_2.cdl]]
It is hv_dfrbp_1 with two fingers in each of the Q and Q_N output stages (doc/dfrbp_layout.md,
\"hv_dfrbp_2\"), and the two tables below read it in the same way, beside the kit's
[dict get $kit_cells hv_dfrbp_2].

$flop_2_table

$corner_2_table

hv_dfrbp_1's function bench (char/benches/hv_dfrbp_1_function.sp) clocks a sequence of
captures, holds and resets through the netlist that `signoff extract` writes from the layout.
The figures below are from `make function-extracted` at typ_3p30V_25C, with 5 fF on Q and
Q_N and 0.2 ns input ramps, measured between the 50 % points of the two edges. This bench is
a second simulation, separate from the characterisation that writes the Liberty, so its
clock to Q need not match the first table above.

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
