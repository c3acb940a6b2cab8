# zeox LVS deck, reader delegate and array writer

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root

set cases tests/cases/lvs
set work build/tests/lvs
file delete -force $work
file mkdir $work

# Runs a command; returns its exit code and output
proc run {args} {
    set status 0
    try {
        set text [exec {*}$args 2>@1]
    } trap CHILDSTATUS {text options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $text {} text
    }
    return [list $status $text]
}

# One comparison with lvs/run.tcl, its report in the work folder under NAME
proc lvs {mode layout cell reference name} {
    global work
    return [run [info nameofexecutable] lvs/run.tcl $mode $layout $cell $reference $work/$name.txt]
}

proc lvs_cell {cell reference} {
    return [lvs cell build/gds/$cell.gds $cell $reference [file rootname [file tail $reference]]]
}

# An array of its own in the work folder: lvs/array.py with its options, on the cells of the
# Makefile's array (TAPLESS), so that its netlist also fits make lvs-array
proc array_own {name args} {
    global env work
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    return [run $python lvs/array.py {*}$args $work/$name hv_tap \
        hv_inv_1 hv_nand2_1 hv_aoi21_1 hv_dfrbp_1 hv_buf_2 hv_tiehi hv_tielo hv_fill_1 hv_fill_2 \
        hv_inv_2 hv_inv_4 hv_nor2_1 hv_mux2_1 hv_nand3_1 hv_oai21_1 hv_dfrbp_2]
}

proc lvs_array_own {name args} {
    global work
    lassign [array_own $name {*}$args] status text
    if {$status} {
        return [list $status $text]
    }
    return [lvs array $work/$name/array.gds array $work/$name/array.spice $name]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc report {name} {
    global work
    return [read_file $work/$name.txt]
}

# the result word of a run's first line
proc verdict {output} {
    lassign $output status text
    regexp {: (MATCH|MISMATCH),} $text -> result
    return [list $status [expr {[info exists result] ? $result : "none"}]]
}

# "device NAME (MODEL) differs in PARAMETERS" of each such line, without the values
proc parameter_findings {output} {
    lmap {whole device model what} [regexp -all -inline -line \
        {^\s*device (\S+) \((\S+)\) differs in ([A-Z and]+):} [lindex $output 1]] {
        list $device $model $what
    }
}

proc body_findings {text} {
    regexp -all -inline -line {^bodies: sg13_hv_nmos: .*$} $text
}

# ---- clean cell and clean array, first

test clean-cell {hv_inv_1 against its CDL in cell mode} -body {
    verdict [lvs_cell hv_inv_1 cells/hv_inv_1.cdl]
} -result {0 MATCH}

# by hand: each row holds hv_inv_1 2, hv_nand2_1 4, hv_aoi21_1 6, hv_dfrbp_1 28, hv_buf_2 4,
# hv_tiehi 2, hv_tielo 2, hv_inv_2 2, hv_inv_4 2, hv_nor2_1 4, hv_mux2_1 12, hv_nand3_1 6,
# hv_oai21_1 6 and hv_dfrbp_2 28 devices, 108, of which 54 NMOS; two rows of sixteen cells and
# seventeen taps
test clean-array {the tap-flanked array in array mode, with its counts} -body {
    set output [lvs array build/array/array.gds array build/array/array.spice clean_array]
    list {*}[verdict $output] \
        [regexp -inline -line {^devices after combining: .*$} [report clean_array]] \
        [regexp -inline -line {^ties counted in .*$} [report clean_array]] \
        [body_findings [report clean_array]]
} -result {0 MATCH {{devices after combining: layout 216, reference 216}} {{ties counted in 66 cell(s): ntap1 34, ptap1 34}} {{bodies: sg13_hv_nmos: layout 108 on VSS; reference 108 on VSS}}}

# ---- the three failing cases

# by hand: hv_buf_2's MN1 and MP1 are drawn as two fingers, so W 2 x 0.80 and 2 x 2.00 with M 2
test m-dropped {hv_buf_2 against a reference with m dropped, through make lvs-cell} -body {
    set output [run make -s lvs-cell CELL=hv_buf_2 REF=$cases/hv_buf_2_m_dropped.cdl]
    list [lindex $output 0] [parameter_findings $output] \
        [regexp -all -inline -line {W [0-9.]+, L [0-9.]+, M [0-9]+; reference W [0-9.]+, L [0-9.]+, M [0-9]+} \
            [lindex $output 1]]
} -result {2 {{MN1 sg13_hv_nmos {W and M}} {MP1 sg13_hv_pmos {W and M}}} {{W 1.6, L 0.6, M 2; reference W 0.8, L 0.6, M 1} {W 4, L 0.5, M 2; reference W 2, L 0.5, M 1}}}

test w-split {hv_inv_1's one PMOS finger of 2.00 um against 1.00 um with m = 2} -body {
    set output [lvs_cell hv_inv_1 $cases/hv_inv_1_w_split.cdl]
    list [lindex $output 0] [parameter_findings $output]
} -result {1 {{MP0 sg13_hv_pmos M}}}

test w-joined {hv_buf_2's two NMOS fingers of 0.80 um against 1.60 um with m = 1} -body {
    set output [lvs_cell hv_buf_2 $cases/hv_buf_2_w_joined.cdl]
    list [lindex $output 0] [parameter_findings $output]
} -result {1 {{MN1 sg13_hv_nmos M}}}

test wrong-rail-cell {an NMOS body on VDD is dropped in cell mode, which passes} -body {
    verdict [lvs_cell hv_inv_1 $cases/hv_inv_1_body_on_vdd.cdl]
} -result {0 MATCH}

test wrong-rail-array {the same body in the array, through make lvs-array: both hv_inv_1 places fail at B} -body {
    array_own wrong_rail --netlist-only --cdl hv_inv_1=$cases/hv_inv_1_body_on_vdd.cdl
    set output [run make -s lvs-array REF=$work/wrong_rail/array.spice]
    list [lindex $output 0] [lmap {whole device model net} [regexp -all -inline -line \
        {^\s*device (\S+) \((\S+)\) differs at B: layout \S+ on \S+, reference on (\S+)$} [lindex $output 1]] {
        list $device $model $net
    }] [body_findings [read_file build/lvs/own/array.txt]]
} -result {2 {{R0_1.MN0 sg13_hv_nmos VDD} {R1_31.MN0 sg13_hv_nmos VDD}} {{bodies: sg13_hv_nmos: layout 108 on VSS; reference 2 on VDD, 106 on VSS}}}

# ---- references that cannot be read, and missing files

test garbled {a length that is not a number} -body {
    run [info nameofexecutable] lvs/run.tcl cell build/gds/hv_inv_1.gds hv_inv_1 $cases/hv_inv_1_garbled.cdl $work/garbled.txt
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*card MN0 has l = "O.60U", which is not a number*}}

test three-nets {an M card with three nets} -body {
    lvs_cell hv_inv_1 $cases/hv_inv_1_three_nets.cdl
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*'M' element must have four nodes in *hv_inv_1_three_nets.cdl, line 3*}}

test unknown-model {an M card on a model that no kit here has} -body {
    lvs_cell hv_inv_1 $cases/hv_inv_1_nokit_model.cdl
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*unknown device model nokit_hv_nmos on card MN0*}}

test no-w {an M card without w, which KLayout's reader would give a default W} -body {
    lvs_cell hv_inv_1 $cases/hv_inv_1_no_w.cdl
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*an M card has no w: 'Y A VSS VSS sg13_hv_nmos l=0.60u m=1' in *hv_inv_1_no_w.cdl, line 3*}}

test w-zero {a W of zero} -body {
    lvs_cell hv_inv_1 $cases/hv_inv_1_w_zero.cdl
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*card MN0 has w = 0.0, not above zero*}}

test m-half {an m of 1.5} -body {
    lvs_cell hv_inv_1 $cases/hv_inv_1_m_half.cdl
} -match glob -result {1 {lvs: hv_inv_1 (cell): KLayout wrote no report*card MP0 has m = 1.5, where m is a whole number of at least 1*}}

test missing-reference {no reference at the path} -body {
    lvs_cell hv_inv_1 $cases/absent.cdl
} -match glob -result {1 {lvs: no reference at *absent.cdl}}

test missing-layout {no layout at the path} -body {
    lvs cell $work/absent.gds hv_inv_1 cells/hv_inv_1.cdl missing_layout
} -match glob -result {1 {lvs: no layout at *absent.gds}}

test wrong-cell {a layout that holds no cell of the name} -body {
    lvs cell build/gds/hv_inv_1.gds hv_nand2_1 cells/hv_nand2_1.cdl wrong_cell
} -match glob -result {1 {lvs: hv_nand2_1 (cell): KLayout wrote no report*Cell name hv_nand2_1 not found in input layout*}}

# a pin label on the wrong net passes the comparer and fails on its name
test cell-labels-swapped {hv_inv_1 with its A and Y labels trading names} -body {
    file mkdir $work
    lassign [run klayout -b -r $cases/labels_swapped.rb -rd in=build/gds/hv_inv_1.gds \
        -rd out=$work/hv_inv_1_labels_swapped.gds] status text
    if {$status} {
        error $text
    }
    lassign [lvs cell $work/hv_inv_1_labels_swapped.gds hv_inv_1 cells/hv_inv_1.cdl inv_labels_swapped] status text
    list $status $text [lsort [regexp -all -inline -line {^net \S+ of the layout against \S+ of the reference: named differently$} \
        [report inv_labels_swapped]]]
} -match glob -result {1 {lvs hv_inv_1 (cell) against cells/hv_inv_1.cdl: MISMATCH*} {{net A of the layout against Y of the reference: named differently} {net Y of the layout against A of the reference: named differently}}}

test unknown-mode {a mode the deck does not know} -body {
    lvs nokit build/gds/hv_inv_1.gds hv_inv_1 cells/hv_inv_1.cdl unknown_mode
} -result {1 {lvs: mode is nokit, where cell, array and block are known}}

# ---- tolerances: 1 % of W and of L

test w-inside {PMOS W 0.95 % above the drawn} -body {
    verdict [lvs_cell hv_inv_1 $cases/hv_inv_1_w_inside_limit.cdl]
} -result {0 MATCH}

test w-past {PMOS W 1.05 % above the drawn} -body {
    set output [lvs_cell hv_inv_1 $cases/hv_inv_1_w_past_limit.cdl]
    list [lindex $output 0] [parameter_findings $output]
} -result {1 {{MP0 sg13_hv_pmos W}}}

test l-inside {NMOS L 0.83 % above the drawn} -body {
    verdict [lvs_cell hv_inv_1 $cases/hv_inv_1_l_inside_limit.cdl]
} -result {0 MATCH}

test l-past {NMOS L 1.17 % above the drawn} -body {
    set output [lvs_cell hv_inv_1 $cases/hv_inv_1_l_past_limit.cdl]
    list [lindex $output 0] [parameter_findings $output]
} -result {1 {{MN0 sg13_hv_nmos L}}}

# ---- tie count, both ways, and the tap fault

proc tie_findings {name} {
    set lines [regexp -all -inline -line {^ties: hv_tap at .*$} [report $name]]
    set kinds [lsort -unique [lmap line $lines {regsub {at \([^)]*\) } $line {}}]]
    return [list [llength $lines] $kinds]
}

test ties-more-cards {two ptap1 cards against one drawn substrate tie, in each of the 34 taps} -body {
    list [lindex [lvs_array_own tap_extra --cdl hv_tap=$cases/hv_tap_extra_ptap1.cdl] 0] [tie_findings tap_extra]
} -result {1 {34 {{ties: hv_tap has 1 P+ substrate tie(s) in the layout and 2 ptap1 card(s) in the reference}}}}

test ties-fewer-cards {no ptap1 card against one drawn substrate tie} -body {
    list [lindex [lvs_array_own tap_none --cdl hv_tap=$cases/hv_tap_no_ptap1.cdl] 0] [tie_findings tap_none]
} -result {1 {34 {{ties: hv_tap has 1 P+ substrate tie(s) in the layout and 0 ptap1 card(s) in the reference}}}}

# hv_tap drawn by the generator from a copy of its plan with the fault's patch applied
proc draw_faulty_tap {} {
    global root work
    set copy $work/tap_fault
    file mkdir $copy/cells
    file copy -force cells/hv_tap.tcl cells/hv_tap.cdl $copy/cells
    lassign [run patch -s -p1 -d $copy -i $root/tests/faults/tap_substrate_contact_removed.patch] status text
    if {$status} {
        error "the tap fault's patch did not apply: $text"
    }
    lassign [draw_case $copy/cells hv_tap] status text
    set gds build/tests/hv_tap/gds/hv_tap.gds
    if {$status || ![file isfile $gds]} {
        error "the patched hv_tap was not drawn: $text"
    }
    return $gds
}

# the patch removes the shape and keeps the card: the tie count and the bodies both see it
test tap-fault {hv_tap without its substrate tie, its ptap1 card kept} -body {
    set gds [draw_faulty_tap]
    set status [lindex [lvs_array_own tap_fault_card_kept --gds hv_tap=$gds] 0]
    list $status [tie_findings tap_fault_card_kept] [body_findings [report tap_fault_card_kept]]
} -result {1 {34 {{ties: hv_tap has 0 P+ substrate tie(s) in the layout and 1 ptap1 card(s) in the reference}}} {{bodies: sg13_hv_nmos: layout 108 on SUBSTRATE; reference 108 on VSS}}}

# the card gone with the shape: the counts agree, and the NMOS bodies on a floating substrate carry it
test tap-fault-card-removed {hv_tap without its substrate tie and without its ptap1 card} -body {
    set gds build/tests/hv_tap/gds/hv_tap.gds
    set status [lindex [lvs_array_own tap_fault_card_removed --gds hv_tap=$gds --cdl hv_tap=$cases/hv_tap_no_ptap1.cdl] 0]
    list $status [tie_findings tap_fault_card_removed] [body_findings [report tap_fault_card_removed]]
} -result {1 {0 {}} {{bodies: sg13_hv_nmos: layout 108 on SUBSTRATE; reference 108 on VSS}}}

# ---- the reader delegate alone (design review R6: tie cards joined in four terminals)

proc reader {mode} {
    global cases
    run klayout -b -r tests/lvs_reader.rb -rd mode=$mode -rd netlist=$cases/reader_cards.cdl
}

test reader-array {four terminals; ties join VDD, W1 and W2 although named first; W times m, M kept} -body {
    reader array
} -result {0 {READER_CARDS MP0 sg13_hv_pmos S=VDD,W1,W2 G=A D=Y B=VDD,W1,W2 W=2 L=0.5 M=2
READER_CARDS MP1 sg13_hv_pmos S=VDD,W1,W2 G=A D=Y B=VDD,W1,W2 W=3 L=0.5 M=1
READER_CARDS MN0 sg13_hv_nmos S=VSS G=A D=Y B=VSS W=0.8 L=0.6 M=1
READER_CARDS ties ntap1=2 ptap1=1}}

test reader-cell {three terminals, the body dropped} -body {
    reader cell
} -result {0 {READER_CARDS MP0 sg13_hv_pmos S=VDD,W1,W2 G=A D=Y W=2 L=0.5 M=2
READER_CARDS MP1 sg13_hv_pmos S=VDD,W1,W2 G=A D=Y W=3 L=0.5 M=1
READER_CARDS MN0 sg13_hv_nmos S=VSS G=A D=Y W=0.8 L=0.6 M=1
READER_CARDS ties ntap1=2 ptap1=1}}

# ---- the array writer

test array-labels {each signal pin is named in the top cell as the netlist names its net} -body {
    array_own labels --netlist-only
    set handle [open $work/labels/array.spice]
    set text [read $handle]
    close $handle
    list [regexp -inline -line {^Xr0_1 .*$} $text] [regexp -inline -line {^Xr1_31 .*$} $text]
} -result {{{Xr0_1 r0_1_A r0_1_Y VDD VSS hv_inv_1}} {{Xr1_31 r1_31_A r1_31_Y VDD VSS hv_inv_1}}}

test array-missing-cdl {a CDL that is not there} -body {
    array_own missing_cdl --netlist-only --cdl hv_inv_1=$cases/absent.cdl
} -match glob -result {1 {array: no CDL for hv_inv_1 at *absent.cdl}}

test array-garbled-option {a replacement without its file} -body {
    array_own garbled_option --netlist-only --cdl hv_inv_1
} -result {1 {array: --cdl wants CELL=FILE, not hv_inv_1}}

test array-no-rail {a CDL whose cell has no VSS port} -body {
    array_own no_rail --netlist-only --cdl hv_inv_1=$cases/hv_inv_1_no_vss.cdl
} -match glob -result {1 {array: *hv_inv_1_no_vss.cdl: hv_inv_1 has no port VSS}}

cleanupTests
