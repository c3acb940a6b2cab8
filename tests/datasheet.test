# The datasheet writer on the built Liberty and LEF, its refusals, and the LEF reader

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views datasheet.tcl]

set cases [file join $root tests cases datasheet]
set work [file join $root build tests datasheet]
file delete -force $work
file mkdir $work

set corners {typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C}

# Runs the writer as make does, from the folder given; returns its exit code and what it printed
proc writer {folder args} {
    global root
    set status 0
    set saved [pwd]
    cd $folder
    try {
        set text [exec [info nameofexecutable] [file join $root views datasheet.tcl] {*}$args 2>@1]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $text {} text
    } finally {
        cd $saved
    }
    return [list $status $text]
}

# A run folder shaped like the repository, with the sign-off configuration that names the
# corners and copies of the named files only
proc run_folder {name files} {
    global root work
    set folder [file join $work $name]
    foreach file [concat {signoff/zeox.toml signoff/zeox.limits.toml} $files] {
        file mkdir [file join $folder [file dirname $file]]
        file copy [file join $root $file] [file join $folder $file]
    }
    return $folder
}

# A shape with its coordinates to three decimals, as the LEF writes them
proc shape_text {shape} {
    return [concat [lindex $shape 0] [lmap value [lrange $shape 1 end] {format %.3f $value}]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The cells of one table row of a page, found by its first cell
proc page_row {text first} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[string match "|*" $line] && [lindex $cells 0] eq $first} {
            return $cells
        }
    }
    error "no row '$first'"
}

# Every page of the library, written once for the tests that read them
set pages [file join $work pages]
set all {hv_inv_1 hv_nand2_1 hv_aoi21_1 hv_dfrbp_1 hv_buf_2 hv_tiehi hv_tielo hv_tap hv_fill_1 hv_fill_2
    hv_inv_2 hv_inv_4 hv_nor2_1 hv_mux2_1 hv_nand3_1 hv_oai21_1 hv_dfrbp_2}
lassign [writer $root $pages {*}$all] status text
if {$status != 0} {
    error "the writer failed on the built library: $text"
}

# Refusals
test no-liberty-cell {a cell the Liberty lacks, after a good one: exit 1 and no file} -body {
    set out [file join $work no_liberty_cell]
    list [writer $root $out hv_inv_1 hv_nokit_1] [file exists $out]
} -result {{1 {datasheet: hv_nokit_1: no cell hv_nokit_1 in build/lib/zeox_hv_typ_3p30V_25C.lib}} 0}

test no-lef {a cell with no LEF, after a good one: exit 1 and no file} -body {
    set folder [run_folder no_lef [list {*}[lmap corner $corners {string cat build/lib/zeox_hv_$corner.lib}] \
        build/lef/hv_nand2_1.lef cells/hv_nand2_1.cdl]]
    list [writer $folder out hv_nand2_1 hv_inv_1] [file exists [file join $folder out]]
} -result {{1 {datasheet: hv_inv_1: no LEF at build/lef/hv_inv_1.lef}} 0}

test no-liberty-file {the slow Liberty missing} -body {
    set folder [run_folder no_slow {build/lib/zeox_hv_typ_3p30V_25C.lib build/lef/hv_inv_1.lef cells/hv_inv_1.cdl}]
    list [writer $folder out hv_inv_1] [file exists [file join $folder out]]
} -result {{1 {datasheet: build/lib/zeox_hv_slow_3p00V_125C.lib: no Liberty}} 0}

test no-fast-liberty {the fast Liberty missing, the other two present} -body {
    set folder [run_folder no_fast {build/lib/zeox_hv_typ_3p30V_25C.lib build/lib/zeox_hv_slow_3p00V_125C.lib
        build/lef/hv_inv_1.lef cells/hv_inv_1.cdl}]
    list [writer $folder out hv_inv_1] [file exists [file join $folder out]]
} -result {{1 {datasheet: build/lib/zeox_hv_fast_3p60V_m40C.lib: no Liberty}} 0}

test no-configuration {no sign-off configuration to name the corners} -body {
    set folder [file join $work no_configuration]
    file mkdir $folder
    list [writer $folder out hv_inv_1] [file exists [file join $folder out]]
} -result {{1 {datasheet: no configuration at signoff/zeox.toml}} 0}

# A configuration of the two corners of the limits alone, so no fast Liberty is needed
test corners-from-configuration {the pages give the corners the configuration names} -body {
    set folder [run_folder two_corners [list {*}[lmap corner [lrange $corners 0 1] {string cat build/lib/zeox_hv_$corner.lib}] \
        build/lef/hv_inv_1.lef cells/hv_inv_1.cdl]]
    file copy -force [file join $cases two_corners.toml] [file join $folder signoff zeox.toml]
    set result [writer $folder out hv_inv_1]
    set text [read_text [file join $folder out hv_inv_1.md]]
    list $result [lmap line [regexp -all -inline -line {^\| A to Y \| [^|]+ \| 0\.2 \|} $text] {
        string trim [lindex [split $line |] 2]
    }]
} -result {{0 {}} {typ_3p30V_25C slow_3p00V_125C}}

test usage {no cell named} -body {
    writer $root $pages
} -result {2 {datasheet: usage: tclsh views/datasheet.tcl OUT_DIR CELL...}}

# Pages
# hv_inv_1 by hand: SIZE 1.920 BY 5.040 is 1.92 / 0.48 = 4 sites, and 1.92 x 5.04 = 9.6768 um2
test inv-size {sites, width, height and area of the page against the LEF's SIZE} -body {
    lrange [page_row [read_text [file join $pages hv_inv_1.md]] 4] 0 3
} -result {4 1.92 5.04 9.68}

test inv-capacitance {A's capacitance on the page is the Liberty's at each corner, in fF} -body {
    set page [lrange [page_row [read_text [file join $pages hv_inv_1.md]] A] 3 end]
    set liberty [lmap corner $corners {
        set library [liberty_reader::read_liberty [file join $root build lib zeox_hv_$corner.lib]]
        set pin [lindex [liberty_reader::groups [dict get $library cells hv_inv_1] pin] end]
        format %.2f [expr {[liberty_reader::attribute [lindex $pin 3] capacitance] * 1000}]
    }]
    expr {$page eq $liberty && [llength $page] == 3 ? "agree" : "page $page, Liberty $liberty"}
} -result agree

# The reference row at 0.2 ns on CLK and D, against the cell report's own reading
test flop-setup {the setup of D at the reference point} -body {
    set library [report::read_liberty [file join $root build lib zeox_hv_typ_3p30V_25C.lib] Liberty]
    set expected [lmap name {rise_constraint fall_constraint} {
        format %.4f [dict get [report::flop_reading $library hv_dfrbp_1 constraint D setup_rising CLK $name 0] value]
    }]
    set text [read_text [file join $pages hv_dfrbp_1.md]]
    set rows [regexp -all -inline -line {^\| Setup, D to CLK rising \| typ_3p30V_25C \| 0\.2 \| 0\.2 \| .*$} $text]
    set found [lrange [lmap cell [split [lindex $rows 0] |] {string trim $cell}] 5 6]
    expr {$found eq $expected ? "agree" : "page $found, Liberty $expected"}
} -result agree

# build/lib/zeox_hv_fast_3p60V_m40C.lib by hand: hv_inv_1, pin Y, timing from A, cell_rise
# at row 0.2 ns (index_1) and column 0.01 pF (index_2), 0.103967
test inv-fast-delay {A to Y's rise delay at the reference point at the fast corner} -body {
    set rows [regexp -all -inline -line {^\| A to Y \| fast_3p60V_m40C \| 0\.2 \| 10 \| .*$} \
        [read_text [file join $pages hv_inv_1.md]]]
    list [llength $rows] [string trim [lindex [split [lindex $rows 0] |] 5]]
} -result {1 0.1040}

test inv-corners {the corner table of the page, from the sign-off configuration} -body {
    set text [read_text [file join $pages hv_inv_1.md]]
    lmap corner $corners {lrange [page_row $text $corner] 1 end}
} -result {{tt 3.30 25} {ss 3.00 125} {ff 3.60 -40}}

test tap-bench {the tap's page names its bench and what the bench cannot see} -body {
    set text [read_text [file join $pages hv_tap.md]]
    list [string match {*bench char/benches/hv_tap_leakage.sp*} $text] \
        [string match {*cannot see the leakage of the wells*} $text] [string match {*## Delay*} $text]
} -result {1 1 0}

test first-lines {each file names its writer in its first line, or the SVG's after the declaration} -body {
    list [lindex [split [read_text [file join $pages hv_nand2_1.md]] \n] 0] \
        [lindex [split [read_text [file join $pages hv_nand2_1.svg]] \n] 1]
} -result {{<!-- hv_nand2_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->} {<!-- hv_nand2_1: written by views/datasheet.tcl from build/lef/hv_nand2_1.lef -->}}

test rebuilt-same {a second run writes the same bytes} -body {
    set again [file join $work again]
    writer $root $again {*}$all
    lmap cell $all {
        set same [expr {[read_text [file join $pages $cell.md]] eq [read_text [file join $again $cell.md]]
            && [read_text [file join $pages $cell.svg]] eq [read_text [file join $again $cell.svg]]}]
        if {$same} continue
        set cell
    }
} -result {}

# Drawing
# hv_inv_1's A on Metal1 is RECT 0.575 1.560 1.090 1.800. At 100 px per um, with y flipped
# from the 5.04 um top: x = 57.5, y = (5.04 - 1.80) x 100 = 324, width 51.5, height 24.
# Without the flip y would be 156, and with the axes swapped x would be 156.
test svg-pin-rect {A's Metal1 rectangle against the hand figures} -body {
    regexp -all {<rect x="57.5" y="324" width="51.5" height="24" } [read_text [file join $pages hv_inv_1.svg]]
} -result 1

# the label at the middle of that rectangle: x = 0.8325 x 100, y = (5.04 - 1.68) x 100
test svg-pin-label {A named at its Metal1 rectangle} -body {
    regexp -inline {<text x="[^"]*" y="[^"]*"[^>]*>A</text>} [read_text [file join $pages hv_inv_1.svg]]
} -match glob -result {{<text x="83.25" y="336" *>A</text>}}

# LEF reader
test lef-pin-shapes {hv_inv_1's A: direction, use, four GatPoly shapes and one on Metal1} -body {
    set pin [dict get [lef_reader::read_lef [file join $root build lef hv_inv_1.lef]] pins A]
    list [dict get $pin direction] [dict get $pin use] [lmap shape [dict get $pin shapes] {shape_text $shape}]
} -result {INPUT SIGNAL {{GatPoly 0.710 4.700 1.210 4.880} {GatPoly 0.710 1.890 1.210 2.700} {GatPoly 0.660 1.140 1.260 1.890} {GatPoly 0.660 0.160 1.260 0.340} {Metal1 0.575 1.560 1.090 1.800}}}

test lef-origin {shapes moved by ORIGIN 0.96 0 to the outline's corner} -body {
    shape_text [lindex [dict get [lef_reader::read_lef [file join $cases origin.lef]] pins A shapes] 0]
} -result {Metal1 0.575 1.560 1.090 1.800}

test lef-garbled-rect {a letter O in place of a zero} -body {
    lef_reader::read_lef [file join $cases garbled_rect.lef]
} -returnCodes error -match glob -result {*garbled_rect.lef: line 13: cannot read '1.O90' in RECT as a number}

test lef-rect-three {a RECT of three numbers} -body {
    lef_reader::read_lef [file join $cases three_numbers.lef]
} -returnCodes error -match glob -result {*three_numbers.lef: line 10: a RECT takes four numbers and a ';', not 'RECT 0.830 1.560 1.580 ;'}

test lef-no-size {a macro without SIZE} -body {
    lef_reader::read_lef [file join $cases no_size.lef]
} -returnCodes error -match glob -result {*no_size.lef: MACRO hv_inv_1 has no SIZE}

test lef-two-macros {two macros in one file} -body {
    lef_reader::read_lef [file join $cases two_macros.lef]
} -returnCodes error -match glob -result {*two_macros.lef: expected one MACRO, found 2}

test lef-unknown {a statement the reader does not know} -body {
    lef_reader::read_lef [file join $cases unknown_statement.lef]
} -returnCodes error -match glob -result {*unknown_statement.lef: line 7: cannot read 'DENSITY 0.5 ;'}

cleanupTests
