# The block's standby report: holds, the bench's output, the state of each instance, the worst
# state, a hand case, a flop that nothing resets, and the comparison with ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 [info script]
source [file join $root block standby.tcl]
source [file join $root block standby_spice.tcl]

set cases [file join $root tests cases standby]
set work [file join $root build tests standby]
file delete -force $work
file mkdir $work
set standby::runs [file join $work runs]

set typical [file join $root build lib zeox_hv_typ_3p30V_25C.lib]
set slow [file join $root build lib zeox_hv_slow_3p00V_125C.lib]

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

proc near {value wanted share} {
    return [expr {abs($value / $wanted - 1) <= $share}]
}

set reset_hold [list [dict create name reset count 0 enable 0]]
set hand_pins {hv_tiehi L_HI hv_tielo L_LO hv_inv_1 {A Y} hv_nand2_1 {A B Y} hv_tap {} hv_fill_1 {}}

proc hand_output {edit} {
    global cases
    return [string map $edit [read_text [file join $cases hand_bench.txt]]]
}

proc hand_read {text} {
    global cases hand_pins reset_hold
    set netlist [netlist_reader::read_netlist [file join $cases hand_netlist.v]]
    return [standby_bench::read_output $text $netlist $hand_pins $reset_hold]
}

# Holds
test holds-fixed {five named holds and 64 distinct drawn counts, the same on every call} -body {
    set holds [standby::holds]
    set drawn [lsearch -all -inline -glob $holds {name drawn_*}]
    set counts [lmap hold $drawn {dict get $hold count}]
    set enabled [llength [lsearch -all -inline -glob $drawn {* enable 1}]]
    list [llength $holds] [llength [lsort -unique $counts]] $enabled [expr {$holds eq [standby::holds]}] \
        [lmap hold [lrange $holds 0 4] {dict get $hold name}]
} -result {69 64 8 1 {reset zero ones alternating_aaaa alternating_5555}}

test holds-order {reset first, then by rising count} -body {
    standby_bench::order [list {name zero count 0 enable 0} {name ones count 65535 enable 0} \
        {name reset count 0 enable 0} {name drawn_01 count 300 enable 1}]
} -result {2 0 3 1}

# The bench's output
test output-hand {the hand bench output read back} -body {
    set printed [hand_read [hand_output {}]]
    list [dict get $printed 0 1 pins hand_nand values] [dict get $printed 0 0 enable]
} -result {{A 1 B 0 Y 1} 0}

test output-garbled {a garbled pin-value line} -body {
    hand_read [hand_output {{A=1 B=0 Y=1} {A=1 B:0 Y=1}}]
} -returnCodes error -result {standby bench, line 5: cannot read 'pins hand_nand hv_nand2_1 A=1 B:0 Y=1'}

test output-x {an x on one instance's pin} -body {
    hand_read [hand_output {{hv_inv_1 A=1 Y=0} {hv_inv_1 A=x Y=0}}]
} -returnCodes error -result {standby bench, line 4: hand_inv (hv_inv_1) pin A is x in reset with CLK low}

test output-z {a z on one instance's pin} -body {
    hand_read [hand_output {{L_LO=0} {L_LO=z}}]
} -returnCodes error -result {standby bench, line 3: hand_tielo (hv_tielo) pin L_LO is z in reset with CLK low}

test output-count {a count other than the hold's} -body {
    hand_read [hand_output {{count 0000} {count 0001}}]
} -returnCodes error -result {standby bench, line 1: the count is 16'h0001 in reset with CLK low, not 16'h0000}

test output-instance-missing {an instance left out} -body {
    hand_read [string map [list "pins hand_inv hv_inv_1 A=1 Y=0\n" ""] [hand_output {}]]
} -returnCodes error -result {standby bench, line 5: 3 instances printed in reset with CLK low, not 4}

test output-pin-missing {a pin left out} -body {
    hand_read [hand_output {{A=1 B=0 Y=1} {A=1 Y=1}}]
} -returnCodes error -result {standby bench, line 5: hand_nand (hv_nand2_1) prints A Y, not A B Y}

test output-unfinished {a bench that did not finish} -body {
    hand_read [string map [list "finished\n" ""] [hand_output {}]]
} -returnCodes error -result {the standby bench did not finish}

test output-inputs {an input other than the hold's} -body {
    hand_read [hand_output {{rst_n 0 clear 0 enable 0} {rst_n 1 clear 0 enable 0}}]
} -returnCodes error -result {standby bench, line 1: rst_n, clear and enable are 1 0 0 in reset with CLK low, not 0 0 0}

# States
set nand_groups {{!A&!B 1} {!A&B 2} {A&!B 3} {A&B 4}}

test match-one {the one when that holds} -body {
    standby::match u1 hv_nand2_1 {A 1 B 0 Y 1} $nand_groups
} -result {A&!B 3}

test match-none {no when holds} -body {
    standby::match u1 hv_nand2_1 {A 1 B 0 Y 1} {{!A&!B 1} {A&B 4}}
} -returnCodes error -result {u1 (hv_nand2_1): no leakage_power when holds for A=1 B=0 Y=1}

test match-two {two whens hold} -body {
    standby::match u1 hv_nand2_1 {A 1 B 0 Y 1} {{!A&!B 1} {A 2} {A&!B 3}}
} -returnCodes error -result {u1 (hv_nand2_1): A=1 B=0 Y=1 satisfies more than one when, "A" and "A&!B"}

test match-foreign {a when naming a pin the instance has not} -body {
    standby::match u1 hv_nand2_1 {A 1 B 0 Y 1} {{C&A 1}}
} -returnCodes error -match glob -result {u1 (hv_nand2_1): cannot evaluate when "C&A": *names C*}

test match-no-when {a tie's group without when} -body {
    standby::match u1 hv_tiehi {L_HI 1} {{{} 0}}
} -result {{} 0}

# The worst state and the leading kinds, with unequal totals in both orders
test worst-first {the greater total first} -body {
    standby::worst {{ones 0 124.5} {zero 1 104.4}}
} -result {ones 0 124.5}

test worst-second {the greater total second} -body {
    standby::worst {{zero 1 104.4} {ones 0 124.5}}
} -result {ones 0 124.5}

test worst-none {nothing to pick from} -body {
    standby::worst {}
} -returnCodes error -result {no held state to pick the worst of}

test top-both-orders {the kinds that leak most, whatever their order} -body {
    set figures {{u1 hv_inv_1 A 0.6} {u2 hv_nand2_1 A&B 1.2} {u3 hv_inv_1 A 0.7} {u4 hv_nor2_1 A 0.1}}
    list [standby::top $figures 2] [standby::top [lreverse $figures] 2]
} -result {{{hv_inv_1 2 1.2999999999999998} {hv_nand2_1 1 1.2}} {{hv_inv_1 2 1.2999999999999998} {hv_nand2_1 1 1.2}}}

test median-even {the median of an even count} -body {
    standby::median {4 1 3 2}
} -result 2.5

# Hand case: hv_inv_1 with A at 1 and hv_nand2_1 with A at 1 and B at 0, against the figures
# of the two states as they stand in both built Liberty files: 0.624891 and 0.0566062 pW at
# typ, 98.4753 and 8.00136 pW at slow. The ties, the tap and the fill add 0.
test hand-sum {two instances against their Liberty figures read by hand} -body {
    set netlist [netlist_reader::read_netlist [file join $cases hand_netlist.v]]
    set printed [hand_read [hand_output {}]]
    set kinds [standby::kinds {hv_tiehi hv_tielo hv_inv_1 hv_nand2_1 hv_tap hv_fill_1}]
    set results {}
    foreach path [list $typical $slow] hand {0.6814972 106.47666} {
        set figures [standby::figures [dict get $netlist instances] [dict get $printed 0 0] \
            [standby::liberty_cells $path] $kinds]
        set total [standby::total $figures]
        puts [format "%s: %.7g pW, by hand %.7g pW" [file tail $path] $total $hand]
        lappend results [near $total $hand 0.001] [lmap figure $figures {lindex $figure 2}]
    }
    set results
} -result {1 {{} {} A {} {} A&!B} 1 {{} {} A {} {} A&!B}}

test missing-liberty {no Liberty in the folder} -body {
    standby::run [file join $root build block 6_final.v] [file join $root build block 6_final.gds] \
        [file join $work no_lib] [file join $root build verilog] [file join $work out]
} -returnCodes error -match glob -result {no Liberty at *no_lib/zeox_hv_typ_3p30V_25C.lib}

test missing-netlist {no routed netlist} -body {
    standby::run [file join $work 6_final.v] [file join $root build block 6_final.gds] \
        [file join $root build lib] [file join $root build verilog] [file join $work out]
} -returnCodes error -match glob -result {no routed netlist at *6_final.v}

# A flop whose RESET_B sits on hv_tiehi and CLK on hv_tielo has no state in Icarus
test unreset-flop {the routed netlist with a flop that nothing resets} -body {
    set text [read_text [file join $root build block 6_final.v]]
    set flop " hv_dfrbp_1 untied_flop (.D(\\cells.low ), .CLK(\\cells.low ), .RESET_B(\\cells.high ), .Q(untied_q), .Q_N(untied_q_n));\nendmodule"
    regsub {endmodule\s*$} $text $flop text
    write_text [file join $work unreset.v] $text
    standby::run [file join $work unreset.v] [file join $root build block 6_final.gds] \
        [file join $root build lib] [file join $root build verilog] [file join $work out]
} -returnCodes error -match regexp -result {^standby bench, line \d+: untied_flop \(hv_dfrbp_1\) pin Q is x in reset with CLK low$}

# The comparison with ngspice: per instance and in total
proc judged {rows powers} {
    lassign [standby_spice::judge $rows $powers test] failures text
    return $failures
}

test judge-high {an instance 3.1 % above ngspice} -body {
    judged {u1 {hv_inv_1 A 1.031} u2 {hv_inv_1 A 1.0}} {u1 1.0 u2 1.0}
} -result {{test: u1 (hv_inv_1, A) is 1.031 pW in the report and 1 pW in ngspice, ratio 1.0310}}

test judge-low {an instance 3.1 % below ngspice} -body {
    judged {u1 {hv_inv_1 A 0.969} u2 {hv_inv_1 A 1.0}} {u1 1.0 u2 1.0}
} -result {{test: u1 (hv_inv_1, A) is 0.969 pW in the report and 1 pW in ngspice, ratio 0.9690}}

test judge-inside {instances 2.9 % above and below ngspice} -body {
    judged {u1 {hv_inv_1 A 1.029} u2 {hv_inv_1 A 0.971}} {u1 1.0 u2 1.0}
} -result {}

test judge-total {a total 5 % above ngspice} -body {
    judged {u1 {hv_inv_1 A 1.05} u2 {hv_inv_1 A 1.05}} {u1 1.0 u2 1.0}
} -result {{test: u1 (hv_inv_1, A) is 1.05 pW in the report and 1 pW in ngspice, ratio 1.0500} {test: u2 (hv_inv_1, A) is 1.05 pW in the report and 1 pW in ngspice, ratio 1.0500} {test: the report's total 2.100 pW against 2.000 pW in ngspice, ratio 1.0500}}

test judge-zero {a tie just past and just inside 3 % of the least figure, of either sign} -body {
    list [judged {t1 {hv_tiehi - 0} u1 {hv_inv_1 A 0.1} u2 {hv_inv_1 A 1.0}} {t1 0.0031 u1 0.1 u2 1.0}] \
        [judged {t1 {hv_tiehi - 0} u1 {hv_inv_1 A 0.1} u2 {hv_inv_1 A 1.0}} {t1 -0.0031 u1 0.1 u2 1.0}] \
        [judged {t1 {hv_tiehi - 0} u1 {hv_inv_1 A 0.1} u2 {hv_inv_1 A 1.0}} {t1 0.0029 u1 0.1 u2 1.0}]
} -result {{{test: t1 (hv_tiehi) is 0 in the report and 0.0031 pW in ngspice, not below 0.003 pW}} {{test: t1 (hv_tiehi) is 0 in the report and -0.0031 pW in ngspice, not below 0.003 pW}} {}}

test judge-missing {an instance of the netlist with no row, and a row with no instance} -body {
    judged {u1 {hv_inv_1 A 1.0} u9 {hv_inv_1 A 1.0}} {u1 1.0 u2 1.0}
} -result {{test: u2 has no row in the report} {test: u9 (hv_inv_1) of the report is not in the netlist}}

test judge-worst {the worst instance, in both orders} -body {
    set first [lindex [standby_spice::judge {u1 {hv_inv_1 A 1.02} u2 {hv_inv_1 A 0.97}} {u1 1.0 u2 1.0} test] 1]
    set second [lindex [standby_spice::judge {u2 {hv_inv_1 A 0.97} u1 {hv_inv_1 A 1.02}} {u2 1.0 u1 1.0} test] 1]
    list [regexp {worst instance u2 } $first] [regexp {worst instance u2 } $second]
} -result {1 1}

test rows-garbled {a report line with a field missing} -body {
    write_text [file join $work garbled.txt] "reset low typ_3p30V_25C u1 hv_inv_1 0.06\n"
    standby_spice::read_rows [file join $work garbled.txt] reset typ_3p30V_25C
} -returnCodes error -match glob -result {*garbled.txt: line 1: cannot read 'reset low typ_3p30V_25C u1 hv_inv_1 0.06'}

test rows-missing {no report} -body {
    standby_spice::read_rows [file join $work none.txt] reset typ_3p30V_25C
} -returnCodes error -match glob -result {no standby report at *none.txt}

test rows-clock-missing {no rows with CLK high} -body {
    write_text [file join $work low_only.txt] "reset low typ_3p30V_25C u1 hv_inv_1 A 0.6\n"
    standby_spice::read_rows [file join $work low_only.txt] reset typ_3p30V_25C
} -returnCodes error -match glob -result {*low_only.txt: no row of reset with CLK high at typ_3p30V_25C}

# Each instance's supply less what its high outputs deliver: u1's output is high, u2's low
proc powers_at {high low} {
    set measures {{m0 u1 supply {} -} {m1 u1 current Y -} {m2 u1 voltage Y -}
        {m3 u2 supply {} -} {m4 u2 current Y -} {m5 u2 voltage Y -}}
    set values [dict create m0 -2e-14 m1 5e-16 m2 $high m3 -2e-14 m4 -5e-16 m5 $low]
    lassign [standby_spice::powers $values $measures 3.3] powers delivered
    return [lmap {instance value} [concat $powers $delivered] {format "%s %.5f" $instance $value}]
}

# by hand: (2e-14 - 5e-16) A x 3.3 V = 0.06435 pW for u1, and 2e-14 A x 3.3 V = 0.066 pW for u2
test powers-outputs {a high output's current taken off its supply, a low output's not} -body {
    powers_at 3.003 0.297
} -result {{u1 0.06435} {u2 0.06600} {u1 0.00165} {u2 0.00000}}

test powers-high-limit {an output at 89 % of VDD} -body {
    powers_at 2.937 0.297
} -returnCodes error -result {u1: output Y rests at 2.937 V, neither high nor low}

test powers-low-limit {an output at 11 % of VDD} -body {
    powers_at 3.003 0.363
} -returnCodes error -result {u2: output Y rests at 0.363 V, neither high nor low}

# A second simulation of the correction: hv_nand3_1 with every input low drives the D of four
# flops held in reset with CLK low, whose open input gates draw current from D. After what it
# delivers is taken off, it must draw what it draws with its output open.
test spice-loaded-output {an instance's figure with four flops' D on its high output, against the output open} -body {
    set ports {clk {input 1} rst_n {input 1} clear {input 1} enable {input 1}}
    set loaded [dict create u1 {cell hv_nand3_1 pins {A rst_n B rst_n C rst_n Y y}}]
    foreach load {u2 u3 u4 u5} {
        dict set loaded $load {cell hv_dfrbp_1 pins {D y CLK rst_n RESET_B rst_n}}
    }
    set open [dict create u1 {cell hv_nand3_1 pins {A rst_n B rst_n C rst_n Y {}}}]
    lassign [standby_spice::simulate [dict create name loaded ports $ports instances $loaded] \
        [file join $root build extracted] [file join $work loaded]] loaded_powers delivered
    lassign [standby_spice::simulate [dict create name open ports $ports instances $open] \
        [file join $root build extracted] [file join $work open]] open_powers
    set corrected [dict get $loaded_powers 0 u1]
    set alone [dict get $open_powers 0 u1]
    set raw [expr {$corrected + [dict get $delivered 0 u1]}]
    puts [format "hv_nand3_1 !A&!B&!C: %.6g pW corrected, %.6g pW uncorrected, %.6g pW alone" $corrected $raw $alone]
    list [expr {abs($corrected / $alone - 1) < 0.005}] [expr {$raw / $alone > 2}]
} -result {1 1}

# The routed block's report with the hand-placed hv_nand2_1 taken from A&B to !A&!B while CLK is
# low. Its total moves 1.2 %, inside 3 %, so only the instance's own comparison sees it.
test spice-inverted {the report with one hv_nand2_1 in the inverted state} -body {
    set cells [standby::liberty_cells $typical]
    set inverted [lindex [lsearch -inline -index 0 [dict get $cells hv_nand2_1 groups] !A&!B] 1]
    set text [read_text [file join $root build block standby_instances.txt]]
    set pattern {reset low typ_3p30V_25C cells.keep_nand2 hv_nand2_1 A&B \S+}
    if {![regexp -line $pattern $text row]} {
        error "the report has no row of cells.keep_nand2 in A&B held in reset with CLK low"
    }
    set text [string map [list $row "reset low typ_3p30V_25C cells.keep_nand2 hv_nand2_1 !A&!B $inverted"] $text]
    write_text [file join $work inverted.txt] $text
    set status [catch {exec [info nameofexecutable] [file join $root block standby_spice.tcl] \
        [file join $work inverted.txt] [file join $root build block 6_final.v] \
        [file join $root build extracted] [file join $work spice] 2>@1} output]
    puts $output
    set failures [regexp -all -inline -line {^FAIL .*$} $output]
    list $status [llength $failures] [regexp {^FAIL reset at typ_3p30V_25C with CLK low: cells.keep_nand2 \(hv_nand2_1, !A&!B\)} [lindex $failures 0]] \
        [regexp -line {^reset at typ_3p30V_25C with CLK low: report \S+ pW, ngspice \S+ pW, ratio 0\.98} $output]
} -result {1 1 1 1}

cleanupTests
