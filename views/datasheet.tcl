# Writes a Markdown datasheet and an SVG of the LEF for each named cell
# Usage: tclsh views/datasheet.tcl OUT_DIR CELL...

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char config.tcl]
source [file join [file dirname $here] char corners.tcl]
source [file join $here cells_report.tcl]
source [file join $here lef_reader.tcl]
unset here

namespace eval datasheet {
    namespace path ::liberty_reader

    # inputs, relative to the repository root that make runs us from
    variable configuration signoff/zeox.toml
    variable liberty_path {build/lib/zeox_hv_%s.lib}
    variable lef_dir build/lef
    variable cdl_dir cells

    # corner name to process, vdd and temp in the configuration's order, set by libraries
    variable settings {}
    variable corners {}

    # the reference point of the tables: input transition in ns, load in pF
    variable transition $config::reference_transition
    variable load $config::reference_load

    # what each kind of cell is, by the word after hv_ in its name
    variable kinds {
        inv   "an inverter"
        buf   "a buffer"
        nand2 "a two-input NAND gate"
        nand3 "a three-input NAND gate"
        nor2  "a two-input NOR gate"
        mux2  "a two-input multiplexer, whose X is A1 while S is high and A0 while S is low"
        aoi21 "an AND-OR-invert gate, whose Y is low when A1 and A2 are both high or B1 is high"
        oai21 "an OR-AND-invert gate, whose Y is low when A1 or A2 is high and B1 is high"
        dfrbp "a D flip-flop that takes D at the rising edge of CLK, with an active-low reset RESET_B and an inverted output Q_N"
        tiehi "a tie cell that holds its output at 1"
        tielo "a tie cell that holds its output at 0"
        tap   "a tap cell that ties the N-well to VDD and the substrate to VSS"
        fill  "a fill cell that carries the rails and nothing else"
    }

    # benches of the cells without logic, and what each can and cannot see
    variable benches {
        hv_tap    {char/benches/hv_tap_leakage.sp tap}
        hv_fill_1 {char/benches/hv_fill_rails.sp fill}
        hv_fill_2 {char/benches/hv_fill_rails.sp fill}
    }
    variable bench_texts {
        tap {It measures the DC current from VDD to VSS through the tap's extracted netlist.
That netlist holds no well junction, so the bench catches only an added device or a short
between the rails and cannot see the leakage of the wells. The well junctions are estimated
in the block's standby-leakage report (block documentation, Standby leakage, The NWell junction).}
        fill {It reads the DC current between the rails of the extracted netlist, which shows
that the fill cell adds no device between them.}
    }

    # drawing: px per um, the margin around every shape (px), the label size (px)
    variable scale 100
    variable margin 30
    variable font_size 16
    variable colours {
        background       #ffffff
        outline          #000000
        signal           #4f81c7
        signal_edge      #1f3f73
        rail             #c7664f
        rail_edge        #73301f
        obstruction      #b4b4b4
        obstruction_edge #7a7a7a
        other            #f2d9e6
        other_edge       #c99bb3
        label            #000000
    }
}

# Numbers

proc datasheet::ns {value} {
    return [format %.4f $value]
}

proc datasheet::femtofarads {value} {
    return [format %.2f [expr {$value * 1000}]]
}

# Four significant digits, without an exponent
proc datasheet::picowatts {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {3 - int(floor(log10(abs($value))))}]
    if {$decimals < 0} {
        set step [expr {10 ** -$decimals}]
        return [expr {round($value / double($step)) * $step}]
    }
    return [format %.*f $decimals $value]
}

# An SVG coordinate in hundredths at most, so that every run writes the same bytes
proc datasheet::coordinate {value} {
    set hundredths [expr {round($value * 100)}]
    if {$hundredths % 100 == 0} {
        return [expr {$hundredths / 100}]
    }
    return [string trimright [format %.2f [expr {$hundredths / 100.0}]] 0]
}

# A Markdown table; a | in a cell, as in a function, is escaped even inside backquotes
proc datasheet::table_lines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return $lines
}

# Liberty

# The Liberty of every corner of the sign-off configuration
proc datasheet::libraries {} {
    variable configuration
    variable settings
    variable corners
    variable liberty_path
    set settings [corners::settings $configuration]
    set corners [dict keys $settings]
    set libraries [dict create]
    foreach corner $corners {
        dict set libraries $corner [report::read_liberty [format $liberty_path $corner] Liberty]
    }
    return $libraries
}

proc datasheet::cell_body {library cell} {
    if {![dict exists $library cells $cell]} {
        error "$cell: no cell $cell in [dict get $library source]"
    }
    return [dict get $library cells $cell]
}

# Pin name to body, in the Liberty's order
proc datasheet::liberty_pins {body} {
    set pins [dict create]
    foreach pin [groups $body pin] {
        foreach name [lindex $pin 2] {
            dict set pins $name [lindex $pin 3]
        }
    }
    return $pins
}

# One table of a group, or none
proc datasheet::one_group {body name where} {
    set found [groups $body $name]
    if {[llength $found] > 1} {
        error "$where: [llength $found] $name tables"
    }
    return [lindex $found 0]
}

# Delay or transition at the first points of both axes, at the reference point and at the
# last points of both axes, each as transition, load and value
proc datasheet::delay_points {library group where} {
    variable transition
    variable load
    set table [table $library $group $where]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values [dict get $table values]
    if {[catch {interpolate $table $transition $load} value]} {
        error "$where, [lindex $group 1]: $value"
    }
    return [list \
        [list [lindex $index_1 0] [lindex $index_2 0] [lindex $values 0 0]] \
        [list $transition $load $value] \
        [list [lindex $index_1 end] [lindex $index_2 end] [lindex $values end end]]]
}

# A constraint at the same three points, each as a dict of the transition of each
# variable, and the value
proc datasheet::constraint_points {library group where} {
    variable transition
    set table [constraint_table $library $group $where]
    set variables [dict get $table variables]
    set values [dict get $table values]
    set points {}
    if {[llength $variables] == 1} {
        set index [dict get $table index_1]
        foreach i {0 end} {
            lappend points [list [dict create [lindex $variables 0] [lindex $index $i]] [lindex $values 0 $i]]
        }
    } else {
        foreach i {0 end} {
            set point [dict create]
            foreach variable $variables axis {index_1 index_2} {
                dict set point $variable [lindex [dict get $table $axis] $i]
            }
            lappend points [list $point [lindex $values $i $i]]
        }
    }
    if {[catch {constraint_value $table $transition} value]} {
        error "$where, [lindex $group 1]: $value"
    }
    set reference [dict create]
    foreach variable $variables {
        dict set reference $variable $transition
    }
    return [linsert $points 1 [list $reference $value]]
}

# Arcs of one corner: name to rows of transition, load and the four figures
proc datasheet::arcs {library cell} {
    set source [dict get $library source]
    set arcs [dict create]
    dict for {output body} [liberty_pins [cell_body $library $cell]] {
        if {[attribute $body direction] ne "output"} {
            continue
        }
        foreach timing [groups $body timing] {
            set timing_body [lindex $timing 3]
            set related [attribute $timing_body related_pin]
            set type [attribute $timing_body timing_type combinational]
            set when [attribute $timing_body when]
            set where "$source: $cell, $related to $output"
            switch -- $type {
                combinational { set name "$related to $output" }
                rising_edge { set name "$related rising to $output" }
                falling_edge { set name "$related falling to $output" }
                clear - preset { set name "$related to $output, $type" }
                default {
                    error "$where: timing_type $type is not written"
                }
            }
            if {$when ne ""} {
                append name " when $when"
            }
            if {[dict exists $arcs $name]} {
                error "$where: a second arc $name"
            }

            set figures {}
            set grid ""
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                set group [one_group $timing_body $table $where]
                if {$group eq ""} {
                    lappend figures {- - -}
                    continue
                }
                set points [delay_points $library $group $where]
                set axes [lmap point $points {lrange $point 0 1}]
                if {$grid eq ""} {
                    set grid $axes
                } elseif {$axes ne $grid} {
                    error "$where: $table has other axes than the arc's first table"
                }
                lappend figures [lmap point $points {ns [lindex $point 2]}]
            }
            if {$grid eq ""} {
                error "$where: no delay or transition table"
            }
            set rows {}
            foreach point $grid i {0 1 2} {
                lassign $point point_transition point_load
                lappend rows [list [format %g $point_transition] [format %g [expr {$point_load * 1000}]] \
                    {*}[lmap figure $figures {lindex $figure $i}]]
            }
            dict set arcs $name $rows
        }
    }
    return $arcs
}

# Constraints and pulse widths of one corner, as two dicts of name to rows
proc datasheet::checks {library cell} {
    set source [dict get $library source]
    set constraints [dict create]
    set widths [dict create]
    dict for {pin body} [liberty_pins [cell_body $library $cell]] {
        foreach timing [groups $body timing] {
            set timing_body [lindex $timing 3]
            set related [attribute $timing_body related_pin]
            set type [attribute $timing_body timing_type combinational]
            set where "$source: $cell, pin $pin, $type from $related"
            if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind edge]} {
                set name "[string totitle $kind], $pin to $related $edge"
                set variables [dict create related_pin_transition 0 constrained_pin_transition 1]
            } elseif {$type eq "min_pulse_width"} {
                # one axis, the pin's own transition, whichever variable names it
                set name $pin
                set variables [dict create related_pin_transition 0 constrained_pin_transition 0]
            } elseif {$type in {combinational rising_edge falling_edge clear preset}} {
                continue
            } else {
                error "$where: timing_type $type is not written"
            }

            set columns {}
            set grid ""
            foreach table {rise_constraint fall_constraint} {
                set group [one_group $timing_body $table $where]
                if {$group eq ""} {
                    lappend columns {- - -}
                    continue
                }
                set points [constraint_points $library $group $where]
                set transitions [lmap point $points {
                    set texts [lrepeat [llength [lsort -unique [dict values $variables]]] -]
                    dict for {variable value} [lindex $point 0] {
                        if {![dict exists $variables $variable]} {
                            error "$where: a $variable axis"
                        }
                        lset texts [dict get $variables $variable] [format %g $value]
                    }
                    set texts
                }]
                if {$grid eq ""} {
                    set grid $transitions
                } elseif {$transitions ne $grid} {
                    error "$where: $table has other axes than rise_constraint"
                }
                lappend columns [lmap point $points {ns [lindex $point 1]}]
            }
            if {$grid eq ""} {
                error "$where: no rise_constraint or fall_constraint table"
            }
            set rows [lmap transitions $grid i {0 1 2} {
                concat $transitions [lmap column $columns {lindex $column $i}]
            }]
            if {$type eq "min_pulse_width"} {
                if {$related ne $pin} {
                    error "$where: a pulse width against another pin"
                }
                dict set widths $name $rows
            } else {
                if {[dict exists $constraints $name]} {
                    error "$where: a second $type group"
                }
                dict set constraints $name $rows
            }
        }
    }
    return [list $constraints $widths]
}

# Leakage of one corner in pW: state to value, then mean
proc datasheet::leakages {library cell} {
    set source [dict get $library source]
    set scale [dict get $library leakage_scale]
    set body [cell_body $library $cell]
    set states [dict create]
    foreach group [groups $body leakage_power] {
        set when [attribute [lindex $group 3] when]
        set state $when
        if {$when eq ""} {
            set state any
        }
        set value [attribute [lindex $group 3] value]
        if {![string is double -strict $value]} {
            error "$source: $cell: cannot read the leakage value '$value' of state $state"
        }
        if {[dict exists $states $state]} {
            error "$source: $cell: a second leakage state $state"
        }
        dict set states $state [expr {$value * $scale}]
    }
    set mean [attribute $body cell_leakage_power]
    if {![string is double -strict $mean]} {
        error "$source: $cell: cannot read cell_leakage_power '$mean'"
    }
    return [list $states [expr {$mean * $scale}]]
}

# Figures of every corner side by side: name to one value per corner. The names of the
# first corner lead, and the other corners must give the same ones.
proc datasheet::per_corner {cell what readings} {
    variable corners
    set first [dict keys [lindex $readings 0]]
    foreach corner [lrange $corners 1 end] reading [lrange $readings 1 end] {
        if {[dict keys $reading] ne $first} {
            error "$cell: the $what at $corner are not those at [lindex $corners 0]"
        }
    }
    set joined [dict create]
    foreach name $first {
        dict set joined $name [lmap reading $readings {dict get $reading $name}]
    }
    return $joined
}

# Layout and schematic

proc datasheet::layout {cell} {
    variable lef_dir
    variable cdl_dir
    set lef_path [file join $lef_dir $cell.lef]
    if {![file exists $lef_path]} {
        error "$cell: no LEF at $lef_path"
    }
    set cdl_path [file join $cdl_dir $cell.cdl]
    set figures [report::figures $cell $lef_path $cdl_path]
    dict set figures lef [lef_reader::read_lef $lef_path]
    dict set figures lef_path $lef_path
    dict set figures cdl [zeox::read_cdl $cell $cdl_path]
    dict set figures cdl_path $cdl_path
    return $figures
}

# Drawing

proc datasheet::svg_text {cell lef source} {
    variable scale
    variable margin
    variable font_size
    variable colours
    set height [dict get $lef height]
    set width [dict get $lef width]

    # the outline and every shape, with the margin around them
    set box [list 0 0 $width $height]
    set shapes [dict get $lef obstructions]
    dict for {pin data} [dict get $lef pins] {
        lappend shapes {*}[dict get $data shapes]
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set box [list [expr {min([lindex $box 0], $x0)}] [expr {min([lindex $box 1], $y0)}] \
            [expr {max([lindex $box 2], $x1)}] [expr {max([lindex $box 3], $y1)}]]
    }
    lassign $box left bottom right top
    set view_x [expr {$left * $scale - $margin}]
    set view_y [expr {($height - $top) * $scale - $margin}]
    set view_width [expr {($right - $left) * $scale + 2 * $margin}]
    set view_height [expr {($top - $bottom) * $scale + 2 * $margin}]

    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- $cell: written by views/datasheet.tcl from $source -->"
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%s" height="%s" viewBox="%s %s %s %s">} \
        [coordinate $view_width] [coordinate $view_height] [coordinate $view_x] [coordinate $view_y] \
        [coordinate $view_width] [coordinate $view_height]]
    lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" fill="%s"/>} \
        [coordinate $view_x] [coordinate $view_y] [coordinate $view_width] [coordinate $view_height] \
        [dict get $colours background]]

    # Shapes on other layers than Metal1, such as GatPoly port and obstruction shapes, are
    # drawn pale and first, so that the Metal1 a router connects to stays in front.
    foreach shape $shapes {
        if {[lindex $shape 0] ne "Metal1"} {
            lappend lines [rectangle $shape $height [dict get $colours other] [dict get $colours other_edge]]
        }
    }
    foreach shape [dict get $lef obstructions] {
        if {[lindex $shape 0] eq "Metal1"} {
            lappend lines [rectangle $shape $height [dict get $colours obstruction] [dict get $colours obstruction_edge]]
        }
    }
    set labels {}
    dict for {pin data} [dict get $lef pins] {
        set rail [expr {[dict get $data use] in {POWER GROUND}}]
        set fill [dict get $colours [expr {$rail ? "rail" : "signal"}]]
        set edge [dict get $colours [expr {$rail ? "rail_edge" : "signal_edge"}]]
        set largest ""
        set largest_area -1
        foreach shape [dict get $data shapes] {
            if {[lindex $shape 0] ne "Metal1"} {
                continue
            }
            lappend lines [rectangle $shape $height $fill $edge]
            lassign $shape layer x0 y0 x1 y1
            set area [expr {($x1 - $x0) * ($y1 - $y0)}]
            if {$area > $largest_area} {
                set largest $shape
                set largest_area $area
            }
        }
        if {$largest eq ""} {
            error "$cell: pin $pin has no Metal1 shape to name it at"
        }
        lassign $largest layer x0 y0 x1 y1
        lappend labels [format {<text x="%s" y="%s" font-family="sans-serif" font-size="%s" text-anchor="middle" dominant-baseline="central" fill="%s">%s</text>} \
            [coordinate [expr {($x0 + $x1) / 2.0 * $scale}]] \
            [coordinate [expr {($height - ($y0 + $y1) / 2.0) * $scale}]] \
            $font_size [dict get $colours label] [string map {& &amp; < &lt; > &gt;} $pin]]
    }
    lappend lines [format {<rect x="0" y="0" width="%s" height="%s" fill="none" stroke="%s" stroke-width="2"/>} \
        [coordinate [expr {$width * $scale}]] [coordinate [expr {$height * $scale}]] [dict get $colours outline]]
    lappend lines {*}$labels {</svg>}
    return "[join $lines \n]\n"
}

# px from um, with y flipped: LEF y grows upward and SVG y downward
proc datasheet::rectangle {shape height fill edge} {
    variable scale
    lassign $shape layer x0 y0 x1 y1
    return [format {<rect x="%s" y="%s" width="%s" height="%s" fill="%s" stroke="%s" stroke-width="1"/>} \
        [coordinate [expr {$x0 * $scale}]] [coordinate [expr {($height - $y1) * $scale}]] \
        [coordinate [expr {($x1 - $x0) * $scale}]] [coordinate [expr {($y1 - $y0) * $scale}]] $fill $edge]
}

# Page

# The opening sentences, from the cell's kind, its sites and its outputs' max_capacitance
proc datasheet::opening {cell layout pins} {
    variable kinds
    set kind [lindex [split $cell _] 1]
    if {![dict exists $kinds $kind]} {
        error "$cell: no sentence for the cell kind '$kind'"
    }
    set sites [dict get $layout sites]
    set text "$cell is [dict get $kinds $kind]. It is [expr {$sites == 1 ? "one site" : "$sites sites"}]\
        wide on the zeox_hv row"
    set loads [dict create]
    dict for {pin body} $pins {
        set value [attribute $body max_capacitance]
        if {[attribute $body direction] eq "output" && $value ne ""} {
            dict set loads $pin [format %g [expr {$value * 1000}]]
        }
    }
    set outputs [dict keys $loads]
    if {[dict size $loads] == 1} {
        append text ", and its output $outputs drives up to [dict values $loads] fF"
    } elseif {[dict size $loads] > 1 && [llength [lsort -unique [dict values $loads]]] == 1} {
        append text ", and its outputs [words $outputs] drive up to [lindex [dict values $loads] 0] fF each"
    } elseif {[dict size $loads] > 1} {
        append text ", and its outputs drive [words [lmap {pin value} $loads {string cat "$pin up to $value fF"}]]"
    }
    return "$text."
}

# A, B and C
proc datasheet::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::function_section {bodies pins} {
    set functions {}
    dict for {pin body} $pins {
        set function [attribute $body function]
        if {[attribute $body direction] eq "output" && $function ne ""} {
            lappend functions [list $pin "`$function`"]
        }
    }
    if {![llength $functions]} {
        return {}
    }
    set lines [list "## Function" "" {*}[table_lines {Output Function} $functions] ""]
    foreach flop [groups [lindex $bodies 0] ff] {
        lassign $flop kind name variables body
        set rows [lmap statement $body {
            if {[lindex $statement 0] ne "simple"} continue
            list [lindex $statement 1] "`[lindex $statement 2]`"
        }]
        lappend lines "The ff group holds the state [join $variables { and its inverse }]." ""
        lappend lines {*}[table_lines {Attribute Value} $rows] ""
    }
    return $lines
}

# The corners of the sign-off configuration that every figure below is given at
proc datasheet::corner_section {} {
    variable configuration
    variable settings
    variable liberty_path
    set rows [lmap {corner setting} $settings {
        list $corner [dict get $setting process] [format %.2f [dict get $setting vdd]] \
            [format %g [dict get $setting temp]]
    }]
    set lines [list "## Corners" ""]
    lappend lines "Each figure below is given at every corner of $configuration, read from the\
        corner's Liberty ([format $liberty_path CORNER]). The process names the kit's section\
        of cornerMOShv.lib (tt for mos_tt)." ""
    lappend lines {*}[table_lines {Corner Process {VDD (V)} {Temperature (C)}} $rows] ""
    return $lines
}

# Every pin of the LEF, with the capacitance of the inputs at each corner
proc datasheet::pin_section {cell lef bodies pins} {
    variable corners
    set capacitances [per_corner $cell pins [lmap body $bodies {
        set reading [dict create]
        set corner_pins [liberty_pins $body]
        dict for {pin data} [dict get $lef pins] {
            set value ""
            if {[dict exists $corner_pins $pin]} {
                set value [attribute [dict get $corner_pins $pin] capacitance]
            }
            if {$value eq ""} {
                dict set reading $pin -
            } else {
                dict set reading $pin [femtofarads $value]
            }
        }
        set reading
    }]]
    set rows {}
    set inputs 0
    dict for {pin data} [dict get $lef pins] {
        lappend rows [list $pin [string tolower [dict get $data direction]] \
            [string tolower [dict get $data use]] {*}[dict get $capacitances $pin]]
        if {[lindex [dict get $capacitances $pin] 0] ne "-"} {
            incr inputs
        }
    }

    set lines [list "## Pins" ""]
    if {![dict size $pins]} {
        lappend lines {*}[table_lines {Pin Direction Use} [lmap row $rows {lrange $row 0 2}]] ""
        lappend lines "The Liberty gives $cell no pins, so the table lists the rails of its LEF." ""
        return $lines
    }
    set header [concat {Pin Direction Use} [lmap corner $corners {string cat "Capacitance, $corner (fF)"}]]
    lappend lines {*}[table_lines $header $rows] ""
    if {$inputs} {
        lappend lines "The capacitance of an input is the Liberty's `capacitance`, the mean of its\
            rise and fall figures." ""
    }
    return $lines
}

proc datasheet::size_section {layout} {
    set lef [dict get $layout lef]
    set row [list [dict get $layout sites] [format %.2f [dict get $layout width]] \
        [format %.2f [dict get $lef height]] [format %.2f [dict get $layout area]] \
        [dict get $layout transistors] [format %.2f [dict get $layout gate_width]]]
    set lines [list "## Size" ""]
    lappend lines {*}[table_lines {Sites {Width (um)} {Height (um)} {Area (um2)} Transistors {Gate width (um)}} \
        [list $row]] ""
    set text "The area is that of the LEF outline. Transistors count every finger in\
        [dict get $layout cdl_path], and the gate width adds W over every finger."
    set ties [lmap tie [dict get $layout cdl taps] {
        string cat "[dict get $tie name] ([dict get $tie model] on [lindex [dict get $tie nets] 0])"
    }]
    if {[llength $ties]} {
        append text " The CDL also holds the [expr {[llength $ties] == 1 ? "tie" : "ties"}] [words $ties]."
    }
    lappend lines $text ""
    return $lines
}

# The bench that stands in for a logic check, with what it can and cannot see
proc datasheet::bench_section {cell bodies} {
    variable benches
    variable bench_texts
    variable corners
    set body [lindex $bodies 0]
    if {![dict exists $benches $cell]} {
        error "$cell: a cell with no pins and no bench in views/datasheet.tcl"
    }
    lassign [dict get $benches $cell] deck kind
    if {![file readable $deck]} {
        error "$cell: no bench at $deck"
    }
    set handle [open $deck]
    set title [string trim [string trimleft [gets $handle] *]]
    close $handle

    set marks {}
    foreach attribute {dont_use dont_touch is_filler_cell} {
        if {[attribute $body $attribute] eq "true"} {
            lappend marks $attribute
        }
    }
    set leakages [lmap corner $corners body $bodies {attribute $body cell_leakage_power}]
    if {[llength [lsort -unique $leakages]] == 1} {
        set leakage "[lindex $leakages 0] at every corner"
    } else {
        set leakage [words [lmap corner $corners value $leakages {string cat "$value at $corner"}]]
    }
    set lines [list "## Bench" ""]
    lappend lines "In place of a logic check, sign-off runs the bench $deck (\"$title\").\
        [regsub -all {\s+} [dict get $bench_texts $kind] { }]" ""
    lappend lines "The Liberty marks $cell [words $marks] and gives it a cell_leakage_power of $leakage." ""
    return $lines
}

# Rows of name, corner and reading, each name's corners together
proc datasheet::corner_rows {readings} {
    variable corners
    set rows {}
    dict for {name values} $readings {
        foreach corner $corners value $values {
            foreach row $value {
                lappend rows [concat [list $name $corner] $row]
            }
        }
    }
    return $rows
}

proc datasheet::dashed {rows} {
    foreach row $rows {
        if {"-" in $row} {
            return 1
        }
    }
    return 0
}

proc datasheet::arc_section {cell libraries} {
    variable corners
    variable transition
    variable load
    set arcs [per_corner $cell arcs [lmap corner $corners {arcs [dict get $libraries $corner] $cell}]]
    set lines [list "## Delay and transition" ""]
    if {![dict size $arcs]} {
        lappend lines "The output is a constant, so the Liberty gives $cell no timing arc." ""
        return $lines
    }
    set rows [corner_rows $arcs]
    set text "Each arc is read at three points of its tables: the first point of both axes,\
        the reference point of [format %g $transition] ns and [format %g [expr {$load * 1000}]] fF,\
        and the last point of both axes. Delays run between the\
        [format %g [expr {$config::delay_level * 100}]] % points of input and output, transitions\
        from [format %g [expr {$config::slew_low * 100}]] to [format %g [expr {$config::slew_high * 100}]] %\
        of the swing, and rise and fall name the output's edge."
    if {[dashed $rows]} {
        append text " A dash marks a table that the arc does not have."
    }
    lappend lines $text ""
    lappend lines {*}[table_lines {Arc Corner {Input transition (ns)} {Load (fF)} {Rise delay (ns)} \
        {Fall delay (ns)} {Rise transition (ns)} {Fall transition (ns)}} $rows] ""
    return $lines
}

proc datasheet::check_section {cell libraries} {
    variable corners
    variable transition
    set readings [lmap corner $corners {checks [dict get $libraries $corner] $cell}]
    set constraints [per_corner $cell constraints [lmap reading $readings {lindex $reading 0}]]
    set widths [per_corner $cell "pulse widths" [lmap reading $readings {lindex $reading 1}]]
    set lines {}
    if {[dict size $constraints]} {
        set rows [corner_rows $constraints]
        set text "Each constraint is read at the first point of both transitions, at\
            [format %g $transition] ns on both pins, and at the last point of both. Rise and fall\
            name the edge of the constrained pin."
        if {[dashed $rows]} {
            append text " A dash marks an edge that the Liberty does not constrain."
        }
        lappend lines "## Constraints" "" $text ""
        lappend lines {*}[table_lines {Constraint Corner {Related transition (ns)} \
            {Constrained transition (ns)} {Rise (ns)} {Fall (ns)}} $rows] ""
    }
    if {[dict size $widths]} {
        set rows [corner_rows $widths]
        set text "Each pulse width is read at the first point, at [format %g $transition] ns and\
            at the last point of the pin's own transition. High is the Liberty's rise_constraint\
            and low its fall_constraint."
        if {[dashed $rows]} {
            append text " A dash marks a pulse that the Liberty does not constrain."
        }
        lappend lines "## Minimum pulse widths" "" $text ""
        lappend lines {*}[table_lines {Pin Corner {Transition (ns)} {High (ns)} {Low (ns)}} $rows] ""
    }
    return $lines
}

proc datasheet::leakage_section {cell libraries bodies} {
    variable corners
    set readings [lmap corner $corners {leakages [dict get $libraries $corner] $cell}]
    set states [per_corner $cell "leakage states" [lmap reading $readings {lindex $reading 0}]]
    set rows {}
    set zero 0
    dict for {state values} $states {
        lappend rows [concat [list "`$state`"] [lmap value $values {picowatts $value}]]
        foreach value $values {
            if {$value == 0} {
                set zero 1
            }
        }
    }
    if {[dict size $states] > 1} {
        lappend rows [concat {{mean (cell_leakage_power)}} [lmap reading $readings {picowatts [lindex $reading 1]}]]
    }

    set text "Leakage is the supply current times VDD"
    if {[dict size $states] > 1} {
        append text " with the inputs held in each state and the output open."
    } else {
        append text " with the output open."
    }
    if {[llength [groups [lindex $bodies 0] ff]]} {
        append text " A state of the flip-flop also names its stored value Q."
    }
    if {$zero} {
        append text " The Liberty writes leakage below [format %g $config::leakage_floor] pW as 0,\
            since the simulator resolves no smaller current."
    }
    set lines [list "## Leakage" "" $text ""]
    lappend lines {*}[table_lines [concat State [lmap corner $corners {string cat "$corner (pW)"}]] $rows] ""
    return $lines
}

# The link to the drawing and a legend of what it holds
proc datasheet::drawing_section {cell lef} {
    variable scale
    set uses {}
    set layers {}
    dict for {pin data} [dict get $lef pins] {
        lappend uses [expr {[dict get $data use] in {POWER GROUND} ? "rail" : "signal"}]
        foreach shape [dict get $data shapes] {
            lappend layers [lindex $shape 0]
        }
    }
    set obstructions [lmap shape [dict get $lef obstructions] {lindex $shape 0}]

    set parts [list "the outline in black"]
    if {"signal" in $uses} {
        lappend parts "the Metal1 shapes of the signal pins in blue"
    }
    if {"rail" in $uses} {
        lappend parts "the Metal1 shapes of the rails in red"
    }
    lappend parts "each pin named at its largest Metal1 shape"
    if {"Metal1" in $obstructions} {
        lappend parts "Metal1 obstructions in grey"
    }
    set others [lsort -unique [lsearch -all -inline -not -exact [concat $layers $obstructions] Metal1]]
    if {[llength $others]} {
        lappend parts "the [words $others] shapes in pale pink"
    }
    return [list "## Layout" "" "!\[$cell\]($cell.svg)" "" \
        "The drawing shows the LEF at $scale px per um, with [words $parts]." ""]
}

proc datasheet::page {cell libraries} {
    variable corners
    set bodies [lmap corner $corners {cell_body [dict get $libraries $corner] $cell}]
    set layout [layout $cell]
    set lef [dict get $layout lef]
    set lef_path [dict get $layout lef_path]
    set pins [liberty_pins [lindex $bodies 0]]

    # the Liberty against the LEF
    dict for {pin body} $pins {
        if {![dict exists $lef pins $pin]} {
            error "$cell: pin $pin of the Liberty is not in $lef_path"
        }
        set direction [attribute $body direction]
        set lef_direction [string tolower [dict get $lef pins $pin direction]]
        if {$direction ne $lef_direction} {
            error "$cell: pin $pin is $direction in the Liberty and $lef_direction in $lef_path"
        }
    }
    set area [dict get $layout area]
    foreach corner $corners body $bodies {
        set liberty_area [attribute $body area]
        if {![string is double -strict $liberty_area] || abs($liberty_area - $area) > 0.005} {
            error "$cell: the area '$liberty_area' at $corner is not the [format %.4f $area] um2 of $lef_path"
        }
    }

    set lines [list "<!-- $cell: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->"]
    lappend lines "# $cell" "" [opening $cell $layout $pins] ""
    lappend lines {*}[function_section $bodies $pins]
    if {[dict size $pins]} {
        lappend lines {*}[corner_section]
    }
    lappend lines {*}[pin_section $cell $lef $bodies $pins]
    lappend lines {*}[size_section $layout]
    if {[dict size $pins]} {
        lappend lines {*}[arc_section $cell $libraries]
        lappend lines {*}[check_section $cell $libraries]
        lappend lines {*}[leakage_section $cell $libraries $bodies]
    } else {
        lappend lines {*}[bench_section $cell $bodies]
    }
    lappend lines {*}[drawing_section $cell $lef]
    set markdown "[join [lrange $lines 0 end-1] \n]\n"
    return [list $markdown [svg_text $cell $lef $lef_path]]
}

# Every cell's text first, so that a refused cell leaves no file behind
proc datasheet::write {out_dir cells} {
    set libraries [libraries]
    set texts [dict create]
    foreach cell $cells {
        dict set texts $cell [page $cell $libraries]
    }
    file mkdir $out_dir
    dict for {cell text} $texts {
        foreach extension {md svg} content $text {
            set handle [open [file join $out_dir $cell.$extension] w]
            fconfigure $handle -translation lf
            puts -nonewline $handle $content
            close $handle
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "datasheet: usage: tclsh views/datasheet.tcl OUT_DIR CELL..."
        exit 2
    }
    if {[catch {datasheet::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
