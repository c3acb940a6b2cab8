# The Verilog writer on flip-flops

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views verilog.tcl]

set cases [file join $root tests cases verilog]

# the built typical Liberty and the model that make writes from it
set built_liberty [file join $root build lib zeox_hv_typ_3p30V_25C.lib]
set built_model [file join $root build verilog hv_dfrbp_1.v]
set yosys_liberty $built_liberty

set work [file join $root build tests verilog_flop]
file delete -force $work
file mkdir $work

set flop_liberty [file join $cases zeox_flop.lib]
set flop_library [liberty_reader::read_liberty $flop_liberty]
set refusals [liberty_reader::read_liberty [file join $cases flop_refusals.lib]]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Replaces each old text exactly once, so that an edit that no longer applies fails loudly
proc edited {text args} {
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "the edit of '$old' does not apply exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

# Icarus

# Compiles the bench with a model and returns what the run printed
proc bench {name text} {
    global work cases
    lassign [icarus] compiler runner
    set folder [file join $work $name]
    file mkdir $folder
    set model [file join $folder hv_dfrbp_1.v]
    write_text $model $text
    set compiled [file join $folder bench.vvp]
    exec $compiler -gspecify -o $compiled $model [file join $cases hv_dfrbp_1_bench.v] 2>@1
    return [exec $runner -n $compiled 2>@1]
}

proc verdict {output} {
    set failures [regexp -all -inline -line {^FAIL .*$} $output]
    set passes [regexp -all -inline -line {^PASS \d+ checks$} $output]
    return [list [llength $passes] [llength $failures]]
}

# Liberty at the reference point

# A constraint table's entry at the reference transition on every axis. The reference must
# be a grid point, so the entry is taken as it stands, without the writer's interpolation.
proc grid_entry {library group where} {
    set table [liberty_reader::constraint_table $library $group $where]
    set position {}
    foreach index [lrange {index_1 index_2} 0 [llength [dict get $table variables]]-1] {
        set found [lsearch -real [dict get $table $index] $config::reference_transition]
        if {$found < 0} {
            error "$where: $config::reference_transition ns is no grid point of $index"
        }
        lappend position $found
    }
    if {[llength $position] == 1} {
        return [lindex [dict get $table values] 0 $position]
    }
    return [lindex [dict get $table values] {*}$position]
}

# The timing group of an output pin from one related pin
proc timing_body {library cell pin related} {
    foreach group [liberty_reader::groups [dict get $library cells $cell] pin] {
        if {$pin ni [lindex $group 2]} {
            continue
        }
        foreach timing [liberty_reader::groups [lindex $group 3] timing] {
            if {[liberty_reader::attribute [lindex $timing 3] related_pin] eq $related} {
                return [lindex $timing 3]
            }
        }
    }
    error "$cell: no timing group from $related to $pin"
}

# A delay table's entry at the reference transition and load, both grid points
proc delay_entry {library body name} {
    set table [liberty_reader::table $library [lindex [liberty_reader::groups $body $name] 0] $name]
    set row [lsearch -real [dict get $table index_1] $config::reference_transition]
    set column [lsearch -real [dict get $table index_2] $config::reference_load]
    if {$row < 0 || $column < 0} {
        error "$name: the reference point is no grid point"
    }
    return [lindex [dict get $table values] $row $column]
}

# Timing-check limits

# Compares every $setuphold, $recrem and $width of a model's text with the Liberty cell's
# constraint tables at the reference transition. Returns the disagreements, none when
# every check has its table's entry and every table has its check.
proc limit_faults {text library cell} {
    if {![dict exists $library cells $cell]} {
        error "[dict get $library source]: no cell $cell"
    }
    set body [dict get $library cells $cell]
    set wanted [dict create]
    foreach pin [liberty_reader::groups $body pin] {
        foreach timing [liberty_reader::groups [lindex $pin 3] timing] {
            set timing_body [lindex $timing 3]
            set type [liberty_reader::attribute $timing_body timing_type]
            if {![regexp {^(?:(?:setup|hold|recovery|removal)_(?:rising|falling)|min_pulse_width)$} $type]} {
                continue
            }
            set related [liberty_reader::attribute $timing_body related_pin]
            foreach name {rise_constraint fall_constraint} {
                foreach group [liberty_reader::groups $timing_body $name] {
                    set key [list $type $related [lindex $pin 2 0] $name]
                    dict set wanted $key [grid_entry $library $group [join $key]]
                }
            }
        }
    }

    # the checks of the model, by the same keys
    set tables {posedge rise_constraint negedge fall_constraint}
    set number {(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)}
    set edge {(posedge|negedge)\s+(\w+)}
    set found {}
    set faults {}
    if {![regexp {\n\s*specify\n(.*)\n\s*endspecify\n} $text -> specify]} {
        return [list "the model has no specify block"]
    }
    foreach statement [split $specify ";"] {
        set statement [string trim $statement]
        if {![string match {$*} $statement]} {
            continue
        }
        if {[regexp "^\\\$setuphold\\(\\s*$edge\\s*,\\s*$edge\\s*,\\s*$number\\s*,\\s*$number\\s*,\\s*notifier\\s*\\)$" \
                $statement -> clock_edge clock data_edge data setup hold]} {
            set direction [dict get {posedge rising negedge falling} $clock_edge]
            lappend found [list setup_$direction $clock $data [dict get $tables $data_edge]] $setup $statement
            lappend found [list hold_$direction $clock $data [dict get $tables $data_edge]] $hold $statement
        } elseif {[regexp "^\\\$recrem\\(\\s*$edge\\s*,\\s*$edge\\s*,\\s*$number\\s*,\\s*$number\\s*,\\s*notifier\\s*\\)$" \
                $statement -> control_edge control clock_edge clock recovery removal]} {
            set direction [dict get {posedge rising negedge falling} $clock_edge]
            lappend found [list recovery_$direction $clock $control [dict get $tables $control_edge]] $recovery $statement
            lappend found [list removal_$direction $clock $control [dict get $tables $control_edge]] $removal $statement
        } elseif {[regexp "^\\\$width\\(\\s*$edge\\s*,\\s*$number\\s*,\\s*0\\s*,\\s*notifier\\s*\\)$" \
                $statement -> pulse_edge pin limit]} {
            lappend found [list min_pulse_width $pin $pin [dict get $tables $pulse_edge]] $limit $statement
        } else {
            lappend faults "cannot read '$statement'"
        }
    }

    # Limits are written to 0.1 ps, so half of that is the most a true one can differ by.
    set used [dict create]
    foreach {key limit statement} $found {
        if {[dict exists $used $key]} {
            lappend faults "$statement: a second check of [join $key]"
            continue
        }
        dict set used $key 1
        if {![dict exists $wanted $key]} {
            lappend faults "$statement: the Liberty has no [join $key]"
        } elseif {abs($limit - [dict get $wanted $key]) > 0.00005 + 1e-9} {
            lappend faults "$statement: [join $key] is $limit, and the Liberty's [dict get $wanted $key]"
        }
    }
    foreach key [dict keys $wanted] {
        if {![dict exists $used $key]} {
            lappend faults "the model has no check of [join $key]"
        }
    }
    return $faults
}

set flop_text [verilog::module_text $flop_library hv_dfrbp_1]

# Model
# At the grid point 0.2 ns, 0.01 pF the fixture's tables hold clock to Q 0.3412 rise and
# 0.3187 fall, clock to Q_N 0.2958 and 0.2743, RESET_B to Q 0.2671 fall and to Q_N 0.3026
# rise. At 0.2 ns on both axes they hold setup 0.1312 and 0.1586, hold -0.0473 and
# -0.0618 (D rising, falling), recovery 0.0921, removal -0.0389, and pulse widths 0.2184
# (CLK high), 0.2461 (CLK low) and 0.1953 (RESET_B low).
test flop-module {the flip-flop's whole module} -body {
    set flop_text
} -result {// hv_dfrbp_1: written by views/verilog.tcl from zeox_flop.lib
`timescale 1ns/1ps
`celldefine
module hv_dfrbp_1 (Q, Q_N, D, CLK, RESET_B);
    output Q;
    output Q_N;
    input D;
    input CLK;
    input RESET_B;

    reg IQ;
    reg notifier;
    wire IQN;

    always @(posedge CLK or negedge RESET_B)
        if (~RESET_B)
            IQ <= 1'b0;
        else
            IQ <= D;

    always begin
        wait (~RESET_B);
        IQ <= 1'b0;
        @(RESET_B or IQ);
    end

    always @(notifier)
        IQ <= 1'bx;

    assign IQN = ~IQ;
    assign Q = IQ;
    assign Q_N = IQN;

    specify
        (posedge CLK => (Q +: D)) = (0.3412, 0.3187);
        (negedge RESET_B => (Q +: RESET_B)) = 0.2671;
        (posedge CLK => (Q_N -: D)) = (0.2958, 0.2743);
        (negedge RESET_B => (Q_N -: RESET_B)) = 0.3026;
        $setuphold(posedge CLK, posedge D, 0.1312, -0.0473, notifier);
        $setuphold(posedge CLK, negedge D, 0.1586, -0.0618, notifier);
        $recrem(posedge RESET_B, posedge CLK, 0.0921, -0.0389, notifier);
        $width(posedge CLK, 0.2184, 0, notifier);
        $width(negedge CLK, 0.2461, 0, notifier);
        $width(negedge RESET_B, 0.1953, 0, notifier);
    endspecify
endmodule
`endcelldefine
}

test flop-script {the script writes the flop's file as make runs it} -body {
    set status [catch {exec [info nameofexecutable] [file join $root views verilog.tcl] $flop_liberty $work hv_dfrbp_1 2>@1} message]
    if {$status} {
        error $message
    }
    expr {[read_text [file join $work hv_dfrbp_1.v]] eq $flop_text}
} -result 1

# A flop on the falling clock edge with an active-high preset. Its delays lie a third of
# the way along both axes of 2 by 2 tables, so each is (4a + 2b + 2c + d) / 9 of rows "a, b"
# and "c, d". CLK to Q rise: (1.20 + 0.72 + 0.90 + 0.51) / 9 = 0.37, fall:
# (0.96 + 0.66 + 0.72 + 0.45) / 9 = 0.31. CLK to Q_N rise: (0.84 + 0.60 + 0.60 + 0.39) / 9
# = 0.27, fall: (1.08 + 0.72 + 0.72 + 0.45) / 9 = 0.33. SET to Q rise:
# (0.72 + 0.54 + 0.54 + 0.36) / 9 = 0.24, SET to Q_N fall: (0.60 + 0.48 + 0.54 + 0.36) / 9 = 0.22.
test flop-variant {the clock edge, the preset and the tables' axes come from the Liberty} -body {
    verilog::module_text [liberty_reader::read_liberty [file join $cases flop_variants.lib]] hv_dfnsbp_1
} -result {// hv_dfnsbp_1: written by views/verilog.tcl from flop_variants.lib
`timescale 1ns/1ps
`celldefine
module hv_dfnsbp_1 (Q, Q_N, D, CLK, SET);
    output Q;
    output Q_N;
    input D;
    input CLK;
    input SET;

    reg IQ;
    reg notifier;
    wire IQN;

    always @(negedge CLK or posedge SET)
        if (SET)
            IQ <= 1'b1;
        else
            IQ <= D;

    always begin
        wait (SET);
        IQ <= 1'b1;
        @(SET or IQ);
    end

    always @(notifier)
        IQ <= 1'bx;

    assign IQN = ~IQ;
    assign Q = IQ;
    assign Q_N = IQN;

    specify
        (negedge CLK => (Q +: D)) = (0.3700, 0.3100);
        (posedge SET => (Q +: SET)) = 0.2400;
        (negedge CLK => (Q_N -: D)) = (0.2700, 0.3300);
        (posedge SET => (Q_N -: SET)) = 0.2200;
        $setuphold(negedge CLK, posedge D, 0.2100, -0.0200, notifier);
        $setuphold(negedge CLK, negedge D, 0.2300, 0.0300, notifier);
        $recrem(negedge SET, negedge CLK, 0.1400, 0.0500, notifier);
        $width(posedge CLK, 0.3100, 0, notifier);
        $width(negedge CLK, 0.3300, 0, notifier);
        $width(posedge SET, 0.2600, 0, notifier);
    endspecify
endmodule
`endcelldefine
}

# Icarus bench
test icarus-missing {no iverilog on the path} -body {
    icarus [file join $work empty]
} -returnCodes error -result {no iverilog on PATH}

test icarus-alone {an iverilog with no vvp beside it} -body {
    set folder [file join $work alone]
    file mkdir $folder
    write_text [file join $folder iverilog] "#!/bin/sh\n"
    file attributes [file join $folder iverilog] -permissions 0755
    icarus "[file join $work empty]:$folder:/usr/bin"
} -returnCodes error -match glob -result {no vvp beside */alone/iverilog}

test icarus-pair {vvp is taken from the iverilog's own folder} -body {
    lassign [icarus] compiler runner
    expr {[file dirname $compiler] eq [file dirname $runner]}
} -result 1

test bench-pass {the written model follows the reference register after every edge} -body {
    set output [bench written $flop_text]
    lassign [verdict $output] passes failures
    list $passes $failures [regexp -inline -line {^PASS .*$} $output]
} -result {1 0 {{PASS 54 checks}}}

# Icarus rounds each delay to the 1 ps precision of the timescale
test bench-delays {each output edge arrives after its Liberty delay at the reference point} -body {
    set output [bench delays $flop_text]
    set faults {}
    set seen {}
    foreach {line from output_pin edge delay} [regexp -all -inline -line {^DELAY (\w+) (\w+) (rise|fall) (\S+)$} $output] {
        set body [timing_body $flop_library hv_dfrbp_1 $output_pin $from]
        set wanted [delay_entry $flop_library $body cell_$edge]
        if {abs($delay - $wanted) > 0.0005 + 1e-9} {
            lappend faults "$from to $output_pin $edge: $delay ns, and the Liberty's $wanted"
        }
        lappend seen "$from $output_pin $edge"
    }
    list [lsort -unique $seen] $faults
} -result {{{CLK Q fall} {CLK Q rise} {CLK Q_N fall} {CLK Q_N rise} {RESET_B Q fall} {RESET_B Q_N rise}} {}}

test bench-clear-inverted {a model whose clear acts on RESET_B high fails the bench} -body {
    set text [edited $flop_text {or negedge RESET_B)} {or posedge RESET_B)} {if (~RESET_B)} {if (RESET_B)}]
    lassign [verdict [bench inverted $text]] passes failures
    list $passes [expr {$failures > 0}]
} -result {0 1}

# A reset held from time zero. Under -g2012 a declaration's initial value is set before any
# process starts, so no input has an edge.
proc reset_from_start {name text flags} {
    global work cases
    lassign [icarus] compiler runner
    set folder [file join $work $name]
    file mkdir $folder
    set model [file join $folder hv_dfrbp_1.v]
    write_text $model $text
    set compiled [file join $folder bench.vvp]
    exec $compiler {*}$flags -o $compiled $model [file join $cases reset_from_start.v] 2>@1
    return [lindex [split [exec $runner -n $compiled 2>@1] \n] 0]
}

test reset-from-start {Q low and Q_N high before any edge, in every mode of Icarus} -body {
    lmap flags {{} -gspecify -g2012 {-g2012 -gspecify}} {
        reset_from_start [join [concat reset $flags] _] $flop_text $flags
    }
} -result [lrepeat 4 {Q=0 Q_N=1 tied Q=0 Q_N=1}]

test reset-from-start-built {the built model, held in reset from time zero} -body {
    lmap flags {{} {-g2012 -gspecify}} {
        reset_from_start [join [concat built $flags] _] [read_text $built_model] $flags
    }
} -result [lrepeat 2 {Q=0 Q_N=1 tied Q=0 Q_N=1}]

test reset-from-start-edge-only {a model whose clear acts on the RESET_B edge alone stays at x} -body {
    set text [edited $flop_text "    always begin\n        wait (~RESET_B);\n        IQ <= 1'b0;\n        @(RESET_B or IQ);\n    end\n\n" ""]
    reset_from_start edge_only $text {-g2012 -gspecify}
} -result {Q=x Q_N=x tied Q=x Q_N=x}

# Timing-check limits against the Liberty
test limits-agree {every limit of the written model is its table's entry} -body {
    limit_faults $flop_text $flop_library hv_dfrbp_1
} -result {}

test limits-built {the built model's limits against the built typical Liberty} -body {
    limit_faults [read_text $built_model] [liberty_reader::read_liberty $built_liberty] hv_dfrbp_1
} -result {}

test limits-built-wrong {the built model with its D-rising setup 10 ps longer} -body {
    set text [read_text $built_model]
    regexp {posedge D, (-?[0-9.]+),} $text -> setup
    set wrong [edited $text "posedge D, $setup," [format "posedge D, %.4f," [expr {$setup + 0.010}]]]
    llength [limit_faults $wrong [liberty_reader::read_liberty $built_liberty] hv_dfrbp_1]
} -result 1

test bench-pass-built {the built model follows the reference register after every edge} -body {
    set output [bench built [read_text $built_model]]
    lassign [verdict $output] passes failures
    list $passes $failures
} -result {1 0}

test limits-variant {the falling-edge flop's limits, on axes in the other order} -body {
    set library [liberty_reader::read_liberty [file join $cases flop_variants.lib]]
    limit_faults [verilog::module_text $library hv_dfnsbp_1] $library hv_dfnsbp_1
} -result {}

test limits-wrong {a copy with the removal limit changed} -body {
    limit_faults [edited $flop_text {0.0921, -0.0389} {0.0921, 0.0389}] $flop_library hv_dfrbp_1
} -result {{$recrem(posedge RESET_B, posedge CLK, 0.0921, 0.0389, notifier): removal_rising CLK RESET_B rise_constraint is 0.0389, and the Liberty's -0.0389}}

# Limits are written to four places, so 0.00005 is the most a true one differs by
test limits-just-inside {a CLK high pulse 0.00004 ns longer than its table} -body {
    limit_faults [edited $flop_text {posedge CLK, 0.2184,} {posedge CLK, 0.21844,}] $flop_library hv_dfrbp_1
} -result {}

test limits-just-past {a CLK high pulse 0.00006 ns longer than its table} -body {
    limit_faults [edited $flop_text {posedge CLK, 0.2184,} {posedge CLK, 0.21846,}] $flop_library hv_dfrbp_1
} -result {{$width(posedge CLK, 0.21846, 0, notifier): min_pulse_width CLK CLK rise_constraint is 0.21846, and the Liberty's 0.2184}}

test limits-swapped {setup limits of D rising and falling swapped} -body {
    limit_faults [edited $flop_text {posedge D, 0.1312,} {posedge D, 0.1586,} {negedge D, 0.1586,} {negedge D, 0.1312,}] \
        $flop_library hv_dfrbp_1
} -result {{$setuphold(posedge CLK, posedge D, 0.1586, -0.0473, notifier): setup_rising CLK D rise_constraint is 0.1586, and the Liberty's 0.1312} {$setuphold(posedge CLK, negedge D, 0.1312, -0.0618, notifier): setup_rising CLK D fall_constraint is 0.1312, and the Liberty's 0.1586}}

test limits-missing {a model without its RESET_B pulse width} -body {
    limit_faults [edited $flop_text "        \$width(negedge RESET_B, 0.1953, 0, notifier);\n" ""] $flop_library hv_dfrbp_1
} -result {{the model has no check of min_pulse_width RESET_B RESET_B fall_constraint}}

test limits-edge {a RESET_B pulse width on the wrong edge} -body {
    limit_faults [edited $flop_text {$width(negedge RESET_B} {$width(posedge RESET_B}] $flop_library hv_dfrbp_1
} -result {{$width(posedge RESET_B, 0.1953, 0, notifier): the Liberty has no min_pulse_width RESET_B RESET_B rise_constraint} {the model has no check of min_pulse_width RESET_B RESET_B fall_constraint}}

test limits-garbled {a limit that is no number} -body {
    limit_faults [edited $flop_text {0.1586, -0.0618} {0.1586, -0.06l8}] $flop_library hv_dfrbp_1
} -result {{cannot read '$setuphold(posedge CLK, negedge D, 0.1586, -0.06l8, notifier)'} {the model has no check of setup_rising CLK D fall_constraint} {the model has no check of hold_rising CLK D fall_constraint}}

test limits-no-specify {a model without its specify block} -body {
    limit_faults [regsub {\n    specify\n.*\n    endspecify\n} $flop_text "\n"] $flop_library hv_dfrbp_1
} -result {{the model has no specify block}}

test limits-no-liberty {no Liberty at the path} -body {
    limit_faults $flop_text [liberty_reader::read_liberty [file join $cases absent.lib]] hv_dfrbp_1
} -returnCodes error -match glob -result {*absent.lib: no Liberty}

test limits-off-grid {a Liberty whose constraint index misses 0.2 ns} -body {
    set text [edited [read_text $flop_liberty] {index_1 ("0.02, 0.2, 2");
    index_2 ("0.02, 0.2, 2");} {index_1 ("0.02, 0.3, 2");
    index_2 ("0.02, 0.2, 2");}]
    set library [liberty_reader::library [liberty_reader::parse $text inline] inline]
    limit_faults $flop_text $library hv_dfrbp_1
} -returnCodes error -result {setup_rising CLK D rise_constraint: 0.2 ns is no grid point of index_1}

# Yosys
test yosys-dfflibmap {the reset register maps onto hv_dfrbp_1 with no generic flop left} -body {
    set script [join [list "read_verilog [file join $cases reset_register.v]" "hierarchy -top reset_register" \
        proc opt techmap opt "dfflibmap -liberty $yosys_liberty" "select -assert-none t:\$_DFF_* t:\$_NOT_" \
        "select -assert-count 4 t:hv_dfrbp_1"] "; "]
    exec yosys -q -p $script 2>@1
    return ok
} -result ok

test yosys-no-flop {a Liberty with no flip-flop leaves the flops unmapped} -body {
    set script [join [list "read_verilog [file join $cases reset_register.v]" "hierarchy -top reset_register" \
        proc opt techmap opt "dfflibmap -liberty [file join $cases zeox_case.lib]"] "; "]
    exec yosys -q -p $script 2>@1
} -returnCodes error -match glob -result {*cannot be legalized*}

# Refusals, each a cell of flop_refusals.lib
foreach {cell message} {
    hv_no_clocked_on {ff (IQ,IQN): no clocked_on}
    hv_no_next_state {ff (IQ,IQN): no next_state}
    hv_gated_clock {ff (IQ,IQN): clocked_on "CLK & RESET_B" is not one input or its inverse}
    hv_garbled_clear {ff (IQ,IQN): clear: function "!RESET_B %": cannot read '%'}
    hv_garbled_next_state {ff (IQ,IQN): next_state: function "DATA": DATA is no input of the cell}
    hv_clear_and_preset {ff (IQ,IQN): clear and preset together are not written}
    hv_one_variable {ff (IQ): two state variables are written, and it names 1}
    hv_output_of_input {pin Q: function "D" is not IQ or IQN}
    hv_output_combinational {CLK to Q: timing_type combinational is not written}
    hv_falling_arc {CLK to Q: a falling_edge arc, but the ff group is clocked on posedge CLK}
    hv_second_arc {CLK to Q: a second rising_edge arc}
    hv_bad_sense {CLK to Q: cannot read timing_sense 'posative_unate'}
    hv_clear_arc_no_fall {RESET_B to Q: no cell_fall table}
    hv_clear_as_preset {RESET_B to Q: a preset arc, but the clear drives Q low}
    hv_clear_from_data {D to Q: D is neither the clear nor the preset of the ff group}
    hv_arc_from_nothing {SET_B to Q: SET_B is no input of the cell}
    hv_unknown_check {pin D, nochange_high_high from CLK: timing_type nochange_high_high is not written}
    hv_no_related_pin {pin D: a timing group with no related_pin}
    hv_setup_no_fall {pin D, setup_rising from CLK: no fall_constraint table}
    hv_recovery_no_rise {pin RESET_B, recovery_rising from CLK: no rise_constraint table}
    hv_clock_width_no_fall {pin CLK, min_pulse_width from CLK: no fall_constraint table}
    hv_reset_width_no_fall {pin RESET_B, min_pulse_width from RESET_B: no fall_constraint table}
    hv_width_no_table {pin D, min_pulse_width from D: no rise_constraint or fall_constraint table}
    hv_width_other_pin {pin CLK, min_pulse_width from RESET_B: a pulse width against another pin}
    hv_setup_falling {pin D, setup_falling from CLK: the ff group is clocked on posedge CLK}
    hv_recovery_asserting {pin RESET_B, recovery_rising from CLK: a fall_constraint, on the edge that asserts the clear}
    hv_recovery_of_data {pin D, recovery_rising from CLK: D is neither the clear nor the preset of the ff group}
    hv_setup_alone {pin D, setup_rising from CLK: no hold_rising from CLK}
    hv_removal_alone {pin RESET_B, removal_rising from CLK: no recovery_rising from CLK}
    hv_second_setup {pin D, setup_rising from CLK: a second such group}
    hv_constraint_outside {pin D, setup_rising from CLK, rise_constraint: related_pin_transition 0.2 ns is outside index_1, 0.21 to 0.4}
    hv_constraint_delay_template {pin D, setup_rising from CLK, rise_constraint: variable_1 of delay_2x2 is 'input_net_transition', not related_pin_transition or constrained_pin_transition}
    hv_constraint_no_template {pin D, setup_rising from CLK, rise_constraint: no lu_table_template 'constraint_9x9' in the library}
    hv_constraint_garbled {pin D, setup_rising from CLK, rise_constraint, values: cannot read '0.1x2' as a number}
    hv_constraint_short {pin D, setup_rising from CLK, rise_constraint: 1 rows of values for 2 points of index_1}
    hv_width_short {pin CLK, min_pulse_width from CLK, rise_constraint: the values are not one row of 2, one per point of index_1}
} {
    test refuse-$cell "the writer refuses $cell" -body {
        verilog::module_text $refusals $cell
    } -returnCodes error -match glob -result "*flop_refusals.lib: $cell, [string map {* \\* ? \\? [ \\[ \\ \\\\} $message]"
}

test refuse-hv_two_flops {the writer refuses a cell with two ff groups} -body {
    verilog::module_text $refusals hv_two_flops
} -returnCodes error -match glob -result {*flop_refusals.lib: hv_two_flops has 2 ff groups; a flip-flop is written with one}

test refuse-hv_latch {the writer refuses a latch} -body {
    verilog::module_text $refusals hv_latch
} -returnCodes error -match glob -result {*flop_refusals.lib: hv_latch has a latch group; only combinational cells and flip-flops with plain pins are written}

test refuse-script {the script exits 1 and writes no file for a refused flop} -body {
    set folder [file join $work refused]
    set status [catch {exec [info nameofexecutable] [file join $root views verilog.tcl] \
        [file join $cases flop_refusals.lib] $folder hv_setup_alone 2>@1} message]
    list $status [file exists $folder] [regsub {\nchild process exited abnormally$} $message {}]
} -match glob -result {1 0 {verilog: *flop_refusals.lib: hv_setup_alone, pin D, setup_rising from CLK: no hold_rising from CLK}}

cleanupTests
