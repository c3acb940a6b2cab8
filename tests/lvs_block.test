# zeox LVS deck in block mode, on the routed block

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $root

set block build/block
set cases tests/cases/lvs
set work build/tests/lvs_block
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

# One comparison of a block layout with lvs/run.tcl, its report in the work folder under NAME
proc lvs_block {layout reference name} {
    global work
    return [run [info nameofexecutable] lvs/run.tcl block $layout aon_counter_top $reference $work/$name.txt]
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

# 1 if both sides hold the same number of devices, and some
proc devices_agree {text} {
    if {![regexp -line {^devices after combining: layout (\d+), reference (\d+)$} $text -> layout reference]} {
        return 0
    }
    expr {$layout == $reference && $layout > 0}
}

# ---- the clean block

# The counts change with every routing run, so each is held against the other side or the CDL.
test clean-block {the routed block against its CDL with the cells' CDL} -body {
    set output [lvs_block $block/6_final.gds $block/6_final.cdl clean]
    set text [report clean]
    set taps [llength [regexp -all -inline -line -nocase {^X\S+\s+\S+\s+\S+\s+hv_tap\s*$} \
        [read_file $block/6_final.cdl]]]
    regexp -line {^ties counted in \d+ cell\(s\): ntap1 (\d+), ptap1 (\d+)$} $text -> ntap1 ptap1
    list {*}[verdict $output] [devices_agree $text] \
        [expr {$taps > 0 && $ntap1 == $taps && $ptap1 == $taps}] \
        [regexp -line {^bodies: sg13_hv_nmos: layout (\d+) on VSS; reference \1 on VSS$} $text] \
        [regexp -line {^bodies: sg13_hv_pmos: layout (\d+) on VDD; reference \1 on VDD$} $text]
} -result {0 MATCH 1 1 1 1}

# ---- deliberate faults

# The block's inner nets have no names in the layout, so the comparer reports where its pairing
# broke off, which need not be at the two cells. The test holds the verdict and the counts.
test outputs-swapped {the first two hv_nand2_1 drive each other's output net in the reference} -body {
    lassign [run [info nameofexecutable] $cases/block_outputs_swapped.tcl \
        $block/6_final.cdl $work/outputs_swapped.cdl] status text
    if {$status} {
        error $text
    }
    set output [lvs_block $block/6_final.gds $work/outputs_swapped.cdl outputs_swapped]
    set text [report outputs_swapped]
    list {*}[verdict $output] [devices_agree $text] \
        [regexp -nocase -line {^circuit aon_counter_top against aon_counter_top: NoMatch$} $text]
} -result {1 MISMATCH 1 1}

# a port label on the wrong net passes the comparer and fails on its name
test labels-swapped {the first two port labels carry each other's name} -body {
    lassign [run klayout -b -r $cases/labels_swapped.rb \
        -rd in=$block/6_final.gds -rd out=$work/labels_swapped.gds] status text
    if {$status || ![regexp {swapped (\S+) and (\S+)} $text -> one two]} {
        error $text
    }
    set output [lvs_block $work/labels_swapped.gds $block/6_final.cdl labels_swapped]
    set roles [list [string toupper $one] ONE [string toupper $two] TWO]
    set pairs [lmap {whole layout reference} [regexp -all -inline -line \
        {^net (\S+) of the layout against (\S+) of the reference: named differently$} [report labels_swapped]] {
        list [string map $roles [string toupper $layout]] [string map $roles [string toupper $reference]]
    }]
    list {*}[verdict $output] [lsort $pairs]
} -result {1 MISMATCH {{ONE TWO} {TWO ONE}}}

# ---- files that are missing or wrong

test missing-reference {no reference at the path} -body {
    lvs_block $block/6_final.gds $work/absent.cdl missing_reference
} -match glob -result {1 {lvs: no reference at *absent.cdl}}

test reference-without-block {a reference with no subcircuit of the block's name} -body {
    lvs_block $block/6_final.gds $cases/reader_cards.cdl no_block
} -match glob -result {1 {lvs: aon_counter_top (block): KLayout wrote no report*reader_cards.cdl has no subcircuit aon_counter_top*}}

test swap-too-few {the swap on a CDL without two hv_nand2_1} -body {
    run [info nameofexecutable] $cases/block_outputs_swapped.tcl cells/hv_inv_1.cdl $work/too_few.cdl
} -result {1 {block_outputs_swapped: cells/hv_inv_1.cdl holds 0 instance(s) of hv_nand2_1, where the swap needs two}}

cleanupTests
