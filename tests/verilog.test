# The Verilog writer: modules and delays from a small Liberty, and its refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views verilog.tcl]

set cases [file join $root tests cases verilog]
set work [file join $root build tests verilog]
file delete -force $work
file mkdir $work

set case_library [liberty_reader::read_liberty [file join $cases zeox_case.lib]]

proc specify_lines {cell} {
    global case_library
    return [regexp -all -inline -line {^\s+\(.*$} [verilog::module_text $case_library $cell]]
}

# Runs the writer as make does; returns its exit code and what it printed
proc writer {args} {
    global root
    set status 0
    try {
        set text [exec [info nameofexecutable] [file join $root views verilog.tcl] {*}$args 2>@1]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $text {} text
    }
    return [list $status $text]
}

# Modules
test inv-module {the inverter's whole module, its delays at the grid point 0.2 ns, 0.01 pF} -body {
    verilog::module_text $case_library hv_inv_1
} -result {// hv_inv_1: written by views/verilog.tcl from zeox_case.lib
`timescale 1ns/1ps
`celldefine
module hv_inv_1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.1010, 0.0760);
    endspecify
endmodule
`endcelldefine
}

test nand2-ports {the output first, although the Liberty lists it last} -body {
    regexp -all -inline -line {^(?:module|    output|    input|    assign) .*$} [verilog::module_text $case_library hv_nand2_1]
} -result {{module hv_nand2_1 (Y, A, B);} {    output Y;} {    input A;} {    input B;} {    assign Y = ~(A & B);}}

# hv_nand2_1 A to Y by hand: 0.2 ns is a quarter of the way from 0.1 to 0.5
# (t = 0.25), 0.01 pF a fifth of the way from 0.002 to 0.042 (u = 0.2).
# Rise: 0.75 x 0.8 x 0.10 + 0.75 x 0.2 x 0.30 + 0.25 x 0.8 x 0.20 + 0.25 x 0.2 x 0.44
#     = 0.060 + 0.045 + 0.040 + 0.022 = 0.167
# Fall: 0.75 x 0.8 x 0.08 + 0.75 x 0.2 x 0.22 + 0.25 x 0.8 x 0.16 + 0.25 x 0.2 x 0.34
#     = 0.048 + 0.033 + 0.032 + 0.017 = 0.130
# With the indices swapped 0.2 ns falls outside the load index; with rows and
# columns swapped the rise becomes 0.172 and the fall 0.133.
test nand2-between {delays between grid points, against the hand figures} -body {
    specify_lines hv_nand2_1
} -result {{        (A => Y) = (0.1670, 0.1300);} {        (B => Y) = (0.1910, 0.1440);}}

test tie-module {a tie cell: a constant and no specify block} -body {
    lrange [split [verilog::module_text $case_library hv_tiehi] \n] 3 end
} -result {{module hv_tiehi (L_HI);} {    output L_HI;} {} {    assign L_HI = 1'b1;} endmodule `endcelldefine {}}

test fill-module {a fill cell with no pins} -body {
    lrange [split [verilog::module_text $case_library hv_fill_1] \n] 3 end
} -result {{module hv_fill_1 ();} endmodule `endcelldefine {}}

# Two arcs from A under when B and when !B: rise 0.3 and 0.2, fall 0.1 and 0.4
test when-slowest {one path with the slowest rise and fall of both arcs} -body {
    regexp -inline -line {^\s+\(.*$} [verilog::module_text [liberty_reader::read_liberty [file join $cases tables.lib]] hv_when]
} -result {{        (A => Y) = (0.3000, 0.4000);}}

# A default group with lower figures than the conditional groups shows which one is taken
test when-default {a non_unate default group states the path, before or after its conditional groups} -body {
    set library [liberty_reader::read_liberty [file join $cases tables.lib]]
    lmap cell {hv_mux_default_last hv_mux_default_first} {
        regexp -inline -line {^\s+\(.*$} [verilog::module_text $library $cell]
    }
} -result {{{        (S => X) = (0.2500, 0.3500);}} {{        (S => X) = (0.2500, 0.3500);}}}

# Functions
test function-operators {star, plus, space, apostrophe and XOR read from Liberty} -body {
    lmap text {{(A*B)+C} {A B + !C} {A'} {A ^ B & C} {A & B ^ C} 0} {
        verilog::function_text $text {A B C}
    }
} -result {{(A & B) | C} {(A & B) | ~C} ~A {(A ^ B) & C} {A & (B ^ C)} 1'b0}

test function-garbled {a character no Liberty function has} -body {
    verilog::function_text {A % B} {A B}
} -returnCodes error -result {function "A % B": cannot read '%'}

test function-unknown-pin {a name that is no input, as a flip-flop's IQ} -body {
    verilog::function_text IQ {D CLK}
} -returnCodes error -result {function "IQ": IQ is no input of the cell}

# Refusals
test cell-absent {a cell the library lacks} -body {
    verilog::module_text $case_library nokit_inv_1
} -returnCodes error -match glob -result {*zeox_case.lib: no cell nokit_inv_1}

test rows-short {two rows of values for three points of index_1} -body {
    verilog::module_text [liberty_reader::read_liberty [file join $cases tables.lib]] hv_rows_short
} -returnCodes error -match glob -result {*tables.lib: hv_rows_short, A to Y, cell_rise: 2 rows of values for 3 points of index_1}

test point-outside {a load index that starts above 0.01 pF} -body {
    verilog::module_text [liberty_reader::read_liberty [file join $cases tables.lib]] hv_outside
} -returnCodes error -match glob -result {*tables.lib: hv_outside, A to Y, cell_rise: load 0.01 pF is outside index_2, 0.02 to 0.08}

test no-cell-fall {a timing group with cell_rise alone} -body {
    verilog::module_text [liberty_reader::read_liberty [file join $cases tables.lib]] hv_no_fall
} -returnCodes error -match glob -result {*tables.lib: hv_no_fall, A to Y: no cell_fall table}

# The script as make runs it
test script-cell-absent {exit code and message for a cell the library lacks} -body {
    writer [file join $cases zeox_case.lib] $work hv_inv_1 nokit_inv_1
} -match glob -result {1 {verilog: *zeox_case.lib: no cell nokit_inv_1}}

test script-yosys {Yosys reads the written inverter with its specify path} -body {
    lassign [writer [file join $cases zeox_case.lib] $work hv_inv_1 hv_fill_1] status text
    if {$status != 0} {
        error $text
    }
    exec yosys -q -p "read_verilog -specify [file join $work hv_inv_1.v]; select -assert-count 1 t:\$specify2" 2>@1
    return ok
} -result ok

cleanupTests
