# The routed block: its cells, its taps, its netlist in Icarus, and the platform's refusal

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root block tap_spacing.tcl]
source [file join $root block cell_list.tcl]

set cases [file join $root tests cases block]
set block [file join $root build block]
set work [file join $root build tests block]
file delete -force $work
file mkdir $work

set logic {hv_inv_1 hv_nand2_1 hv_aoi21_1 hv_dfrbp_1 hv_inv_2 hv_inv_4 hv_buf_2 hv_nor2_1 hv_mux2_1 hv_tiehi hv_tielo
    hv_nand3_1 hv_oai21_1 hv_dfrbp_2}
set physical {hv_tap hv_fill_1 hv_fill_2}
set tap_width [dict get [zeox::lef_sites [file join $root build lef hv_tap.lef]] width]

proc taps_of {name} {
    global cases tap_width
    lassign [taps::read_def [file join $cases $name]] rows placed
    return [taps::judge $rows $placed $tap_width $zeox::tpl(tap_pitch)]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Cells of the routed block
test cells-routed {every row cell in 6_final.v or, for taps and fill, in 6_final.def} -body {
    lassign [cell_list::judge [cell_list::netlist_counts [file join $block 6_final.v]] \
        [cell_list::def_counts [file join $block 6_final.def]] $logic $physical] rows missing
    puts [join [lmap row $rows {format "%-12s %-8s %5d" {*}$row}] \n]
    set missing
} -result {}

test cells-kept {the thirteen hand-placed cells of aon_cells reach the routed netlist} -body {
    llength [regexp -all -inline -line {^\s*hv_\w+\s+\\?cells\.keep_\w+\s} [read_text [file join $block 6_final.v]]]
} -result 13

test cells-missing {a netlist without hv_tielo} -body {
    lassign [cell_list::judge [cell_list::netlist_counts [file join $cases cells_no_tielo.v]] \
        [cell_list::def_counts [file join $cases taps_36p00.def]] $logic {hv_tap}] rows missing
    set missing
} -result {{hv_aoi21_1 (routed netlist)} {hv_dfrbp_1 (routed netlist)} {hv_inv_2 (routed netlist)} {hv_inv_4 (routed netlist)} {hv_buf_2 (routed netlist)} {hv_nor2_1 (routed netlist)} {hv_mux2_1 (routed netlist)} {hv_tielo (routed netlist)} {hv_nand3_1 (routed netlist)} {hv_oai21_1 (routed netlist)} {hv_dfrbp_2 (routed netlist)}}

test cells-fill-missing {a DEF without fill} -body {
    lindex [cell_list::judge {} [cell_list::def_counts [file join $cases taps_36p00.def]] {} $physical] 1
} -result {{hv_fill_1 (final DEF)} {hv_fill_2 (final DEF)}}

test cells-garbled {a netlist with no module} -body {
    cell_list::netlist_counts [file join $cases cells_garbled.v]
} -returnCodes error -match glob -result {*cells_garbled.v: holds no module}

# Tap spacing
test taps-36p00 {taps 36.00 um apart} -body {
    taps_of taps_36p00.def
} -result {{} {36.0 ROW_0 10.08 46.08}}

test taps-36p48 {taps 36.48 um apart} -body {
    lindex [taps_of taps_36p48.def] 0
} -result {{row ROW_0: taps at 10.08 and 46.56 um lie 36.48 um apart, more than 36 um}}

test taps-no-end {a row without its end tap} -body {
    lindex [taps_of taps_no_end.def] 0
} -result {{row ROW_1: no tap at its end, 84.00 um; the last ends at 48.00 um}}

test taps-garbled {a row without its site count} -body {
    taps_of taps_garbled.def
} -returnCodes error -match glob -result {*taps_garbled.def: cannot read 'ROW ROW_0 zeox_hv 10080 10080 N DO BY 1 STEP 480 0'}

test taps-widest-first {the widest gap in the first row} -body {
    lindex [taps_of taps_widest_first.def] 1
} -result {30.0 ROW_0 10.08 40.08}

test taps-widest-second {the widest gap in the second row} -body {
    lindex [taps_of taps_widest_second.def] 1
} -result {30.0 ROW_1 10.08 40.08}

test taps-routed {the final DEF's taps} -body {
    lassign [taps::read_def [file join $block 6_final.def]] rows placed
    lassign [taps::judge $rows $placed $tap_width $zeox::tpl(tap_pitch)] failures widest
    puts [format "%d rows, %d taps, widest gap %.2f um in %s" [llength $rows] [llength $placed] {*}[lrange $widest 0 1]]
    set failures
} -result {}

# The routed netlist in Icarus with the cells' models and their path delays
proc bench {name netlist} {
    global root cases work
    lassign [icarus] compiler runner
    set folder [file join $work $name]
    file mkdir $folder
    set compiled [file join $folder bench.vvp]
    exec $compiler -gspecify -o $compiled [file join $cases aon_counter_bench.v] $netlist \
        [file join $root block rtl aon_counter.v] {*}[lsort [glob [file join $root build verilog hv_*.v]]] 2>@1
    return [exec $runner -n $compiled 2>@1]
}

test icarus-routed {reset, clear, enable, the wrap and terminal against the RTL} -body {
    set output [bench routed [file join $block 6_final.v]]
    puts [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) }]
    list [regexp -line {^PASS \d+ falling edges compared, [1-9]\d* wraps} $output] [regexp -line {^FAIL} $output]
} -result {1 0}

# The same bench must see a netlist in which one inverter is a buffer
test icarus-wrong {the routed netlist with one inverter turned into a buffer} -body {
    set text [read_text [file join $block 6_final.v]]
    if {![regexp -indices {hv_inv_1(\s+\S+\s+\(\.A\([^)]*\),\s*)\.Y\(} $text whole]} {
        error "no inverter in the routed netlist"
    }
    set instance [string range $text {*}$whole]
    regsub {^hv_inv_1} $instance hv_buf_2 instance
    regsub {\.Y\($} $instance .X( instance
    set wrong [file join $work wrong.v]
    write_text $wrong [string replace $text {*}$whole $instance]
    regexp -line {^FAIL} [bench wrong $wrong]
} -result 1

# The highest clock again: OpenSTA at the period that the search found, and one step of
# 0.02 ns below it, each through the SDC with its clk_period replaced
proc timing_at {name period} {
    global root block work
    set folder [file join $work $name]
    file mkdir $folder
    set text [read_text [file join $root block platform constraint.sdc]]
    regsub -line {^set clk_period \S+$} $text "set clk_period $period" text
    write_text [file join $folder constraint.sdc] $text
    set status [catch {exec env ZEOX_BUILD=[file join $root build] BLOCK_DIR=$block \
        SDC=[file join $folder constraint.sdc] RUN_DIR=$folder sta -no_init -exit [file join $root block sta.tcl] 2>@1} output]
    return [list $status $output]
}

test period-found {the found period meets the slow corner, and 0.02 ns less does not} -body {
    if {![regexp -line {^highest clock slow_3p00V_125C \S+ MHz, a period of (\S+) ns$} \
            [read_text [file join $block timing.txt]] -> period]} {
        error "timing.txt gives no highest clock"
    }
    lassign [timing_at period_met $period] met_status met
    lassign [timing_at period_missed [expr {$period - 0.02}]] missed_status missed
    regexp -line {^setup slack slow_3p00V_125C (\S+) ns$} $met -> met_slack
    puts "at $period ns: setup slack $met_slack ns at slow"
    list $met_status [expr {$met_slack >= 0}] $missed_status [regexp {misses the SDC's own period} $missed]
} -result {0 1 1 1}

# make block refuses a platform that names a cell with no LEF, before any flow step
test platform-missing-cell {a platform naming hv_missing_1} -body {
    set out [file join $work missing_cell]
    set status [catch {exec make -s -C $root block BLOCK_PLATFORM=tests/cases/block/missing_cell \
        BLOCK_DIR=build/tests/block/missing_cell 2>@1} output]
    list $status [regexp {hv_missing_1 \(FILL_CELLS in [^)]*\)} $output] [file exists [file join $out flow]]
} -result {1 1 0}

cleanupTests
