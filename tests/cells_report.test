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

cleanupTests
