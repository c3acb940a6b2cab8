# The cell report's figures against hand counts, and its refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views cells_report.tcl]

set cases [file join $root tests cases report]

proc figure {cell key} {
    global root
    set value [dict get [report::figures $cell [file join $root lef $cell.lef] [file join $root cells $cell.cdl]] $key]
    return [format %.4f $value]
}

# hv_nand2_1 by hand: six sites of 0.48 um, 2.88 x 5.04 = 14.5152 um2,
# two NMOS of 0.80 um and two PMOS of 2.00 um
test nand2-area {area of hv_nand2_1} -body {
    figure hv_nand2_1 area
} -result 14.5152

test nand2-transistors {transistors of hv_nand2_1} -body {
    figure hv_nand2_1 transistors
} -result 4.0000

test nand2-gate-width {gate width of hv_nand2_1} -body {
    figure hv_nand2_1 gate_width
} -result 5.6000

# hv_buf_2 by hand: m = 2 on both output devices, 0.80 + 2 x 0.80 + 2.00 + 2 x 2.00
test buf2-transistors {fingers counted for m = 2} -body {
    figure hv_buf_2 transistors
} -result 6.0000

test buf2-gate-width {W added over every finger} -body {
    figure hv_buf_2 gate_width
} -result 8.4000

test lef-missing {a cell with no LEF} -body {
    report::figures hv_nand2_1 [file join $cases absent.lef] [file join $root cells hv_nand2_1.cdl]
} -returnCodes error -match glob -result {*no LEF}

test lef-other-cell {a LEF of another cell} -body {
    report::figures hv_nand2_1 [file join $root lef hv_inv_1.lef] [file join $root cells hv_nand2_1.cdl]
} -returnCodes error -match glob -result {*holds hv_inv_1, not hv_nand2_1}

test cdl-garbled {a CDL card that cannot be read} -body {
    report::figures hv_nand2_1 [file join $root lef hv_nand2_1.lef] [file join $cases nand2_garbled.cdl]
} -returnCodes error -match glob -result {*cannot read 'm'}

test kit-areas {both macros of a small kit LEF} -body {
    lmap {macro area} [report::kit_areas [file join $cases kit_two.lef]] {format "%s %.4f" $macro $area}
} -result {{cell_a 5.4432} {cell_b 9.0720}}

test kit-missing {no kit LEF} -body {
    report::kit_areas [file join $cases absent.lef]
} -returnCodes error -match glob -result {*no kit LEF}

test kit-garbled {a kit SIZE that is no number} -body {
    report::kit_areas [file join $cases kit_garbled.lef]
} -returnCodes error -match glob -result {*cannot read the SIZE of cell_a}

test kit-empty {a kit LEF with no macro} -body {
    report::kit_areas [file join $cases kit_empty.lef]
} -returnCodes error -match glob -result {*no macro with a SIZE}

test kit-cell-absent {a kit cell the kit LEF lacks} -body {
    report::table hv_nand2_1 [file join $root lef] [file join $root cells] [file join $cases kit_two.lef]
} -returnCodes error -match glob -result {*no macro sg13g2_nand2_1}

# hv_dfrbp_1 by hand from its CDL: 22 devices of 0.50/1.00 um, eleven NMOS
# and eleven PMOS, and the slave inverter and both output inverters at
# 0.80/2.00 um: 11 x 0.50 + 11 x 1.00 + 3 x 0.80 + 3 x 2.00
test dfrbp-transistors {transistors of the flip-flop} -body {
    figure hv_dfrbp_1 transistors
} -result 28.0000

test dfrbp-gate-width {gate width of the flip-flop} -body {
    figure hv_dfrbp_1 gate_width
} -result 24.9000

test bench-figure-typ {a figure at typ, not the same figure at slow} -body {
    report::bench_figure [file join $cases function_figures.txt] typ_3p30V_25C clock_to_q_rise
} -result {0.5182 ns}

test bench-figure-slow {the same figure at slow} -body {
    report::bench_figure [file join $cases function_figures.txt] slow_3p00V_125C clock_to_q_rise
} -result {0.7844 ns}

test bench-figure-absent {a figure the file lacks} -body {
    report::bench_figure [file join $cases function_figures.txt] slow_3p00V_125C clock_to_q_fall
} -returnCodes error -match glob -result {*no clock_to_q_fall at slow_3p00V_125C}

test bench-figure-garbled {a value that is no number} -body {
    report::bench_figure [file join $cases function_garbled.txt] typ_3p30V_25C clock_to_q_rise
} -returnCodes error -match glob -result {*cannot read the line*}

test timing-unit {a clock to Q in a unit other than ns} -body {
    report::timing_table hv_dfrbp_1 [file join $cases function_ps.txt]
} -returnCodes error -match glob -result {*clock_to_q_rise in ps, not ns}

test bench-figure-missing {no figures file} -body {
    report::bench_figure [file join $cases absent.txt] typ_3p30V_25C clock_to_q_rise
} -returnCodes error -match glob -result {*no function bench figures}

test ff-area-over {the flip-flop's area above the aim of 85 um2} -body {
    report::flip_flop_area hv_dfrbp_1 [file join $root lef hv_dfrbp_1.lef] [file join $root cells hv_dfrbp_1.cdl]
} -match glob -result {hv_dfrbp_1 is 38 sites, 18.24 um by 5.04 um, or 91.93 um2. The aim*says what holds it larger.}

test ff-area-under {a cell within the aim} -body {
    report::flip_flop_area hv_nand2_1 [file join $root lef hv_nand2_1.lef] [file join $root cells hv_nand2_1.cdl]
} -match glob -result {hv_nand2_1 is 6 sites, *or 14.52 um2. The aim was 85 um2 or less.}

# Flip-flop figures

set flop [report::read_liberty [file join $root tests cases verilog zeox_flop.lib] Liberty]
set kit [report::read_liberty [file join $cases kit_flop.lib] "kit Liberty"]

# One column of a report table, without its header
proc column {table number} {
    lmap line [lrange [split $table \n] 2 end] {
        string trim [lindex [split $line |] $number]
    }
}

# zeox_flop.lib by hand at its grid points: clock to Q at row 0.2 ns, column 10 fF of Q's
# cell_rise and cell_fall, the constraints at 0.2 ns on both axes, the pulse widths at
# 0.2 ns, and the mean, lowest and highest of its twelve leakage states
test flop-ours {our flip-flop's column at grid points} -body {
    column [report::flop_table $flop hv_dfrbp_1 $kit sg13g2_dfrbp_1] 2
} -result {0.3412 0.3187 0.1312 0.1586 -0.0473 -0.0618 0.0921 -0.0389 0.2184 0.2461 0.1953 0.8447 0.6637 1.128}

# kit_flop.lib by hand. At 0.2 ns the delay axis is t = (0.2 - 0.174) / (0.3294 - 0.174)
# = 0.1673 of the way, and 10 fF is u = (0.01 - 0.001) / (0.0234 - 0.001) = 0.4018.
# The tables add 0.10 (rise) and 0.08 (fall) along the load and 0.06 and 0.05 along the
# transition, so rise = 0.30 + 0.10 u + 0.06 t = 0.3502 and fall = 0.20 + 0.08 u + 0.05 t
# = 0.2405. On the constraint axis 0.2 ns is s = 0.1814 / 0.49776 = 0.3644, and setup rise
# = 0.10 + (0.10 - 0.04) s = 0.1219, the CLK high pulse 0.15 + 0.10 s = 0.1864.
test flop-kit-between {the kit read between its grid points} -body {
    column [report::flop_table $flop hv_dfrbp_1 $kit sg13g2_dfrbp_1] 3
} -result {0.3502 0.2405 0.1219 0.1273 -0.0573 -0.0546 0.1473 -0.1273 0.1864 0.2364 0.1829 600 400 900}

test flop-kit-point {the point and grid the kit is read at} -body {
    set table [report::flop_table $flop hv_dfrbp_1 $kit sg13g2_dfrbp_1]
    list [lindex [column $table 4] 0] [lindex [column $table 5] 0] [lindex [column $table 5] 2]
} -result {{CLK 0.2 ns, Q 10 fF} {CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF} {D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns}}

# the kit's template names the constrained pin first: D at 0.51636 ns and CLK at
# 0.0186 ns is the second row's first value
test kit-axis-order {constraint axes taken in the template's order} -body {
    set transitions {related_pin_transition 0.0186 constrained_pin_transition 0.51636}
    format %.4f [dict get [report::constraint_reading $kit sg13g2_dfrbp_1 D setup_rising CLK rise_constraint $transitions 1] value]
} -result 0.2000

# 0.05 ns is below the kit's first point, 0.0966 ns: 0.26 + 0.10 u = 0.3002
test kit-clamped {the kit read at the nearest end of its axis} -body {
    set reading [report::delay_reading $kit sg13g2_dfrbp_1 Q CLK cell_rise 0.05 0.01 1]
    list [format %.4f [dict get $reading value]] [dict get $reading point] [dict get $reading grid]
} -result {0.3002 {CLK 0.0966 ns, Q 10 fF} {CLK on the grid, Q 1 to 23.4 fF}}

test ours-past-grid {our own table is never read past its grid} -body {
    report::delay_reading $flop hv_dfrbp_1 Q CLK cell_rise 3.0 0.01 0
} -returnCodes error -match glob -result {*CLK to Q, cell_rise, index_1: 3.0 is outside 0.02 to 2}

# the same three states, 0.4, 0.5 and 0.9 in nW against 400, 500 and 900 in pW
test leakage-nw {leakage in nW converted to pW} -body {
    set nw [report::read_liberty [file join $cases kit_leakage_nw.lib] "kit Liberty"]
    list [dict get $nw leakage_scale] [lmap value [report::leakage_figures $nw sg13g2_dfrbp_1] {format %.1f $value}] \
        [lmap value [report::leakage_figures $kit sg13g2_dfrbp_1] {format %.1f $value}]
} -result {1000.0 {600.0 400.0 900.0} {600.0 400.0 900.0}}

test leakage-unit-absent {a header with no leakage_power_unit} -body {
    report::read_liberty [file join $cases kit_no_leakage_unit.lib] "kit Liberty"
} -returnCodes error -match glob -result {*kit_no_leakage_unit.lib: cannot read leakage_power_unit ''}

test kit-liberty-missing {no kit Liberty} -body {
    report::read_liberty [file join $cases absent.lib] "kit Liberty"
} -returnCodes error -match glob -result {*absent.lib: no kit Liberty}

test kit-flop-missing {a kit Liberty without the kit's flip-flop} -body {
    report::flop_table $flop hv_dfrbp_1 $flop sg13g2_dfrbp_1
} -returnCodes error -match glob -result {*zeox_flop.lib: no cell sg13g2_dfrbp_1}

test kit-arc-missing {a kit flip-flop without a removal table} -body {
    report::constraint_reading $kit sg13g2_dfrbp_1 D removal_rising CLK rise_constraint \
        {related_pin_transition 0.2 constrained_pin_transition 0.2} 1
} -returnCodes error -match glob -result {*sg13g2_dfrbp_1, pin D: 0 removal_rising timing groups from CLK, not one}

# the flip-flop has no combinational arc but its three inputs have a capacitance
test flop-combinational-tables {the flip-flop in the delay and capacitance tables} -body {
    lassign [report::liberty_tables hv_dfrbp_1 $flop] delays capacitances
    list [llength [split $delays \n]] [column $capacitances 2] [column $capacitances 3]
} -result {2 {D CLK RESET_B} {10.50 3.10 4.40}}

# Corners

set work [file join $root build tests cells_report]
file delete -force $work
file mkdir $work

# The corner table of one flip-flop from the built Liberty of every corner and the kit's fast
# Liberty, read once
proc corner_table {cell kit_cell} {
    global root env corner_tables
    if {![info exists corner_tables($cell)]} {
        set settings [corners::settings [file join $root signoff zeox.toml]]
        set libraries [report::corner_libraries $settings [file join $root build lib]]
        set kit_fast [report::read_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
            sg13g2_stdcell_fast_1p32V_m40C.lib] "kit Liberty"]
        set corner_tables($cell) [report::corner_flop_table $libraries $cell $kit_fast $kit_cell]
    }
    return $corner_tables($cell)
}

# Runs the report in a run folder shaped like the repository, with the writer's own sources
# and copies of the named files; returns its exit code, what it printed and whether it wrote
proc report_run {name files} {
    global root work env
    set folder [file join $work $name]
    set sources {views/cells_report.tcl views/verilog.tcl views/liberty_reader.tcl char/config.tcl
        char/corners.tcl signoff/zeox.toml signoff/zeox.limits.toml build/char/hv_dfrbp_1_function_extracted.txt}
    foreach path [lsort [glob -directory [file join $root generator] *.tcl]] {
        lappend sources generator/[file tail $path]
    }
    foreach cell {hv_inv_1 hv_dfrbp_1 hv_dfrbp_2} {
        lappend sources build/lef/$cell.lef cells/$cell.cdl
    }
    foreach file [concat $sources $files] {
        file mkdir [file join $folder [file dirname $file]]
        file copy [file join $root $file] [file join $folder $file]
    }
    set output [file join $folder build doc cells.md]
    set status 0
    try {
        set text [exec [info nameofexecutable] [file join $folder views cells_report.tcl] $output \
            hv_inv_1 hv_dfrbp_1 hv_dfrbp_2 2>@1]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $text {} text
    }
    return [list $status [string map [list $folder/ {}] $text] [file exists $output]]
}

test corner-columns {a column for each corner of the configuration, in its order, then the kit's} -body {
    lindex [split [corner_table hv_dfrbp_1 sg13g2_dfrbp_1] \n] 0
} -result {| Figure | typ_3p30V_25C | slow_3p00V_125C | fast_3p60V_m40C | sg13g2_dfrbp_1, fast_1p32V_m40C | Kit read at | Kit grid around it |}

test corner-rows {clock to Q, setup and hold, and no other figure} -body {
    column [corner_table hv_dfrbp_1 sg13g2_dfrbp_1] 1
} -result {{Clock to Q, Q rising (ns)} {Clock to Q, Q falling (ns)} {Setup, D rising (ns)} {Setup, D falling (ns)} {Hold, D rising (ns)} {Hold, D falling (ns)}}

test corner-typ-column {the typ column is the typical table's} -body {
    set typ [column [report::flop_table [report::read_liberty [file join $root build lib zeox_hv_typ_3p30V_25C.lib] Liberty] \
        hv_dfrbp_1 $kit sg13g2_dfrbp_1] 2]
    expr {[column [corner_table hv_dfrbp_1 sg13g2_dfrbp_1] 2] eq [lrange $typ 0 5]}
} -result 1

# The fast Liberty read by hand: hv_dfrbp_1, pin Q, the timing group from CLK, cell_rise at
# row 0.2 ns (the fourth of index_1) and column 0.01 pF (the third of index_2), a grid point
proc fast_clock_to_q_rise {} {
    global root
    set handle [open [file join $root build lib zeox_hv_fast_3p60V_m40C.lib]]
    set text [read $handle]
    close $handle
    set cell [string range $text [string first "cell (hv_dfrbp_1)" $text] end]
    set pin [string range $cell [string first "pin (Q)" $cell] end]
    set timing [string range $pin [string first {related_pin : "CLK";} $pin] end]
    set table [string range $timing [string first "cell_rise" $timing] end]
    set table [string range $table 0 [string first ");\n        \}" $table]]
    set quoted [lmap field [regexp -all -inline {"[^"]*"} $table] {split [string trim $field \"] ,}]
    lassign $quoted index_1 index_2
    if {[string trim [lindex $index_1 3]] != 0.2 || [string trim [lindex $index_2 2]] != 0.01} {
        error "the grid point is not 0.2 ns and 0.01 pF"
    }
    return [format %.4f [string trim [lindex $quoted 2+3 2]]]
}

test corner-ours-fast {hv_dfrbp_1's clock to Q, Q rising, in the fast column} -body {
    set hand [fast_clock_to_q_rise]
    set column [lindex [column [corner_table hv_dfrbp_1 sg13g2_dfrbp_1] 4] 0]
    expr {$column eq $hand ? "agree" : "report $column, Liberty $hand"}
} -result agree

# sg13g2_stdcell_fast_1p32V_m40C.lib by hand: sg13g2_dfrbp_1, Q's cell_rise from CLK. CLK at
# 0.2 ns is t = (0.2 - 0.174) / (0.3294 - 0.174) = 0.1673 of the way from the third row to the
# fourth, and Q at 10 fF is u = (0.01 - 0.001) / (0.0234 - 0.001) = 0.4018 from the first
# column to the second. The third row gives 0.176665 + (0.214622 - 0.176665) u = 0.191916,
# the fourth 0.204152 + (0.242055 - 0.204152) u = 0.219381, and between them 0.191916
# + (0.219381 - 0.191916) t = 0.1965. With the axes swapped, CLK would be read at the first
# row and Q between 180 and 300 fF, 0.4759.
test corner-kit-fast {the kit's fast clock to Q, Q rising, between its grid points} -body {
    set table [corner_table hv_dfrbp_1 sg13g2_dfrbp_1]
    list [lindex [column $table 5] 0] [lindex [column $table 6] 0] [lindex [column $table 7] 0]
} -result {0.1965 {CLK 0.2 ns, Q 10 fF} {CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF}}

test corner-flop-2 {hv_dfrbp_2 beside the kit's sg13g2_dfrbp_2} -body {
    lindex [split [corner_table hv_dfrbp_2 sg13g2_dfrbp_2] \n] 0
} -match glob -result {| Figure | typ_3p30V_25C | * | sg13g2_dfrbp_2, fast_1p32V_m40C | *}

test corner-liberty-absent {a corner whose Liberty is missing} -body {
    set settings [corners::settings [file join $root signoff zeox.toml]]
    report::corner_libraries $settings [file join $cases absent]
} -returnCodes error -match glob -result {*absent/zeox_hv_typ_3p30V_25C.lib: no Liberty}

test report-every-corner {the report in a run folder with the Liberty of every corner} -body {
    report_run every_corner {build/lib/zeox_hv_typ_3p30V_25C.lib build/lib/zeox_hv_slow_3p00V_125C.lib
        build/lib/zeox_hv_fast_3p60V_m40C.lib}
} -result {0 {} 1}

test report-no-fast {the same run folder without the fast Liberty: exit 1 and no report} -body {
    report_run no_fast {build/lib/zeox_hv_typ_3p30V_25C.lib build/lib/zeox_hv_slow_3p00V_125C.lib}
} -result {1 {cells_report: build/lib/zeox_hv_fast_3p60V_m40C.lib: no Liberty} 0}

cleanupTests
